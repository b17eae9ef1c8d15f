* =============================================================================
* center_tap_coil.spice  lumped centre-tapped tank coil
* =============================================================================

* The kit has no inductor model, so the coil is two coupled halves with series
* loss. Differential L = 2 L_half (1 + k) = 0.28 nH, Q = 10 at 24 GHz.
* k = 0.5 keeps the common-mode inductance low, which keeps the buffers stable.

.subckt center_tap_coil a b tap

lhalf_a  a       loss_a  93.3p
rloss_a  loss_a  tap     2.11
rloss_b  tap     loss_b  2.11
lhalf_b  loss_b  b       93.3p
kcoil    lhalf_a lhalf_b 0.5

.ends center_tap_coil
