* =============================================================================
* quad_tripler.spice  top level of the quadrature tripler
* =============================================================================

.include center_tap_coil.spice
.include tank_coil.spice

* 1 where the drawn core is simulated from its schematic
.param core_wiring = 0

.subckt quad_tripler vdd gnd iref en in_i_p in_i_n in_q_p in_q_n
+ out_i_p out_i_n out_q_p out_q_n

* bias
xbias   vdd gnd iref en vsink vupper vfollow vsink_buffer on bias_mirror

* core
xcore   vdd gnd in_i_p in_i_n in_q_p in_q_n tank_i_p tank_i_n tank_q_p tank_q_n
+       collector_i_p collector_i_n collector_q_p collector_q_n vupper vfollow vsink tripler_core

* tanks, coil centre taps to vdd
* The upper collectors sit on taps at 0.55 of each half, so their junction
* capacitance and its mismatch reach the tank scaled by n^2. The centre-tap
* resistors damp the tanks' common mode near 130 GHz, where the capacitively
* loaded followers show negative conductance. The differential current of an
* ideal centre tap never crosses them.
xcoil_i tank_i_p tank_i_n collector_i_p collector_i_n tap_i gnd tank_coil
xcoil_q tank_q_p tank_q_n collector_q_p collector_q_n tap_q gnd tank_coil
xtap_i  tap_i    vdd      gnd rsil w=10u l=4.4u       ; 4 ohm, more costs HRR1 at 2.3 V
xtap_q  tap_q    vdd      gnd rsil w=10u l=4.4u       ; as xtap_i

* buffers
xbuffer_i vdd gnd tank_i_p tank_i_n out_i_p out_i_n vsink_buffer on output_buffer
xbuffer_q vdd gnd tank_q_p tank_q_n out_q_p out_q_n vsink_buffer on output_buffer

* fundamental traps across the outputs
* Each trap is series resonant at 8 GHz and shorts the fundamental that the
* tank leaves and the buffer adds by mixing 24 and 16 GHz. At 24 GHz it is
* inductive and cancels about 28 fF of each output's load, so the followers
* swing less current. The tap tie only sets the DC level of the trap nodes.
xtrap_i     trap_i_p  trap_i_n  trap_tap_i gnd center_tap_coil l_half=600p r_half=13.6
+           c_end=12.9f c_across=4.9f                             ; 1.8 nH, three turns, self-resonant at 35 GHz
xtrap_cip   out_i_p   trap_i_p  cap_cmim w=16.6u l=16.6u      ; 0.42 pF, with its twin 8 GHz on the coil's 1.9 nH there
xtrap_cin   trap_i_n  out_i_n   cap_cmim w=16.6u l=16.6u      ; as xtrap_cip
xtrap_tie_i trap_tap_i gnd      gnd rppd w=0.5u l=3.8u        ; about 2 kohm, recharges the trap capacitors in 2 ns when the outputs step
xtrap_q     trap_q_p  trap_q_n  trap_tap_q gnd center_tap_coil l_half=600p r_half=13.6
+           c_end=12.9f c_across=4.9f                             ; as xtrap_i
xtrap_cqp   out_q_p   trap_q_p  cap_cmim w=16.6u l=16.6u      ; as xtrap_cip
xtrap_cqn   trap_q_n  out_q_n   cap_cmim w=16.6u l=16.6u      ; as xtrap_cip
xtrap_tie_q trap_tap_q gnd      gnd rppd w=0.5u l=3.8u        ; as xtrap_tie_i

* estimated wire loads
xwire_tip tank_i_p gnd cparasitic c=8f      ; core edge to coil and buffer, about 80 um
xwire_tin tank_i_n gnd cparasitic c=8f      ; as tank_i_p
xwire_tqp tank_q_p gnd cparasitic c=8f      ; as tank_i_p
xwire_tqn tank_q_n gnd cparasitic c=8f      ; as tank_i_p
xwire_cip collector_i_p gnd cparasitic c=8f ; core edge to coil tap, about 80 um
xwire_cin collector_i_n gnd cparasitic c=8f ; as collector_i_p
xwire_cqp collector_q_p gnd cparasitic c=8f ; as collector_i_p
xwire_cqn collector_q_n gnd cparasitic c=8f ; as collector_i_p
xwire_oip out_i_p  gnd cparasitic c=5f      ; buffer to pin, about 50 um
xwire_oin out_i_n  gnd cparasitic c=5f      ; as out_i_p
xwire_oqp out_q_p  gnd cparasitic c=5f      ; as out_i_p
xwire_oqn out_q_n  gnd cparasitic c=5f      ; as out_i_p

* drawn core's own wiring, schematic runs only
* The core's extraction carries this wiring itself, so it is scaled by
* core_wiring. Each value is a port net's capacitance in the extraction of
* build/gds/tripler_core.gds, its coupling to the twin net kept across the
* pair and the rest taken to ground. The core's inner nets get none.
xcore_tip tank_i_p      gnd           cparasitic c={core_wiring*6.6f}
xcore_tin tank_i_n      gnd           cparasitic c={core_wiring*6.5f}
xcore_ti  tank_i_p      tank_i_n      cparasitic c={core_wiring*2.5f}
xcore_tqp tank_q_p      gnd           cparasitic c={core_wiring*6.6f}
xcore_tqn tank_q_n      gnd           cparasitic c={core_wiring*6.5f}
xcore_tq  tank_q_p      tank_q_n      cparasitic c={core_wiring*2.5f}
xcore_cip collector_i_p gnd           cparasitic c={core_wiring*8.5f}
xcore_cin collector_i_n gnd           cparasitic c={core_wiring*8.8f}
xcore_ci  collector_i_p collector_i_n cparasitic c={core_wiring*2.2f}
xcore_cqp collector_q_p gnd           cparasitic c={core_wiring*8.5f}
xcore_cqn collector_q_n gnd           cparasitic c={core_wiring*8.8f}
xcore_cq  collector_q_p collector_q_n cparasitic c={core_wiring*2.2f}
xcore_iip in_i_p        gnd           cparasitic c={core_wiring*7.9f}
xcore_iin in_i_n        gnd           cparasitic c={core_wiring*7.9f}
xcore_iqp in_q_p        gnd           cparasitic c={core_wiring*7.9f}
xcore_iqn in_q_n        gnd           cparasitic c={core_wiring*7.9f}
xcore_up  vupper        gnd           cparasitic c={core_wiring*34.5f}
xcore_fol vfollow       gnd           cparasitic c={core_wiring*18.3f}
xcore_snk vsink         gnd           cparasitic c={core_wiring*24.9f}

.ends quad_tripler
