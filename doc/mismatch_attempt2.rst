======================================================
fig-quad-tripler quadrature mismatch, second attempt
======================================================

The second attempt cut the upper pair of each tripler cell further, from
three to two Nx = 1 devices a side, on the design of fig-quad-tripler
quadrature mismatch, first attempt. The quadrature_mismatch row holds the
output quadrature error, mean plus and minus three sigma over 30 fixed-seed
mismatch samples at tt, within 4 deg.

Every figure below is from the schematic (estimated wire loads, no layout
drawn yet), at tt unless a corner is named. The design of this attempt was
never committed, so the project's history holds no netlist of it.

1 Change
========

The third device of each side was removed from the upper pair of
tripler_cell, which left two Nx = 1 devices a side. The tank was not
retuned (two 68 fF halves on a 0.28 nH coil), and the drive, lower pair and
tail were those of the first attempt.

2 Figures
=========

The table gives the figures recorded for this attempt beside the first
attempt's. The command of the runs of this attempt was not recorded.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - First attempt, three a side
     - Second attempt, two a side
   * - quadrature_mismatch, tt
     - 5.05 deg (30 samples)
     - 4.95 deg
   * - output at fast_hot
     - not recorded
     - 179 mV, tank not retuned

The design notes give 4.95 deg in one list with the first attempt's
30-sample figure (fig-quad-tripler design notes, section 4.8), which reads as
the same statistic. The sample count of the run is not recorded.

3 Conclusion
============

Two devices a side gained 0.10 deg on the first attempt, and the output at
fast_hot fell to 179 mV with the tank left at the first attempt's tuning.
The change was not kept, and the design stayed at three devices a side.

The gain is smaller than the 30-sample draw can move between two designs.
In the third attempt the first cut and candidate A, with the same upper
pairs, read 5.05 and 6.54 deg on their 30 samples against predictions of
5.83 and 5.57 deg (fig-quad-tripler quadrature mismatch, third attempt,
section 4.2).

Fewer devices also carry more collector current each. At three a side the
upper devices already peak past the kit's IKF of 2.25 mA (2.31 mA at tt,
same record, section 2.3), and the third attempt went the other way, to more
units under IKF. After these two attempts the lever left was a
lower-impedance tank with more current into it, which the third attempt
tried.

4 Figures not recorded
======================

The other rows, the other corners, the rejection, the collector currents and
the 300-sample spread of this design were not recorded. The tank was never
retuned for two devices a side, so its figures with a centred tank are not
known.
