* power_down: the IP switched off from running, inputs at rest
* =============================================================================
* power_down.spice  off current and reference current
* =============================================================================

vdd vdd 0 {vdd}
.include dut_loads.spice
.include power_down_run.spice

.end
