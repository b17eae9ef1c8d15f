* =============================================================================
* wake_header.spice  corner header stand-in for the wake deck tests
* =============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.option seed=1 num_threads=1
.temp 27
.param vdd=2.5
