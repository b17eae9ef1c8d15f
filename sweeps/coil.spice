* coil: chain output against each coil's own capacitance
* =============================================================================
* coil.spice  third harmonic and rejection from 0 to 2 times the estimate
* =============================================================================

.param f_in=8g q_lag_deg=90 in_amp=0.15

vdd vdd 0 {vdd}
.include ../benches/dut_loads.spice
.include ../benches/en_high.spice
.include ../benches/sine_inputs.spice

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* estimates, as the corner scales them
let tank_end    = @c.xdut.xcoil_i.xend_p.c1[capacitance]
let tank_across = @c.xdut.xcoil_i.xacross.c1[capacitance]
let trap_end    = @c.xdut.xtrap_i.xend_a.c1[capacitance]
let trap_across = @c.xdut.xtrap_i.xacross.c1[capacitance]

* A second transient after alter fails at its first time point, so every
* point starts from reset, which also puts back the other coil's estimate.

* tank coils, traps at their estimate
foreach percent 0 50 100 150 200
  reset
  let scale = $percent / 100
  alter c.xdut.xcoil_i.xend_p.c1  = tank_end * scale
  alter c.xdut.xcoil_i.xend_n.c1  = tank_end * scale
  alter c.xdut.xcoil_i.xacross.c1 = tank_across * scale
  alter c.xdut.xcoil_q.xend_p.c1  = tank_end * scale
  alter c.xdut.xcoil_q.xend_n.c1  = tank_end * scale
  alter c.xdut.xcoil_q.xacross.c1 = tank_across * scale
  tran 0.5p 4n 0 1p
  wrdata coil_tank_{$percent}.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
  destroy all
end

* trap coils, tanks at their estimate
foreach percent 0 50 100 150 200
  reset
  let scale = $percent / 100
  alter c.xdut.xtrap_i.xend_a.c1  = trap_end * scale
  alter c.xdut.xtrap_i.xend_b.c1  = trap_end * scale
  alter c.xdut.xtrap_i.xacross.c1 = trap_across * scale
  alter c.xdut.xtrap_q.xend_a.c1  = trap_end * scale
  alter c.xdut.xtrap_q.xend_b.c1  = trap_end * scale
  alter c.xdut.xtrap_q.xacross.c1 = trap_across * scale
  tran 0.5p 4n 0 1p
  wrdata coil_trap_{$percent}.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
  destroy all
end
.endc

.end
