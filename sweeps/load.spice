* load: chain output against the mixer-quad LO-line load
* =============================================================================
* load.spice  third harmonic and rejection from 10 to 40 fF LO lines
* =============================================================================

.param f_in=8g q_lag_deg=90 in_amp=0.15

vdd vdd 0 {vdd}
.include ../benches/dut_loads.spice
.include ../benches/en_high.spice
.include ../benches/sine_inputs.spice

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 10 fF
alterparam c_line=10f
reset
tran 0.5p 4n 0 1p
wrdata load_10f.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 15 fF
alterparam c_line=15f
reset
tran 0.5p 4n 0 1p
wrdata load_15f.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 20 fF
alterparam c_line=20f
reset
tran 0.5p 4n 0 1p
wrdata load_20f.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 25 fF
alterparam c_line=25f
reset
tran 0.5p 4n 0 1p
wrdata load_25f.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 30 fF
alterparam c_line=30f
reset
tran 0.5p 4n 0 1p
wrdata load_30f.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 35 fF
alterparam c_line=35f
reset
tran 0.5p 4n 0 1p
wrdata load_35f.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* 40 fF
alterparam c_line=40f
reset
tran 0.5p 4n 0 1p
wrdata load_40f.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
.endc

.end
