* =============================================================================
* wake_cells.spice  three small cells in place of the IP's own
* =============================================================================

.subckt bias_mirror vdd gnd iref en vsink vupper vfollow vsink_buffer on
xen_in  en_raw en     gnd gnd sg13_hv_nmos w=10u l=0.45u
xhold   vsink  en_raw gnd gnd sg13_hv_nmos w=4u l=0.45u
xdiode  vsink  vsink  gnd gnd npn13G2 Nx=1
xfeed   iref   vsink  gnd rppd w=1u l=2u
.ends bias_mirror

.subckt tripler_core vdd gnd in_i_p in_i_n in_q_p in_q_n tank_i_p tank_i_n tank_q_p tank_q_n
+ collector_i_p collector_i_n collector_q_p collector_q_n vupper vfollow vsink
xcell   collector_i_p in_i_p tail gnd npn13G2 Nx=1
xdeg    tail   gnd   gnd   rsil w=1u l=1u
.ends tripler_core

.subckt output_buffer vdd gnd in_p in_n out_p out_n vsink on
xfollow vdd    in_p  out_p gnd npn13G2 Nx=1
xsink   out_n  vsink gnd   gnd npn13G2 Nx=1
.ends output_buffer
