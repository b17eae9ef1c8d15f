=====================================================
fig-quad-tripler quadrature mismatch, third attempt
=====================================================

The quadrature_mismatch row holds the output quadrature error, mean plus and
minus three sigma over fixed-seed mismatch at tt, within 4 deg. It counts as
closed when a 300-sample run is within 4 deg and the row's own 30 samples read
3.5 deg or less. The first cut read 5.05 deg on the row's 30 samples and 5.9
deg on 300 (sigma 1.92 deg). This attempt measures the sensitivity of the
output phase to each device group, splits the upper-pair term into its parts,
and tries the levers of fig-quad-tripler architecture, section 3.6.

Every figure below is from the schematic (estimated wire loads, no layout
extracted), with signoff 1.6c, ngspice and the kit's corner models. Each table
names the command that made it. Commands marked *scratch* ran in the root of a
scratch copy of the project under ``build/``, which is never committed.

1 Method
========

1.1 Sensitivity runs
--------------------

In the scratch copies the I cell, the two I-input followers (xfollow_ip and
xfollow_in), the I output buffer and the I mixer quad load have their own
subcircuit names, so one group of the I channel can be changed alone. Each run
changes one thing and is compared with the unchanged copy, which reads the
committed -0.013 deg. The command is ``signoff sim signoff/tripler.toml chain
--corner tt --samples 0 -j 1`` (scratch).

A +10% area change is made by Nx (1.1 for Nx = 1, 4.4 for Nx = 4). The kit's
mismatch model scales the VBIC area instead, which differs from the Nx
formulas in a few exponents. Both were run on the upper pair and agree within
4% (section 3).

1.2 Prediction from the table
-----------------------------

Each npn13G2 has its own area draw of 10% at one sigma, whatever its Nx. If a
group of N devices moves the error by D for +10% of area, each device adds a
variance of (D / N)^2, and the Q channel adds as much again. Each tank
cap_cmim half has a sigma of 1% over the square root of its area in square
microns, and its term comes from a +1% area run. The root sum square of the
groups is the predicted three-sigma figure. For the first cut it gives 5.83
deg against the recorded 5.9 deg over 300 samples, so it ranks candidates
without the noise of a 30-sample draw. The 30-sample draw moves with every
change of device count, since the same seeds land on other devices.

2 Sensitivity at tt, first cut
==============================

2.1 Device groups
-----------------

The table gives the change of output quadrature error for +10% of area on one
group of the I channel, and the three-sigma term that the group and its Q twin
predict. Command: ``signoff sim signoff/tripler.toml chain --corner tt
--samples 0 -j 1`` (scratch), schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 10 20 20

   * - Change on the I channel
     - Devices
     - Change, deg
     - Three sigma, deg
   * - upper pair, both sides, Nx = 1.1
     - 6
     - +2.85
     - 4.93
   * - upper pair, p side alone
     - 3
     - +1.38
     -
   * - upper pair, n side alone
     - 3
     - +1.40
     -
   * - lower pair, Nx = 4.4
     - 4
     - +0.55
     - 1.16
   * - input followers, follower devices, Nx = 1.1
     - 8
     - -0.11
     - 0.17
   * - input followers, sinks alone, Nx = 4.4
     - 2
     - -0.04
     - 0.11
   * - output buffer, followers, Nx = 1.1
     - 4
     - +0.26
     - 0.55
   * - output buffer, sinks, Nx = 4.4
     - 2
     - +0.46
     - 1.39
   * - tank cap_cmim, w and l times sqrt(1.1)
     - 2
     - +44.45
     - 2.22
   * - mixer quad load (bench), Nx = 1.1
     - 4
     - +0.49
     - 1.04
   * - root sum square
     -
     -
     - 5.83

The tank row is far from linear at +10%. Its three-sigma term comes from a
+1% area run, which moved the error by +4.97 deg.

2.2 Fixed capacitance on the tank
---------------------------------

The table gives the change for an ideal capacitor of 1 fF added from the I
tank to ground. Command as in section 2.1 (scratch), schematic.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Added capacitance
     - Change, deg
   * - 1 fF on tank_i_p
     - +0.91
   * - 1 fF on tank_i_p and 1 fF on tank_i_n
     - +1.82

The tank at rest peaks at 24.44 GHz with 390 ohm differential and a loaded Q
of 9.1 (an AC current source across the I tank of a scratch copy, inputs at
rest). Q_L / C predicts 1.73 deg per femtofarad a side, close to the 1.82
measured.

2.3 Collector currents
----------------------

The collector currents were probed with a 0 V source in series with the
collector of every upper and lower device of the I cell, in a scratch copy of
tripler_cell. A scratch copy of the chain deck saved the probe currents and
wrote them with wrdata, and the peak and the mean were taken over 2 to 4 ns.
The probe current is the collector terminal current, so it includes the
displacement current of the collector junctions. The probes moved the
quadrature error by 2e-5 deg. The table gives the worst device of each group.
Command: ``signoff sim signoff/tripler.toml chain --corner C --samples 0 -j
1`` (scratch), schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Upper, peak, mA
     - Upper, mean, mA
     - Lower Nx = 4, peak, mA
     - Lower Nx = 4, mean, mA
   * - tt
     - 2.31
     - 0.72
     - 4.43
     - 1.09
   * - slow_cold
     - 1.92
     - 0.66
     - 4.36
     - 0.99
   * - slow_hot
     - 1.51
     - 0.60
     - 3.63
     - 0.91
   * - fast_hot
     - 2.45
     - 0.79
     - 4.41
     - 1.19
   * - fast_cold
     - 2.74
     - 0.71
     - 4.53
     - 1.07

The kit's IKF is 2.25 mA at Nx = 1 and 9 mA at Nx = 4. The upper devices peak
3% past it at tt and 22% past it at fast_cold. The lower devices peak at about
half of theirs, 1.1 mA per Nx = 1 equivalent at tt.

3 Split of the upper-pair term
==============================

The +10% upper-pair term (2.85 deg) equals 1.57 fF a side of fixed
capacitance. By hand, each upper device puts 2.80 fF of junction capacitance
on the collector at its bias (0.59 fF of base-collector overlap, 0.37 fF
intrinsic and 0.86 fF extrinsic base-collector junction, 0.98 fF
collector-substrate junction), so 10% of three devices adds 0.84 fF a side.
Counted as fixed capacitance that is 1.53 deg, and the 1.32 deg left would be
delay.

To test that split, a scratch copy of the kit's npn13G2 subcircuit was given
one multiplier for each group of area-scaled parameters, and the six upper
devices of the I cell used it. The table gives the change when one group is
scaled by 1.1. Command as in section 2.1 (scratch), schematic.

.. list-table::
   :header-rows: 1
   :widths: 65 35

   * - Parameters scaled by 1.1 on the six upper devices
     - Change, deg
   * - every area-scaled parameter, as the mismatch model does
     - +2.95
   * - Nx = 1.1, as in section 2.1
     - +2.85
   * - collector-substrate junction (cjcp)
     - +0.54
   * - base-collector overlap (cbco)
     - +0.53
   * - extrinsic base-collector junction (cjep)
     - +0.94
   * - intrinsic base-collector junction (cjc)
     - +0.53
   * - all four collector junctions together
     - +2.52
   * - base-emitter junction and overlap (cje, cbeo)
     - +0.38
   * - knee current (ikf)
     - +0.12
   * - saturation and leakage currents, itf
     - -0.02
   * - series resistances (re, rcx, rci, rbx, rbi, rbp)
     - -0.04
   * - thermal resistance and capacitance
     - -0.005
   * - every group but the collector junctions
     - +0.44

The collector junctions carry 85% of the term and the rest of the device 15%,
most of it base-emitter capacitance. The knee current carries 0.12 deg, 4% of
the term, although the devices peak at IKF. The mechanism of fig-quad-tripler
architecture, section 3.6 (delay under high injection near IKF) is therefore
refuted. The term is junction capacitance on the tank.

The collector-substrate junction behaves as fixed capacitance. It adds 0.29
fF a side and moves the error by 0.54 deg, which is the 1.82 deg per
femtofarad of section 2.2. The base-collector junctions act about twice their
static size (3.6 deg per femtofarad a side). The tank voltage that they couple
onto the base, behind its base resistance, returns amplified in the collector
current. The static split above therefore reads 1.53 deg of tank capacitance
and 1.32 deg of remainder. About 1.0 deg of the remainder is the same
base-collector capacitance raised by this feedback, and 0.44 deg is input
capacitance and delay. These parts add up to the area-scaled 2.95 deg rather
than the 2.85 deg of Nx = 1.1.

The upper drive does not change this ratio. The table gives the upper-pair
term against the series drive capacitor, each from a base and a +10% run.
Command as in section 2.1 (scratch), schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Series drive capacitor
     - Output at tt, mV
     - Upper-pair term, deg
     - Ratio, deg/V
   * - 150 fF
     - 258
     - 2.47
     - 9.6
   * - 200 fF
     - 272
     - 2.63
     - 9.7
   * - 300 fF (first cut)
     - 288
     - 2.85
     - 9.9
   * - 600 fF
     - 303
     - 3.11
     - 10.3

4 Levers
========

4.1 Candidates
--------------

Every candidate but the first cut makes the lower pairs, the follower sinks
and the buffer sinks Nx = 1 units, each with its own degeneration resistor of
four times the value. B to H resize the tank cap_cmim to keep the rest peak
at 24.44 GHz within 20 MHz. C to H also lower the coil, and the tank
impedance with it, and set the tail for the current. The table gives the
sizes and the tank at rest (AC current source across the I tank, scratch,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Candidate
     - Upper a side
     - Coil, nH
     - Tail, ohm
     - Tank cap side, um
     - Tank at rest, ohm
     - Loaded Q
   * - first cut
     - 3
     - 0.280
     - 77
     - 6.70
     - 390
     - 9.1
   * - A
     - 3
     - 0.280
     - 77
     - 6.70
     - 391
     - 9.1
   * - B
     - 4
     - 0.280
     - 77
     - 6.65
     - 360
     - 8.4
   * - C
     - 4
     - 0.238
     - 80
     - 7.28
     - 315
     - 8.7
   * - D
     - 4
     - 0.224
     - 69
     - 7.52
     - 295
     - 8.6
   * - E
     - 4
     - 0.210
     - 64
     - 7.79
     - 277
     - 8.6
   * - F
     - 5
     - 0.210
     - 58
     - 7.74
     - 254
     - 7.9
   * - G
     - 5
     - 0.196
     - 58
     - 8.04
     - 241
     - 8.0
   * - H
     - 5
     - 0.182
     - 54
     - 8.38
     - 225
     - 8.0

4.2 Figures
-----------

The table gives, for each candidate, the least output and rejection over the
five corners with the corner, the supply current at tt, the worst upper-device
peak at tt and fast_cold, the prediction of section 1.2 and the row's 30
samples. Commands: ``signoff sim signoff/tripler.toml chain --corner
tt,slow_cold,slow_hot,fast_hot,fast_cold --samples 0 -j 2`` and ``signoff sim
signoff/tripler.toml chain --corner tt --samples 30 -j 2`` (scratch), probes
as in section 2.3, schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 10 16 12 12 10

   * - Candidate
     - h3_min_mv
     - hrr_min_db
     - idd_ma at tt
     - Upper peak tt, fast_cold, mA
     - Predicted three sigma, deg
     - 30 samples, deg
     - Verdict
   * - first cut
     - 178.2 slow_hot
     - 22.36 fast_hot
     - 21.50
     - 2.31, 2.74
     - 5.83
     - 5.05
     - past IKF
   * - A
     - 176.2 slow_hot
     - 22.40 fast_hot
     - 21.56
     - 2.30, 2.67
     - 5.57
     - 6.54
     - past IKF
   * - B
     - 182.7 slow_hot
     - 22.30 fast_hot
     - 21.56
     - 1.85, 2.30
     - 6.05
     - 5.51
     - past IKF
   * - C
     - 157.9 slow_hot
     - 22.59 fast_hot
     - 21.32
     - 1.78, 2.04
     - 5.06
     - 4.52
     - rows met
   * - D
     - 159.3 slow_hot
     - 21.96 fast_hot
     - 22.38
     - 1.94, 2.23
     - 4.93
     - 4.38
     - rows met, committed
   * - E
     - 154.9 slow_hot
     - 21.63 fast_hot
     - 23.03
     - 2.02, 2.33
     - 4.71
     - 4.15
     - past IKF
   * - F
     - 164.8 slow_hot
     - 20.89 fast_hot
     - 23.99
     - 1.80, 2.07
     - 5.07
     - 5.55
     - rows met
   * - G
     - 155.2 slow_hot
     - 21.00 fast_hot
     - 23.98
     - 1.79, 2.06
     - 4.77
     - 5.24
     - rows met
   * - H
     - 147.9 slow_hot
     - 20.75 fast_hot
     - 24.65
     - 1.85, 2.14
     - 4.55
     - 5.01
     - output missed

The Nx = 1 units alone (A) trim the prediction by 0.26 deg. The lower-pair
term falls from 1.16 to 0.65 deg and the buffer-sink term from 1.39 to 0.84
deg, and the upper pair still peaks past IKF. A fourth upper unit a side (B)
brings the peak under IKF at tt but adds its junction capacitance, and each
unit's term falls only 5% at the lower current density. At fast_cold the
peak stays past IKF (2.30 mA) until the tank swing falls with the impedance
(C and D).

Lowering the tank impedance scales every tank term with it and the output too.
Across C to H the prediction follows the output at slow_hot, within 0.2 deg of
4.8 deg times h3 at slow_hot over 155 mV. The current lever barely moves that
line, because a fifth unit a side is needed to keep the peak under IKF and the
loaded Q falls. At the 150 mV limit with no margin the line gives about 4.6
deg. None of these levers can reach 4 deg on the schematic.

Lowering the tank impedance also costs the crossing of slow transistors with
fast passives, hot, at 2.3 V, which the first cut already missed. The table
gives h3_min_mv there, from a scratch corner (hbt wcs, res and cap bcs, 85 C,
2.3 V). Command: ``signoff sim signoff/tripler.toml chain --corner
xing_slow_hbt_fast_passives_hot --samples 0 -j 2`` (scratch), schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Candidate
     - h3_min_mv at the crossing
   * - first cut
     - 141.3
   * - D
     - 122.0
   * - E
     - 117.8
   * - G
     - 116.6

5 Best candidate
================

Candidate D is the best candidate of the attempt: four upper units a side, the
lower pairs, follower sinks and buffer sinks as Nx = 1 units, a 0.224 nH coil,
a 69 ohm tail and 86 fF tank halves. Every device stays under IKF at every
corner, and its 30 samples read under the first cut's. G predicts 0.16 deg less but leaves 5 mV
of output at slow_hot, 1.0 dB of rejection and 1 mA of supply current, and its
30 samples read 5.24 deg. The table compares the rows of the whole sign-off
run of the first cut and of D. Command: ``signoff run signoff/tripler.toml
-j 2``, schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - First cut
     - D
   * - function_typical
     - 287.6 mV
     - 252.3 mV
   * - third_harmonic
     - 178.2 mV, slow_hot
     - 159.3 mV, slow_hot
   * - harmonic_rejection
     - 22.36 dB, fast_hot
     - 21.96 dB, fast_hot
   * - error_ratio
     - 0.530, slow_hot
     - 0.675, slow_hot
   * - quadrature_mismatch, 30 samples
     - 5.05 deg, missed
     - 4.39 deg, missed
   * - flatness
     - 1.04 dB, fast_hot
     - 1.01 dB, fast_cold
   * - collector_emitter_peak at 2.7 V
     - 1.479 V, fast_cold
     - 1.484 V, fast_cold
   * - supply_current
     - 21.50 mA
     - 22.38 mA
   * - stability
     - 239.8 mV at fast_cold, missed
     - 187.1 mV at fast_cold, missed
   * - technique_third
     - 10.88 deg
     - 9.00 deg
   * - technique_fundamental
     - 0.13 deg
     - 1.72 deg

D reads 4.38 deg on its 30 samples in the scratch copy and 4.39 deg in a
netlist of the same circuit written in another device order. The stability row fails at
fast_cold on both, from the common-mode oscillation of fig-quad-tripler
architecture, section 4, which is mended separately. It reads 0.0008 to
0.0009 mV at the other corners.

The table gives further figures of D, schematic.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Figure
     - Value
     - Command
   * - quadrature_mismatch, 300 samples
     - 4.76 deg (sigma 1.57 deg), missed
     - ``signoff sim signoff/tripler.toml chain --corner tt --samples 300 -j 2 --seed 1``
   * - vce_peak_v at 2.7 V, fast_cold
     - 1.484 V
     - ``signoff sim signoff/tripler.toml breakdown rest --corner fast_cold,fast_hot --samples 0 -j 2``
   * - vce_peak_v at 2.7 V, fast_hot
     - 1.470 V
     - as above
   * - ring_mv, fast_cold
     - 187.07 mV, missed
     - as above
   * - ring_mv, fast_hot
     - 0.0008 mV
     - as above
   * - upper peak, every corner
     - 1.26 to 2.23 mA
     - probes as in section 2.3
   * - lower unit peak, every corner
     - 0.98 to 1.20 mA
     - probes as in section 2.3
   * - buffer follower peak, tt, fast_hot, fast_cold
     - 1.76 to 1.86 mA
     - probes as in section 2.3

The 300-sample figure agrees with the prediction (4.93 deg) and is 19% under
the first cut's 5.9 deg. The row stays pending with 4.76 deg over 300 samples
and 4.39 deg over its own 30.

6 Lever adopted
================

D was not adopted. Once the core was drawn, the extracted wiring detuned the
tank and loaded the drive nets, and the crossing of slow transistors with fast
passives, hot, lost the most. A lower-impedance tank there reads 122 mV on the
schematic before extraction, and no retune of it reaches 150 mV at that
crossing and at slow_hot together. The output at the weakest corner is the
binding row, and the spread scales with the output, so the design keeps the
units of A, moves to five upper units a side to stay under IKF at every
corner, and raises the tank impedance instead (0.30 nH). The figures of that
design are in the design notes, section 6. The row stays pending.

7 Runs not made
===============

The first cut's 300-sample figure (5.9 deg) is taken from the earlier record
and was not repeated. No candidate but D was run over 300 samples or through
the quadrature, flatness, breakdown, rest and technique benches. No layout was
extracted, so the shift of the draw on the extracted netlist is not known.
Only one crossing was run. A tank capacitor of four times the area at the same
capacitance (each half made of two capacitors of twice the value in series)
would halve the tank term, which the prediction puts at 4.65 deg for D. It
changes the core's topology and was not tried.