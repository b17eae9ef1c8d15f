* quadrature: input 5 degrees off quadrature, early and late
* =============================================================================
* quadrature.spice  output over input quadrature error
* =============================================================================

.param f_in=8g q_lag_deg=85 in_amp=0.15

vdd vdd 0 {vdd}
.include dut_loads.spice
.include en_high.spice
.include sine_inputs.spice

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* in_q 5 degrees early
tran 0.5p 4n 0 1p
wrdata quadrature_early.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* in_q 5 degrees late
alterparam q_lag_deg=95
reset
tran 0.5p 4n 0 1p
wrdata quadrature_late.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
.endc

.end
