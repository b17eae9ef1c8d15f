# fig-quad-tripler

fig-quad-tripler is a quadrature frequency tripler for the LO path of a 24 GHz
radar transceiver on IHP SG13G2. It takes an 8 GHz I/Q pair and delivers a
24 GHz I/Q pair into the bases of a mixer switching quad. Each channel stacks an
upper pair switched by one input on a push-push lower pair driven by the other,
so the second harmonic of Q is injected into the emitters of the pair switched
by I. The injected product adds to the pair's own third harmonic and cancels
part of its fundamental, and it holds the output quadrature error near the
input's instead of tripling it.

The IP is transistor level on the kit's npn13G2, rppd, rsil and cap_cmim, with
one lumped model of its own for the centre-tapped tank coil. Supply is 2.3 to
2.7 V and temperature -40 to 85 C.

## 1 Block diagram

The four input followers are shared by both cells, each cell switching on one
input and injecting from the other.

```
 in_i_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> I cell upper pair --+--> tank_i --> BUFFER --> out_i_p/n
                                    +-------------> Q cell lower pair   |    (coil, tap at vdd)
 in_q_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> Q cell upper pair --+--> tank_q --> BUFFER --> out_q_p/n
                                    +-------------> I cell lower pair
 iref (100 uA) --> BIAS MIRROR --> vfollow, vsink, vupper, vsink_buffer
 |<----------------------- core: tripler_core ------------------------>|
```

| Block | File | Contents |
|---|---|---|
| bias_mirror | circuits/bias_mirror.spice | reference string for vfollow and vsink, vupper network, buffer sink bias |
| input_follower | circuits/input_follower.spice | 1 pF input coupling, four unit followers at 1.35 mA, sink |
| tripler_cell | circuits/tripler_cell.spice | coupled upper pair (3 per side), push-push lower pair (2 x Nx = 4 per side), tail, tank capacitor |
| tripler_core | circuits/tripler_core.spice | four followers and two cells, cross-connected |
| output_buffer | circuits/output_buffer.spice | emitter followers with base stoppers, sinks |
| center_tap_coil | circuits/center_tap_coil.spice | 0.28 nH differential, k = 0.5, Q = 10 at 24 GHz |
| quad_tripler | circuits/quad_tripler.spice | top level with estimated wire loads |

## 2 Ports

The top level is `quad_tripler`. The inputs are AC-coupled and the outputs sit
at vdd - V_BE, DC-coupled to the quad.

| Port | Direction | Description |
|---|---|---|
| vdd, gnd | supply | 2.3 to 2.7 V |
| iref | input | 100 uA reference current into the IP |
| in_i_p, in_i_n, in_q_p, in_q_n | input | 8 GHz, 300 mV peak differential per pair through 50 ohm per side |
| out_i_p, out_i_n, out_q_p, out_q_n | output | 24 GHz LO to the mixer quad bases |

## 3 Results

The figures below come from one whole `signoff run signoff/tripler.toml` on the
schematic (estimated wire loads, no layout extracted yet), with signoff 1.6c,
ngspice 45 and the kit's corner models. The corners are tt (2.5 V, 27 C),
slow_cold (ss, wcs, 2.3 V, -40 C), slow_hot (ss, wcs, 2.3 V, 85 C) and fast_hot
(ff, bcs, 2.7 V, 85 C). The breakdown row runs at 2.7 V at every corner. The
technique rows come from `signoff sim signoff/tripler.toml technique --corner tt`
on the whole chain, run after the sweep moved from one cell to the chain.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| function_typical, 24 GHz output | at least 150 mV | 287.6 mV | tt | schematic |
| function_corners, quadrature error | within 4 deg | -0.013 deg | tt | schematic |
| third_harmonic, output per side | at least 150 mV | 178.2 mV | slow_hot | schematic |
| harmonic_rejection, lesser of HRR1 and HRR2 | at least 20 dB | 22.4 dB | fast_hot | schematic |
| error_ratio, 5 deg input error | at most 1.5 | 0.53 | slow_hot | schematic |
| quadrature_mismatch, mean and 3 sigma, 30 samples | within 4 deg | 5.05 deg (missed) | tt | schematic |
| flatness, 7.9 to 8.1 GHz | at most 3 dB | 1.04 dB | fast_hot | schematic |
| collector_emitter_peak at 2.7 V | at most 1.5 V | 1.461 V | fast_hot | schematic |
| supply_current | at most 25 mA | 21.5 mA | tt | schematic |
| stability, ringing 4 to 5 ns after the kick | at most 2 mV | 0.0009 mV | slow_hot | schematic |
| technique_third, h3 peak from quadrature | at most 15 deg | 16.7 deg (missed) | tt | schematic |
| technique_fundamental, h1 minimum from quadrature | at most 15 deg | 6.3 deg | tt | schematic |
| model_agreement | within 1.5 dB | not built | | |
| third_harmonic_stretch | at least 250 mV | 178.2 mV (missed, gates nothing) | slow_hot | schematic |
| error_ratio_stretch | at most 1.1 | 0.53 | slow_hot | schematic |

The rows not met yet, and the parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints on every run.

The shortest bench of each block (chain, breakdown and rest) also runs at the
crossings of the ranges, in `signoff/crossings.toml` under rows of its own that
hold the specification's limits. Its corners pair slow transistors (ss, hbt
wcs) with fast passives (res and cap bcs) and the reverse, each at both
temperature and both supply ends, and add slow and cold at 2.7 V and fast and
hot at 2.3 V. The breakdown row runs at 2.7 V at every corner. The table gives
every figure of one `make crossings` run on the schematic, with missed figures
marked.

| Corner | Process, hbt, res and cap | vdd, temp | h3_min_mv (min 150) | hrr_min_db (min 20) | vce_peak_v at 2.7 V (max 1.5) | ring_mv (max 2) |
|---|---|---|---|---|---|---|
| slow_cold_high | ss, wcs, wcs, wcs | 2.7 V, -40 C | 248.3 | 27.4 | 1.460 | 0.0008 |
| fast_hot_low | ff, bcs, bcs, bcs | 2.3 V, 85 C | 205.0 | 22.3 | 1.461 | 0.0009 |
| slowhbt_fastrc_cold_low | ss, wcs, bcs, bcs | 2.3 V, -40 C | 183.0 | 24.2 | 1.491 | 0.0010 |
| slowhbt_fastrc_cold_high | ss, wcs, bcs, bcs | 2.7 V, -40 C | 184.6 | 24.3 | 1.491 | 0.0009 |
| slowhbt_fastrc_hot_low | ss, wcs, bcs, bcs | 2.3 V, 85 C | 141.3 (missed) | 22.4 | 1.527 (missed) | 0.0010 |
| slowhbt_fastrc_hot_high | ss, wcs, bcs, bcs | 2.7 V, 85 C | 143.7 (missed) | 22.5 | 1.527 (missed) | 0.0009 |
| fasthbt_slowrc_cold_low | ff, bcs, wcs, wcs | 2.3 V, -40 C | 304.9 | 28.0 | 1.535 (missed) | 48.6 (missed) |
| fasthbt_slowrc_cold_high | ff, bcs, wcs, wcs | 2.7 V, -40 C | 342.5 | 29.0 | 1.535 (missed) | 158.6 (missed) |
| fasthbt_slowrc_hot_low | ff, bcs, wcs, wcs | 2.3 V, 85 C | 274.6 | 24.9 | 1.455 | 0.0008 |
| fasthbt_slowrc_hot_high | ff, bcs, wcs, wcs | 2.7 V, 85 C | 297.0 | 25.6 | 1.455 | 0.0008 |

The three missed rows are on the pending list. The oscillation at fast
transistors with slow passives and cold is common mode, near 123 GHz, like the
one first met at fast_cold.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). It simulates every bench of `signoff/tripler.toml` at
every corner and over mismatch and holds each figure to the locked rows of
`signoff/tripler.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, so the design is not signed off.

## 5 Getting started

The machine needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3
and `signoff`. Two commands set up and run everything on a fresh machine:

```
make chain      # installs the Python packages, runs the whole chain at tt
make test       # installs the Python packages, runs the measurement tests
```

Other targets run one bench at one corner (`make quadrature CORNER=slow_hot`,
and likewise flatness, breakdown, rest and technique), the whole sign-off
(`make signoff`) and the crossings (`make crossings`, on `JOBS` cores, 2 by
default), whose table is left in `build/signoff/crossings/spec/table.md`. `.ci/run` installs what it uses, runs `make test`, prints the
pending list and runs `signoff run` on every configuration in `signoff/`.

## 6 Run times

These times were taken on an 8-core machine, each ngspice run on one thread.

| Run | Wall time |
|---|---|
| chain at one corner (`make chain`) | 4.3 s |
| technique sweep on the whole chain, four workers | 22.7 s |
| crossings, ten corners (`make crossings`, two cores) | 82 s |
| whole `signoff run`, all corners and 30 mismatch samples | 47 s |
| whole CI (`bash .ci/run` on a fresh clone) | 59 s |

## 7 Benches

Every bench is a plain ngspice deck in `benches/` but technique, a command
bench. The figures are computed by `benches/measure.py`, whose tests are in
`tests/`.

| Bench | Figures | Stimulus |
|---|---|---|
| chain | h3_min_mv, hrr_min_db, quad_error_deg, idd_ma | 8 GHz I/Q, 150 mV peak per side through 50 ohm, window 2 to 4 ns |
| quadrature | error_ratio | in_q 5 deg early and 5 deg late |
| flatness | deviation_db | 7.9, 8.0 and 8.1 GHz, 16 input periods each |
| breakdown | vce_peak_v | chain stimulus at 2.7 V, every npn13G2 of the IP over the whole run |
| rest | ring_mv | 50 mV, 20 ps vdd kick and 20 ps differential input pulse at 1 ns, window 5 to 6 ns |
| technique | h3_peak_offset_deg, h1_min_offset_deg | whole chain, Q input lag over 24 points 15 deg apart, I output |

Each output is loaded by `benches/mixer_quad_load.spice`, a quad of npn13G2 on
1 mA bench tails whose collectors return to their own supply, so the quad's
current never enters idd_ma.

Design choices and failures met on the way are in `doc/design_notes.rst`, and
the review of the plan with the test or run that covers each finding is in
`doc/design_review.rst`.
