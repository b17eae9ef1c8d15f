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
rather than three times. The upper collectors sit on taps of the tank coil,
so their junction capacitance and its mismatch reach the tank scaled down,
while the tank capacitor and the output buffer sit at the coil's ends. A
series trap across each output pair, resonant at 8 GHz, shorts the
fundamental that the tank and the buffer leave, so the harmonic rejection
holds from 10 to 30 fF of LO wiring per line. There is no trim, so every
figure below is untrimmed. A 1.2 V logic input, en, switches the IP off
between radar frames and wakes it within 100 ns once en has been low long
enough for the wake timer to reset. After a short off time, such as a few
tens of nanoseconds, the wake takes longer than 100 ns (section 10).

Every figure in this datasheet is marked with its source:

=========== =====================================================================
Source      Meaning
=========== =====================================================================
extracted   ngspice on the whole chain with tripler_core and bias_mirror from
            their extracted layouts (capacitance only) and every other block
            from its schematic
schematic   ngspice on the whole chain with every block from its schematic,
            the drawn core with its port nets' wiring from its extraction
model       the real-number SystemVerilog model in Icarus Verilog
=========== =====================================================================

The rows of section 5 and the model's agreement in section 9 are from the CI
run of commit 7e85f32 (``bash .ci/run`` on a fresh clone with an empty HOME),
the first with one buffer follower a side and the shortened model and wake
benches; README sections 3 and 6 give all its rows and its CPU time. The
other sections name their runs. "The sign-off run" is the ``signoff run
signoff/tripler.toml`` of the CI run of commit 59bc230 (``bash .ci/run`` on a
fresh clone with an empty HOME, signoff 1.6c, ngspice 45, the kit's corner
models), whose circuits, benches and figures are this revision's, and the
crossings, load-range, core and bias-mirror runs are the same CI run's. Its
tables print "on the schematic" beside every row, but the runs simulate the
extracted core and bias mirror, because both have their layout keys in those
configurations.

The model's parameters and sweeps (``make model-parameters``, ``make
sweep-phase``, ``make sweep-amplitude``) are of this revision. The other runs
outside CI were made on the revision before the power-down mode: the curves of
``make plot-runs`` but the wake, ``make response``, ``make load-sweep``,
``make coil-sweep`` and ``make mismatch300``. That revision differs in the
running circuit only by the bias mirror's switches (now drawn and extracted),
the 2 um output pull-ups and the trap tie of 2 kohm in place of 10 kohm. The
chain at slow_hot, the weakest corner, read 173.98 mV there and reads 172.67
mV in the sign-off run.

2 Block diagram
===============

The four input followers are shared by both cells. The drawn core holds the
followers and both cells with their tails and tank capacitors, and the bias
mirror is drawn as a block of its own. The tank coils, their centre-tap
resistors, the buffers and the output traps stay schematic.

::

   in_i_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> I cell upper pair --> collector_i --> taps of TANK COIL I
                                      +-------------> Q cell lower pair     tank_i -------> ends of TANK COIL I --> BUFFER --> TRAP --> out_i_p/n
   in_q_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> Q cell upper pair --> collector_q --> taps of TANK COIL Q
                                      +-------------> I cell lower pair     tank_q -------> ends of TANK COIL Q --> BUFFER --> TRAP --> out_q_p/n
   iref (100 uA), en --> BIAS MIRROR --> vfollow, vsink, vupper, vsink_buffer, on (output pull-ups)
   |<-------------------- drawn core: tripler_core ------------------------------->|

Each cell's tank capacitor lies between its tank_p and tank_n, at the coil's
ends. Each tank coil's centre tap returns to vdd through 4 ohm. Each TRAP is a
1.8 nH coil between two 0.42 pF capacitors across the output pair, series
resonant at 8 GHz. The blocks are listed below with their files.

================ ============================================= ===========================================================
Block            File                                          Contents
================ ============================================= ===========================================================
bias_mirror      circuits/bias_mirror.spice,                   reference string for vfollow and vsink, vupper network,
                 layout/bias_mirror.py                         buffer sink bias, level shift of en, power-down switches,
                                                               wake timing and precharge comparator; drawn
input_follower   circuits/input_follower.spice                 1 pF input coupling, four unit followers, four unit sinks
tripler_cell     circuits/tripler_cell.spice                   300 fF upper drive coupling, upper pair of 5 units a side
                                                               on the collector pins, lower pair of 8 units a side with
                                                               20 ohm each, tail, tank capacitor of two anti-parallel
                                                               halves, each two 6.12 um cap_cmim in series (about
                                                               59 fF a half), middle nodes fed from vdd through 5 kohm
tripler_core     circuits/tripler_core.spice,                  four followers and two cells, cross-connected; drawn
                 layout/tripler_core.py
output_buffer    circuits/output_buffer.spice                  one emitter follower a side with a 64 ohm base stopper,
                                                               unit sinks, 2 um PMOS pull-ups on the outputs while off
tank_coil        circuits/tank_coil.spice                      lumped tapped tank coil, 0.50 nH, collector taps at
                                                               n = 0.55, its own capacitance
center_tap_coil  circuits/center_tap_coil.spice                lumped trap coil, 1.8 nH, its own capacitance
quad_tripler     circuits/quad_tripler.spice                   top level, tank coils, 4 ohm centre-tap resistors, output
                                                               traps (1.8 nH between two 0.42 pF), wire loads
================ ============================================= ===========================================================

Neither coil has a model in the kit, so both are lumped estimates of coils
drawn with the kit's inductor3 PCell. Each carries its own capacitance to
ground at each end (c_end) and across (c_across), which follows the
capacitance corner. The tap ratio n is the tap's open-circuit voltage over the
end's, both taken from the centre tap. The coils are:

============================== ======================= =======================
Parameter                      Tank coil               Trap coil
============================== ======================= =======================
Geometry of the estimate       2 turns, w 6 um,        3 turns, w 2 um,
                               s 2.1 um, inner         s 6 um, inner
                               distance about 60 um    distance 93.4 um
Inductance, differential       0.50 nH                 1.8 nH
Q at 24 GHz                    10                      10
Coupling between halves, k     0.5                     0.5
Taps                           upper collectors at     none
                               n = 0.55, k_tap 0.65
                               between the segments
                               of a half
c_end, each end                8.5 fF                  12.9 fF
c_across                       3.2 fF                  4.9 fF
Substrate capacitance of the   40 fF                   74 fF
estimate
Self-resonance                 about 82 GHz            about 35 GHz
Capacitance over which every   about 0.6 to 1.3 times  0 to 2 times the
swept row holds (section 8.3)  the estimate, by        estimate, the whole
                               interpolation           range swept
============================== ======================= =======================

3 Ports
=======

The top level is ``quad_tripler``, whose ports are listed below. The inputs
are AC-coupled. The outputs sit at vdd - V_BE and are DC-coupled to the quad.

=================================== ========= =====================================================
Port                                Direction Description
=================================== ========= =====================================================
vdd, gnd                            supply    2.3 to 2.7 V
iref                                input     100 uA reference current into the IP
en                                  input     1.2 V logic: high at 0.9 V or more runs the IP, low at
                                              0.3 V or less switches it off; a MOS gate (section 10)
in_i_p, in_i_n, in_q_p, in_q_n      input     8 GHz, 300 mV peak differential per pair, 50 ohm source
out_i_p, out_i_n, out_q_p, out_q_n  output    24 GHz LO into the mixer quad bases
=================================== ========= =====================================================

The drawn core, ``tripler_core``, has the 17 ports below, in the order of its
subcircuit.

============================================================ ========= ===================================================
Port                                                         Direction Description
============================================================ ========= ===================================================
vdd, gnd                                                     supply    from the top level
in_i_p, in_i_n, in_q_p, in_q_n                               input     the IP's inputs, through the 1 pF couplings inside
tank_i_p, tank_i_n, tank_q_p, tank_q_n                       output    tank capacitor nodes, to the coil ends and buffers
collector_i_p, collector_i_n, collector_q_p, collector_q_n   output    upper-pair collectors, to the coil taps
vupper, vfollow, vsink                                       input     bias lines from the bias mirror
============================================================ ========= ===================================================

The drawn bias mirror, ``bias_mirror``, has the 9 ports below, in the order
of its subcircuit.

============================================================ ========= ===================================================
Port                                                         Direction Description
============================================================ ========= ===================================================
vdd, gnd                                                     supply    from the top level
iref                                                         input     the IP's reference pin
en                                                           input     the IP's enable pin
vsink, vupper, vfollow, vsink_buffer                         output    bias lines, held at ground while off
on                                                           output    en at vdd level, to the output pull-ups
============================================================ ========= ===================================================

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
Reference               100 uA into iref from vdd, counted in the supply current;
                        it cannot drive the pin above vdd
en                      0.9 V, the least high level, in every bench of the running
                        IP; stepped in the power_down and wake benches (section 10)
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
from the CI run of commit 7e85f32 with the core and the bias mirror
extracted, except the 300-sample mismatch figures, which come from ``make
mismatch300 SEED=1`` and ``SEED=2`` on this circuit (core extracted, solved
with KLU and the samples it could not start rerun with Sparse), and the V_CE
on the schematic, which comes from the CI run of commit a91ef8e (section 8.1).

=========================================== =============== ================== =========== ============== =========
Row                                         Limit           Worst              Corner      Margin         Source
=========================================== =============== ================== =========== ============== =========
Third-harmonic output, per side             at least 150 mV 169.1 mV           slow_hot    19.1 mV        extracted
Lesser of HRR1 and HRR2, differential       at least 20 dB  32.47 dB           fast_hot    12.47 dB       extracted
Error ratio, 5 deg input error              at most 1.5     0.65               slow_hot    0.85           extracted
Output quadrature error, mean and 3 sigma,  within 4 deg    -2.98 deg          tt          1.02 deg       extracted
30 samples
Same, 300 samples, seed 1                   within 4 deg    3.33 +/- 0.15 deg  tt          0.67 deg       extracted
Same, 300 samples, seed 2                   within 4 deg    3.37 +/- 0.15 deg  tt          0.63 deg       extracted
Output amplitude, 7.9 to 8.1 GHz input      within 3 dB     1.01 dB            fast_hot    1.99 dB        extracted
Peak V_CE of any npn13G2 at 2.7 V           at most 1.5 V   1.444 V            fast_cold   0.056 V        extracted
Same, corners and crossings                 at most 1.5 V   1.488 V            section 8.1 0.012 V        schematic
Supply current at typical                   at most 25 mA   24.33 mA           tt          0.67 mA        extracted
Technique, third-harmonic peak              within 15 deg   7.3 deg            tt          7.7 deg        extracted
Technique, fundamental minimum              within 15 deg   5.6 deg            tt          9.4 deg        extracted
Model against transistors, 24 GHz output    within 1.5 dB   +0.078 dB          slow_cold   1.422 dB       model and
                                                                                                          extracted
=========================================== =============== ================== =========== ============== =========

The specification judges the error ratio, the mismatch row and the peak V_CE
on the schematic. The figures of these rows in the table are of the extracted
core alone, except the row marked schematic. The schematic is judged only
where a row of its own runs it, the peak V_CE at the corners and crossings
(section 8.1).
The 30 mismatch samples spread the quadrature error from -2.98 to 2.80 deg
(mean minus and plus three sigma), so the lower bound binds with 1.02 deg
left. With two buffer followers a side they read -3.84 deg. The rows that the locked limits
add for the main function and for stability are met too: the output
quadrature error without mismatch is at most 0.061 deg (slow_hot), the least
output at tt alone is 329.8 mV, and the ringing left 4 to 5 ns after a 50 mV,
20 ps supply kick is at most 0.0089 mV (slow_cold), against 2 mV. The
project's own rows on the model are in section 9, and the rows of the
power-down mode in section 10.

The stretch rows gate nothing. The least output is 169.1 mV against
250 mV (unmet), and the worst error ratio is 0.65 against 1.1 (met). The
project's two margin rows, 1 dB over the specification's output and
rejection, are met: 169.1 mV against 168 mV (slow_hot) and 32.47 dB against
21 dB (fast_hot).

The buffers now have one follower a side (fig-quad-tripler quadrature
mismatch, fifth attempt). The figures of the rows above for output, HRR,
error ratio, flatness, V_CE, supply current and ringing, and the table of
every corner below, are from ``signoff sim signoff/tripler.toml BENCH
--corner tt,slow_cold,slow_hot,fast_hot,fast_cold --samples 0 -j 3`` of that
revision (extracted), and the 300-sample figures from ``make mismatch300``
of it with 32 samples of each seed rerun with the Sparse solver (the record,
section 5). The row's own 30 samples, the technique and the model rows are
still those of the CI run before it.

The values at every corner are:

=========== ============ ============ =========== ========== ============= ==========
Corner      h3 per side  HRR          Error ratio Flatness   V_CE at 2.7 V Ringing
=========== ============ ============ =========== ========== ============= ==========
tt          329.8 mV     38.12 dB     0.53        0.36 dB    1.392 V       0.0048 mV
slow_cold   255.8 mV     37.79 dB     0.47        0.91 dB    1.369 V       0.0089 mV
slow_hot    169.1 mV     35.47 dB     0.65        0.99 dB    1.355 V       0.0043 mV
fast_hot    263.1 mV     32.47 dB     0.40        1.01 dB    1.358 V       0.0018 mV
fast_cold   333.8 mV     34.46 dB     0.33        1.01 dB    1.444 V       0.0033 mV
=========== ============ ============ =========== ========== ============= ==========

.. image:: output_spectrum.png
   :alt: output spectrum at tt

The output spectrum at tt is taken from the chain run of ``make plot-runs``
over its 2 to 4 ns window (extracted, revision before the power-down mode).
That run reads 329.06 mV per side and 35.70 dB, against 330.0 mV and
35.86 dB in the sign-off run of this revision.

.. image:: frequency_response.png
   :alt: output amplitude against input frequency

The output against input frequency comes from ``make response`` (extracted),
which runs the chain from 7.6 to 8.4 GHz in 0.1 GHz steps at every corner,
outside CI. Within the specified 7.9 to 8.1 GHz the least output is 155.4 mV
(slow_hot, 8.1 GHz). The slow corners peak near 7.7 GHz and the fast corners
at or above 8.4 GHz, so the tank lies between them. Above the specified band the
slow_hot output falls under 150 mV from 8.2 GHz (138.4 mV) and reaches
111.1 mV at 8.4 GHz. No row of the specification covers that band.

6 Technique
===========

The technique is confirmed on the whole chain at tt. The Q input lag is swept
over 24 points, 15 deg apart, and the I output is read. The third harmonic
peaks 7.3 deg from quadrature and the fundamental reaches its minimum 5.8 deg
from quadrature, both within the specification's 15 deg (sign-off run,
technique bench, extracted). The curve below is drawn from the technique run
of ``make plot-runs``, which reads the same two offsets. Over the whole sweep
the output traps hold the differential fundamental at the output to 10.8 to
21.7 mV, against 658 mV of third harmonic at quadrature.

.. image:: technique_sweep.png
   :alt: third harmonic and fundamental against lower-pair drive phase

7 Mismatch
==========

The output quadrature error with ideal input quadrature spreads over mismatch
at tt. The row holds mean plus and minus three sigma within 4 deg and is met.
The runs that measured it are listed below. The standard
error of the three-sigma bound is sigma sqrt(1 / N + 9 / (2 (N - 1))) for a
normal draw.

============================================ ======= ========= ========== ========= =================== ================
Run                                          Samples Source    Mean       Sigma     Mean and 3 sigma    Figure
============================================ ======= ========= ========== ========= =================== ================
sign-off run, the row's own samples          30      extracted -0.17 deg  1.22 deg  -3.84 to 3.49 deg   3.84 +/- 0.53
``make mismatch300 SEED=1``                  300     extracted 0.06 deg   1.090 deg -3.21 to 3.33 deg   3.33 +/- 0.15
``make mismatch300 SEED=2``                  300     extracted 0.10 deg   1.089 deg -3.17 to 3.37 deg   3.37 +/- 0.15
============================================ ======= ========= ========== ========= =================== ================

The 300-sample runs are of the revision with one buffer follower a side.
With the KLU solver 32 samples of each seed lost their operating point, and
their run decks were rerun with the Sparse solver, which reads the same
figures where both converge. The configuration has since gone back to Sparse,
and the two seeds were not run again. None of the 600 samples lies outside 4 deg. The
sensitivity table of this design (``make sensitivity``) predicts 3.19 deg,
and the two seeds read 4 % and 6 % over it. Two buffer followers a side read
3.90 and 3.92 deg. The row's 30 samples (-3.84 deg) are of the sign-off run
with two followers a side and were not rerun. The schematic's 300-sample
run was not repeated for this revision. The method, the tables and the
levers are recorded in fig-quad-tripler quadrature mismatch, fourth and
fifth attempts.

The histogram below, not redrawn since, is of two followers a side. It is drawn by ``make plots SEED=1`` from the chain tables
of ``make mismatch300 SEED=1``.

.. image:: mismatch_histogram.png
   :alt: histogram of the output quadrature error over 300 samples

8 Crossings, LO-line load and coil capacitance
==============================================

8.1 Crossings
-------------

The shortest bench of each block also runs at the crossings of the ranges, in
``signoff/crossings.toml``, under rows of its own that hold the
specification's limits. Slow transistors are paired with fast passives and the
reverse, at both temperature ends and both supply ends, and slow and cold runs
at 2.7 V, fast and hot at 2.3 V. The breakdown row runs at 2.7 V at every
corner. The table gives every figure of the ``signoff run
signoff/crossings.toml`` in the CI run of this revision (SIGNOFF PASS), with
the core and the bias mirror extracted. Every row is met, and so are the two margin rows of the project's
own, with 171.6 mV against 168 mV at slowhbt_fastrc_hot_low and 31.28 dB
against 21 dB at fast_hot_low. The worst V_CE, 1.488 V at
slowhbt_fastrc_hot_low, leaves 12 mV.

========================== ================= ============= ========== ========== ============= ==========
Corner                     Process, hbt,     vdd, temp     h3 per     HRR        V_CE at 2.7 V Ringing
                           res, cap                        side
========================== ================= ============= ========== ========== ============= ==========
slow_cold_high             ss, wcs, wcs, wcs 2.7 V, -40 C  266.2 mV   34.70 dB   1.369 V       0.0086 mV
fast_hot_low               ff, bcs, bcs, bcs 2.3 V, 85 C   259.2 mV   31.28 dB   1.395 V       0.0017 mV
slowhbt_fastrc_cold_low    ss, wcs, bcs, bcs 2.3 V, -40 C  251.2 mV   34.50 dB   1.468 V       0.0015 mV
slowhbt_fastrc_cold_high   ss, wcs, bcs, bcs 2.7 V, -40 C  252.3 mV   33.83 dB   1.468 V       0.0014 mV
slowhbt_fastrc_hot_low     ss, wcs, bcs, bcs 2.3 V, 85 C   171.6 mV   33.52 dB   1.488 V       0.0008 mV
slowhbt_fastrc_hot_high    ss, wcs, bcs, bcs 2.7 V, 85 C   172.9 mV   32.72 dB   1.488 V       0.0007 mV
fasthbt_slowrc_cold_low    ff, bcs, wcs, wcs 2.3 V, -40 C  373.1 mV   36.31 dB   1.437 V       0.0146 mV
fasthbt_slowrc_cold_high   ff, bcs, wcs, wcs 2.7 V, -40 C  379.7 mV   34.68 dB   1.437 V       0.0146 mV
fasthbt_slowrc_hot_low     ff, bcs, wcs, wcs 2.3 V, 85 C   287.3 mV   33.00 dB   1.419 V       0.0097 mV
fasthbt_slowrc_hot_high    ff, bcs, wcs, wcs 2.7 V, 85 C   294.1 mV   31.91 dB   1.419 V       0.0097 mV
========================== ================= ============= ========== ========== ============= ==========

The tank is centred so that slow_hot and slowhbt_fastrc_hot_low, which lie at
its two sides, read alike (172.67 mV and 171.6 mV).

The breakdown row also runs with every block from its schematic, in
``signoff/schematic.toml``, at 2.7 V at the five corners and at the four
crossings that 2.7 V leaves distinct. The drawn core's schematic has no
wiring of its own, so the top level adds each core port net's capacitance
from the core's extraction, the coupling between twin tank and collector nets
across the pair and the rest to ground. The core's inner nets get none. The
table gives every figure of the ``signoff run signoff/schematic.toml`` in the
CI run of commit a91ef8e (SIGNOFF PASS, schematic). The worst, 1.488 V at
slowhbt_fastrc_hot_high, is an input follower at start-up and leaves 12 mV.
Without the core's wiring the buffer sinks read 1.531 V at
fasthbt_slowrc_cold_high.

========================== ================= ============= ======================
Corner                     Process, hbt,     V_CE at 2.7 V Device
                           res, cap
========================== ================= ============= ======================
tt                         tt                1.426 V       buffer sink
slow_cold                  ss, wcs, wcs, wcs 1.386 V       lower pair
slow_hot                   ss, wcs, wcs, wcs 1.376 V       lower pair
fast_hot                   ff, bcs, bcs, bcs 1.382 V       buffer sink
fast_cold                  ff, bcs, bcs, bcs 1.461 V       lower pair
slowhbt_fastrc_cold_high   ss, wcs, bcs, bcs 1.486 V       lower pair
slowhbt_fastrc_hot_high    ss, wcs, bcs, bcs 1.488 V       input follower
fasthbt_slowrc_cold_high   ff, bcs, wcs, wcs 1.416 V       buffer sink
fasthbt_slowrc_hot_high    ff, bcs, wcs, wcs 1.394 V       buffer sink
========================== ================= ============= ======================

8.2 LO-line load
----------------

The 20 fF of each LO line in the benches is an estimate of the integrator's
wiring. ``signoff/load_range.toml`` holds the specification's limits with
10 fF and with 30 fF per line, at the five corners and at the three
crossings that are weakest in output, in rejection and in ringing. The table
gives the worst of each row over those eight corners in the ``signoff run
signoff/load_range.toml`` of the CI run of this revision (SIGNOFF PASS,
extracted).
Every row is met at both loads.

=============================== ============ ======================== ========================
Row                             Limit        10 fF, worst             30 fF, worst
=============================== ============ ======================== ========================
Third-harmonic output, per side at least     166.4 mV,                169.9 mV, slow_hot
                                150 mV       slowhbt_fastrc_hot_low
HRR                             at least     30.14 dB, fast_hot       30.72 dB, fast_hot
                                20 dB
Quadrature error, no mismatch   within 4 deg 0.064 deg, slow_hot      0.061 deg, slow_hot
Ringing after the supply kick   at most 2 mV 0.0146 mV,               0.0146 mV,
                                             fasthbt_slowrc_cold_high fasthbt_slowrc_cold_high
Peak V_CE at 2.7 V              at most      1.488 V,                 1.488 V,
                                1.5 V        slowhbt_fastrc_hot_low   slowhbt_fastrc_hot_low
=============================== ============ ======================== ========================

At 24 GHz each trap is inductive and cancels about 28 fF of its output's
load, and at 8 GHz it shorts the fundamental whatever the load, so the
output and the rejection change little with the load. The curve below is
drawn by ``make load-plot`` from ``make load-sweep``, which runs the chain
with LO lines of 10 to 40 fF in 5 fF steps at slow_hot,
slowhbt_fastrc_hot_low and fast_hot (extracted). The output rises with the
load at slowhbt_fastrc_hot_low (167.3 to 182.2 mV) and at fast_hot (254.4 to
269.5 mV). At slow_hot it peaks at 174.0 mV at 20 fF and falls to 165.9 mV at
40 fF. Over 10 to 40 fF the least output is 165.9 mV (40 fF, slow_hot) and
the least HRR 30.05 dB (10 fF, fast_hot), so the chain's rows hold at every
swept load, 40 fF included. The largest load at which every row, ringing and
breakdown included, is shown to hold is 30 fF, because the rest and breakdown
benches were run at 10 and 30 fF alone.

.. image:: load_range.png
   :alt: least output and HRR against LO-line load

8.3 Coil capacitance
--------------------

Each coil's own capacitance is an estimate, so ``make coil-sweep`` scales
c_end and c_across of both coils of one kind together from 0 to 2 times the
estimate, as the corner scales it, in steps of 0.5, with the other coil at
its estimate. It runs the chain at slow_hot, slowhbt_fastrc_hot_low and
fast_hot, the corners of the load sweep, with 20 fF per LO line and the core
extracted, outside CI. It reads the output per side, the HRR and the
quadrature error without mismatch. The other rows (error ratio, mismatch,
flatness, breakdown, ringing and supply current) were not swept. The table
gives the output at each corner and the least HRR.

===== ====== =========== ========================= =========== ===================
Coil  Scale  h3,         h3,                       h3,         Least HRR
             slow_hot    slowhbt_fastrc_hot_low    fast_hot
===== ====== =========== ========================= =========== ===================
tank  0      228.6 mV    121.7 mV                  184.2 mV    27.25 dB, fast_hot
tank  0.5    212.2 mV    145.0 mV                  218.3 mV    28.73 dB, fast_hot
tank  1      174.0 mV    172.6 mV                  259.6 mV    30.29 dB, fast_hot
tank  1.5    139.0 mV    198.0 mV                  301.3 mV    31.03 dB, slow_hot
tank  2      112.8 mV    207.1 mV                  324.3 mV    29.02 dB, slow_hot
trap  0      165.6 mV    157.2 mV                  244.4 mV    29.78 dB, fast_hot
trap  0.5    171.8 mV    165.1 mV                  252.3 mV    30.00 dB, fast_hot
trap  1      174.0 mV    172.6 mV                  259.6 mV    30.29 dB, fast_hot
trap  1.5    171.1 mV    179.3 mV                  266.4 mV    30.63 dB, fast_hot
trap  2      163.0 mV    184.9 mV                  272.4 mV    31.06 dB, fast_hot
===== ====== =========== ========================= =========== ===================

The HRR holds at every point, and the quadrature error without mismatch is at
most 0.065 deg. The trap coil's capacitance changes the output by at most
16 mV, and every swept row holds from 0 to 2 times its estimate (c_end 0 to
25.8 fF). The tank coil's capacitance detunes the tank, which lies between
slow_hot and slowhbt_fastrc_hot_low. Among the swept points the output holds
at the estimate alone: at 0.5 times slowhbt_fastrc_hot_low reads 145.0 mV,
and at 1.5 times slow_hot reads 139.0 mV. Linear interpolation between the
points puts the 150 mV crossings at about 0.59 and 1.34 times the estimate,
so every swept row holds for a tank coil c_end of about 5.0 to 11.4 fF
(c_across 1.9 to 4.3 fF). The tank coil's capacitance must therefore be
known to within about -40 % and +30 % before the tank is committed.

9 Model
=======

9.1 Structure
-------------

``model/quad_tripler.sv`` is a real-number SystemVerilog model in phasor form.
Its inputs are en and the amplitude and phase of each 8 GHz input, and its
outputs are the amplitude and phase of each 24 GHz output, with the
fundamental and second harmonic that set HRR1 and HRR2. With en low every
output is at zero amplitude; the wake time is a figure of the transistors
alone (section 10) and is not modelled. Each follower scales and delays its
input. Each cell's differential 24 GHz current into held collectors is the
sum of four products of its upper drive phase phi_u and lower drive phase
phi_l:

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
change in dB and in degrees per dB of upper and of lower drive.

In the chain the tanks swing, and the cells answer the swing. The model
solves for the tap voltages V (own) and W (other channel) of each channel
from the balance of currents at its taps,

  (Y_tank + Y_self) V + Y_self~ conj(V) + Y_cross W + Y_cross~ conj(W) = -I_held

where Y_self is the cell's own admittance under drive (the upper pairs'
collector capacitance and their switching), Y_cross the other tank's swing
reaching this cell's lower pair through the shared follower, and the
conjugate terms the part of the cell's answer that depends on the swing's
phase against its drives. Each admittance is a short series of terms
exp(j (a phi_u + b phi_l)) in the drive phases (fig-quad-tripler design
notes, section 9). The buffer then carries each tap voltage to the output.
The fundamental leak has a term at phi_u and one at 2 phi_l - phi_u, the
second-harmonic leak is a constant current, and both pass through the tank
and buffer at rest. The error ratio, the quadrature error and the amplitude
therefore follow from the same parameters.

9.2 Parameters
--------------

The model bench, ``benches/model.py``, makes the parameters at each corner
from block runs of its own, through the corner's header and netlist, with the
core extracted. Every run uses a copy of the top level whose collector nets
and tank-coil taps are ports, so the wiring between the blocks is the top
level's own. The I and Q cells are twins, and the push-push lower pair
doubles the lower drive's phase, so the Q cell at a Q lag L stands for the I
cell at 180 - L in its own drive phases. Every cell run reads both cells, and
the bench pools them in every fit. Each transient runs 2.5 ns and is read
over the 8 input periods from 1.5 ns. The bench runs in two stages:

* first, AC runs with the core at rest put 1 A of differential current into
  each tank coil's collector taps in turn and read the taps and the output,
  with the coils, the buffers, the output traps and the quads in place, at 8,
  16 and 24 GHz; and cell runs with the collector pins and coil taps held at
  vdd by zero-volt sources read the harmonic currents into the pins and the
  follower outputs at Q lags 72 and 90 deg, both inputs at 150 mV;
* then, side by side, the same cell runs at Q lags 18 and 54 deg, and at 18,
  54 and 90 deg once with I 1 dB up and once with Q 1 dB up; forced swing
  runs that hold one channel and force the other's pins and taps alike to vdd
  plus a 24 GHz swing, at the swing that its held current makes in the tank
  at rest and again 90 deg later, for both channels at Q lag 72 deg and for I
  at 90 deg; and the chain at quadrature and with Q 5 deg early and late.

The bench makes 19 transient runs and one AC run a corner. The table lists
them.

============================== ==== ================================================
Runs                           Runs What they give
============================== ==== ================================================
AC, core at rest               1    tank and buffer at 8 and 16 GHz, expected swing
cells held, 150 mV             4    products and followers (18, 54, 90 deg), held
                                    points of the swing runs (72, 90 deg)
cells held, I or Q 1 dB up     6    drive dependence of each product
forced swing                   6    own and cross admittance with their conjugate
                                    parts, tank and buffer under the swing
chain                          3    amplitude, quadrature error and error ratio to
                                    compare
============================== ==== ================================================

The products are fitted over the pooled points, the I cell's at 18, 54 and
90 deg and the Q cell's standing for 90, 126 and 162 deg. The upper-drive step
pools the I cell of the I step run with the Q cell of the Q step run, and the
lower-drive step the reverse, which gives the drive dependence. The followers'
gain is read at quadrature. The forced runs give the cells' own and cross
admittance under drive, each with its conjugate part, as secants from the held
run at the same lag; the Q channel forced at 72 deg stands for the I channel
at 108 deg, so the own terms are known at 72, 90 and 108 deg. The bench fits
three terms to each admittance over the pooled points and two to the direct
cross term, whose residual it checks (at most 10 %). The tank's admittance at
the taps and the buffer's gain from the taps to the output are each channel's
own forced runs', and the 8 and 16 GHz leaks pass through the AC runs' tank
and buffer at rest. The bench writes the parameter file, runs the model's
testbench in Icarus (``iverilog -g2012``), which fails on any non-finite
output, on a tank balance that does not settle and on any output left with en
low, and compares the model with its own chain runs. ``make
model-parameters`` runs the bench at the five corners with the core
extracted, which gives the same figures as the model bench of the sign-off
run, and keeps each corner's file as ``model/parameters/CORNER.sv`` with the
name of the run that made it. The main parameters of that run at tt and at
slow_hot, the weakest corner, are:

=========================== ================== ==================
Parameter (model)           tt                 slow_hot
=========================== ================== ==================
follower gain, phase        0.940, -16.9 deg   0.911, -22.5 deg
conventional product        1.26 mA            0.90 mA
injected product            2.11 mA            1.41 mA
fourth-harmonic product     0.27 mA            0.15 mA
fifth-harmonic product      0.044 mA           0.018 mA
own admittance under drive, 5.90 mS, 82.3 deg  6.21 mS, 82.5 deg
constant term, with the
collector wiring
its conjugate part,         0.16 mS            0.070 mS
first term
cross admittance,           0.44, 0.32 mS      0.41, 0.26 mS
exp(+-j (phi_u - phi_l))
tank at the taps, 24 GHz,   9.02 mS, -28.8 deg 7.10 mS, 23.4 deg
core and wiring apart
buffer from the taps,       1.733, -4.0 deg    1.713, -11.2 deg
24 GHz, under the swing
fit residual, products      1.10 %             0.39 %
fit residual, cross term    0.80 %             0.87 %
=========================== ================== ==================

The tank's phase shows how far each corner detunes it: in the same run its
admittance at the taps reads 19.5 to 23.4 deg at the slow corners, -28.8 deg
at tt and -50.4 to -50.6 deg at the fast corners. The cell products do not
depend on the traps, because the collector pins are held.

9.3 Agreement
-------------

The model's 24 GHz output is compared with the chain's on the differential
output of each channel, and its error ratio with the chain's, each chain
figure from the model bench's own chain runs (at quadrature, and with Q 5 deg
early and late as the quadrature bench runs them). Four rows hold the model:
the locked model_agreement (within 1.5 dB) and three of the project's own,
model_amplitude_close (the same figure within 0.5 dB), model_error_ratio (the
model's error ratio less the chain's, within 0.1) and model_third_harmonic
(the model's least output per side, at least 150 mV, so that a circuit slip
moves a model figure). With 5 deg of input error, 0.1 of error ratio is
0.5 deg of output error. The table gives, from ``make model-parameters``
(the model against the bench's own chain runs, whose figures are of the
extracted core), the worse channel's amplitude error and both error ratios
and quadrature errors. Every
row is met at every corner:

========= ======== ========= ====== ====== ====== ========== ========== ========
Corner    Output,  Amplitude Error  Error  Model  Quadrature Quadrature Model h3
          model,   error,    ratio, ratio, less   error,     error,     per side
          I        worse     model  chain  chain  model      chain
                   channel
========= ======== ========= ====== ====== ====== ========== ========== ========
tt        666.1 mV +0.079 dB 0.543  0.533  +0.011 0.038 deg  0.030 deg  333.0 mV
slow_cold 528.7 mV +0.094 dB 0.519  0.471  +0.049 0.074 deg  0.048 deg  264.3 mV
slow_hot  345.6 mV +0.007 dB 0.636  0.646  -0.010 0.003 deg  0.066 deg  172.8 mV
fast_hot  522.9 mV +0.035 dB 0.404  0.405  -0.000 0.020 deg  0.022 deg  261.5 mV
fast_cold 664.0 mV +0.035 dB 0.381  0.331  +0.049 0.021 deg  0.026 deg  332.0 mV
========= ======== ========= ====== ====== ====== ========== ========== ========

The table above is of the revision with two buffer followers a side, with
the bench's runs on KLU. With one follower a side and the bench on Sparse,
the CI run of commit 7e85f32 reads +0.078 dB worst (slow_cold), +0.049 of
error ratio (fast_cold) and 169.08 mV of model output (slow_hot), every row
met (README, section 3). The committed parameter files and the sweeps of
section 9.4 were made again on that circuit by ``make model-parameters
JOBS=5``, ``make sweep-phase sweep-amplitude`` and ``make model-plots``.

The worst amplitude error is +0.094 dB (slow_cold), 0.406 dB inside 0.5 dB;
the worst error ratio error is +0.049 (fast_cold), 0.051 inside 0.1; the
model's least output is 172.80 mV per side (slow_hot), and the chain's least
pin there reads 172.7 mV in the sign-off run of commit 59bc230. The longer
bench before the cut (five lags a cell, twelve forced runs, 4 ns runs) read
+0.014 to +0.122 dB and +0.001 to +0.053 on the same circuits, and 172.95 mV
(fig-quad-tripler design notes, section 9.4). Before the swing path (the held-
pin model, sign-off run of the revision with the power-down mode) the model
read 0.45 to 0.83 dB low, and its error ratio 0.35 to 0.53 against the chain's
0.33 to 0.65: -0.15 at tt to +0.08 at fast_cold.

The swing path is fitted at Q lags 72 to 108 deg. Hand chain runs at Q lags 80
and 100 deg (scratch decks on the sign-off netlists of commit 59bc230, whose
circuits are this revision's, core extracted) read output errors of +6.383
and -6.261 deg at slow_hot, where the model's phase sweep reads +6.336 and
-6.330 deg, and +3.244 and -3.193 deg at fast_cold, where it reads +3.725 and
-3.685 deg. So the model's phase follows the chain within 0.07 deg at
slow_hot over the sweep, and overstates the error ratio by about 0.05 at
fast_cold, at 5 and at 10 deg of input error alike.
There the cell's answer to the swing's conjugate is largest (about 0.26 mS at
Q lag 90 deg, against 0.08 mS at tt, in hand forced runs) and least linear, so
the secant taken at the forced swing departs most from the chain's own (fig-
quad-tripler design notes, section 9.3). The model is not fitted outside 72 to
108 deg of Q lag, nor at drives other than 150 mV: there its swing path keeps
the admittances of the fitted drive.

9.4 Sweeps
----------

``make sweep-phase`` and ``make sweep-amplitude`` run the model alone at each
corner from the committed parameter files and write their tables to
``build/model/``. They are not part of CI. The input quadrature error is swept
from -10 to +10 deg in 1 deg steps and the I over Q amplitude error from -1 to
+1 dB in 0.1 dB steps, split evenly between the inputs. The model's tables
from the parameters of ``make model-parameters JOBS=5`` on this circuit (one
buffer follower a side, bench on Sparse) give:

=========== ================ ================= ================= ================
Corner      Phase sweep,     Phase sweep,      Amplitude sweep,  Amplitude sweep,
            largest error    least output      largest output    least output
            ratio            per side          error             per side
=========== ================ ================= ================= ================
tt          0.564            318.3 mV          0.19 deg          330.8 mV
slow_cold   0.552            247.6 mV          0.31 deg          257.2 mV
slow_hot    0.647            163.9 mV          -0.14 deg         168.5 mV
fast_hot    0.415            254.4 mV          0.29 deg          262.1 mV
fast_cold   0.393            320.6 mV          0.44 deg          331.5 mV
=========== ================ ================= ================= ================

Every point of both sweeps meets the error ratio's 1.5 and the 150 mV output
in the model. The least point is 163.9 mV per side at slow_hot with 10 deg of
input error. A 1 dB input imbalance gives 0.44 deg of output quadrature error
at fast_cold. With two followers a side and the longer bench, the same
sweeps read a largest error ratio of 0.399 to 0.640 and a least output of
167.5 mV at slow_hot.

.. image:: model_phase_sweep.png
   :alt: model output quadrature error and error ratio against input error

.. image:: model_amplitude_sweep.png
   :alt: model output imbalance and quadrature error against input imbalance

9.5 Planted fault
-----------------

``tests/faults/coil_coupling_slip.patch`` enters the tank coil's coupling
between its halves as 0.05 instead of 0.5, a slip in a block that stays
schematic. The coil's differential inductance falls to 0.7 of its value, the
tanks resonate near 29 GHz and the 24 GHz output falls by about 10 dB. It
must fail model_third_harmonic at every corner. With the swing path, the
sign-off run's fault run read the model's least output at 54.9 mV (slow_hot)
to 83.3 mV, under 150 mV at all five corners, so the fault was caught. With
the shortened bench and one buffer follower a side, the fault run of the CI
run of commit 7e85f32 read 54.4 mV (slow_hot) to 82.3 mV, caught again. Hand
runs of the model bench on the patched copy (``signoff sim
signoff/tripler.toml model``, slow_hot and fast_cold) showed the model still
following the patched chain within 0.05 dB. No new fault was planted for the swing path. The slips
it invites (a cross term given to the wrong cell, a swing forced on the pins
but not the taps, a term's phase weights out of step between the bench and
the model) each change the model's output or error ratio against the bench's
own chain runs, which model_amplitude_close and model_error_ratio hold at
every corner; that is reasoned from the balance, not run as a fault. The
first two are also held by known-answer tests of the bench's reading of the
swing runs and of its decks, and the third by a test of the model against a
direct solution of the balance. The wiring fault,
the Q buffer's inputs crossed, moved the output quadrature error to -179.94
to -179.98 deg at every corner and failed function_corners.

10 Power-down mode
==================

en, from 1.2 V logic, turns the whole IP on and off. While en is low the
reference is blocked at the pin, the bias mirror's two vdd-fed branches are
cut at their tops, every bias line is held at ground and the outputs are
pulled to vdd, so the IP draws only leakage and no npn13G2 over 1.5 V of V_CE
has an open base. When en rises, a comparator in the bias mirror precharges
the input couplings and decouplers to the reference string's level for about
28 ns, and vupper follows once the tails are up. The switches and their
timing are described in the design notes, section 8.

The mode's rows are the project's own, at every corner. The power_down bench
starts with the IP running and steps en to 0.3 V at 1 ns and to 0 V at
31 ns, with the inputs at rest. Each current is the mean from 20 ns after its
step to the next step or to the end of the run at 61 ns. The mixer quads of the bench switch off with en, as the
receiver does between frames. The wake bench makes two runs with the inputs
running. The first steps en from 0 to 0.9 V at 1 ns and judges the third
harmonic of both outputs one input period at a time against its mean over
55 to 58 ns. The second starts with the IP running, steps en from 0.9 V to
0 V at 2 ns and goes on for 25 ns. mode_breakdown is the worst of both runs.
The table gives the worst value of each row from the sign-off run, which
made the wake and the turn-off in one run of 126 ns.

================================= =============== ============= =========== ========== =========
Row                               Limit           Worst         Corner      Margin     Source
================================= =============== ============= =========== ========== =========
off_current, en at 0 V            at most 10 uA   0.167 uA      slow_hot    9.83 uA    extracted
en_low_threshold, en at 0.3 V     at most 10 uA   6.97 uA       slow_hot    3.03 uA    extracted
off_reference, into iref while    at most 1 uA    0.0014 uA     fast_hot    0.9986 uA  extracted
off
wake_time, to 1 dB of settled     at most 100 ns  43.2 ns       slow_hot    56.8 ns    extracted
amplitude and 2 deg of settled
quadrature
mode_breakdown, V_CE while        at most 1.5 V   2.719 V       fast_cold   -1.219 V   extracted
conducting                                        (unmet)
en_high_threshold, output with en at least 150 mV 172.7 mV      slow_hot    22.7 mV    extracted
at 0.9 V
================================= =============== ============= =========== ========== =========

The values at every corner are (sign-off run):

=========== ============ ============= ============= ========= ============== ==============
Corner      off_current  en_low        off_reference wake_time mode_breakdown en_high
                         threshold                                            threshold
=========== ============ ============= ============= ========= ============== ==============
tt          0.127 uA     1.67 uA       0.0007 uA     31.5 ns   2.504 V        330.0 mV
slow_cold   0.123 uA     3.72 uA       0.0004 uA     39.4 ns   2.325 V        261.7 mV
slow_hot    0.167 uA     6.97 uA       0.0011 uA     43.2 ns   2.303 V        172.7 mV
fast_hot    0.137 uA     0.95 uA       0.0014 uA     24.8 ns   2.711 V        260.3 mV
fast_cold   0.114 uA     0.54 uA       0.0004 uA     22.2 ns   2.719 V        330.6 mV
=========== ============ ============= ============= ========= ============== ==============

The wake bench of this revision, with its two runs, gives the figures below
beside the sign-off run's (``signoff sim signoff/tripler.toml wake`` at each
corner, extracted). The earlier settled window moved the wake time by one
input period at slow_hot, where the output still creeps by 0.6 dB between
45 and 105 ns. The turn-off now starts from the operating point with en high
instead of from the end of the wake, which moved mode_breakdown by at most
12 mV.

=========== ================ ================ ================ ================
Corner      wake_time,       wake_time,       mode_breakdown,  mode_breakdown,
            sign-off run     two runs         sign-off run     two runs
=========== ================ ================ ================ ================
tt          31.5 ns          31.50 ns         2.504 V          2.504 V
slow_cold   39.4 ns          39.38 ns         2.325 V          2.332 V
slow_hot    43.2 ns          43.38 ns         2.303 V          2.292 V
fast_hot    24.8 ns          24.75 ns         2.711 V          2.711 V
fast_cold   22.2 ns          22.25 ns         2.719 V          2.719 V
=========== ================ ================ ================ ================

The wake time holds from a long off time: the wake bench starts from the
operating point with en low, so the wake timer starts discharged. It does not
hold after a short off time. The wake timer, 40 kohm and 1 pF charged from
on, discharges only through the same 40 kohm
when en falls, a time constant of 40 ns. If en returns after a few tens of
nanoseconds, the timer's node still stands over the NAND's threshold, so the
precharge runs for a few nanoseconds instead of about 28 ns. vfollow then
charges from the 100 uA reference alone, which takes about 100 ns for the
couplings and decouplers (design notes, section 8.2), and the output reaches
its settled level later than 100 ns after en rises. This was found in
scratch runs of the chain with en low for 10 and 30 ns, outside the sign-off
run; no bench of this revision makes them. A controller that needs the
100 ns wake must keep en low until the wake timer has reset.

en_low_threshold has the least margin of the met rows. Its 6.97 uA at
slow_hot is the end of the turn-off, not leakage: in the power_down run at
slow_hot the supply falls from 16.7 uA 20 ns after the step to 2.5 uA at
30 ns, and with en at 0 V it reads 0.167 uA (``signoff sim`` of the
power_down bench, extracted). The en pin draws at most 20 pA at either level
(en_current_ua, same runs).

mode_breakdown is not met, and stands on the pending list after its first
attempt. The devices that pass V_BE = 0.5 V with their collector near vdd are
the input followers and the buffer sinks while their bias lines rise, and the
upper pairs while the tails fall. Switches on the bases cannot avoid it, and
the lever is a switched supply for the stacks (design notes, section 8.4).
The records are fig-quad-tripler: mode_breakdown, first attempt, and second
attempt. The second found the buffer sinks' wake cleared by a switched foot
on their emitters and the upper pairs' turn-off by a switched stack supply
in scratch trials, and kept neither, so every figure above is unchanged.

With the bench's mixer quads left on, the IP supplies their base current
through its outputs while off. That figure is 14.0 uA at slow_hot and 5.6 uA
at tt, over the 10 uA row at slow_hot (``signoff sim`` of the power_down
bench with the quads on, before they were switched with en, extracted). A
receiver that keeps its mixer biased between frames must budget that
current.

.. image:: wake.png
   :alt: output amplitude and quadrature through a wake

The wake at tt is drawn by ``doc/plots.py wake`` from the tt run folder of
the wake bench in the sign-off run (extracted). ``make plot-runs`` and ``make
plots`` make the same run and picture.

11 Layout
=========

tripler_core is drawn by ``layout/tripler_core.py`` from the kit's fixed
npn13G2 cell and its cap_cmim, rppd and rsil PCells. The I and Q cells are
mirror images about the core's vertical axis, with the four followers between
them, so every cross connection has a twin of equal length. Each cell's tank
capacitor is four cap_cmim of 6.12 um square, and the collector strips rise
outboard of the tank capacitors, away from both tank strips, because
capacitance from collector to tank couples the coil's taps to its ends. The
core measures 274.4 by 144.0 um (39514 um^2) and carries 823.6 fF of
extracted wiring capacitance. DRC is clean and LVS matches 160 devices and
17 ports (``signoff run signoff/tripler_core.toml`` of this revision, SIGNOFF
PASS in the CI run). The locked row of the drawn core, core_third_harmonic,
reads 172.4 mV at slow_hot against 150 mV. The tank coils, the output traps and their coils
lie outside the drawn core.

.. image:: tripler_core_layout.png
   :alt: tripler_core layout

bias_mirror is drawn by ``layout/bias_mirror.py``, which shares the core
script's drawing helpers through ``layout/drawing.py``. Its five diode-connected
npn13G2 lie in one row in one orientation, the reference string's pair
adjacent in the middle, with the thick-oxide NMOS and PMOS devices of the
switches, the level shift, the two NAND gates and the comparator in one row
beside them. Every net has its own Metal3 track in a channel above the
devices, and the resistors and the decouplers lie above the channel. The
block measures 172.8 by 86.6 um (14965 um^2) and carries 430.6 fF of extracted wiring
capacitance. DRC is clean and LVS matches 40 devices and 9 ports
(``signoff run signoff/bias_mirror.toml``, SIGNOFF PASS in the CI run). Its own row,
mirror_off_current, reads 0.164 uA worst, at slow_hot, against 10 uA on the power_down bench with
the bias mirror extracted and the other blocks from their schematics. With the
core's port wiring on its schematic it reads 0.165 uA (CI run of commit a91ef8e).

.. image:: bias_mirror_layout.png
   :alt: bias_mirror layout

The pictures are drawn from the built GDS by ``make layout-image``.

12 Sign-off status
==================

The five configurations ended as follows in the CI run of commit 59bc230
(``bash .ci/run`` on a fresh clone with an empty HOME, 57 min 17 s on eight
cores, 338 tests passed), whose circuits, benches and figures are this
revision's; the later commits give the wake and model benches longer
time-outs, add a test and write the model's balance once, with the same sweep
tables:

============================ ====================== ======================================
Configuration                Verdict                Open items
============================ ====================== ======================================
signoff/tripler.toml         SIGNOFF OPEN           mode_breakdown (pending)
signoff/tripler_core.toml    SIGNOFF PASS           none
signoff/bias_mirror.toml     SIGNOFF PASS           none
signoff/crossings.toml       SIGNOFF PASS           none
signoff/load_range.toml      SIGNOFF PASS           none
============================ ====================== ======================================

SIGNOFF OPEN means that all that failed is on the pending list, so the IP is
not signed off while mode_breakdown stands there. The pending list holds
nothing else. Only SIGNOFF PASS is signed off.

The planted faults are each caught by their row:

=========================================== ================================== ========================
Fault                                       Slip                               Row that fails
=========================================== ================================== ========================
tests/faults/buffer_q_crossed.patch         Q buffer inputs crossed            function_corners
tests/faults/coil_coupling_slip.patch       tank coil coupling 0.05 for 0.5    model_third_harmonic
tests/faults/core_tail_open.patch           via stack left out in the layout   lvs
tests/faults/mirror_switch_open.patch       vupper feed switch bypassed in     off_current
                                            the bias mirror's layout
=========================================== ================================== ========================

The switch fault reads 0.81 to 1.82 mA of off current with en at 0 V at the five
corners.
