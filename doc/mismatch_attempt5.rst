====================================================
fig-quad-tripler quadrature mismatch, fifth attempt
====================================================

The quadrature_mismatch row holds the output quadrature error with ideal
input quadrature, mean plus and minus three sigma over fixed-seed mismatch at
tt, within 4 deg. It is met, but thinly: the revision before this attempt
read 3.90 and 3.92 deg over 300 samples from seeds 1 and 2 (sigma 1.26 deg
each) and 3.84 deg over the row's own 30 samples, all with the core
extracted. This attempt brings the 300-sample figure toward 3.5 deg on two
seeds. It commits the sensitivity run of the fourth attempt as a tool of the
project, measures the table of that revision, predicts each lever from it
and confirms the kept design alone over 300 samples.

Every figure below is from the chain with the drawn core and bias mirror
extracted (Magic, capacitance only) and the other blocks from their
schematics, solved with KLU unless a row says otherwise. Commands marked
*scratch* ran on copies of a run folder under ``build/``, which is never
committed.

1 Method
========

``make sensitivity`` (``sweeps/sensitivity.py``) runs ``signoff sim
signoff/tripler.toml chain --corner tt --samples 0`` and copies its run folder
once for each device group of the I channel. In each copy one group is
changed: an npn13G2 group by +10% of area, through a copy of the kit's
npn13G2 subcircuit whose VBIC instance takes area = 1.1, and a cap_cmim group
by +1% of area. One more copy puts 1 fF on each end of the I tank. The groups
are found by their nets in the extracted core (upper units by collector_i,
lower units by their collector x, input followers by their collector, their
sinks by vsink) and in renamed copies of the output buffer and the mixer quad
load that only the I instances use. ngspice reruns the unchanged copy and
every changed one, at most ``JOBS`` at once, and the chain's own measurement
reads the quadrature error of each.

A group of N devices that moved the error by D has a three-sigma term of
3 D sqrt(2 / N) for npn13G2 (10% of area is one sigma, and the Q twin adds as
much again) and 3 D sqrt(2 / N) / sqrt(A) for cap_cmim of A square microns.
The prediction is the root sum square of the terms. The script fails on a
missing or garbled run folder, a group that finds no device, an ngspice error
or a table that cannot be read. ``tests/test_sensitivity.py`` checks the
arithmetic against the fourth attempt's terms and runs the script with a
stand-in for ngspice. The 15 runs took 59 s of wall time and 170 s of CPU
time on three cores (``/usr/bin/time``).

2 Sensitivity of the revision before
====================================

The table gives the terms of the revision before this attempt, from
``make sensitivity JOBS=3`` (the same command with ``taskset -c 2,3,4``), beside
those of the fourth attempt's kept design.

.. list-table::
   :header-rows: 1
   :widths: 40 10 16 17 17

   * - Group of the I channel
     - Devices
     - Change, deg
     - Three sigma, deg
     - Fourth attempt, deg
   * - upper pair
     - 10
     - +1.895
     - 2.54
     - 2.54
   * - output buffer followers
     - 4
     - +1.013
     - 2.15
     - 2.16
   * - tank cap_cmim
     - 4
     - +3.398
     - 1.18
     - 1.17
   * - mixer quad load (bench)
     - 4
     - +0.347
     - 0.74
     - 0.72
   * - output buffer sinks
     - 8
     - +0.444
     - 0.67
     - 0.65
   * - lower pair
     - 16
     - +0.311
     - 0.33
     - 0.33
   * - input followers and their sinks
     - 16
     - -0.050 and -0.042
     - 0.08 and 0.06
     - 0.07 and 0.06
   * - tail capacitor, couplings, trap capacitors, follower bypass
     - 9
     - 0.090 or less
     - 0.010 or less
     - 0.009 or less
   * - root sum square
     -
     -
     - 3.69
     - 3.68

One femtofarad on each tank end moved the error by +3.00 deg. The power-down
switches left the table as it was. Against this prediction the two seeds of
the revision read 3.90 and 3.92 deg, 6% over.

3 Levers
========

3.1 Predictions
---------------

The fourth attempt names two levers: the upper pairs (2.54 deg) and the
buffer followers (2.15 deg), whose base-collector capacitance (about 1.9 fF a
unit) sits on the tank ends. The table gives each candidate with the
prediction made before it was run, the table of its own run, its least output
at the two weakest corners, and the verdict. Each least output is that of
slow_hot and of slowhbt_fastrc_hot_low where the two read alike after the
tank coil is recentred, from runs at two or three values of l_half
(*scratch*, ``signoff sim`` and copies).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 16 30

   * - Candidate
     - Predicted, deg
     - Own table, deg
     - Least output, mV
     - Verdict
   * - none (section 2)
     - 3.69
     -
     - 172.7 and 171.6
     -
   * - one follower a side, 64 ohm stopper, 165.3 pH
     - 3.36
     - 3.19
     - 169.1 and 169.3
     - kept
   * - as above, 32 ohm stopper
     - about 3.1
     - 3.08
     - about 167.6
     - under the 168 mV margin row
   * - as above, 100 ohm stopper
     - about 3.2
     - 3.16
     - about 169.0
     - no gain
   * - one follower a side, collector taps at n = 0.50
     - 3.12
     -
     - about 158
     - under the 168 mV margin row
   * - buffers on a lower tap of the coil
     - no gain
     -
     -
     - not run
   * - cascode or bootstrap of the followers' base-collector capacitance
     - not buildable
     -
     -
     - not run

3.2 One follower a side
-----------------------

Each buffer had two Nx = 1 followers a side at 0.9 mA, each with its own 64
ohm base stopper. The kept buffer has one at 1.8 mA (IKF 2.25 mA) with one 64
ohm stopper. Scaled as sqrt(N) at an unchanged sensitivity per unit, the
followers' term was predicted to fall from 2.15 to 1.52 deg and the root sum
square to 3.36 deg. The run read 0.52 deg for the followers: the +10% area
step of the single unit moves the error by 0.173 deg, against 0.253 deg for
each of the two units before, at twice the current density. The buffer sinks'
and the mixer quad's terms rose from 0.67 and 0.74 to 0.92 and 1.00 deg,
presumably because one unit drives the output through twice the base
resistance of the pair. The kept table reads 3.19 deg.

Removing a unit took about 1.9 fF off each tank end and moved the tank up.
slow_hot and the hot crossing of slow transistors with fast passives read
182.8 and 153.7 mV at 162 pH, and the coil was recentred at 165.3 pH a half
(0.50 nH differential), where they read 169.1 and 169.3 mV. The least output
falls by 2.3 mV at the crossing and 3.6 mV at slow_hot, and stays over the
168 mV margin row.

3.3 Base stoppers
-----------------

With one unit, a 32 ohm stopper gives the same resistance as the pair of 64
ohm stoppers did. Its table read 3.08 deg (one rsil of w = 2 um, at
165.3 pH), but recentred the weakest corners read about 167.6 mV (two 64
ohm stoppers in parallel, from 165.8 and 169.7 mV at 164.4 pH), under the
margin row. A 100 ohm stopper read 3.16 deg and about 169.0 mV, so the
stopper was left at 64 ohm. The rest bench reads at most 0.0089 mV with the
kept stopper (slow_cold), against 2 mV.

3.4 Collector taps
------------------

With the kept table the collector term is U = 2.55 deg and the end terms
(tank capacitor, quad, sinks, followers) add to E = 1.88 deg, so the spread
is least at n = 0.55 sqrt(E / U) = 0.47. At n = 0.50 the table predicts
3.12 deg. The recentred output falls to about 158 mV (slow_hot 178.3 and
166.6 mV, the crossing 135.7 and 148.7 mV, at 162 and 165 pH), because the
collectors' capacitance reaches the tank less and the tank must be moved
further. The tap stays at 0.55.

3.5 Buffers on a lower tap, cascode and bootstrap
-------------------------------------------------

At a fixed output the buffer-side terms (followers, sinks, quad) scale with
the buffers' tap ratio and the other terms with its inverse. With 2.37 and
2.82 deg in the table of section 2 the best ratio is sqrt(2.82 / 2.37) = 1.09,
above the end, and with the kept table it is higher still, so no lower tap
gains. A follower's collector already sits at AC ground, so a cascode leaves
the base-collector capacitance between the tank end and AC ground. A
bootstrap must move the collector with the base and at least a V_BE over it,
about vdd + 0.9 V, because the tank ends sit at vdd through the coil. Neither
was run.

3.6 Levers in the drawn core
----------------------------

The upper pairs now carry 64% of the variance (2.55 deg). Four upper units a
side in place of five would scale their term by sqrt(4 / 5) to 2.28 deg and
the root sum square to 2.98 deg, but the units peak at 1.84 mA at fast_cold
with five (fourth attempt, section 5), so four would peak near 2.3 mA, over
IKF. That lever needs the drawn core and was not run.

4 Kept design
=============

The kept design has one buffer follower a side at 1.8 mA with a 64 ohm base
stopper and the tank coil at 165.3 pH a half. Its table is given below,
from ``make sensitivity JOBS=3``.

.. list-table::
   :header-rows: 1
   :widths: 50 10 20 20

   * - Group of the I channel
     - Devices
     - Change, deg
     - Three sigma, deg
   * - upper pair
     - 10
     - +1.901
     - 2.55
   * - tank cap_cmim
     - 4
     - +3.434
     - 1.19
   * - mixer quad load (bench)
     - 4
     - +0.473
     - 1.00
   * - output buffer sinks
     - 8
     - +0.613
     - 0.92
   * - output buffer followers
     - 2
     - +0.173
     - 0.52
   * - lower pair
     - 16
     - +0.310
     - 0.33
   * - input followers and their sinks
     - 16
     - -0.048 and -0.042
     - 0.07 and 0.06
   * - tail capacitor, couplings, trap capacitors, follower bypass
     - 9
     - 0.090 or less
     - 0.010 or less
   * - root sum square
     -
     -
     - 3.19

One femtofarad on each tank end moves the error by +3.03 deg.

5 Predictions against runs
==========================

The table compares the prediction with the kept design's runs. The standard
error of the three-sigma bound is sigma sqrt(1 / N + 9 / (2 (N - 1))) for a
normal draw. Commands: ``taskset -c 2,3,4 make mismatch300 SEED=1 JOBS=3``
and ``SEED=2`` (``signoff sim signoff/tripler.toml chain --corner tt
--samples 300 --seed N -j 3``), which took 1050 s and 996 s of wall time and
3058 s and 2956 s of CPU time.

With KLU the operating point failed on 32 of the 300 samples of each seed
(timestep too small after gmin and source stepping), so neither command gave
a figure of its own. Each failed sample's own run deck was rerun unchanged
but for the solver, with Sparse (*scratch*), and the figures below take those
32 values with the other 268 from the signoff runs. Three samples of each
seed that converged with KLU read the same with Sparse to 1e-6 deg. The
tripler configuration has since gone back to Sparse (fig-quad-tripler design
notes, section 8.7), so ``make mismatch300`` now solves every sample with
Sparse; the two seeds were not run again after that change.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 22 20

   * - Run
     - Mean, deg
     - Sigma, deg
     - Bounds, deg
     - Figure, deg
   * - prediction
     -
     -
     -
     - 3.19
   * - 300 samples, seed 1
     - +0.06
     - 1.09
     - -3.21 to +3.33
     - 3.33 +/- 0.15
   * - 300 samples, seed 2
     - +0.10
     - 1.09
     - -3.17 to +3.37
     - 3.37 +/- 0.15
   * - first 30 samples of seed 1
     - -0.15
     - 1.01
     - -3.19 to +2.88
     - 3.19 +/- 0.44

Both seeds read under 3.5 deg, 4% and 6% over the prediction, as the
revision before read 6% over its own. No sample of the 600 lies outside
4 deg. Sigma fell from 1.26 to 1.09 deg. The row's own 30 samples were not
run with this revision (section 7); the first 30 samples of seed 1 are given
in their place only as an indication, and the first 30 of seed 2 read
4.33 +/- 0.59 deg, so a 30-sample figure can still cross 4 deg on a bad draw.

6 Figures of the kept design
============================

The kept design was judged at the five corners of ``signoff/tripler.toml``
(``signoff sim signoff/tripler.toml BENCH --corner tt,slow_cold,slow_hot,fast_hot,fast_cold
--samples 0 -j 3``, KLU) and at the ten crossings of ``signoff/crossings.toml``.
With KLU the operating point failed at seven of the ten crossings for the
chain and breakdown benches and at five for the rest bench, and it fails at
three crossings of the chain on the revision before this attempt too. The
crossing figures are therefore from the signoff runs' own decks rerun with
Sparse (*scratch*), which read the same as KLU wherever KLU converged. The
table gives the worst of each figure against the revision before (the CI run
of the README).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Kept design
     - Before
   * - least output, corners
     - 169.1 mV, slow_hot
     - 172.7 mV, slow_hot
   * - least output, crossings
     - 169.3 mV, slowhbt_fastrc_hot_low
     - 171.6 mV, slowhbt_fastrc_hot_low
   * - HRR, corners
     - 32.47 dB, fast_hot
     - 30.39 dB, fast_hot
   * - HRR, crossings
     - 33.22 dB, fast_hot_low
     - 31.28 dB, fast_hot_low
   * - V_CE at 2.7 V, corners
     - 1.444 V, fast_cold
     - 1.444 V, fast_cold
   * - V_CE at 2.7 V, crossings
     - 1.488 V, slowhbt_fastrc_hot
     - 1.488 V, slowhbt_fastrc_hot
   * - supply current at tt
     - 24.33 mA
     - 24.33 mA
   * - flatness
     - 1.01 dB, fast_hot
     - 1.01 dB, fast_hot
   * - error ratio
     - 0.65, slow_hot
     - 0.65, slow_hot
   * - ringing, corners and crossings
     - 0.0150 mV, fasthbt_slowrc_cold_low
     - 0.0146 mV, fasthbt_slowrc_cold_low
   * - quadrature error without mismatch
     - 0.061 deg, slow_hot
     - 0.063 deg, slow_hot

Every row of the specification and both margin rows hold at every corner and
crossing. The least output loses 3.6 mV and keeps 1.1 mV over the 168 mV
margin row, HRR gains about 2 dB, and V_CE, the supply current, the error
ratio and the flatness do not move.

The model bench at the five corners (``signoff sim signoff/tripler.toml
model --corner tt,slow_cold,slow_hot,fast_hot,fast_cold --samples 0 -j 3``)
was started on the kept design but had not finished when this record was
written, so both model rows are not judged on it.

7 Runs not made
===============

No full ``signoff run`` of any configuration was made with this revision, so
the row's own 30 samples, the technique, power_down and wake benches, the
planted faults, the load range and the coil sweep were not run. The
schematic's 300-sample run was not made. The candidates of section 3 ran on
the sensitivity table and on the two weakest corners only, and none but the
kept design was run over 300 samples.
