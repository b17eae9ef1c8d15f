* =============================================================================
* bias_mirror.spice  reference string and bias lines
* =============================================================================

* The 100 uA reference runs down a string of two diodes and an rppd that
* replicates the lower-pair tail, so vfollow = 2 V_BE + V_J and
* vsink = V_BE + V_J track the cores over temperature and never move with vdd.
* vupper and vsink_buffer follow vdd on purpose: the first keeps the upper and
* lower pairs apart by a fixed drop, the second grows the buffer sink's
* degeneration with vdd for breakdown at 2.7 V and headroom at 2.3 V.

.subckt bias_mirror vdd gnd iref vsink vupper vfollow vsink_buffer

* reference string
xdiode_top   iref    iref    vsink  gnd npn13G2 Nx=1   ; follower V_BE replica
xdiode_low   vsink   vsink   jrep   gnd npn13G2 Nx=1   ; lower-pair and sink V_BE replica
xtail_rep    jrep    gnd     gnd    rppd w=1u l=12.6u  ; 3.3 kohm, V_J = 0.3 V at the string current
xfollow_feed iref    vfollow gnd    rppd w=1u l=3.6u   ; 1 kohm, isolates the string from the follower bases
cfollow      vfollow gnd     cap_cmim w=20u l=20u      ; 600 fF decoupler
csink        vsink   gnd     cap_cmim w=20u l=20u      ; 600 fF decoupler

* upper-pair bias, fixed 0.2 V under vdd
xupper_feed  vdd     vupper  gnd    rppd w=1u l=6.6u   ; 1.75 kohm, 0.2 V at 115 uA
xupper_sink  vupper  vsink   eupper gnd npn13G2 Nx=1   ; 100 uA, copy of the string
xupper_deg   eupper  gnd     gnd    rppd w=1u l=12.6u  ; same drop as the string tail
cupper       vupper  gnd     cap_cmim w=26u l=26u      ; 1 pF, AC ground for the rsil feeds

* buffer sink bias, degeneration grows with vdd
xbuffer_feed vdd          vsink_buffer gnd rppd w=1u l=35.5u   ; 9.2 kohm
xbuffer_diode vsink_buffer vsink_buffer ebuffer gnd npn13G2 Nx=1 ; 100 uA at 2.5 V
xbuffer_deg  ebuffer      gnd          gnd rppd w=1u l=27u     ; 7 kohm, 0.7 V at 2.5 V
cbuffer      vsink_buffer gnd          cap_cmim w=20u l=20u    ; 600 fF decoupler

.ends bias_mirror
