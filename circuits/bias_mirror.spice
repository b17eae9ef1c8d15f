* =============================================================================
* bias_mirror.spice  reference string, bias lines and power-down switches
* =============================================================================

* The 100 uA reference runs down a string of two diodes and a resistor that
* sets the lower-pair tail voltage V_J, so vfollow = 2 V_BE + V_J and
* vsink = V_BE + V_J track the cores over temperature and never move with vdd.
* The V_J resistor is rsil on purpose. Its 3100 ppm/K lifts J when hot, where
* the lower pair runs out of breakdown margin, and lowers it when cold, where
* the upper pair and the followers run out of headroom. The tail current rises
* with temperature to match, which holds the swing at slow_hot.
* vupper and vsink_buffer follow vdd on purpose. The first splits a supply
* step between the upper and lower pairs, the second grows the buffer sink's
* degeneration with vdd for breakdown at 2.7 V and headroom at 2.3 V.
*
* en, from 1.2 V logic, turns the IP on and off. While en is low, the
* reference is blocked at the pin, the two vdd-fed bias branches are cut at
* their tops, and every bias line is held at ground, so that no npn13G2 of
* the IP has an open base. The MOS devices are the kit's thick-oxide ones,
* since every node here may reach vdd; the kit's wrapper computes their
* junction areas from w and ng.

.subckt bias_mirror vdd gnd iref en vsink vupper vfollow vsink_buffer on

* en level translation
* The input device must pull en_raw low from 0.9 V of gate drive at slow_cold,
* against a pull-up that costs nothing while off and sets how fast en_raw
* rises when en falls.
xen_in        en_raw       en           gnd     gnd sg13_hv_nmos w=10u l=0.45u  ; 50 uA at 0.9 V, slow_cold
xen_load      en_raw       gnd          vdd     vdd sg13_hv_pmos w=0.5u l=1.2u  ; about 20 uA pull-up while on
xon_n         on           en_raw       gnd     gnd sg13_hv_nmos w=1u l=0.45u   ; inverter, on = en at vdd level, also to the output pull-ups
xon_p         on           en_raw       vdd     vdd sg13_hv_pmos w=2u l=0.45u   ; as xon_n
xoff_n        off          on           gnd     gnd sg13_hv_nmos w=2u l=0.45u   ; inverter, drives the switch gates
xoff_p        off          on           vdd     vdd sg13_hv_pmos w=4u l=0.45u   ; as xoff_n

* wake timing
* on, delayed by an RC, releases vupper; until then the precharge runs, so the
* tails are up before the upper pairs get their bases. Both NANDs see on
* itself, so that turning off is immediate.
xdelay_r      on           delayed      gnd rppd w=0.5u l=76u    ; 40 kohm
xdelay_c      delayed      gnd          cap_cmim w=26u l=26u     ; 1 pF, 28 ns to the NAND's threshold, three base time constants
xwait_pa      wait         on           vdd     vdd sg13_hv_pmos w=2u l=0.45u ; wait = NAND(on, delayed): high while off or waking
xwait_pb      wait         delayed      vdd     vdd sg13_hv_pmos w=2u l=0.45u ; as xwait_pa
xwait_na      wait         on           wait_s  gnd sg13_hv_nmos w=2u l=0.45u ; as xwait_pa
xwait_nb      wait_s       delayed      gnd     gnd sg13_hv_nmos w=2u l=0.45u ; as xwait_pa
xcharge_pa    charge_b     on           vdd     vdd sg13_hv_pmos w=2u l=0.45u ; charge_b = NAND(on, wait): low while waking
xcharge_pb    charge_b     wait         vdd     vdd sg13_hv_pmos w=2u l=0.45u ; as xcharge_pa
xcharge_na    charge_b     on           charge_s gnd sg13_hv_nmos w=2u l=0.45u ; as xcharge_pa
xcharge_nb    charge_s     wait         gnd     gnd sg13_hv_nmos w=2u l=0.45u ; as xcharge_pa
xcharge_n     charge       charge_b     gnd     gnd sg13_hv_nmos w=1u l=0.45u ; charge = high while waking
xcharge_p     charge       charge_b     vdd     vdd sg13_hv_pmos w=2u l=0.45u ; as xcharge_n

* reference blocked at the pin
xiref_sw      iref         off          top     vdd sg13_hv_pmos w=40u l=0.45u ng=4 ; about 150 ohm, 15 mV at 100 uA

* reference string
xdiode_top    top          top          vsink   gnd npn13G2 Nx=1 ; follower V_BE replica
xdiode_low    vsink        vsink        jrep    gnd npn13G2 Nx=1 ; lower-pair and sink V_BE replica
xtail_rep     jrep         gnd          gnd rsil w=0.5u l=408u   ; 5 kohm, V_J = 0.45 V at 27 C with the string's 90 uA
xfeed_sw      top          charge       feed    vdd sg13_hv_pmos w=20u l=0.45u ng=2 ; about 350 ohm, open while waking
xfollow_feed  feed         vfollow      gnd rppd w=1u l=2.3u     ; 650 ohm, 1 kohm with the switch, keeps the decoupler off the string
xcfollow      vfollow      gnd          cap_cmim w=20u l=20u     ; 600 fF, 33 ohm at 8 GHz
xcsink        vsink        gnd          cap_cmim w=20u l=20u     ; 600 fF, 33 ohm at 8 GHz

* precharge while waking
* About 10 pC of input couplings and decouplers would take 100 ns from the
* reference alone, and the string's own 5 kohm makes its last part slow. So
* while waking the feed is opened, the string settles alone in nanoseconds,
* and a comparator charges vfollow from vdd up to the string's top. The base
* couplings lag vfollow by 5 ns, so the comparator toggles until they are full.
xcmp_top      cmp_out      top          cmp_tail gnd sg13_hv_nmos w=4u l=0.45u ; pair, top against vfollow
xcmp_follow   cmp_mirror   vfollow      cmp_tail gnd sg13_hv_nmos w=4u l=0.45u ; as xcmp_top
xcmp_load_in  cmp_mirror   cmp_mirror   vdd     vdd sg13_hv_pmos w=2u l=0.45u ; mirror load
xcmp_load_out cmp_out      cmp_mirror   vdd     vdd sg13_hv_pmos w=2u l=0.45u ; as xcmp_load_in
xcmp_tail     cmp_tail     charge       gnd     gnd sg13_hv_nmos w=0.5u l=4u  ; tail, only while waking
xcmp_idle     cmp_out      charge       vdd     vdd sg13_hv_pmos w=1u l=0.45u ; holds the output high, so the precharge off, when idle
xcharge_sw    charge_mid   cmp_out      vdd     vdd sg13_hv_pmos w=40u l=0.45u ng=4 ; on while waking and vfollow is below the top
xcharge_r     charge_mid   vfollow      gnd rppd w=2u l=1.8u     ; 250 ohm, 0.4 mA still at slow_cold, 0.17 V under vdd

* upper-pair bias
* The pull-down runs through two diodes, so vupper = (vdd + 0.64 V_BE) / 1.32.
* Its slope of three quarters shares a supply step between the upper and lower
* pairs, and neither passes 1.5 V at 2.7 V nor saturates at 2.3 V. The feed is
* rsil, whose positive temperature coefficient lifts x when cold, where the
* upper pair peaks, and lowers it when hot, where the lower pair does.
xupper_sw     upper_top    wait         vdd     vdd sg13_hv_pmos w=100u l=0.45u ng=10 ; 70 ohm, cuts the feed while off or waking
xupper_feed   upper_top    vupper       gnd rsil w=0.5u l=90u    ; 1.23 kohm, vupper 2.27 V at 2.5 V
xupper_pull   vupper       udiode       gnd rppd w=1u l=15.3u    ; 4 kohm, 176 uA at 2.5 V
xupper_d1     udiode       udiode       umid    gnd npn13G2 Nx=1 ; V_BE for the temperature slope
xupper_d2     umid         umid         gnd     gnd npn13G2 Nx=1 ; second V_BE
xcupper       vupper       gnd          cap_cmim w=26u l=26u     ; 1 pF, AC ground for the upper base feeds

* buffer sink bias, degeneration grows with vdd
xbuffer_sw    buffer_top   off          vdd     vdd sg13_hv_pmos w=20u l=0.45u ng=2 ; 360 ohm, cuts the feed while off
xbuffer_feed  buffer_top   vsink_buffer gnd rppd w=1u l=35.5u    ; 9.2 kohm, 100 uA at 2.5 V
xbuffer_diode vsink_buffer vsink_buffer ebuffer gnd npn13G2 Nx=1 ; sink V_BE replica
xbuffer_deg   ebuffer      gnd          gnd rppd w=1u l=27u      ; 7 kohm, 0.7 V at 2.5 V
xcbuffer      vsink_buffer gnd          cap_cmim w=20u l=20u     ; 600 fF, 33 ohm at 8 GHz

* bias lines held at ground while off
xhold_follow  vfollow      off          gnd     gnd sg13_hv_nmos w=4u l=0.45u ; follower bases, and the string through its feed
xhold_sink    vsink        off          gnd     gnd sg13_hv_nmos w=4u l=0.45u ; input-follower sink bases
xhold_upper   vupper       wait         gnd     gnd sg13_hv_nmos w=4u l=0.45u ; upper-pair bases, until the tails are up
xhold_buffer  vsink_buffer off          gnd     gnd sg13_hv_nmos w=4u l=0.45u ; buffer sink bases

.ends bias_mirror
