* breakdown: two-level IP, a load and a bench device outside it
* =============================================================================
* breakdown_run.sp  flattening case in the form of a run deck
* =============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.option seed=1 num_threads=1
.temp 27
.param vdd=2.7
.include breakdown_cells.spice

* bench load, its device must be ignored
.subckt load in vcc gnd
xquad  vcc in tail gnd npn13G2 Nx=1
itail  tail gnd 1m
.ends load

vdd    vdd  0    {vdd}
vin    in   0    sin(0 0.1 2g 0)

* device under test and bench devices
xdut   vdd gnd in out ip
xload  out vdd gnd load
xbench vdd in 0 0 npn13G2 Nx=1      ; collector on the supply

.control
set wr_singlescale
echo "the control block's lines are not cards; (unbalanced
tran 1p 1n
wrdata breakdown.dat v(vdd) v(out)
.endc

.end
