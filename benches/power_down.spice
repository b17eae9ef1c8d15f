* power_down: the IP switched off from running, inputs at rest
* =============================================================================
* power_down.spice  off current, reference current and the turn-off transient
* =============================================================================

* en falls from 0.9 V, the least high level, to 0.3 V, the most low level, and
* 30 ns later to 0 V. The supply and reference currents are read 20 ns after
* each step, and every node voltage is written for the collector-emitter
* voltages through the turn-off.

.param t_low=1n t_zero=31n t_edge=100p

vdd vdd 0 {vdd}
.include dut_loads.spice

ven en 0 pwl(0 0.9 {t_low} 0.9 {t_low+t_edge} 0.3 {t_zero} 0.3 {t_zero+t_edge} 0)

* inputs at rest
rsrc_ip in_i_p 0 50
rsrc_in in_i_n 0 50
rsrc_qp in_q_p 0 50
rsrc_qn in_q_n 0 50

.control
set wr_singlescale
set wr_vecnames
tran 10p 61n 0 20p
wrdata power_down.dat allv i(vdd) i(vref_meter) i(ven)
.endc

.end
