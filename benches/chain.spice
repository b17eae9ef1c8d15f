* chain: whole tripler into its mixer quads at 8 GHz
* =============================================================================
* chain.spice  function, amplitude, rejection, quadrature and current
* =============================================================================

.include circuits/quad_tripler.spice
.include benches/mixer_quad_load.spice

* supplies, the quads on their own
vdd    vdd    0 {vdd}
vquad  vquad  0 {vdd}
iref   vdd    iref 100u

* 8 GHz I/Q, 150 mV per side through 50 ohm
* in_q lags by a quarter period as a delay, so that every source starts at
* zero and no input coupling capacitor starts off charged
vin_ip src_ip 0 sin(0  0.15 8g 0)
vin_in src_in 0 sin(0 -0.15 8g 0)
vin_qp src_qp 0 sin(0  0.15 8g 31.25p)
vin_qn src_qn 0 sin(0 -0.15 8g 31.25p)
rsrc_ip src_ip in_i_p 50
rsrc_in src_in in_i_n 50
rsrc_qp src_qp in_q_p 50
rsrc_qn src_qn in_q_n 50

* device under test and loads
xdut vdd 0 iref in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n quad_tripler
xload_i out_i_p out_i_n vquad 0 mixer_quad_load
xload_q out_q_p out_q_n vquad 0 mixer_quad_load

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) i(vdd)
tran 0.5p 4n 0 1p
wrdata chain.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) i(vdd)
.endc

.end
