* breakdown: whole tripler into its mixer quads, every npn13G2 terminal
* =============================================================================
* breakdown.spice  collector-emitter peaks of the IP's npn13G2
* =============================================================================

* Every node voltage is written, because the drawn core is simulated from its
* flat extraction, whose inner net names differ from the schematic's. The post
* step flattens run.sp and fails on any collector or emitter node missing here.

.param f_in=8g q_lag_deg=90 in_amp=0.15

vdd vdd 0 {vdd}
.include dut_loads.spice
.include en_high.spice
.include sine_inputs.spice

.control
set wr_singlescale
set wr_vecnames
tran 1p 4n 0 1p
wrdata breakdown.dat allv
.endc

.end
