* breakdown: whole tripler into its mixer quads, every npn13G2 terminal
* =============================================================================
* breakdown.spice  collector and emitter nodes of the IP's npn13G2
* =============================================================================

* The post step flattens run.sp and fails on any collector or emitter node that
* is not written here, so this list must follow the net names of the netlist.
* No save line is given, because the default keeps every node during the run.

.param f_in=8g q_lag_deg=90 in_amp=0.15

vdd vdd 0 {vdd}
.include dut_loads.spice
.include sine_inputs.spice

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 4n 0 1p

* bias mirror
wrdata breakdown.dat
+ v(iref)                             v(xdut.vsink)                       v(xdut.xbias.jrep)
+ v(xdut.xbias.udiode)                v(xdut.xbias.umid)
+ v(xdut.vsink_buffer)                v(xdut.xbias.ebuffer)
* input followers
+ v(xdut.xcore.xfollow_ip.collector)  v(xdut.xcore.drive_i_p)             v(xdut.xcore.xfollow_ip.esink)
+ v(xdut.xcore.xfollow_in.collector)  v(xdut.xcore.drive_i_n)             v(xdut.xcore.xfollow_in.esink)
+ v(xdut.xcore.xfollow_qp.collector)  v(xdut.xcore.drive_q_p)             v(xdut.xcore.xfollow_qp.esink)
+ v(xdut.xcore.xfollow_qn.collector)  v(xdut.xcore.drive_q_n)             v(xdut.xcore.xfollow_qn.esink)
* I tripler cell
+ v(xdut.tank_i_p)                    v(xdut.tank_i_n)                    v(xdut.xcore.xcell_i.x)
+ v(xdut.xcore.xcell_i.elow_p1) v(xdut.xcore.xcell_i.elow_p2) v(xdut.xcore.xcell_i.elow_p3) v(xdut.xcore.xcell_i.elow_p4)
+ v(xdut.xcore.xcell_i.elow_p5) v(xdut.xcore.xcell_i.elow_p6) v(xdut.xcore.xcell_i.elow_p7) v(xdut.xcore.xcell_i.elow_p8)
+ v(xdut.xcore.xcell_i.elow_n1) v(xdut.xcore.xcell_i.elow_n2) v(xdut.xcore.xcell_i.elow_n3) v(xdut.xcore.xcell_i.elow_n4)
+ v(xdut.xcore.xcell_i.elow_n5) v(xdut.xcore.xcell_i.elow_n6) v(xdut.xcore.xcell_i.elow_n7) v(xdut.xcore.xcell_i.elow_n8)
* Q tripler cell
+ v(xdut.tank_q_p)                    v(xdut.tank_q_n)                    v(xdut.xcore.xcell_q.x)
+ v(xdut.xcore.xcell_q.elow_p1) v(xdut.xcore.xcell_q.elow_p2) v(xdut.xcore.xcell_q.elow_p3) v(xdut.xcore.xcell_q.elow_p4)
+ v(xdut.xcore.xcell_q.elow_p5) v(xdut.xcore.xcell_q.elow_p6) v(xdut.xcore.xcell_q.elow_p7) v(xdut.xcore.xcell_q.elow_p8)
+ v(xdut.xcore.xcell_q.elow_n1) v(xdut.xcore.xcell_q.elow_n2) v(xdut.xcore.xcell_q.elow_n3) v(xdut.xcore.xcell_q.elow_n4)
+ v(xdut.xcore.xcell_q.elow_n5) v(xdut.xcore.xcell_q.elow_n6) v(xdut.xcore.xcell_q.elow_n7) v(xdut.xcore.xcell_q.elow_n8)
* output buffers
+ v(vdd)
+ v(out_i_p)                          v(out_i_n)
+ v(xdut.xbuffer_i.esink_p)           v(xdut.xbuffer_i.esink_n)
+ v(out_q_p)                          v(out_q_n)
+ v(xdut.xbuffer_q.esink_p)           v(xdut.xbuffer_q.esink_n)
.endc

.end
