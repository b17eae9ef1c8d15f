* =============================================================================
* power_down_run.spice  en steps and current windows of the power-down bench
* =============================================================================

* en falls from 0.9 V, the least high level, to 0.3 V, the most low level, and
* 30 ns later to 0 V. Each current is read from 20 ns after its step. The
* mixer quads switch off with en, as the receiver does between frames: left
* on, they would draw their base current from the IP's outputs.

.param t_low=1n t_zero=31n t_edge=100p

ven en 0 pwl(0 0.9 {t_low} 0.9 {t_low+t_edge} 0.3 {t_zero} 0.3 {t_zero+t_edge} 0)

* inputs at rest
rsrc_ip in_i_p 0 50
rsrc_in in_i_n 0 50
rsrc_qp in_q_p 0 50
rsrc_qn in_q_n 0 50

.control
set wr_singlescale
set wr_vecnames
alterparam t_quad_off=1n
reset
save i(vdd) i(vref_meter) i(ven)
tran 20p 61n 0 50p
wrdata power_down.dat i(vdd) i(vref_meter) i(ven)
.endc
