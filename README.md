# fig-quad-tripler

fig-quad-tripler is a quadrature frequency tripler for the LO path of a 24 GHz
radar transceiver on IHP SG13G2. It takes an 8 GHz I/Q pair and delivers a
24 GHz I/Q pair into the bases of a mixer switching quad. Each channel stacks an
upper pair switched by one input on a push-push lower pair driven by the other,
so the second harmonic of Q is injected into the emitters of the pair switched
by I. The injected product adds to the pair's own third harmonic and cancels
part of its fundamental, and it holds the output quadrature error near the
input's instead of tripling it.

The upper collectors sit on taps of a tapped tank coil, so their junction
capacitance and its mismatch reach the tank scaled down, while the tank
capacitor and the output buffer sit at the coil's ends. A series trap across
each output pair, resonant at 8 GHz, shorts the fundamental that the tank and
the buffer leave, so the harmonic rejection holds from 10 to 30 fF of LO wiring
per line.

The IP is transistor level on the kit's npn13G2, rppd, rsil and cap_cmim, with
two lumped coil models of its own, the tapped tank coil and the centre-tapped
trap coil, each with its own estimated capacitance, and the kit's thick-oxide
MOS devices for the power-down switches. Supply is 2.3 to 2.7 V and
temperature -40 to 85 C. A 1.2 V logic input, en, switches the whole IP off
between radar frames and wakes it in under 100 ns once en has been low long
enough for the wake timer to reset, as in the wake bench. After a short off
time, such as a few tens of nanoseconds, the wake takes longer than 100 ns
(datasheet, section 10).

## 1 Block diagram

The four input followers are shared by both cells, each cell switching on one
input and injecting from the other. The drawn core holds the followers and
both cells with their tank capacitors, and the bias mirror is drawn on its own.
The tank coils, their centre-tap resistors, the buffers and the output traps
stay schematic.

```
 in_i_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> I cell upper pair --> collector_i --> taps of TANK COIL I
                                    +-------------> Q cell lower pair     tank_i -------> ends of TANK COIL I --> BUFFER --> TRAP --> out_i_p/n
 in_q_p/n --[1 pF]--> FOLLOWER x2 --+--> 300 fF --> Q cell upper pair --> collector_q --> taps of TANK COIL Q
                                    +-------------> I cell lower pair     tank_q -------> ends of TANK COIL Q --> BUFFER --> TRAP --> out_q_p/n
 iref (100 uA), en --> BIAS MIRROR --> vfollow, vsink, vupper, vsink_buffer, on (output pull-ups)
 |<-------------------- drawn core: tripler_core ------------------------------->|
```

| Block | File | Contents |
|---|---|---|
| bias_mirror | circuits/bias_mirror.spice, layout/bias_mirror.py | reference string for vfollow and vsink (V_J 0.45 V), vupper network with an rsil feed, buffer sink bias, level shift of en, power-down switches, wake timing and precharge comparator; drawn |
| input_follower | circuits/input_follower.spice | 1 pF input coupling, four unit followers at 1.72 mA, four unit sinks |
| tripler_cell | circuits/tripler_cell.spice | coupled upper pair (5 units a side) on the collector pins, push-push lower pair (8 units a side, 20 ohm each), tail, tank capacitor of two anti-parallel halves, each two 6.12 um cap_cmim in series with its middle node fed from vdd through 5 kohm |
| tripler_core | circuits/tripler_core.spice, layout/tripler_core.py | four followers and two cells, cross-connected, 17 ports; drawn |
| output_buffer | circuits/output_buffer.spice | one emitter follower a side with a base stopper, unit sinks, output pull-ups while off |
| tank_coil | circuits/tank_coil.spice | lumped tapped tank coil, 0.50 nH, Q 10 at 24 GHz, k 0.5, collector taps at n = 0.55 with k_tap 0.65, 8.5 fF an end and 3.2 fF across |
| center_tap_coil | circuits/center_tap_coil.spice | lumped trap coil, 1.8 nH, Q 10 at 24 GHz, k 0.5, 12.9 fF an end and 4.9 fF across |
| quad_tripler | circuits/quad_tripler.spice | top level, tank coils, 4 ohm centre-tap resistors, output traps (1.8 nH between two 0.42 pF, series resonant at 8 GHz), estimated wire loads outside the core, and the core's port wiring for runs of its schematic |

## 2 Ports

The top level is `quad_tripler`. The inputs are AC-coupled and the outputs sit
at vdd - V_BE, DC-coupled to the quad.

| Port | Direction | Description |
|---|---|---|
| vdd, gnd | supply | 2.3 to 2.7 V |
| iref | input | 100 uA reference current into the IP |
| en | input | 1.2 V logic, high (0.9 V or more) runs the IP, low (0.3 V or less) switches it off; a MOS gate, under 0.1 nA |
| in_i_p, in_i_n, in_q_p, in_q_n | input | 8 GHz, 300 mV peak differential per pair through 50 ohm per side |
| out_i_p, out_i_n, out_q_p, out_q_n | output | 24 GHz LO to the mixer quad bases |

The drawn core's own ports, the collector pins among them, are listed in the
datasheet (fig-quad-tripler: 24 GHz quadrature LO tripler, section 3).

## 3 Results

The datasheet gives every figure with its source and the run that made it, the
coils and their capacitance sweep, the model and its sweeps, the LO-line load
range, the power-down mode and the curves. The figures below come from the
`signoff run signoff/tripler.toml` of the CI run of commit 7e85f32 (`bash
.ci/run` on a fresh clone with an empty HOME) with signoff 1.6c, ngspice 45
and the kit's corner models, whose circuits and benches simulate as this
revision's. The CI run of commit a91ef8e read the same worst figure of every
row of this table, of the crossings and of the load range.
That run simulates the drawn core and the drawn bias mirror from their
extractions (capacitance only, from `build/gds/tripler_core.gds` and
`build/gds/bias_mirror.gds`) and the buffers, traps and coils from their
schematics. signoff's table prints "on the schematic" beside every row of
this configuration, whatever netlist the run used. The corners are tt
(2.5 V, 27 C), slow_cold (ss, wcs, 2.3 V, -40 C), slow_hot (ss, wcs, 2.3 V,
85 C), fast_hot (ff, bcs, 2.7 V, 85 C) and fast_cold (ff, bcs, 2.7 V, -40 C).
The breakdown row runs at 2.7 V at every corner. Every bench of the running
IP holds en at 0.9 V, its least high level.

| Row | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| function_typical, 24 GHz output | at least 150 mV | 329.8 mV | tt | 179.8 mV | extracted |
| function_corners, quadrature error | within 4 deg | 0.061 deg | slow_hot | 3.94 deg | extracted |
| third_harmonic, output per side | at least 150 mV | 169.1 mV | slow_hot | 19.1 mV | extracted |
| harmonic_rejection, lesser of HRR1 and HRR2 | at least 20 dB | 32.46 dB | fast_hot | 12.46 dB | extracted |
| error_ratio, 5 deg input error | at most 1.5 | 0.65 | slow_hot | 0.85 | extracted |
| quadrature_mismatch, mean and 3 sigma, 30 samples | within 4 deg | -2.98 deg | tt | 1.02 deg | extracted |
| flatness, 7.9 to 8.1 GHz | at most 3 dB | 1.01 dB | fast_hot | 1.99 dB | extracted |
| collector_emitter_peak at 2.7 V | at most 1.5 V | 1.444 V | fast_cold | 0.056 V | extracted |
| supply_current | at most 25 mA | 24.33 mA | tt | 0.67 mA | extracted |
| stability, ringing 4 to 5 ns after the kick | at most 2 mV | 0.0089 mV | slow_cold | 1.991 mV | extracted |
| technique_third, h3 peak from quadrature | at most 15 deg | 7.3 deg | tt | 7.7 deg | extracted |
| technique_fundamental, h1 minimum from quadrature | at most 15 deg | 5.6 deg | tt | 9.4 deg | extracted |
| model_agreement, model against chain at 24 GHz | within 1.5 dB | +0.078 dB | slow_cold | 1.422 dB | model and extracted |
| model_amplitude_close (project row), the same figure | within 0.5 dB | +0.078 dB | slow_cold | 0.422 dB | model and extracted |
| model_error_ratio (project row), model error ratio less the chain's | within 0.1 | +0.049 | fast_cold | 0.051 | model and extracted |
| model_third_harmonic (project row), model output per side | at least 150 mV | 169.08 mV | slow_hot | 19.08 mV | model |
| third_harmonic_margin (project row, gates nothing) | at least 168 mV | 169.1 mV | slow_hot | 1.1 mV | extracted |
| harmonic_rejection_margin (project row, gates nothing) | at least 21 dB | 32.46 dB | fast_hot | 11.46 dB | extracted |
| third_harmonic_stretch | at least 250 mV | 169.1 mV (missed, gates nothing) | slow_hot | -80.9 mV | extracted |
| error_ratio_stretch | at most 1.1 | 0.65 | slow_hot | 0.45 | extracted |
| off_current (project row), en at 0 V | at most 10 uA | 0.167 uA | slow_hot | 9.83 uA | extracted |
| en_low_threshold (project row), en at 0.3 V | at most 10 uA | 7.23 uA | slow_hot | 2.77 uA | extracted |
| off_reference (project row), into iref while off | at most 1 uA | 0.0014 uA | fast_hot | 0.9986 uA | extracted |
| wake_time (project row) | at most 100 ns | 43.4 ns | slow_hot | 56.6 ns | extracted |
| mode_breakdown (project row), V_CE while conducting through wake and turn-off | at most 1.5 V | 2.719 V (unmet, pending) | fast_cold | -1.219 V | extracted |
| en_high_threshold (project row), output with en at 0.9 V | at least 150 mV | 169.1 mV | slow_hot | 19.1 mV | extracted |

The specification judges error_ratio, quadrature_mismatch and
collector_emitter_peak on the schematic. The figures of these rows above are
of the extracted core alone. The schematic is judged only where a row of its
own runs it: the peak V_CE in `signoff/schematic.toml`, below. Every row of
the specification is met with en high.
The buffers have one follower a side since the fifth spread attempt, which
took 3.6 mV of output at slow_hot and left the 168 mV margin row 1.1 mV.
mode_breakdown is not met after its second attempt and stands on the pending
list, so the run ends SIGNOFF OPEN: the input followers (2.29 to 2.69 V), the
buffer sinks (2.27 to 2.72 V) and the upper pairs (2.29 to 2.58 V) pass
V_BE = 0.5 V with their collectors near vdd while their bias lines rise or
fall (fig-quad-tripler: mode_breakdown, first attempt, and second attempt).
All four planted faults were caught.

quadrature_mismatch on 300 samples with the core extracted reads 3.33 +/- 0.15
deg from seed 1 (`make mismatch300 SEED=1`, sigma 1.090 deg) and
3.37 +/- 0.15 deg from seed 2 (sigma 1.089 deg), against 4 deg and the
project's 3.5 deg of margin, with one buffer follower a side (fig-quad-tripler
quadrature mismatch, fifth attempt). Those runs were solved with KLU, and the
32 samples of each seed that KLU could not start were rerun with Sparse,
which reads the same figures where both converge; the tripler configuration
has since gone back to Sparse and the seeds were not run again. The
sensitivity table of this design (`make sensitivity`) predicted 3.19 deg.
The row's own 30 samples read -2.98 deg in the CI run above.

The drawn core has its own configuration, `signoff/tripler_core.toml`, whose
run in the same CI run gives SIGNOFF PASS: DRC with no violation, LVS with 160
devices and 17 ports matched, 823.6 fF of extracted wiring on 39514 um^2
(274.4 by 144.0 um, from the CI run of 59bc230; the core has not changed
since), and core_third_harmonic (the chain with the core extracted, at least
150 mV) at 168.8 mV worst, at slow_hot. The layout is
drawn by `layout/tripler_core.py`. The bias mirror's configuration,
`signoff/bias_mirror.toml`, gives SIGNOFF PASS in the same CI run: DRC with no
violation, LVS with 49 devices and 9 ports matched, 430.6 fF of extracted
wiring on 14965 um^2 (172.8 by 86.6 um), and its own row, mirror_off_current
(the power_down bench with the bias mirror extracted and the other blocks from
their schematics, at most 10 uA), at 0.164 uA worst, at slow_hot. Since the
core's schematic carries its port wiring there, the CI run of commit a91ef8e
reads 0.165 uA. It is drawn
by `layout/bias_mirror.py`, which shares the core script's helpers in
`layout/drawing.py`.

![tripler_core layout](doc/tripler_core_layout.png)

![bias_mirror layout](doc/bias_mirror_layout.png)

The picture is made from the built GDS by `layout/plot_layout.py` (`make
layout-image`).

Rows not met yet, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints on every run. At this revision it holds
mode_breakdown, the cost of the proof (323.1 CPU-minutes and 76.4 minutes
against 100 and 20, section 6), and the four findings of the design review that belong
to the tank trim (E12, E13, E14 and E20).

The power-down mode's figures at every corner, the wake transient and the
conditions of its benches are in the datasheet, section 10. The wake at tt
(the sign-off run's wake bench, extracted) is below.

![output amplitude and quadrature through a wake](doc/wake.png)

The real-number model (`model/quad_tripler.sv`) follows the transistors in
amplitude and in phase. Its swing path, the cells' answer to the tanks' 24 GHz
swing, comes from block runs of the model bench (datasheet, section 9). The
table gives the model against the bench's own chain runs (at quadrature and
with Q 5 deg early and late, core extracted) from the model bench of the CI run
of commit 7e85f32, whose 19 transient runs of 2.5 ns and one AC run replace the
longer bench's 30 runs of 4 ns (fig-quad-tripler design notes, section 9.4).

| Corner | Amplitude error, worse channel | Error ratio, model | Error ratio, chain | Model less chain | Quadrature error, model | Quadrature error, chain |
|---|---|---|---|---|---|---|
| tt | +0.075 dB | 0.544 | 0.534 | +0.010 | 0.025 deg | 0.032 deg |
| slow_cold | +0.078 dB | 0.514 | 0.470 | +0.044 | 0.046 deg | 0.048 deg |
| slow_hot | -0.004 dB | 0.638 | 0.647 | -0.008 | -0.010 deg | 0.064 deg |
| fast_hot | +0.033 dB | 0.404 | 0.404 | -0.001 | 0.014 deg | 0.021 deg |
| fast_cold | +0.033 dB | 0.380 | 0.330 | +0.049 | 0.015 deg | 0.026 deg |

The shortest bench of each block (chain, breakdown and rest) also runs at the
crossings of the ranges, in `signoff/crossings.toml` under rows of its own that
hold the specification's limits and the two margin rows. Its corners pair slow
transistors (ss, hbt wcs) with fast passives (res and cap bcs) and the reverse,
each at both temperature and both supply ends, and add slow and cold at 2.7 V
and fast and hot at 2.3 V. The breakdown row runs at 2.7 V at every corner. The
table gives every figure of the `signoff run signoff/crossings.toml` in the CI
run of commit 7e85f32 (SIGNOFF PASS), with the drawn core and bias mirror
extracted. Every row is met, the margin rows included: the least output,
169.3 mV at slowhbt_fastrc_hot_low, leaves 1.3 mV over 168 mV. The worst V_CE,
1.488 V at slowhbt_fastrc_hot_low, leaves 12 mV.

| Corner | Process, hbt, res and cap | vdd, temp | h3_min_mv (min 150) | hrr_min_db (min 20) | vce_peak_v at 2.7 V (max 1.5) | ring_mv (max 2) |
|---|---|---|---|---|---|---|
| slow_cold_high | ss, wcs, wcs, wcs | 2.7 V, -40 C | 260.4 | 37.26 | 1.369 | 0.0089 |
| fast_hot_low | ff, bcs, bcs, bcs | 2.3 V, 85 C | 261.4 | 33.22 | 1.358 | 0.0018 |
| slowhbt_fastrc_cold_low | ss, wcs, bcs, bcs | 2.3 V, -40 C | 248.1 | 37.28 | 1.468 | 0.0015 |
| slowhbt_fastrc_cold_high | ss, wcs, bcs, bcs | 2.7 V, -40 C | 249.9 | 36.77 | 1.468 | 0.0015 |
| slowhbt_fastrc_hot_low | ss, wcs, bcs, bcs | 2.3 V, 85 C | 169.3 | 35.86 | 1.488 | 0.0012 |
| slowhbt_fastrc_hot_high | ss, wcs, bcs, bcs | 2.7 V, 85 C | 171.3 | 35.26 | 1.488 | 0.0011 |
| fasthbt_slowrc_cold_low | ff, bcs, wcs, wcs | 2.3 V, -40 C | 369.7 | 37.76 | 1.404 | 0.0150 |
| fasthbt_slowrc_cold_high | ff, bcs, wcs, wcs | 2.7 V, -40 C | 376.1 | 36.57 | 1.404 | 0.0150 |
| fasthbt_slowrc_hot_low | ff, bcs, wcs, wcs | 2.3 V, 85 C | 285.6 | 34.43 | 1.381 | 0.0099 |
| fasthbt_slowrc_hot_high | ff, bcs, wcs, wcs | 2.7 V, 85 C | 292.4 | 33.60 | 1.381 | 0.0099 |

The first cut missed three rows there, each mended at its cause
(fig-quad-tripler design notes, sections 4.9 to 4.11). The worst V_CE is an
input follower early in the run, a start-up term of the bench's sources
(fig-quad-tripler design notes, section 4.17).

The specification judges the peak V_CE on the schematic, so
`signoff/schematic.toml` runs the breakdown bench at 2.7 V with every block
from its schematic, at the five corners and at the four crossings that 2.7 V
leaves distinct (slow_cold and fast_hot stand for slow_cold_high and
fast_hot_low). The drawn core's schematic has no wiring of its own, so
quad_tripler adds the capacitance of each of the core's port nets from its
extraction where the parameter `core_wiring` is 1, as that configuration and
`signoff/bias_mirror.toml` set it. The core's inner nets get none. The
`signoff run signoff/schematic.toml` of the CI run of commit a91ef8e gives
SIGNOFF PASS (schematic):

| Corner | vce_peak_v at 2.7 V (max 1.5) | Device |
|---|---|---|
| tt | 1.426 | buffer sink |
| slow_cold | 1.386 | lower pair |
| slow_hot | 1.376 | lower pair |
| fast_hot | 1.382 | buffer sink |
| fast_cold | 1.461 | lower pair |
| slowhbt_fastrc_cold_high | 1.486 | lower pair |
| slowhbt_fastrc_hot_high | 1.488 | input follower, at start-up |
| fasthbt_slowrc_cold_high | 1.416 | buffer sink |
| fasthbt_slowrc_hot_high | 1.394 | buffer sink |

Without the core's wiring the same run read 1.531 V at
fasthbt_slowrc_cold_high on the buffer sinks (fig-quad-tripler design notes,
section 4.33).

The 20 fF on each LO line of the mixer-quad load is an estimate of the
integrator's wiring. The benches take the line capacitance from the parameter
`c_line` (20 fF by default), and `signoff/load_range.toml` holds the
specification's limits at 10 and 30 fF on rows of its own, at the five corners
and the three worst crossings. In the `signoff run signoff/load_range.toml` of
the CI run of commit 7e85f32 (SIGNOFF PASS, extracted) every row is met at
both loads. The least output is 163.4 mV (30 fF, slow_hot), the least HRR
32.21 dB (10 fF, fast_hot) and the worst V_CE 1.488 V (30 fF,
slowhbt_fastrc_hot_low). `make load-sweep`, on the revision with two buffer
followers a side, found the chain's rows met up to 40 fF, the largest load
swept, where slow_hot read 165.9 mV. The datasheet,
section 8.2, gives the whole table and the curve.

![output and rejection against LO-line load](doc/load_range.png)

Each coil's own capacitance is an estimate. `make coil-sweep` scales it from 0
to 2 times the estimate at slow_hot, slowhbt_fastrc_hot_low and fast_hot and
reads the output and HRR. The trap coil holds both rows over the whole range.
The tank coil holds them at its estimate, but not at 0.5 times
(slowhbt_fastrc_hot_low reads 145.0 mV) nor at 1.5 times (slow_hot reads
139.0 mV), so by interpolation its capacitance must lie within about 0.6 to
1.3 times the estimate. The datasheet, section 8.3, gives the table.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). Six configurations are signed off:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/tripler.toml` | models | every locked row of `signoff/tripler.limits.toml` on the whole chain at the five corners and over mismatch, the core extracted, the model against the chain, the project's row on the model's output, and the wiring and coil faults |
| `signoff/tripler_core.toml` | analog | DRC, LVS and extraction of the drawn core, the locked row of `signoff/tripler_core.limits.toml`, and the layout fault |
| `signoff/bias_mirror.toml` | analog | DRC, LVS and extraction of the drawn bias mirror, and its own row, the off current with the other blocks from their schematics |
| `signoff/crossings.toml` | models | the specification's limits at the ten crossings of the ranges, on rows of the project's own |
| `signoff/load_range.toml` | models | the specification's limits at 10 and 30 fF LO-line load, at the five corners and the three worst crossings, on rows of the project's own |
| `signoff/schematic.toml` | models | the specification's peak V_CE at 2.7 V with every block from its schematic and the core's port wiring, at the five corners and four crossings, on a row of the project's own |

The last line of each run is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, so the
design is not signed off. The planted faults are patches applied to a copy:
`tests/faults/buffer_q_crossed.patch` crosses the Q buffer's inputs at the top
level and must fail function_corners, `tests/faults/coil_coupling_slip.patch`
enters the tank coil's coupling between its halves as 0.05 for 0.5 and must
fail model_third_harmonic, and `tests/faults/core_tail_open.patch` leaves out
the via stack between each cell's tail resistor and J in the layout script and
must fail LVS, and `tests/faults/mirror_switch_open.patch` wires the vupper
feed straight to vdd past its switch in the bias mirror's layout script and
must fail off_current.

## 5 Getting started

The machine needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3,
KLayout's Python module (`PYTHON_EXE`, by default `/opt/eda/bin/python3`),
Icarus Verilog (`iverilog`, `vvp`) and `signoff`. Two commands set up and run
everything on a fresh machine:

```
make chain      # installs the Python packages, draws both blocks, runs the whole chain at tt
make test       # installs the Python packages, runs the measurement tests
```

Other targets run one bench at one corner (`make quadrature CORNER=slow_hot`,
and likewise flatness, breakdown, rest, technique, power_down and wake), the
layouts alone
(`make layout`, which writes `build/gds/tripler_core.gds` and
`build/gds/bias_mirror.gds`) and their pictures (`make layout-image`), the
whole sign-off (`make signoff`), the crossings (`make crossings`, on `JOBS`
cores, 2 by default, table in `build/signoff/crossings/spec/table.md`), the
LO-line load range (`make load-range`, likewise on `JOBS` cores) and the
300-sample mismatch runs.
`make mismatch300 SEED=N` runs 300 samples from seed N with the core extracted
and leaves them in `build/signoff/mismatch300_seedN`, and
`make mismatch300-schematic` does the same on the schematic, with the
core's port wiring.
The model bench runs alone with `make model`. `make model-parameters` runs it
at the five corners (`CORNERS`) and keeps each corner's parameter file as
`model/parameters/CORNER.sv`. `make sweep-phase` and `make sweep-amplitude`
run the model alone from those files and write their tables to
`build/model/`, and `make model-plots` draws them.

The datasheet curves in `doc/` are drawn by `make plots SEED=N` (`doc/plots.py`)
from the runs of `make plot-runs` (chain, technique and wake at tt), `make response`
and `make mismatch300 SEED=N`, all with the core extracted. `make response`
sweeps the input from 7.6 to 8.4 GHz in 0.1 GHz steps at every corner. `make
load-sweep` runs the chain with 10 to 40 fF per LO line and `make load-plot`
draws it. `make coil-sweep` runs the chain with each coil's own capacitance
from 0 to 2 times its estimate and writes its table to
`build/signoff/coil_sweep/spec/coil/CORNER/coil_table.dat`. Their
configurations, `sweeps/response.toml`, `sweeps/load.toml` and
`sweeps/coil.toml`, lie outside `signoff/`, so CI never runs them.
`make sensitivity` runs the chain at `CORNER` with the core extracted, reruns
copies of it with one device group of the I channel changed by one sigma of
its mismatch (`sweeps/sensitivity.py`, `JOBS` copies at once), and writes each
group's three-sigma term of the quadrature spread and their root sum square
to `build/signoff/sensitivity/table.txt`; CI never runs it either.
`.ci/run` installs what it uses, runs `make test`, draws both blocks, prints the
pending list and runs `signoff run` on every configuration in `signoff/`.

## 6 Run times

The CI run of commit a91ef8e (`/usr/bin/time bash .ci/run` on a fresh clone
with an empty HOME, alone on eight cores, each ngspice run on one thread)
took 76.4 minutes of wall time and 323.1 CPU-minutes (19228.5 s user and
159.6 s system). This machine is slower per core than the one that ran the CI
run of commit 7e85f32 (26.6 minutes and 113.0 CPU-minutes). Each step but
the layout took 2.2 to 4.0 times its CPU time there, `make test` 97 s
against 43 s, on netlists that simulate alike. The table splits the CPU time by step, from
`/usr/bin/time` around each step, and within a step by bench and fault, from
process accounting of each ngspice run matched to its run folder by the time
its log ended (`doc/cpu_table.py`, which `.ci/run` calls). The remaining 0.1
CPU-minutes went to installing packages. 38 of the run's ngspice runs ended
too close to another to be told apart, and their time is in their step's
rest, with signoff's own work, the post scripts, DRC, LVS and extraction.
The faults rerun their rows at every corner: the coil fault reruns the model
bench.

| Step | Bench or fault | Runs | CPU-minutes | Step's wall time |
|---|---|---|---|---|
| tests | whole step |  | 1.61 | 1.1 min |
| layout | whole step |  | 0.05 | 0.0 min |
| bias_mirror | mirror_power_down | 3 | 0.86 | 0.5 min |
| bias_mirror | rest of the step |  | 1.21 |  |
| crossings | breakdown | 8 | 7.28 | 3.5 min |
| crossings | chain | 8 | 6.35 |  |
| crossings | rest | 9 | 5.61 |  |
| crossings | rest of the step |  | 5.47 |  |
| load_range | breakdown | 13 | 11.84 | 5.3 min |
| load_range | chain | 15 | 10.61 |  |
| load_range | rest | 14 | 8.97 |  |
| load_range | rest of the step |  | 7.17 |  |
| schematic | breakdown | 7 | 4.36 | 1.3 min |
| schematic | rest of the step |  | 2.18 |  |
| tripler | breakdown | 4 | 4.31 | 63.8 min |
| tripler | chain | 30 | 33.07 |  |
| tripler | flatness | 4 | 14.50 |  |
| tripler | model | 35 | 45.76 |  |
| tripler | power_down | 5 | 1.76 |  |
| tripler | quadrature | 5 | 14.16 |  |
| tripler | rest | 4 | 3.75 |  |
| tripler | technique | 3 | 7.92 |  |
| tripler | wake | 10 | 18.51 |  |
| tripler | fault buffer_q_crossed | 5 | 6.14 |  |
| tripler | fault coil_coupling_slip | 43 | 62.65 |  |
| tripler | fault mirror_switch_open | 4 | 1.81 |  |
| tripler | rest of the step |  | 31.79 |  |
| tripler_core | chain | 4 | 2.11 | 0.8 min |
| tripler_core | rest of the step |  | 1.21 |  |
| all steps | | | 323.03 | 76.2 min |

The cost of the proof is not met: the budget is 100 CPU-minutes and 20
minutes of wall time. The model bench on Sparse takes about 9 CPU-minutes a
corner here, and the coil fault runs it again, so the two take 108.4 of the
323; the faults ran one after another for 2185 s. The item stands on the
pending list. The wake bench takes 3.7 CPU-minutes a corner.

Other runs, each timed on this machine unless it says otherwise:

| Run | Wall time |
|---|---|
| layout scripts (`make layout`), core and bias mirror | 3 s |
| model bench at slow_hot on two cores (`BENCH_CORES=2 taskset -c 2,3 signoff sim signoff/tripler.toml model --corner slow_hot -j 2`), Sparse, beside the three runs below on the other six cores | 786 s, 23.0 CPU-minutes |
| model bench at slow_cold the same way (`taskset -c 0,1`) | 534 s, 16.0 CPU-minutes |
| wake bench at fast_cold the same way (`taskset -c 4,5`) | 252 s |
| technique bench at tt the same way (`taskset -c 6,7`) | 385 s |
| breakdown bench at fasthbt_slowrc_cold_high alone on one core (`signoff sim signoff/crossings.toml breakdown -j 1`), schematic | 48 s |
| model bench at the five corners (`make model-parameters JOBS=2`), KLU, two followers a side, on the machine of the CI run of 7e85f32 | 404 s |
| sensitivity table (`make sensitivity JOBS=3`), on that machine | 59 s |
| 300 samples (`make mismatch300 SEED=1 JOBS=3`), KLU, on that machine | 1050 s |

## 7 Benches

Every bench is a plain ngspice deck in `benches/` but technique, model and
wake, command benches. A command bench runs at most `BENCH_CORES` ngspice
runs at once (1 unless set, never more than the cores the process may use),
each on one thread in its own folder, and has no time-out of its own:
signoff's `minutes` in `signoff/tripler.toml` bound it, each at least three
times the bench's time alone on two cores, as measured beside the setting.
The wake and technique benches solve with KLU and a teraohm shunt on every
node; the model bench and the plain decks of the tripler and bias-mirror
configurations solve with Sparse, and the crossings, load-range and core
configurations with KLU and the shunt (fig-quad-tripler design notes,
section 8.7). Every bench of the running IP holds en at 0.9 V, its least
high level (`benches/en_high.spice`). The figures are computed by
`benches/measure.py`, whose tests are in `tests/`.

| Bench | Figures | Stimulus |
|---|---|---|
| chain | h3_min_mv, hrr_min_db, quad_error_deg, idd_ma | 8 GHz I/Q, 150 mV peak per side through 50 ohm, window 2 to 4 ns |
| quadrature | error_ratio | in_q 5 deg early and 5 deg late |
| flatness | deviation_db | 7.9, 8.0 and 8.1 GHz, 16 input periods each |
| breakdown | vce_peak_v | chain stimulus at 2.7 V, every npn13G2 of the IP over the whole run |
| rest | ring_mv | 50 mV, 20 ps vdd kick and 20 ps differential input pulse at 1 ns, window 5 to 6 ns |
| technique | h3_peak_offset_deg, h1_min_offset_deg | whole chain, Q input lag over 24 points 15 deg apart, I output, in four shares run as the bench's cores allow |
| model | amplitude_error_db, error_ratio_error, h3_min_mv, hrr_min_db, quad_error_deg, error_ratio, chain_error_ratio, chain_quad_error_deg, swing_fit_residual, off_output_mv | 2.5 ns runs read over 1.5 to 2.5 ns: cell runs with the collector pins and coil taps held at vdd, at Q lags 18, 54 and 90 deg, the twin Q cell standing for the I cell at 180 deg less the lag, plus 72 and 90 deg, and one 1 dB upper and one lower drive step at three lags; forced swing runs with both channels at 72 deg and the I channel at 90 deg, each at its expected 24 GHz swing and 90 deg on; AC runs from the collector taps through tanks and buffers; the model in Icarus, once with en low; and the chain at quadrature and with Q 5 deg early and late to compare |
| core_chain | h3_min_mv | the chain bench for `signoff/tripler_core.toml`, which includes the other blocks' schematics itself |
| power_down | off_current_ua, en_low_current_ua, off_reference_ua, en_current_ua | IP running, inputs at rest, en to 0.3 V at 1 ns and to 0 V at 31 ns, mixer quads off with en; each current from 20 ns after its step |
| wake | wake_time_ns, vce_on_peak_v | two runs with the chain stimulus: en from 0 to 0.9 V at 1 ns with the settled level over 55 to 58 ns, and en from 0.9 V to 0 at 2 ns from the running state, for 25 ns; a command bench that saves only the npn13G2 terminals and the outputs, and prints the worst V_CE while conducting of each device group on stderr |
| mirror_power_down | off_current_ua and the rest as power_down | the power_down bench for `signoff/bias_mirror.toml`, which includes the other blocks' schematics itself |

Each output is loaded by `benches/mixer_quad_load.spice`, a quad of npn13G2 on
1 mA bench tails whose collectors return to their own supply, so the quad's
current never enters idd_ma.

Design choices and failures met on the way are in fig-quad-tripler design
notes, the records of the four attempts at the quadrature spread in
fig-quad-tripler quadrature mismatch, first to fourth attempt, and the review
of the plan with the test or run that covers each finding in fig-quad-tripler
design review. The files are in `doc/`.
