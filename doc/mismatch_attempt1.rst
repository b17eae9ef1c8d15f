=====================================================
fig-quad-tripler quadrature mismatch, first attempt
=====================================================

The first attempt cut the upper pair of each tripler cell from four to three
Nx = 1 devices a side. The quadrature_mismatch row holds the output
quadrature error, mean plus and minus three sigma over 30 fixed-seed
mismatch samples at tt, within 4 deg.

Every figure below is from the schematic (estimated wire loads, no layout
drawn yet), with signoff 1.6c, ngspice 45 and the kit's corner models. The
corners were tt, slow_cold, slow_hot and fast_hot.

1 Starting point
================

With four devices a side the sign-off run read 6.13 deg on the row's 30
samples. Runs in which only one group of devices had mismatch (30 samples
each, tt) put the largest term on the upper pairs. The table gives the two
upper-pair rows of that split. The whole split is in fig-quad-tripler design
notes, section 4.8. The command of these runs was not recorded.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Group with mismatch
     - Three sigma, deg
   * - upper pairs, four a side
     - 7.0
   * - upper pairs, three a side
     - 5.5

A run with every upper device of one cell 10% larger moved the quadrature
error by -3.5 deg, and the p side alone by half of that (schematic, the
corner, device count and command of that run not recorded). The term is
therefore capacitance on the tank, about 2.7 fF of area-scaled collector and
substrate capacitance per device, and not the switching offset. Fewer
devices a side put less of it on the tank.

2 Change
========

The fourth device of each side (xupper_p4 and xupper_n4) was removed from
tripler_cell. The drive (300 fF of cap_cmim from the follower, 1 kohm of
rsil from vupper), the lower pair, the tail and the tank (two anti-parallel
68 fF halves on a 0.28 nH coil) were not changed.

3 Figures
=========

The table gives every row of one whole sign-off run of the changed design.
Command: ``signoff run signoff/tripler.toml``, schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Worst
     - Corner
   * - function_typical
     - at least 150 mV
     - 287.6 mV
     - tt
   * - function_corners
     - within 4 deg
     - -0.013 deg
     - tt
   * - third_harmonic
     - at least 150 mV
     - 178.2 mV
     - slow_hot
   * - harmonic_rejection
     - at least 20 dB
     - 22.4 dB
     - fast_hot
   * - error_ratio
     - at most 1.5
     - 0.53
     - slow_hot
   * - quadrature_mismatch, 30 samples
     - within 4 deg
     - 5.05 deg, missed
     - tt
   * - flatness
     - at most 3 dB
     - 1.04 dB
     - fast_hot
   * - collector_emitter_peak at 2.7 V
     - at most 1.5 V
     - 1.461 V
     - fast_hot
   * - supply_current
     - at most 25 mA
     - 21.5 mA
     - tt
   * - stability
     - at most 2 mV
     - 0.0009 mV
     - slow_hot
   * - technique_third
     - at most 15 deg
     - 10.9 deg
     - tt
   * - technique_fundamental
     - at most 15 deg
     - 0.13 deg
     - tt

The same design read 5.9 deg (sigma 1.92 deg) over 300 samples at tt,
schematic. The command of that run was not recorded.

4 Conclusion
============

The change brought the row's 30 samples from 6.13 to 5.05 deg, and every
other row of the table was met. The row stayed 1.05 deg over its limit and
was put on the pending list. The change was kept, and this design is the
first cut of fig-quad-tripler quadrature mismatch, third attempt.

Part of the step can come from the draw itself, because the same seeds land
on other devices once the device count changes (fig-quad-tripler quadrature
mismatch, third attempt, section 1.2). The split runs of section 1 point the
same way, 7.0 against 5.5 deg.

Later runs on this design, in the third attempt, measured what this attempt
did not. The upper devices peak at 2.31 mA at tt and 2.74 mA at fast_cold,
past the kit's IKF of 2.25 mA (section 2.3 of that record), and 85% of the
upper-pair term is collector junction capacitance (section 3).

5 Figures not recorded
======================

No other row was recorded for four devices a side, so the cost of the change
in output and rejection is not known. The collector currents were not
probed in this attempt. The run was made before fast_cold and the crossings
were added, and before the core was drawn.
