* =============================================================================
* center_tap_coil.spice  lumped centre-tapped tank coil
* =============================================================================

* The kit has no inductor model, so the coil is two coupled halves with series
* loss. Differential L = 2 L_half (1 + k) = 0.30 nH, Q = 10 at 24 GHz.
* k = 0.5 keeps the common-mode inductance low, which keeps the buffers stable.

.subckt center_tap_coil a b tap

lhalf_a  a       loss_a  100p      ; 0.30 nH / 3, with 147 fF resonates at 24 GHz
rloss_a  loss_a  tap     2.26      ; w L / Q over the whole coil, split in two
rloss_b  tap     loss_b  2.26      ; as rloss_a
lhalf_b  loss_b  b       100p      ; as lhalf_a
kcoil    lhalf_a lhalf_b 0.5       ; fixed coupling of the drawn coil

.ends center_tap_coil
