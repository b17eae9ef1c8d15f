* =============================================================================
* center_tap_coil.spice  lumped centre-tapped coil
* =============================================================================

* The kit has no inductor model, so the coil is two coupled halves with series
* loss. Differential L = 2 l_half (1 + k), with Q = 10 at 24 GHz. The default
* is the tank coil, 0.30 nH. k = 0.5 keeps the common-mode inductance low,
* which keeps the buffers stable.

.subckt center_tap_coil a b tap gnd l_half=100p r_half=2.26 c_end=6.4f c_across=0.5f

* own capacitance
* Each half's TopMetal2 to substrate is lumped at its end, weighted by the
* square of the voltage along it, since the tap sits at AC ground.
xend_a   a       gnd     cparasitic c={c_end}     ; tank: one turn, w = 8 um, a third of its half's 19 fF
xend_b   b       gnd     cparasitic c={c_end}     ; as xend_a
xacross  a       b       cparasitic c={c_across}  ; tank: the two ends facing across the opening

* windings
lhalf_a  a       loss_a  {l_half}  ; tank: 0.30 nH / 3, with 147 fF resonates at 24 GHz
rloss_a  loss_a  tap     {r_half}  ; w L / Q over the whole coil, split in two
rloss_b  tap     loss_b  {r_half}  ; as rloss_a
lhalf_b  loss_b  b       {l_half}  ; as lhalf_a
kcoil    lhalf_a lhalf_b 0.5       ; fixed coupling of the drawn coil

.ends center_tap_coil
