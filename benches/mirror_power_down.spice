* mirror_power_down: the IP switched off from running, bias mirror alone drawn
* =============================================================================
* mirror_power_down.spice  power-down bench for the drawn bias mirror
* =============================================================================

* That configuration supplies only bias_mirror, so the other blocks come from
* their schematics here.

vdd vdd 0 {vdd}
.include ../circuits/tripler_core.spice
.include ../circuits/output_buffer.spice
.include dut_loads.spice
.include power_down_run.spice

.end
