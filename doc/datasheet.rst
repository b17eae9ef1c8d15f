===============================================
fig-quad-tripler: 24 GHz quadrature LO tripler
===============================================

1 Description
=============

fig-quad-tripler turns an 8 GHz I/Q pair into a 24 GHz I/Q pair for the LO
port of a down-conversion mixer in a 24 GHz radar receiver on IHP SG13G2. It
runs from 2.3 to 2.7 V over -40 to 85 C and drives the bases of an npn13G2
switching quad directly.

Each channel stacks an upper pair, switched by one input, on a push-push lower
pair driven by the other input. The lower pair's second harmonic is injected
into the upper pair's emitters, where it adds to the pair's own third harmonic
and cancels part of its fundamental. The output phase then tends to
phi_I + 2 phi_Q, so an input quadrature error reaches the output about once
rather than three times. A series trap across each output pair, resonant at
8 GHz, shorts the fundamental that the tank and the buffer leave, so the
harmonic rejection holds from 10 to 30 fF of LO wiring per line. There is no
trim, so every figure below is untrimmed.

Every figure in this datasheet is marked with its source:

=========== =====================================================================
Source      Meaning
=========== =====================================================================
extracted   ngspice on the whole chain with tripler_core from its extracted
            layout (capacitance only) and every other block from its schematic
schematic   ngspice on the whole chain with every block from its schematic
model       the real-number SystemVerilog model in Icarus Verilog
=========== =====================================================================

The runs are named in each section. "The sign-off run" is one whole
``signoff run signoff/tripler.toml`` of this revision (signoff 1.6c, ngspice
45, the kit's corner models). Its table prints "on the schematic" beside every
row, but the run simulates the extracted core, because tripler_core has its
layout key in that configuration.

2 Block diagram
===============

The four input followers are shared by both cells. The drawn core holds the
followers and both cells with their tails and tank capacitors. The coils,
their centre-tap resistors, the buffers, the output traps and the bias mirror
stay schematic.

::

   in_i_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> I cell upper pair --+--> tank_i --> BUFFER --> TRAP --> out_i_p/n
                                      +-------------> Q cell lower pair   |    (coil, 4 ohm tap to vdd)
   in_q_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> Q cell upper pair --+--> tank_q --> BUFFER --> TRAP --> out_q_p/n
                                      +-------------> I cell lower pair
   iref (100 uA) --> BIAS MIRROR --> vfollow, vsink, vupper, vsink_buffer
   |<-------------------- drawn core: tripler_core --------------------->|

Each TRAP is a 3.0 nH coil between two 0.26 pF capacitors across the output
pair, series resonant at 8 GHz. The blocks are listed below with their files.

================ ============================================= ===========================================================
Block            File                                          Contents
================ ============================================= ===========================================================
bias_mirror      circuits/bias_mirror.spice                    reference string for vfollow and vsink, vupper network,
                                                               buffer sink bias
input_follower   circuits/input_follower.spice                 1 pF input coupling, four unit followers, four unit sinks
tripler_cell     circuits/tripler_cell.spice                   300 fF upper drive coupling, upper pair of 5 units a side,
                                                               lower pair of 8 units a side with 20 ohm each, tail,
                                                               tank capacitor halves of 60 fF
tripler_core     circuits/tripler_core.spice,                  four followers and two cells, cross-connected; drawn
                 layout/tripler_core.py
output_buffer    circuits/output_buffer.spice                  emitter followers with 64 ohm base stoppers, unit sinks
center_tap_coil  circuits/center_tap_coil.spice                lumped coil, k = 0.5, Q = 10 at 24 GHz: 0.30 nH for
                                                               the tanks, 3.0 nH for the traps
quad_tripler     circuits/quad_tripler.spice                   top level, 4 ohm centre-tap resistors, output traps
                                                               (3.0 nH between two 0.26 pF), wire loads
================ ============================================= ===========================================================

3 Ports
=======

The top level is ``quad_tripler``, whose ports are listed below. The inputs
are AC-coupled. The outputs sit at vdd - V_BE and are DC-coupled to the quad.

=================================== ========= =====================================================
Port                                Direction Description
=================================== ========= =====================================================
vdd, gnd                            supply    2.3 to 2.7 V
iref                                input     100 uA reference current into the IP
in_i_p, in_i_n, in_q_p, in_q_n      input     8 GHz, 300 mV peak differential per pair, 50 ohm source
out_i_p, out_i_n, out_q_p, out_q_n  output    24 GHz LO into the mixer quad bases
=================================== ========= =====================================================

4 Operating conditions
======================

The specification's ranges and the test conditions of every bench are given
below.

======================= ===========================================================
Condition               Value
======================= ===========================================================
Supply                  2.3 to 2.7 V
Temperature             -40 to 85 C
Input                   sine, 150 mV peak per side in antiphase, through 50 ohm per
                        side, in_q lagging in_i by 90 deg
Input frequency         7.9 to 8.1 GHz
Reference               100 uA into iref, counted in the supply current
Load per channel        four npn13G2 (Nx = 1) of a mixer quad on 1 mA tails, 300 ohm
                        rppd collector loads to a separate supply, 20 fF per LO line
                        (10 to 30 fF in section 8)
Measurement window      2 to 4 ns, 16 input periods
======================= ===========================================================

The corners of the sign-off run are:

=========== ======== ===== ===== ===== ===== ======
Corner      Process  hbt   res   cap   vdd   temp
=========== ======== ===== ===== ===== ===== ======
tt          tt       typ   typ   typ   2.5 V 27 C
slow_cold   ss       wcs   wcs   wcs   2.3 V -40 C
slow_hot    ss       wcs   wcs   wcs   2.3 V 85 C
fast_hot    ff       bcs   bcs   bcs   2.7 V 85 C
fast_cold   ff       bcs   bcs   bcs   2.7 V -40 C
=========== ======== ===== ===== ===== ===== ======

The breakdown row runs at 2.7 V at every corner.

5 Electrical characteristics
============================

Every row of the specification is listed with its limit, its worst value over
the corners, where that value was found and the margin left. All values come
from the sign-off run with the core extracted, except the 300-sample mismatch
figure, which comes from ``make mismatch300`` (extracted).

=========================================== =============== ================== =========== ============== =========
Row                                         Limit           Worst              Corner      Margin         Source
=========================================== =============== ================== =========== ============== =========
Third-harmonic output, per side             at least 150 mV 170.8 mV           slow_hot    20.8 mV        extracted
Lesser of HRR1 and HRR2, differential       at least 20 dB  28.13 dB           fast_hot    8.13 dB        extracted
Error ratio, 5 deg input error              at most 1.5     0.73               slow_hot    0.77           extracted
Output quadrature error, mean and 3 sigma,  within 4 deg    5.06 deg, unmet    tt          -1.06 deg      extracted
30 samples
Same, 300 samples                           within 4 deg    5.19 deg, unmet    tt          -1.19 deg      extracted
Output amplitude, 7.9 to 8.1 GHz input      within 3 dB     0.90 dB            fast_cold   2.10 dB        extracted
Peak V_CE of any npn13G2 at 2.7 V           at most 1.5 V   1.455 V            fast_cold   0.045 V        extracted
Supply current at typical                   at most 25 mA   24.42 mA           tt          0.58 mA        extracted
Technique, third-harmonic peak              within 15 deg   10.3 deg           tt          4.7 deg        extracted
Technique, fundamental minimum              within 15 deg   7.5 deg            tt          7.5 deg        extracted
Model against transistors, 24 GHz output    within 1.5 dB   -1.27 dB           tt          0.23 dB        model and
                                                                                                          extracted
=========================================== =============== ================== =========== ============== =========

The specification judges the error ratio, the mismatch row and the peak V_CE
on the schematic. The sign-off run holds the extracted core to them as well.
The rows that the locked limits add for the main function and for stability
are met too: the output quadrature error without mismatch is at most
0.062 deg (slow_hot), the least output at tt alone is 309.9 mV, and the
ringing left 4 to 5 ns after a 50 mV, 20 ps supply kick is at most
0.0051 mV (slow_cold), against 2 mV. The project's own row on the model's
output is in section 9.

The stretch rows gate nothing. The least output is 170.8 mV against
250 mV (unmet), and the worst error ratio is 0.73 against 1.1 (met). The
project's two margin rows, 1 dB over the specification's output and
rejection, are met: 170.8 mV against 168 mV (slow_hot) and 28.13 dB against
21 dB (fast_hot).

The values at every corner are:

=========== ============ ============ =========== ========== ============= ==========
Corner      h3 per side  HRR          Error ratio Flatness   V_CE at 2.7 V Ringing
=========== ============ ============ =========== ========== ============= ==========
tt          309.9 mV     33.09 dB     0.62        0.26 dB    1.422 V       0.0027 mV
slow_cold   251.1 mV     33.06 dB     0.58        0.78 dB    1.386 V       0.0051 mV
slow_hot    170.8 mV     31.12 dB     0.73        0.85 dB    1.367 V       0.0025 mV
fast_hot    256.1 mV     28.13 dB     0.38        0.89 dB    1.371 V       0.0010 mV
fast_cold   326.4 mV     29.71 dB     0.26        0.90 dB    1.455 V       0.0018 mV
=========== ============ ============ =========== ========== ============= ==========

.. image:: output_spectrum.png
   :alt: output spectrum at tt

The output spectrum at tt is taken from the chain bench's table of the
sign-off run over its 2 to 4 ns window (extracted).

.. image:: frequency_response.png
   :alt: output amplitude against input frequency

The output against input frequency comes from ``make response`` (extracted),
which runs the chain from 7.6 to 8.4 GHz in 0.1 GHz steps at every corner,
outside CI. Within the specified 7.9 to 8.1 GHz the least output is 155.0 mV
(slow_hot, 8.1 GHz). Above the specified band the slow_hot output falls under
150 mV from 8.2 GHz (140.0 mV) and reaches 114.7 mV at 8.4 GHz, because the
tank is detuned low at that corner. No row of the specification covers that
band.

6 Technique
===========

The technique is confirmed on the whole chain at tt. The Q input lag is swept
over 24 points, 15 deg apart, and the I output is read. The third harmonic
peaks 10.3 deg from quadrature and the fundamental reaches its minimum 7.5 deg
from quadrature, both within the specification's 15 deg (sign-off run,
technique bench, extracted). The output traps hold the fundamental at the
output to 14 to 28 mV over the whole sweep, against 38 to 70 mV before them,
and leave its minimum where the cells put it.

.. image:: technique_sweep.png
   :alt: third harmonic and fundamental against lower-pair drive phase

7 Mismatch
==========

The output quadrature error with ideal input quadrature spreads over mismatch
by more than the specification allows. The row is unmet, recorded as out of
reach on three attempts, and stays on the pending list. The runs of this
revision that measured it are:

============================================ ======= ========= ========== ===================
Run                                          Samples Source    Sigma      Mean and 3 sigma
============================================ ======= ========= ========== ===================
sign-off run, the row's own samples          30      extracted 1.65 deg   -4.86 to 5.06 deg
``make mismatch300``                         300     extracted 1.71 deg   -5.19 to 5.08 deg
============================================ ======= ========= ========== ===================

In the 300-sample run the mean is -0.05 deg, the samples span -5.44 to
5.39 deg, and 5 of the 300 lie outside 4 deg. The output traps lowered the
spread from the 5.95 deg of the revision before them, and the cause was not
split by device group. The histogram below is drawn from that run's own chain
tables by ``make plots``. The schematic's 300-sample run was not repeated for this
revision. Before the output traps it read 6.55 deg against 5.95 deg on the
extracted core.

The three attempts are recorded in fig-quad-tripler quadrature mismatch,
first, second and third attempt. The collector junction capacitance of the
upper pairs on the tank sets most of the spread, and it grows with the tank
impedance that the weakest corners need on both sides of the tank
(fig-quad-tripler architecture, section 7.1). The row is not traded further
away. Every change of the design is followed by ``make mismatch300``, which
must stay at or under 6.0 deg.

.. image:: mismatch_histogram.png
   :alt: histogram of the output quadrature error over 300 samples

8 Crossings and LO-line load
============================

8.1 Crossings
-------------

The shortest bench of each block also runs at the crossings of the ranges, in
``signoff/crossings.toml``, under rows of its own that hold the
specification's limits. Slow transistors are paired with fast passives and the
reverse, at both temperature ends and both supply ends, and slow and cold runs
at 2.7 V, fast and hot at 2.3 V. The breakdown row runs at 2.7 V at every
corner. The table gives every figure of one ``make crossings`` run of this
revision, with the core extracted. Every row is met, and so are the two margin
rows of the project's own, with 169.0 mV against 168 mV at
slowhbt_fastrc_hot_low and 28.87 dB against 21 dB at fast_hot_low.

========================== ================= ============= ========== ========== ============= ==========
Corner                     Process, hbt,     vdd, temp     h3 per     HRR        V_CE at 2.7 V Ringing
                           res, cap                        side
========================== ================= ============= ========== ========== ============= ==========
slow_cold_high             ss, wcs, wcs, wcs 2.7 V, -40 C  254.2 mV   32.58 dB   1.386 V       0.0051 mV
fast_hot_low               ff, bcs, bcs, bcs 2.3 V, 85 C   255.4 mV   28.87 dB   1.371 V       0.0010 mV
slowhbt_fastrc_cold_low    ss, wcs, bcs, bcs 2.3 V, -40 C  244.7 mV   31.94 dB   1.481 V       0.0010 mV
slowhbt_fastrc_cold_high   ss, wcs, bcs, bcs 2.7 V, -40 C  245.6 mV   31.39 dB   1.481 V       0.0009 mV
slowhbt_fastrc_hot_low     ss, wcs, bcs, bcs 2.3 V, 85 C   169.0 mV   30.92 dB   1.482 V       0.0010 mV
slowhbt_fastrc_hot_high    ss, wcs, bcs, bcs 2.7 V, 85 C   170.5 mV   30.22 dB   1.482 V       0.0009 mV
fasthbt_slowrc_cold_low    ff, bcs, wcs, wcs 2.3 V, -40 C  364.6 mV   33.15 dB   1.448 V       0.0087 mV
fasthbt_slowrc_cold_high   ff, bcs, wcs, wcs 2.7 V, -40 C  368.5 mV   32.40 dB   1.448 V       0.0087 mV
fasthbt_slowrc_hot_low     ff, bcs, wcs, wcs 2.3 V, 85 C   280.2 mV   30.34 dB   1.398 V       0.0058 mV
fasthbt_slowrc_hot_high    ff, bcs, wcs, wcs 2.7 V, 85 C   285.5 mV   29.66 dB   1.398 V       0.0058 mV
========================== ================= ============= ========== ========== ============= ==========

8.2 LO-line load
----------------

The 20 fF of each LO line in the benches is an estimate of the integrator's
wiring. ``signoff/load_range.toml`` holds the specification's limits with
10 fF and with 30 fF per line, at the five corners and at the three
crossings that are weakest in output, in rejection and in ringing. The table
gives the worst of each row over those eight corners in one
``make load-range`` run of this revision (extracted). Every row is met at
both loads.

=============================== ============ ======================== ========================
Row                             Limit        10 fF, worst             30 fF, worst
=============================== ============ ======================== ========================
Third-harmonic output, per side at least     165.9 mV,                170.3 mV, slow_hot
                                150 mV       slowhbt_fastrc_hot_low
HRR                             at least     28.00 dB, fast_hot       28.32 dB, fast_hot
                                20 dB
Quadrature error, no mismatch   within 4 deg 0.062 deg, slow_hot      0.061 deg, slow_hot
Ringing after the supply kick   at most 2 mV 0.0087 mV,               0.0087 mV,
                                             fasthbt_slowrc_cold_high fasthbt_slowrc_cold_high
Peak V_CE at 2.7 V              at most      1.482 V,                 1.482 V,
                                1.5 V        slowhbt_fastrc_hot_low   slowhbt_fastrc_hot_low
=============================== ============ ======================== ========================

The output traps make the output and the rejection nearly independent of the
load, because at 24 GHz each trap cancels about 33 fF of its output's load
and at 8 GHz it shorts the fundamental whatever the load. The output even
rises a little with the load at the weakest corners. The curve below is drawn
by ``make load-plot`` from ``make load-sweep``, which runs the chain with LO
lines of 10 to 40 fF in 5 fF steps at slow_hot, slowhbt_fastrc_hot_low and
fast_hot. Over 10 to 40 fF the least output is 165.9 mV (10 fF,
slowhbt_fastrc_hot_low) and the least HRR 28.00 dB (10 fF, fast_hot), so the
chain's rows hold at every swept load, 40 fF included. The largest load at
which every row, ringing and breakdown included, is shown to hold is 30 fF,
because the rest and breakdown benches were run at 10 and 30 fF alone.

.. image:: load_range.png
   :alt: least output and HRR against LO-line load

9 Model
=======

9.1 Structure
-------------

``model/quad_tripler.sv`` is a real-number SystemVerilog model in phasor form.
Its inputs are the amplitude and phase of each 8 GHz input, and its outputs
are the amplitude and phase of each 24 GHz output, with the fundamental and
second harmonic that set HRR1 and HRR2. Each follower scales and delays its
input. Each cell's differential 24 GHz current is the sum of four products of
its upper drive phase phi_u and lower drive phase phi_l:

================== ===================== =================================================
Product            Phase                 Origin
================== ===================== =================================================
conventional       3 phi_u               upper pair's third harmonic times the tail current
injected           phi_u + 2 phi_l       upper pair's fundamental times the lower pair's
                                         second harmonic
fourth harmonic    4 phi_l - phi_u       upper pair's fundamental times the lower pair's
                                         fourth harmonic
fifth harmonic     5 phi_u - 2 phi_l     upper pair's fifth harmonic times the lower
                                         pair's second harmonic
================== ===================== =================================================

Each product has its own magnitude and phase at the fitted drive, and its own
change in dB and in degrees per dB of upper and of lower drive. The sum passes
through the tank and the buffer, each with its own gain and phase at 24 GHz.
The fundamental leak has a term at phi_u and one at 2 phi_l - phi_u. The
second-harmonic leak is a constant current. The error ratio, the quadrature
error and the amplitude therefore follow from the same parameters.

9.2 Parameters
--------------

The model bench, ``benches/model.py``, makes the parameters at each corner
from block runs of its own, through the corner's header and netlist, with the
core extracted:

* cell runs, with the tank pins held at vdd by zero-volt sources, read the
  harmonic currents into the pins and the follower outputs at five Q lags
  (18 to 162 deg, 36 deg apart), once with both inputs at 150 mV, once with
  I 1 dB up and once with Q 1 dB up. The products are fitted over the five
  lags, and the two step runs give the drive dependence;
* AC runs with the core at rest put 1 A of differential current into each
  tank in turn and read the tank and the output, with the coils, the
  buffers, the output traps and the quads in place, at 8, 16 and 24 GHz.

Both use a copy of the top level whose tank nets are ports, so the wiring
between the blocks is the top level's own. The bench writes the parameter
file, runs the model's testbench in Icarus (``iverilog -g2012``), which fails
on any non-finite output, and runs the whole chain at the same corner to
compare. ``make model-parameters`` runs the bench at the five corners with
the core extracted, which gives the same figures as the model bench of the
sign-off run, and keeps each corner's file as ``model/parameters/CORNER.sv``
with the name of the run that made it. The main parameters of that run at tt
and at slow_hot, the weakest corner, are:

======================= ================== ==================
Parameter (model)       tt                 slow_hot
======================= ================== ==================
follower gain, phase    0.941, -17.1 deg   0.911, -22.9 deg
conventional product    1.26 mA            0.90 mA
injected product        2.11 mA            1.41 mA
fourth-harmonic product 0.27 mA            0.15 mA
fifth-harmonic product  0.044 mA           0.017 mA
tank, 24 GHz            156 ohm, 175 deg   134 ohm, 144 deg
buffer, 24 GHz          0.978, -7.1 deg    0.962, -12.3 deg
fit residual            1.25 %             0.44 %
======================= ================== ==================

The tank's phase shows how far each corner detunes it. In the same run it
reads 144 to 145 deg at the slow corners and -152 to -153 deg at the fast
corners, against 180 deg at resonance. The cell products do not depend on
the traps, because the tank pins are held.

9.3 Agreement
-------------

The model's 24 GHz output is compared with the chain's on the differential
output of each channel. The worse channel is the figure of model_agreement.
The model also has a row of the project's own, model_third_harmonic, which
holds its least output per side to the specification's 150 mV, so that a
circuit slip moves a model figure. The table gives the I channel from
``make model-parameters``, where the chain is the bench's own chain run with
the core extracted. The Q channel's error differs from the I channel's by at
most 0.005 dB. Both rows are met at every corner:

=========== =========== =========== ========= ============ ============ ============
Corner      Model, I    Chain, I    Error     Model h3     Model HRR    Model error
            (model)     (extracted)           per side                  ratio
=========== =========== =========== ========= ============ ============ ============
tt          535.8 mV    619.9 mV    -1.27 dB  267.9 mV     31.77 dB     0.38
slow_cold   436.0 mV    502.3 mV    -1.23 dB  218.0 mV     31.50 dB     0.35
slow_hot    302.9 mV    341.8 mV    -1.05 dB  151.4 mV     29.91 dB     0.53
fast_hot    477.2 mV    512.6 mV    -0.62 dB  238.6 mV     28.30 dB     0.40
fast_cold   591.2 mV    653.1 mV    -0.87 dB  295.6 mV     31.04 dB     0.42
=========== =========== =========== ========= ============ ============ ============

The model reads 0.62 to 1.27 dB low at every corner. That leaves 0.23 dB of
the 1.5 dB limit at tt, and the model's least output clears 150 mV by only
1.4 mV at slow_hot, while the chain's own output there is 170.9 mV per side.
In the sign-off run made before the output traps it read 0.41 to 0.85 dB low.

Hand runs at tt and slow_hot split the error into a tank part and a buffer
part. They are copies, in ``build/``, of the bench's transfer deck and of its
chain run with the tank nets saved, on the bench's own header and netlist with
the core extracted. Each was run once on the top level as it stands and once
with the eight trap instances taken out of the copy of the top level, whose
tank halves stay at 6.255 um square, the area of this revision's 6.25 by
6.26 um. The tank part compares the AC tank at rest with
the chain's differential tank swing over the 24 GHz current that the held pins
deliver at 90 deg lag in the bench's cell run (3.50 mA at tt, 2.35 mA at
slow_hot). The buffer part compares the AC buffer gain with the chain's output
over its tank swing. The error of the table below uses the held-pin current
directly instead of the fitted products, and it lies within 0.04 dB of the
bench's. The figures are from those hand runs, with the core extracted:

=========== ======== ========== ============== ========= ========= ========= ========= =========
Corner      Traps    AC tank    Chain tank     AC buffer Chain     Error     Tank part Buffer
                     at rest    over held-pin            buffer                        part
                                current
=========== ======== ========== ============== ========= ========= ========= ========= =========
tt          in place 156.2 ohm  181.1 ohm      0.978     0.979     -1.30 dB  -1.28 dB  -0.01 dB
tt          removed  163.0 ohm  190.7 ohm      0.983     0.933     -0.91 dB  -1.36 dB  +0.45 dB
slow_hot    in place 133.7 ohm  150.3 ohm      0.962     0.967     -1.06 dB  -1.02 dB  -0.04 dB
slow_hot    removed  135.6 ohm  151.7 ohm      0.951     0.927     -0.75 dB  -0.98 dB  +0.23 dB
=========== ======== ========== ============== ========= ========= ========= ========= =========

The tank part is about -1.0 dB at slow_hot and -1.3 dB at tt with or without
the traps. In the chain the tank swings more per ampere of held-pin current
than it does at rest. Either the switching cells load it less under the full
swing than at rest, or they deliver more current into a swinging tank than
into held pins. These runs do not separate the two, because the tank
capacitor halves sit inside the core and sense sources at the core's pins
carry their current as well as the cells'.

Without the traps the chain's buffer passed only 0.93 of the tank swing,
against 0.95 to 0.98 in AC, which made up 0.2 to 0.45 dB of the tank's
shortfall. With the traps the chain's buffer passes what the AC run predicts,
so nothing offsets the tank part and the model reads low by about the tank
part alone. The traps took the chain's output fundamental at tt from 37.8 to
13.7 mV (differential) and cancel part of each output's load at 24 GHz, so
the followers swing less current. That is the likely reason why they no
longer compress, but it was not isolated further.

With the coil coupling slip planted, where the swing is about 10 dB smaller,
the error falls to 0.02 dB (fast_cold) and -0.17 dB (slow_hot) in the
sign-off run's fault run.

The model's error ratio (0.35 to 0.53) differs from the chain's quadrature
bench, which gives 0.26 (fast_cold) to 0.73 (slow_hot) with the core extracted
in a ``signoff sim`` run of that bench at the five corners. A hand run at tt
with the tank pins held and the Q input 5 deg early and late gave 0.36 from
the pin currents alone, which the model reproduces (0.38). The rest of the
chain's error arises between the held pins and the outputs, where the 24 GHz
swing acts back on the cells. It has not been isolated further. The model's
error ratio and its phase sweep should therefore be read as the cells' own,
not as the chain's.

9.4 Sweeps
----------

``make sweep-phase`` and ``make sweep-amplitude`` run the model alone at each
corner from the committed parameter files and write their tables to
``build/model/``. They are not part of CI. The input quadrature error is swept
from -10 to +10 deg in 1 deg steps and the I over Q amplitude error from -1 to
+1 dB in 0.1 dB steps, split evenly between the inputs. The model's tables
from the parameters of ``make model-parameters`` above give:

=========== ================ ================= ================= ================
Corner      Phase sweep,     Phase sweep,      Amplitude sweep,  Amplitude sweep,
            largest error    least output      largest output    least output
            ratio            per side          error             per side
=========== ================ ================= ================= ================
tt          0.393            258.2 mV          0.21 deg          266.5 mV
slow_cold   0.365            208.8 mV          0.31 deg          217.5 mV
slow_hot    0.558            146.0 mV          0.17 deg          150.9 mV
fast_hot    0.411            231.8 mV          0.29 deg          236.8 mV
fast_cold   0.432            285.6 mV          0.42 deg          292.6 mV
=========== ================ ================= ================= ================

Every point of both sweeps meets the error ratio's 1.5 in the model. The
150 mV output is met at every point of the amplitude sweep, and at every point
of the phase sweep except at slow_hot beyond 3 deg of input error either way.
There the model's least output per side is 150.3 mV at 3 deg, 149.8 mV at
4 deg and 146.0 mV at 10 deg. The model reads 1.05 dB under the chain at
slow_hot with ideal inputs, so the transistors are expected to keep more
margin, but no transistor run was made at those inputs. The largest error
ratio of each corner falls at +1 deg, where the model's own quadrature error
of 0.01 to 0.04 deg adds to the slope. A 1 dB input imbalance gives 0.19 dB
of output imbalance of the opposite sign at fast_cold, because the injected
product follows the other channel's drive.

.. image:: model_phase_sweep.png
   :alt: model output quadrature error and error ratio against input error

.. image:: model_amplitude_sweep.png
   :alt: model output imbalance and quadrature error against input imbalance

9.5 Planted fault
-----------------

``tests/faults/coil_coupling_slip.patch`` enters the coil model's coupling as
0.05 instead of 0.5, a slip in a block that stays schematic. The tanks then
resonate near 29 GHz, and the output traps, built from the same model, near
9.6 GHz. It must fail model_third_harmonic at every corner. In the sign-off
run the model's least output on the patched copy read 63.1 mV (slow_hot) to
96.1 mV, under 150 mV at all five corners, so the fault was caught. The
wiring fault, the Q buffer's inputs crossed, moved the output quadrature
error to -179.9 to -180.0 deg at every corner and failed function_corners.

10 Layout
=========

tripler_core is drawn by ``layout/tripler_core.py`` from the kit's fixed
npn13G2 cell and its cap_cmim, rppd and rsil PCells. The I and Q cells are
mirror images about the core's vertical axis, with the four followers between
them, so every cross connection has a twin of equal length. The core measures
274.4 by 134.3 um (36841 um^2) and carries 770.2 fF of extracted wiring
capacitance. DRC is clean and LVS matches 152 devices and 13 ports
(``signoff run signoff/tripler_core.toml``). The locked row of the drawn core,
core_third_harmonic, reads 170.8 mV at slow_hot against 150 mV. The output
traps and their coils lie outside the drawn core, like the tank coils.

.. image:: tripler_core_layout.png
   :alt: tripler_core layout

11 Sign-off status
==================

The four configurations end as follows in CI:

============================ ====================== ======================================
Configuration                Verdict                Open items
============================ ====================== ======================================
signoff/tripler.toml         SIGNOFF OPEN           quadrature_mismatch
signoff/tripler_core.toml    SIGNOFF PASS           none
signoff/crossings.toml       SIGNOFF PASS           none
signoff/load_range.toml      SIGNOFF PASS           none
============================ ====================== ======================================

SIGNOFF OPEN means that every check that failed is on the pending list, so the
design is not signed off. The pending list, ``signoff/pending``, holds one row:

* ``tripler:spec:quadrature_mismatch``: 5.06 deg over the row's 30 samples
  and 5.19 deg over 300 (extracted), against 4 deg, recorded as out of reach
  on three attempts. The sign-off run notes the row as unmet and recorded as
  out of reach.

The planted faults are each caught by their row:

=========================================== ================================ ========================
Fault                                       Slip                             Row that fails
=========================================== ================================ ========================
tests/faults/buffer_q_crossed.patch         Q buffer inputs crossed          function_corners
tests/faults/coil_coupling_slip.patch       coil model coupling 0.05 for 0.5 model_third_harmonic
tests/faults/core_tail_open.patch           via stack left out in the layout lvs
=========================================== ================================ ========================
