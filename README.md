# fig-quad-tripler

fig-quad-tripler is a quadrature frequency tripler for the LO path of a 24 GHz
radar transceiver on IHP SG13G2. It takes an 8 GHz I/Q pair and delivers a
24 GHz I/Q pair into the bases of a mixer switching quad. Each channel stacks an
upper pair switched by one input on a push-push lower pair driven by the other,
so the second harmonic of Q is injected into the emitters of the pair switched
by I. The injected product adds to the pair's own third harmonic and cancels
part of its fundamental, and it holds the output quadrature error near the
input's instead of tripling it.

A series trap across each output pair, resonant at 8 GHz, shorts the
fundamental that the tank and the buffer leave, so the harmonic rejection holds
from 10 to 30 fF of LO wiring per line.

The IP is transistor level on the kit's npn13G2, rppd, rsil and cap_cmim, with
one lumped model of its own for the centre-tapped coils of the tanks and the
traps. Supply is 2.3 to
2.7 V and temperature -40 to 85 C.

## 1 Block diagram

The four input followers are shared by both cells, each cell switching on one
input and injecting from the other. The drawn core holds the followers and
both cells. The coils, their centre-tap resistors, the buffers, the output
traps and the bias mirror stay schematic.

```
 in_i_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> I cell upper pair --+--> tank_i --> BUFFER --> TRAP --> out_i_p/n
                                    +-------------> Q cell lower pair   |    (coil, 4 ohm tap to vdd)
 in_q_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> Q cell upper pair --+--> tank_q --> BUFFER --> TRAP --> out_q_p/n
                                    +-------------> I cell lower pair
 iref (100 uA) --> BIAS MIRROR --> vfollow, vsink, vupper, vsink_buffer
 |<-------------------- drawn core: tripler_core --------------------->|
```

| Block | File | Contents |
|---|---|---|
| bias_mirror | circuits/bias_mirror.spice | reference string for vfollow and vsink (V_J 0.45 V), vupper network with an rsil feed, buffer sink bias |
| input_follower | circuits/input_follower.spice | 1 pF input coupling, four unit followers at 1.72 mA, four unit sinks |
| tripler_cell | circuits/tripler_cell.spice | coupled upper pair (5 units a side), push-push lower pair (8 units a side, 20 ohm each), tail, tank capacitor halves of 60 fF |
| tripler_core | circuits/tripler_core.spice, layout/tripler_core.py | four followers and two cells, cross-connected; drawn |
| output_buffer | circuits/output_buffer.spice | emitter followers with base stoppers, unit sinks |
| center_tap_coil | circuits/center_tap_coil.spice | lumped coil, k = 0.5, Q = 10 at 24 GHz: 0.30 nH for the tanks, 3.0 nH for the traps |
| quad_tripler | circuits/quad_tripler.spice | top level, centre-tap resistors, output traps (3.0 nH between two 0.26 pF, series resonant at 8 GHz), estimated wire loads outside the core |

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

The datasheet, `doc/datasheet.rst`, gives every figure with its source and the
run that made it, the model and its sweeps, the LO-line load range and the
curves. The figures below come from one whole `signoff run
signoff/tripler.toml` with signoff 1.6c, ngspice 45 and the kit's corner
models. That run simulates the drawn core from its extraction (capacitance
only, from `build/gds/tripler_core.gds`) and the bias mirror, buffers, traps
and coils from their schematics. signoff's table prints "on the schematic"
beside every row of this configuration, whatever netlist the run used. The
corners are tt (2.5 V, 27 C), slow_cold (ss, wcs, 2.3 V, -40 C), slow_hot (ss,
wcs, 2.3 V, 85 C), fast_hot (ff, bcs, 2.7 V, 85 C) and fast_cold (ff, bcs,
2.7 V, -40 C). The breakdown row runs at 2.7 V at every corner.

| Row | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| function_typical, 24 GHz output | at least 150 mV | 309.9 mV | tt | 159.9 mV | extracted |
| function_corners, quadrature error | within 4 deg | 0.062 deg | slow_hot | 3.94 deg | extracted |
| third_harmonic, output per side | at least 150 mV | 170.8 mV | slow_hot | 20.8 mV | extracted |
| harmonic_rejection, lesser of HRR1 and HRR2 | at least 20 dB | 28.13 dB | fast_hot | 8.13 dB | extracted |
| error_ratio, 5 deg input error | at most 1.5 | 0.73 | slow_hot | 0.77 | extracted |
| quadrature_mismatch, mean and 3 sigma, 30 samples | within 4 deg | 5.06 deg (missed, out of reach) | tt | -1.06 deg | extracted |
| flatness, 7.9 to 8.1 GHz | at most 3 dB | 0.90 dB | fast_cold | 2.10 dB | extracted |
| collector_emitter_peak at 2.7 V | at most 1.5 V | 1.455 V | fast_cold | 0.045 V | extracted |
| supply_current | at most 25 mA | 24.42 mA | tt | 0.58 mA | extracted |
| stability, ringing 4 to 5 ns after the kick | at most 2 mV | 0.0051 mV | slow_cold | 1.995 mV | extracted |
| technique_third, h3 peak from quadrature | at most 15 deg | 10.3 deg | tt | 4.7 deg | extracted |
| technique_fundamental, h1 minimum from quadrature | at most 15 deg | 7.5 deg | tt | 7.5 deg | extracted |
| model_agreement, model against chain at 24 GHz | within 1.5 dB | -1.27 dB | tt | 0.23 dB | model and extracted |
| model_third_harmonic (project row), model output per side | at least 150 mV | 151.4 mV | slow_hot | 1.4 mV | model |
| third_harmonic_margin (project row, gates nothing) | at least 168 mV | 170.8 mV | slow_hot | 2.8 mV | extracted |
| harmonic_rejection_margin (project row, gates nothing) | at least 21 dB | 28.13 dB | fast_hot | 7.13 dB | extracted |
| third_harmonic_stretch | at least 250 mV | 170.8 mV (missed, gates nothing) | slow_hot | -79.2 mV | extracted |
| error_ratio_stretch | at most 1.1 | 0.73 | slow_hot | 0.37 | extracted |

The specification judges error_ratio, quadrature_mismatch and
collector_emitter_peak on the schematic, and the run above holds the extracted
core to them as well. quadrature_mismatch on 300 samples reads 5.19 deg with
the core extracted (`make mismatch300`, sigma 1.71 deg). It is recorded as out
of reach on three attempts (`doc/mismatch_attempt1.rst` to
`doc/mismatch_attempt3.rst`), and the 300-sample figure must stay at or under
6.0 deg after every change of the design.

The drawn core has its own configuration, `signoff/tripler_core.toml`, whose
one `signoff run` gives SIGNOFF PASS: DRC with no violation, LVS with 152
devices and 13 ports matched, 770.2 fF of extracted wiring on 36841 um^2,
and core_third_harmonic (the chain with the core extracted, at least 150 mV)
at 170.8 mV worst, at slow_hot. The layout is drawn by
`layout/tripler_core.py`.

![tripler_core layout](doc/tripler_core_layout.png)

The picture is made from the built GDS by `layout/plot_layout.py` (`make
layout-image`).

The rows not met yet, and the parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints on every run.

The shortest bench of each block (chain, breakdown and rest) also runs at the
crossings of the ranges, in `signoff/crossings.toml` under rows of its own that
hold the specification's limits and the two margin rows. Its corners pair slow
transistors (ss, hbt wcs) with fast passives (res and cap bcs) and the reverse,
each at both temperature and both supply ends, and add slow and cold at 2.7 V
and fast and hot at 2.3 V. The breakdown row runs at 2.7 V at every corner. The
table gives every figure of one `make crossings` run, with the drawn core
extracted. Every row is met, the margin rows included.

| Corner | Process, hbt, res and cap | vdd, temp | h3_min_mv (min 150) | hrr_min_db (min 20) | vce_peak_v at 2.7 V (max 1.5) | ring_mv (max 2) |
|---|---|---|---|---|---|---|
| slow_cold_high | ss, wcs, wcs, wcs | 2.7 V, -40 C | 254.2 | 32.58 | 1.386 | 0.0051 |
| fast_hot_low | ff, bcs, bcs, bcs | 2.3 V, 85 C | 255.4 | 28.87 | 1.371 | 0.0010 |
| slowhbt_fastrc_cold_low | ss, wcs, bcs, bcs | 2.3 V, -40 C | 244.7 | 31.94 | 1.481 | 0.0010 |
| slowhbt_fastrc_cold_high | ss, wcs, bcs, bcs | 2.7 V, -40 C | 245.6 | 31.39 | 1.481 | 0.0009 |
| slowhbt_fastrc_hot_low | ss, wcs, bcs, bcs | 2.3 V, 85 C | 169.0 | 30.92 | 1.482 | 0.0010 |
| slowhbt_fastrc_hot_high | ss, wcs, bcs, bcs | 2.7 V, 85 C | 170.5 | 30.22 | 1.482 | 0.0009 |
| fasthbt_slowrc_cold_low | ff, bcs, wcs, wcs | 2.3 V, -40 C | 364.6 | 33.15 | 1.448 | 0.0087 |
| fasthbt_slowrc_cold_high | ff, bcs, wcs, wcs | 2.7 V, -40 C | 368.5 | 32.40 | 1.448 | 0.0087 |
| fasthbt_slowrc_hot_low | ff, bcs, wcs, wcs | 2.3 V, 85 C | 280.2 | 30.34 | 1.398 | 0.0058 |
| fasthbt_slowrc_hot_high | ff, bcs, wcs, wcs | 2.7 V, 85 C | 285.5 | 29.66 | 1.398 | 0.0058 |

The first cut missed three rows there, each mended at its cause
(`doc/design_notes.rst`, sections 4.9 to 4.11). The worst V_CE, 1.482 V, is an
input follower 0.13 ns into the run, a start-up term of the bench's sources.
Held for 100 ns, the circuit settles at 1.483 V (`doc/design_notes.rst`,
section 4.17).

The 20 fF on each LO line of the mixer-quad load is an estimate of the
integrator's wiring. The benches take the line capacitance from the parameter
`c_line` (20 fF by default), and `signoff/load_range.toml` holds the
specification's limits at 10 and 30 fF on rows of its own, at the five corners
and the three worst crossings. In one `make load-range` run (extracted) every
row is met at both loads. The least output is 165.9 mV (10 fF,
slowhbt_fastrc_hot_low) and the least HRR 28.00 dB (10 fF, fast_hot). The
output traps make both nearly independent of the load, and `make load-sweep`
finds the chain's rows met up to 40 fF, the largest load swept. The datasheet,
section 8.2, gives the whole table and the curve of `make load-sweep`.

![output and rejection against LO-line load](doc/load_range.png)

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). Four configurations are signed off:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/tripler.toml` | models | every locked row of `signoff/tripler.limits.toml` on the whole chain at the five corners and over mismatch, the core extracted, the model against the chain, the project's row on the model's output, and the wiring and coil faults |
| `signoff/tripler_core.toml` | analog | DRC, LVS and extraction of the drawn core, the locked row of `signoff/tripler_core.limits.toml`, and the layout fault |
| `signoff/crossings.toml` | models | the specification's limits at the ten crossings of the ranges, on rows of the project's own |
| `signoff/load_range.toml` | models | the specification's limits at 10 and 30 fF LO-line load, at the five corners and the three worst crossings, on rows of the project's own |

The last line of each run is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, so the
design is not signed off. The planted faults are patches applied to a copy:
`tests/faults/buffer_q_crossed.patch` crosses the Q buffer's inputs at the top
level and must fail function_corners, `tests/faults/coil_coupling_slip.patch`
enters the coil model's coupling as 0.05 for 0.5 and must fail
model_third_harmonic,
and `tests/faults/core_tail_open.patch` leaves out the via stack between each
cell's tail resistor and J in the layout script and must fail LVS.

## 5 Getting started

The machine needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3,
KLayout's Python module (`PYTHON_EXE`, by default `/opt/eda/bin/python3`),
Icarus Verilog (`iverilog`, `vvp`) and `signoff`. Two commands set up and run everything on a fresh machine:

```
make chain      # installs the Python packages, draws the core, runs the whole chain at tt
make test       # installs the Python packages, runs the measurement tests
```

Other targets run one bench at one corner (`make quadrature CORNER=slow_hot`,
and likewise flatness, breakdown, rest and technique), the layout alone
(`make layout`, which writes `build/gds/tripler_core.gds`) and its picture
(`make layout-image`), the whole sign-off (`make signoff`), the crossings
(`make crossings`, on `JOBS` cores, 2 by default, table in
`build/signoff/crossings/spec/table.md`), the LO-line load range (`make
load-range`, likewise on `JOBS` cores) and the 300-sample mismatch runs
(`make mismatch300` with the core extracted, `make mismatch300-schematic`).
The model bench runs alone with `make model`. `make model-parameters` runs it
at the five corners (`CORNERS`) and keeps each corner's parameter file as
`model/parameters/CORNER.sv`. `make sweep-phase` and `make sweep-amplitude`
run the model alone from those files and write their tables to
`build/model/`.
The datasheet curves in `doc/` are drawn by `make plots` (`doc/plots.py`) from
the runs of `make plot-runs` (chain and technique at tt), `make response` and
`make mismatch300`, all with the core extracted. `make response` sweeps the
input from 7.6 to 8.4 GHz in 0.1 GHz steps at every corner. Its configuration,
`sweeps/response.toml`, lies outside `signoff/`, so CI never runs it.
`make model-plots` draws the model's phase and amplitude sweeps from the tables
in `build/model`. The LO-line load sweep, `sweeps/load.toml`, also lies
outside `signoff/` and is run by `make load-sweep` and drawn by `make load-plot`.
`.ci/run` installs what it uses, runs `make test`, draws the core, prints the
pending list and runs `signoff run` on every configuration in `signoff/`.

## 6 Run times

These times were taken on an 8-core machine, each ngspice run on one thread,
with the core extracted.

| Run | Wall time |
|---|---|
| layout script (`make layout`) | 0.5 s |
| DRC, LVS and extraction of the core, within `signoff run signoff/tripler_core.toml` in CI | 10 s, 2 s and 2 s |
| whole `signoff run signoff/tripler_core.toml`, one core, beside other runs | 6 min 14 s |
| chain at one corner (`make chain`, with the layout) | 14 s |
| technique sweep and chain at tt (`make plot-runs`), beside other runs | 7 min 22 s |
| model bench at one corner (`make model`), five workers | 47 s |
| model bench at the five corners (`make model-parameters`), two corners at a time, beside other runs | 13 min 18 s |
| both model sweeps at the five corners (`make sweep-phase sweep-amplitude`) | 2 s |
| input-frequency sweep, five corners on two cores (`make response`), beside other runs | 19 min 0 s |
| crossings, ten corners, two cores, beside other runs | 8 min 21 s |
| load range (`make load-range`), eight corners at two loads, two cores, beside other runs | 26 min 30 s |
| LO-line load sweep (`make load-sweep`), three corners of seven loads each, three cores, beside other runs | 8 min 55 s |
| 300 mismatch samples (`make mismatch300`), three cores, beside other runs | 57 min 48 s |
| whole CI (`bash .ci/run` on a fresh clone, empty HOME, eight cores) | 28 min 0 s |

In that CI run the rows of `signoff/tripler.toml` took 697 s and its two
faults 384 s, `signoff/load_range.toml` 312 s and `signoff/crossings.toml`
218 s. The runs marked "beside other runs" shared the machine with up to ten
other ngspice runs, so they are slower than the same run alone.

## 7 Benches

Every bench is a plain ngspice deck in `benches/` but technique and model,
command benches. The figures are computed by `benches/measure.py`, whose tests are in
`tests/`.

| Bench | Figures | Stimulus |
|---|---|---|
| chain | h3_min_mv, hrr_min_db, quad_error_deg, idd_ma | 8 GHz I/Q, 150 mV peak per side through 50 ohm, window 2 to 4 ns |
| quadrature | error_ratio | in_q 5 deg early and 5 deg late |
| flatness | deviation_db | 7.9, 8.0 and 8.1 GHz, 16 input periods each |
| breakdown | vce_peak_v | chain stimulus at 2.7 V, every npn13G2 of the IP over the whole run |
| rest | ring_mv | 50 mV, 20 ps vdd kick and 20 ps differential input pulse at 1 ns, window 5 to 6 ns |
| technique | h3_peak_offset_deg, h1_min_offset_deg | whole chain, Q input lag over 24 points 15 deg apart, I output |
| model | amplitude_error_db, h3_min_mv, hrr_min_db, quad_error_deg, error_ratio | cell runs with the tank pins held at five Q lags and two 1 dB drive steps, AC runs of tanks and buffers, the model in Icarus, and the chain to compare |
| core_chain | h3_min_mv | the chain bench for `signoff/tripler_core.toml`, which includes the other blocks' schematics itself |

Each output is loaded by `benches/mixer_quad_load.spice`, a quad of npn13G2 on
1 mA bench tails whose collectors return to their own supply, so the quad's
current never enters idd_ma.

Design choices and failures met on the way are in `doc/design_notes.rst`, the
records of the three attempts at the quadrature spread in
`doc/mismatch_attempt1.rst` to `doc/mismatch_attempt3.rst`, and the
review of the plan with the test or run that covers each finding in
`doc/design_review.rst`.
