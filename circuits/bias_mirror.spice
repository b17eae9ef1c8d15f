* =============================================================================
* bias_mirror.spice  reference string and bias lines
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

.subckt bias_mirror vdd gnd iref vsink vupper vfollow vsink_buffer

* reference string
xdiode_top    iref         iref         vsink   gnd npn13G2 Nx=1 ; follower V_BE replica
xdiode_low    vsink        vsink        jrep    gnd npn13G2 Nx=1 ; lower-pair and sink V_BE replica
xtail_rep     jrep         gnd          gnd rsil w=0.5u l=408u   ; 4.5 kohm, V_J = 0.45 V at 27 C
xfollow_feed  iref         vfollow      gnd rppd w=1u l=3.6u     ; 1 kohm, keeps the decoupler off the string
xcfollow      vfollow      gnd          cap_cmim w=20u l=20u     ; 600 fF, 33 ohm at 8 GHz
xcsink        vsink        gnd          cap_cmim w=20u l=20u     ; 600 fF, 33 ohm at 8 GHz

* upper-pair bias
* The pull-down runs through two diodes, so vupper = (vdd + 0.64 V_BE) / 1.32.
* Its slope of three quarters shares a supply step between the upper and lower
* pairs, and neither passes 1.5 V at 2.7 V nor saturates at 2.3 V. The feed is
* rsil, whose positive temperature coefficient lifts x when cold, where the
* upper pair peaks, and lowers it when hot, where the lower pair does.
xupper_feed   vdd          vupper       gnd rsil w=0.5u l=90u    ; 1.28 kohm, vupper 2.28 V at 2.5 V
xupper_pull   vupper       udiode       gnd rppd w=1u l=15.3u    ; 4 kohm, 176 uA at 2.5 V
xupper_d1     udiode       udiode       umid    gnd npn13G2 Nx=1 ; V_BE for the temperature slope
xupper_d2     umid         umid         gnd     gnd npn13G2 Nx=1 ; second V_BE
xcupper       vupper       gnd          cap_cmim w=26u l=26u     ; 1 pF, AC ground for the upper base feeds

* buffer sink bias, degeneration grows with vdd
xbuffer_feed  vdd          vsink_buffer gnd rppd w=1u l=35.5u    ; 9.2 kohm, 100 uA at 2.5 V
xbuffer_diode vsink_buffer vsink_buffer ebuffer gnd npn13G2 Nx=1 ; sink V_BE replica
xbuffer_deg   ebuffer      gnd          gnd rppd w=1u l=27u      ; 7 kohm, 0.7 V at 2.5 V
xcbuffer      vsink_buffer gnd          cap_cmim w=20u l=20u     ; 600 fF, 33 ohm at 8 GHz

.ends bias_mirror
