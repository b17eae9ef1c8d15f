* =============================================================================
* center_tap_coil.spice  lumped centre-tapped trap coil
* =============================================================================

* The kit has no inductor model, so the coil is two coupled halves with series
* loss. Differential L = 2 l_half (1 + k), with Q = 10 at 24 GHz. The defaults
* are the output trap's coil, 1.8 nH in three turns of w = 2 um.

.subckt center_tap_coil a b tap gnd l_half=600p r_half=13.6 c_end=12.9f c_across=4.9f

* own capacitance
* Each half's TopMetal2 to substrate is lumped at its end, weighted by the
* square of the voltage along it, since the tap sits at AC ground.
xend_a   a       gnd     cparasitic c={c_end}     ; ring share of 74 fF, turn-weighted, with the end leads
xend_b   b       gnd     cparasitic c={c_end}     ; as xend_a
xacross  a       b       cparasitic c={c_across}  ; turn to turn and underpass, weighted by their voltage

* windings
lhalf_a  a       loss_a  {l_half}  ; 1.8 nH / 3
rloss_a  loss_a  tap     {r_half}  ; w L / Q over the whole coil, split in two
rloss_b  tap     loss_b  {r_half}  ; as rloss_a
lhalf_b  loss_b  b       {l_half}  ; as lhalf_a
kcoil    lhalf_a lhalf_b 0.5       ; fixed coupling of the drawn coil

.ends center_tap_coil
