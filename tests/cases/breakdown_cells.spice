* =============================================================================
* breakdown_cells.spice  two-level IP for the breakdown tests
* =============================================================================

.subckt stage vcc gnd in out
xfollow vcc in out gnd npn13G2 Nx=1
xsink   out bias tail gnd npn13G2
+       Nx = 2                          $ spaces around the equals sign
xdeg    tail gnd gnd rppd w=1u l=1u
xfeed   vcc bias gnd rsil w={0.5u} l={2 * 1u}
cload   out gnd cap_cmim w=5u l=5u
.ends stage

.subckt ip vdd gnd in out
.param unit=1
xstage_a vdd gnd in mid stage
xstage_b vdd gnd mid out
+        stage
xdiode   bias bias gnd gnd npn13G2 Nx={unit}
xfeed    vdd bias gnd rppd w=1u l=2u
.ends ip
