* core_chain: whole tripler with the drawn core into its mixer quads at 8 GHz
* =============================================================================
* core_chain.spice  chain bench for the drawn core's configuration
* =============================================================================

* That configuration supplies only tripler_core, so the other blocks come
* from their schematics here.

.param f_in=8g q_lag_deg=90 in_amp=0.15

vdd vdd 0 {vdd}
.include ../circuits/bias_mirror.spice
.include ../circuits/output_buffer.spice
.include dut_loads.spice
.include en_high.spice
.include sine_inputs.spice

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) i(vdd)
tran 0.5p 4n 0 1p
wrdata chain.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) i(vdd)
.endc

.end
