* =============================================================================
* dut_loads.spice  tripler with reference and mixer-quad loads
* =============================================================================

* The quads run from their own vquad, so that their current stays out of the
* IP's supply figure. The deck supplies vdd, en and the inputs in_*.

.include ../circuits/quad_tripler.spice
.include mixer_quad_load.spice

* LO-line load of each quad input, and the time the quads switch off
.param c_line=20f t_quad_off=1

* bench supplies
* The 100 uA reference is fed from vdd and cannot drive its pin above vdd.
* Within a few tens of millivolts of vdd it behaves as a PMOS mirror's output
* near zero drain voltage, about 100 ohm to vdd, so with the pin blocked it
* still carries whatever the IP leaks. vref_meter reads the current into the
* pin.
vquad      vquad    0    {vdd}
bref       vdd      iref_src i = 100u*tanh((v(vdd) - v(iref_src))/10m)
vref_meter iref_src iref 0

* device under test
xdut    vdd 0 iref en in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n quad_tripler

* mixer quads
xload_i out_i_p out_i_n vquad 0 mixer_quad_load c_line={c_line} t_quad_off={t_quad_off}
xload_q out_q_p out_q_n vquad 0 mixer_quad_load c_line={c_line} t_quad_off={t_quad_off}
