* response: output amplitude from 7.6 to 8.4 GHz input
* =============================================================================
* response.spice  third-harmonic amplitude over a wide input sweep
* =============================================================================

.param f_in=7.6g q_lag_deg=90 in_amp=0.15

vdd vdd 0 {vdd}
.include ../benches/dut_loads.spice
.include ../benches/en_high.spice
.include ../benches/sine_inputs.spice

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 7.6 GHz
tran 0.5p 4n 0 1p
wrdata response_7g6.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 7.7 GHz
alterparam f_in=7.7g
reset
tran 0.5p 4n 0 1p
wrdata response_7g7.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 7.8 GHz
alterparam f_in=7.8g
reset
tran 0.5p 4n 0 1p
wrdata response_7g8.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 7.9 GHz
alterparam f_in=7.9g
reset
tran 0.5p 4n 0 1p
wrdata response_7g9.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 8.0 GHz
alterparam f_in=8g
reset
tran 0.5p 4n 0 1p
wrdata response_8g0.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 8.1 GHz
alterparam f_in=8.1g
reset
tran 0.5p 4n 0 1p
wrdata response_8g1.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 8.2 GHz
alterparam f_in=8.2g
reset
tran 0.5p 4n 0 1p
wrdata response_8g2.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 8.3 GHz
alterparam f_in=8.3g
reset
tran 0.5p 4n 0 1p
wrdata response_8g3.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 8.4 GHz
alterparam f_in=8.4g
reset
tran 0.5p 4n 0 1p
wrdata response_8g4.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
.endc

.end
