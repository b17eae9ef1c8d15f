* rest: supply and differential input kicks with the inputs at rest
* =============================================================================
* rest.spice  ringing left on the outputs after a kick
* =============================================================================

* A 50 mV, 20 ps step on vdd excites the common mode. The matched halves keep
* it out of the differential mode, so a 20 ps differential pulse through the
* input sources kicks that mode at the same instant.

.param t_kick=1n

vdd vdd 0 pwl(0 {vdd} {t_kick} {vdd} {t_kick+5p} {vdd+0.05} {t_kick+20p} {vdd+0.05} {t_kick+25p} {vdd})
.include dut_loads.spice
.include en_high.spice

* inputs at rest but for the pulse
vin_ip src_ip 0 pwl(0 0 {t_kick} 0 {t_kick+5p}  0.1 {t_kick+20p}  0.1 {t_kick+25p} 0)
vin_in src_in 0 pwl(0 0 {t_kick} 0 {t_kick+5p} -0.1 {t_kick+20p} -0.1 {t_kick+25p} 0)
vin_qp src_qp 0 pwl(0 0 {t_kick} 0 {t_kick+5p}  0.1 {t_kick+20p}  0.1 {t_kick+25p} 0)
vin_qn src_qn 0 pwl(0 0 {t_kick} 0 {t_kick+5p} -0.1 {t_kick+20p} -0.1 {t_kick+25p} 0)
rsrc_ip src_ip in_i_p 50
rsrc_in src_in in_i_n 50
rsrc_qp src_qp in_q_p 50
rsrc_qn src_qn in_q_n 50

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
tran 0.5p 6n 0 1p
wrdata rest.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
.endc

.end
