* flatness: output amplitude across 7.9 to 8.1 GHz input
* =============================================================================
* flatness.spice  third-harmonic amplitude against input frequency
* =============================================================================

.param f_in=7.9g q_lag_deg=90 in_amp=0.15

vdd vdd 0 {vdd}
.include dut_loads.spice
.include en_high.spice
.include sine_inputs.spice

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 7.9 GHz
tran 0.5p 4.1n 0 1p
wrdata flatness_7g9.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 8.0 GHz
alterparam f_in=8g
reset
tran 0.5p 4.1n 0 1p
wrdata flatness_8g0.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 8.1 GHz
alterparam f_in=8.1g
reset
tran 0.5p 4.1n 0 1p
wrdata flatness_8g1.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
.endc

.end
