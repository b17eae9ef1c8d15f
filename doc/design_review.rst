=======================================
fig-quad-tripler design review
=======================================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, working by hand from the kit's model files. A
second reading of the plan and the specification added two cases, S1 and S2,
which nothing had simulated. The first cut's runs added C1 to C5, and the
review of the revised plan R10 to R14. The review of the plan after the
specification was built added R15 and R16, and the review of the margins
E1 to E3, the review of the fourth attempt's plan E4 to E11, the review
of the power-down plan R17 to R21, the review of the plan for the
proof's cost and the tank trim E12 to E20, a breakdown run of the
schematic at the crossings C6, and scratch wake runs after a short off time
C7. Each
finding below is covered by a bench or a run of this project. Every result
is from the runs of this revision (tapped tank coil, series tank halves, the
coils' own capacitance) unless it names an earlier one: ``signoff run
signoff/tripler.toml -j 2`` (the sign-off run), ``signoff run
signoff/crossings.toml -j 2`` (the crossings run), ``signoff run
signoff/load_range.toml -j 2`` and ``make mismatch300 SEED=N``. They
simulate the drawn core from its extraction and the other blocks from their
schematics. R17 to R21 cite instead the CI run of the revision with the
power-down mode (``bash .ci/run`` on a fresh clone), which simulates the bias
mirror from its extraction as well, and the rows before them keep the figures
of the revision before it.

1 Findings
==========

The table gives each finding with its failing case, its severity, the fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - An exponential sizing overstates the mixing about eight times on the
       kit's npn13G2 (RE 28.5 ohm, IKF 2.25 mA at Nx = 1). At the first plan's
       drive the output was about 28 mV at tt.
     - serious
     - Sized on the kit model: upper drive through 300 fF, lower pair of
       eight Nx = 1 units a side, five upper units a side under IKF.
     - chain at every corner (sign-off run, extracted): third_harmonic
       174.0 mV worst (slow_hot), harmonic_rejection 30.28 dB worst
       (fast_hot), both met.
   * - R2
     - The fourth-harmonic product is in antiphase with the injection and
       adds to the conventional error, so a stiff lower pair makes quadrature
       a local minimum of the third harmonic and the error ratio reaches 1.64.
     - serious
     - The mix is judged on the rows. The lower units carry 20 ohm of
       degeneration each, which holds the fourth harmonic down (design notes,
       section 4.13).
     - technique at tt: peak 7.3 deg and minimum 5.8 deg from quadrature,
       met. quadrature at every corner: error_ratio 0.64 worst (slow_hot),
       met (sign-off run, extracted).
   * - R3
     - The amplitude budget left no margin at slow_hot (136 to 145 mV).
     - serious
     - Typical at 311 mV at the load, slow_hot tracked by name, the tank
       recentred on the extracted core.
     - chain at slow_hot and slow_cold: 174.0 and 261.8 mV, met (sign-off
       run). crossings: 172.5 mV worst, met (crossings run, extracted).
   * - R4
     - The mismatch budget missed terms and the lever, 4.6 to 5.3 deg against
       4.
     - serious
     - Split measured by group, then the sensitivity table of the third
       attempt (design notes, section 6).
     - quadrature_mismatch: 3.51 deg over the row's 30 samples (sign-off
       run), 3.82 and 3.96 deg over 300 (``make mismatch300`` with seeds 1
       and 2), extracted, met. The fourth attempt's record holds the table.
   * - R5
     - idd_ma counted the bench's mixer quads, 25.6 mA against 25.
     - serious
     - The quads return to their own supply vquad, and idd_ma reads only the
       vdd source, which also feeds the 100 uA reference.
     - chain at tt: 24.42 mA, met (sign-off run). tests/test_measure.py holds a
       table with both supplies and checks that only i(vdd) is counted.
   * - R6
     - A signed error ratio lets -1.54 pass a lone maximum of 1.5.
     - serious
     - error_ratio is the larger magnitude of the early and late runs.
     - tests/test_measure.py: ratios of +2 and -2 both read 2, and the worse
       of unequal values is taken in either order.
   * - R7
     - At the real device count the technique sweep and CI overran their
       time.
     - serious
     - The technique sweep is a command bench of four workers.
     - README, section 6: chain 14 s at one thread, technique 67 s, both
       extracted.
   * - R8
     - The DC table used twice the kit's V_BE slope, so the follower reached
       1.5 V hot and saturated cold.
     - minor
     - Levels rebuilt on simulation. The follower needs no bleeder. vupper
       has a slope of three quarters and an rsil feed, and V_J a positive
       temperature coefficient (design notes, sections 1.2 and 4.11).
     - breakdown at 2.7 V: 1.454 V worst at the corners (sign-off run) and
       1.481 V at the crossings (crossings run), extracted, met.
   * - R9
     - With the coil halves uncoupled the common mode resonates near 80 GHz
       and the capacitively loaded buffers oscillate.
     - minor
     - k = 0.5 in the coil model, 64 ohm base stoppers, and 4 ohm centre-tap
       resistors (design notes, sections 4.7 and 4.9).
     - rest at every corner: 0.0086 mV worst (sign-off run), and 0.0146 mV
       at the crossings (crossings run), met.
   * - S1
     - A supply kick with the inputs at rest never excites the differential
       mode, so a differential oscillation of tank and buffer could pass.
     - serious
     - The rest bench also applies a 20 ps, 200 mV differential pulse to both
       input pairs through their 50 ohm sources at the instant of the supply
       kick.
     - rest at fast_hot, first cut, with the supply kick alone: 1e-7 mV
       differential from 1 to 1.5 ns. With the pulse: 503 mV differential
       from 1 to 1.5 ns, 0.0004 mV from 5 to 6 ns. The stability row reads
       this bench.
   * - S2
     - Signed offsets and deviations pass a lone maximum: a peak 30 deg early
       would print -30, and an output 4 dB low would print -4.
     - serious
     - h3_peak_offset_deg and h1_min_offset_deg are the circular distance to
       the nearest quadrature point (90 or 270 deg), and deviation_db is the
       largest absolute deviation over frequencies and pins.
     - tests/test_measure.py: a peak at 60 deg reads 30, and an output 4 dB
       low reads 4.
   * - C1
     - Inputs at rest, ff with bcs passives, 2.7 V, -40 C: both channels
       oscillate in common mode near 130 GHz, 240 mV peak-to-peak (159 mV
       with wcs passives).
     - serious
     - Cause found by AC injection into the tank's common mode: the
       buffers' and the core's negative conductance outweighs the coil's
       loss. A resistor in each coil's centre tap damps the common mode
       alone (design notes, section 4.9).
     - rest at fast_cold: 0.0008 mV at step ceilings of 1 ps and 0.25 ps
       (hand reruns of the rest deck, schematic, 10 ohm taps). With 4 ohm
       and the tapped coil: 0.0032 mV at fast_cold (sign-off run) and
       0.0146 mV worst at the crossings (crossings run), extracted.
   * - C2
     - hbt wcs, res and cap bcs, 2.3 V, 85 C: 141 mV against 150.
     - serious
     - More cell current, the tank recentred on the extracted core, a
       0.30 nH coil and five upper units a side (design notes, sections
       4.10 and 4.14).
     - crossing slowhbt_fastrc_hot_low: 172.5 mV (crossings run,
       extracted), met.
   * - C3
     - hbt bcs, res and cap wcs, 2.7 V, -40 C: peak V_CE 1.535 V against 1.5.
     - serious
     - Higher J, the tap resistors' DC drop and an rsil vupper feed that
       moves x against temperature (design notes, section 4.11).
     - crossing fasthbt_slowrc_cold_high: 1.425 V; worst of every crossing
       1.481 V (crossings run, extracted), met.
   * - C4
     - quadrature_mismatch over 300 samples at tt gives 5.9 deg (sigma 1.92
       deg), above the row's 30-sample 5.05 deg.
     - serious
     - The third attempt is designed and judged on 300 samples (design notes,
       section 6).
     - 300 samples on the extracted core: 3.82 and 3.96 deg (``make
       mismatch300`` with seeds 1 and 2), met. The schematic run (6.55 deg,
       ``make mismatch300-schematic``) was made on the first cut only.
   * - C5
     - The technique bench builds its fixture from subcircuits that no longer
       exist once the core is extracted flat.
     - minor
     - The bench sweeps the Q input lag on the whole chain and reads the I
       output; it uses no subcircuit below tripler_core.
     - technique at tt on the extracted core: 7.3 and 5.8 deg, met
       (sign-off run). tests/test_technique.py runs the deck on stand-in cells,
       a flat core among them.
   * - R10
     - The simulation-time budget was not redone for five corners, Nx = 1
       units and extraction.
     - minor
     - Run times measured again after extraction; the technique and model
       benches carry a minutes value.
     - README, section 6.
   * - R11
     - LVS compares devices by form and plate orientation, so a tank
       capacitor split only in the layout, or a cap_cmim turned over, fails.
     - serious
     - The schematic has the two anti-parallel halves, and the layout keeps
       every cap_cmim's plate orientation.
     - lvs of tripler_core (``signoff run signoff/tripler_core.toml``): 160
       devices and 17 ports match, with the series halves as four cap_cmim
       a cell.
   * - R12
     - Once tripler_core has its layout key, a fault that patches the core's
       SPICE reaches no run.
     - serious
     - The wiring fault crosses the Q buffer's inputs in quad_tripler, which
       stays schematic. The model fault enters the tank coil's coupling as 0.05
       in tank_coil, which stays schematic. The layout fault patches the
       layout script.
     - faults check of both configurations: buffer_q_crossed caught by
       function_corners, coil_coupling_slip caught by model_third_harmonic,
       core_tail_open caught by lvs (sign-off run: faults 2 of 2).
   * - R13
     - The mismatch levers do not close inside 25 mA, and the upper devices
       already peak near IKF.
     - serious
     - Sensitivity table first, then eight candidates under the IKF bound
       (fig-quad-tripler quadrature mismatch, third attempt).
     - Third attempt: best candidate 4.76 deg over 300 samples (schematic),
       which missed the third harmonic at a crossing. This revision: every
       upper unit under IKF (1.84 mA at fast_cold, 1.77 mA at the
       fast-transistor, slow-passive cold crossing, collector senses),
       3.82 and 3.96 deg over 300 samples, extracted, met.
   * - R14
     - The fixed-seed draw lands on other devices once the core is
       extracted.
     - moderate
     - The row is judged on 300 samples, schematic and extracted, with make
       targets for both.
     - This revision, extracted: 3.82 and 3.96 deg over 300 samples of two
       seeds, 3.51 deg over the row's 30. No schematic run of this
       revision.
   * - R15
     - Centring is no lever. The tank is already centred so that slow_hot
       and the crossing of slow transistors with fast passives, hot, which
       lie at its two sides, read alike. On the first cut the tank peaked
       at 23.3 GHz at slow_hot and at 25.6 GHz at that crossing (AC runs,
       schematic, design notes, section 4.10).
     - serious
     - Centring dropped as a lever. The weakest corners are named on both
       sides of the tank (design notes, sections 2.3 and 4.14).
     - Before the output traps, slow_hot at 171.7 mV (sign-off run)
       against 173.6 mV at slowhbt_fastrc_hot_low (``make crossings``),
       extracted. With the traps the tank was recentred to balance the two
       again, 170.8 mV against 169.0 mV. With the tapped coil they read
       174.0 and 172.5 mV (sign-off and crossings runs). Moving
       the tank halves by 0.04 um moved the two by -7.8 and +5.7 mV
       (``signoff sim`` at each corner, extracted, design notes, section
       4.18). Response per corner (``make response``, extracted):
       slow_hot reads 155.0 mV
       at 8.1 GHz and 140.0 mV at 8.2 GHz, detuned low.
   * - R16
     - The current lever gives nothing. Each buffer side runs 1.8 mA of
       sinks, and its two followers already peak at about twice their
       share, so the buffers cannot shrink. The input followers, 6.9 mA in
       all (design notes, section 1.3, schematic), can free only part of a
       milliampere, and 0.57 mA is left under 25 mA at tt (same run,
       extracted).
     - serious
     - The current lever dropped. quadrature_mismatch is marked out of
       reach on its three recorded attempts, and the spread is not traded
       further away.
     - Buffer followers at 1.76 to 1.86 mA peak at tt, fast_hot and
       fast_cold (probes of fig-quad-tripler quadrature mismatch, third
       attempt, section 5, schematic). ``make mismatch300`` after each
       change of the design: 3.82 and 3.96 deg (seeds 1 and 2, sigma 1.23
       and 1.26 deg), extracted. The fourth attempt found a lever that
       this finding did not: the tapped coil (E5, E10).
   * - R17
     - Pulling vupper and vsink_buffer down while off would shunt about 2.1
       and 0.29 mA through their feeds, and diverting iref would still draw
       the reference, about 2.5 mA against 10 uA.
     - serious
     - Series PMOS switches at the tops of both feeds, the reference blocked
       at the pin by a PMOS, the bench reference unable to drive its pin over
       vdd, and the off_reference row.
     - off_current 0.114 to 0.167 uA and off_reference at most 0.0014 uA
       against 10 and 1 uA (sign-off run, power_down bench, bias mirror and
       core extracted).
   * - R18
     - While off, the tanks hold the buffer bases at vdd and the input
       followers see the whole supply, and on wake vupper rises long before
       the tails, so the upper pairs stand over a dead lower pair.
     - serious
     - Every bias line held at ground while off, the outputs pulled to vdd,
       vupper held until the tails are up, and the devices' off-state holds
       listed (design notes, section 8.1). mode_breakdown on the wake bench
       through both transitions.
     - No device over 1.5 V has an open base while off (hand power_down run
       at fast_hot, design notes, section 8.1). mode_breakdown is not met:
       2.30 to 2.72 V of V_CE while conducting (sign-off run, wake bench). It is
       pending after its first attempt, with the analysis of design notes,
       section 8.4.
   * - R19
     - Waking charges about 9.9 pC from the 100 uA reference, about 99 ns.
     - serious
     - A precharge of vfollow from vdd up to the reference string's top,
       sensed by a comparator, for about 28 ns after en, with the string's
       feed opened.
     - wake_time 22.2 to 43.2 ns against 100 ns (sign-off run, wake bench).
   * - R20
     - The wake bench is about 30 chain runs long and would add about 90
       CPU-minutes to CI.
     - minor
     - The planted fault aims at the short power_down bench. The wake bench
       makes the wake and the turn-off as two runs of 58 and 27 ns at 3 ps
       steps (design notes, section 8.6) and carries minutes = 8.
     - Run times in the README: 90 to 163 s of CPU time a corner for the two
       runs, 133 s at fast_cold alone on two cores.
   * - R21
     - The model's wake time had no source of its own.
     - minor
     - The wake time stays a figure of the transistors. The model gains en
       as a mode: with en low every output is at zero amplitude.
     - The model's testbench runs the model once with en low and fails on
       any output left; the model bench printed off_output_mv = 0 at all
       five corners (``make model-parameters`` on the revision with the
       model's swing path). A test compiles the testbench against a copy of
       the model that ignores en, and the testbench fails it.
   * - E1
     - HRR margin. The signed-off design read 20.86 dB at slow_hot and
       20.41 dB at fast transistors with slow passives, hot, 2.3 V, and
       19.58 dB at slow_hot with 30 fF LO lines. HRR1 binds.
     - serious
     - The fundamental was traced to the output buffers, which lose 2 to
       2.6 dB of the tank's rejection at 2.3 V. A differential trap across
       each output pair, series resonant at 8 GHz (3.0 nH between two
       0.26 pF), and the tank recentred (design notes, sections 3 and 4.18).
       A trap across the tank lost up to 4 dB of output and was dropped.
     - Revision with the traps, extracted: harmonic_rejection 28.13 dB
       worst (fast_hot), third_harmonic 170.8 mV (slow_hot), crossings
       28.87 dB and 169.0 mV, ``make mismatch300`` 5.19 deg. This revision:
       30.28 dB and 174.0 mV (sign-off run), 31.15 dB and 172.5 mV
       (crossings run), margin rows met.
   * - E2
     - Load range. The LO lines are the integrator's wiring, and with 30 fF
       in place of the bench's 20 fF the signed-off design missed 20 dB of
       rejection at slow_hot (19.58 dB) and at fast transistors with slow
       passives, hot, 2.3 V (18.70 dB).
     - serious
     - The benches take the line load from c_line, 20 fF nominal.
       signoff/load_range.toml holds the specification's limits at 10 and
       30 fF at the five corners and the three worst crossings, with the
       chain, rest and breakdown benches. The traps of E1 make the output
       nearly independent of the load.
     - ``signoff run signoff/load_range.toml`` (extracted): every row
       met at 10 and 30 fF, least output 167.3 mV (slowhbt_fastrc_hot_low)
       and least HRR 30.05 dB (fast_hot), both at 10 fF, SIGNOFF PASS
       (165.9 mV and 28.00 dB on the revision with the traps). ``make load-sweep`` (extracted): the chain's rows met
       from 10 to 40 fF at slow_hot, slowhbt_fastrc_hot_low and fast_hot.
   * - E3
     - Breakdown margin 18 mV at a crossing, peaking on an input follower
       0.13 ns into the run, and supply current 0.57 mA under 25 mA.
     - minor
     - The start-up peak is the bench's sources starting (about 3 mV), and
       the settled circuit peaks at 1.483 V after about 80 ns (design notes,
       section 4.17). The bench is kept. The traps add no current.
     - This revision, extracted: 1.481 V worst at the crossings
       (crossings run), 24.42 mA at tt and 1.454 V at fast_cold (sign-off
       run).
   * - E4
     - The trap coils (3.0 nH) and tank coils carried no capacitance. With
       capacitors added on each trap coil of a copy, 10 fF across and 30 fF
       an end read 145.1 mV at slow_hot.
     - serious
     - Both coil models carry a capacitance estimated on coils drawn with
       the kit's inductor PCells (design notes, section 2.4). The 3.0 nH
       trap self-resonated near 22 GHz and became a 1.8 nH coil with
       0.42 pF capacitors, self-resonant at 35.2 GHz.
     - Every row at every corner and crossing with the coils' capacitance
       (sign-off and crossings runs, extracted, met). ``make coil-sweep``
       from 0 to 2 times each estimate at slow_hot,
       slowhbt_fastrc_hot_low and fast_hot: the trap holds 150 mV over the
       whole range, the tapped tank coil only from about 0.59 to 1.34 times
       its estimate (0.92 to 1.08 times for 168 mV), so its centre rests on
       the estimate.
   * - E5
     - quadrature_mismatch was recorded out of reach on "no lever", but the
       traps and the series halves had moved the spread.
     - serious
     - Fourth attempt: sensitivity table of the revision with the coils'
       capacitance, then the series halves and the tapped coil, ranked on
       the table (fig-quad-tripler quadrature mismatch, fourth attempt).
     - 3.82 and 3.96 deg over 300 samples (seeds 1 and 2), 3.51 deg over
       the row's 30 (sign-off run), extracted. The row is met and its
       pending row removed; the 30-sample figure lies 0.01 deg over the
       project's 3.5 deg bar.
   * - E6
     - The review table gave figures of the revision before the traps.
     - moderate
     - Every result names its run, and the rows above give this revision's
       figures beside any earlier ones, each named.
     - This table, read against the sign-off, crossings, load-range and
       mismatch runs of this revision.
   * - E7
     - The coil capacitance as first planned left out fringe,
       turn-to-turn and underpass parts and any rule for lumping. 1 fF
       across and 3 fF an end on the tank coil read 159.3 mV at slow_hot.
     - serious
     - Area and fringe to the substrate, turn-to-turn sidewall and
       underpass overlap, each weighted by the square of its voltage and
       lumped at the ends or across (design notes, section 2.4). The tank
       was recentred on it after every change.
     - Tank coil 8.5 fF an end and 3.2 fF across, trap 12.9 and 4.9 fF.
       Least output 174.0 mV (sign-off run) and 172.5 mV (crossings run),
       extracted. ``make coil-sweep`` gives the range over which the rows
       hold (datasheet, coil table).
   * - E8
     - Current from the buffer sinks is no lever, and the followers may
       swing past their sinks once the coils carry capacitance.
     - serious
     - Current was not moved. The drive was measured instead (fourth
       attempt, section 2.2), and the taps took output from the upper
       pairs' headroom, not from current.
     - Buffer followers at fast_cold: 1.78 mA peak a unit, never under
       0.57 mA, each side's pair 3.56 mA peak against 2.28 mA of sinks
       (0 V senses in a hand copy of the chain run deck, extracted). Supply
       24.42 mA at tt (sign-off run).
   * - E9
     - model_agreement read -1.27 dB at tt and model_third_harmonic 151.4 mV
       at slow_hot, and every lever changes the path that the model lacks.
     - serious
     - The model bench holds and drives the collector taps, where the cells'
       currents flow, and its parameters were made again
       (``make model-parameters``).
     - model_agreement -0.45 to -0.83 dB and model_third_harmonic 163.1 mV
       worst (slow_hot) at every corner (sign-off run), met. The
       swinging-tank path was not needed then; it came in later with the
       model's phase (design notes, section 9), after which
       model_agreement read +0.014 to +0.122 dB and model_third_harmonic
       172.95 mV worst (``make model-parameters``).
   * - E10
     - The tapped coil trades the collector term against the end terms, and
       its centre-tap damping of the common mode falls about as n^2.
     - serious
     - n = 0.55 from the table (fourth attempt, section 3.2), the 4 ohm
       centre-tap resistors kept.
     - Common-mode admittance at rest, fast_cold (hand AC deck on the rest
       run deck, 1 to 400 GHz): least conductance 12.2 mS driven at the tank
       ends and 8.2 mS at the collector taps, never negative (9.6 mS at the
       ends before). rest: 0.0086 mV worst at the corners (sign-off run),
       0.0146 mV at the crossings (crossings run).
   * - E11
     - One 300-sample run a lever cannot rank levers of 0.1 to 0.5 deg.
     - moderate
     - Levers ranked on the deterministic table; the kept design alone run
       over 300 samples, with two seeds and standard errors.
     - Prediction 3.68 deg against 3.82 +/- 0.17 and 3.96 +/- 0.17 deg
       (``make mismatch300 SEED=1`` and ``SEED=2``, extracted).
   * - E12
     - A trim switch driven straight from the 1.2 V pin leaves an on/off
       ratio near 2 at an on-state Q of 30, and an off bit with its nodes
       at ground conducts at the swing's troughs.
     - serious
     - Belongs to the tank trim, which is not built.
     - None yet. Listed as review_E12 in signoff/pending.
   * - E13
     - Separate I and Q trim codes would turn one 2.5 fF step into about
       15 deg of quadrature error.
     - serious
     - Belongs to the tank trim, which is not built.
     - None yet. Listed as review_E13 in signoff/pending.
   * - E14
     - A 0.5 dB bank loss at the default code breaks the 168 mV margin
       row at slow_hot and the hot slow-transistor, fast-passive crossing.
     - serious
     - Belongs to the tank trim, which is not built. The fifth spread
       attempt left 1.1 mV of that row at slow_hot (169.1 mV), which the
       trim's default code must not spend.
     - None yet. Listed as review_E14 in signoff/pending.
   * - E15
     - quadrature_mismatch read 3.84 deg on its 30 samples, so a reshuffled
       draw could fail it before any change did anything physical.
     - serious
     - Fifth attempt (fig-quad-tripler quadrature mismatch, fifth attempt):
       one buffer follower a side, tank coil recentred at 165.3 pH a half,
       predicted 3.19 deg by the sensitivity table (``make sensitivity``).
     - 3.33 +/- 0.15 deg (seed 1) and 3.37 +/- 0.15 deg (seed 2) over 300
       samples (``make mismatch300``, extracted, solved with KLU, with the
       32 samples of each seed that KLU could not start rerun on Sparse).
       The row's own 30 samples: -2.98 deg (CI run of commit 7e85f32).
   * - E16
     - CI took about 297 CPU-minutes, most of it in the model bench run
       twice (by the coil fault) and the wake bench.
     - serious
     - The model bench cut to 19 runs of 2.5 ns and one AC run (design
       notes, section 9.4), the wake bench to two runs of 58 and 27 ns
       (section 8.6), KLU in the command benches and the fixed-corner
       configurations (section 8.7), and the README's CPU table from
       process accounting.
     - CI run of commit 7e85f32 (``/usr/bin/time bash .ci/run``, fresh
       clone, empty HOME, eight cores): 113.0 CPU-minutes and 26.6 minutes,
       against 100 and 20, so not covered yet and on the pending list
       (proof_cost). The model bench and its rerun by the coil fault took
       20.1 and 20.6 CPU-minutes, the wake bench 7.4. The CI run of commit
       a91ef8e, on a machine slower per core, took 323.1 CPU-minutes and
       76.4 minutes (README, section 6).
   * - E17
     - A bench's own ten workers ignored the cores, and its own time-outs
       in seconds then fired on the machine.
     - moderate
     - Command benches run at most $BENCH_CORES ngspice runs at once
       (default 1, never more than the process may use), with no time-out
       of their own, and signoff's minutes are at least three times each
       bench's time alone on two cores.
     - Known-answer tests of the pool (tests/test_technique.py). On two
       cores each, four benches at once on eight: model 786 s (slow_hot),
       wake 252 s (fast_cold), technique 385 s (tt), against 40, 13 and 20
       minutes (design notes, section 8.9).
   * - E18
     - The input followers have no headroom to give, so a collector switch
       must replace part of the 300 ohm feed, not add to it.
     - minor
     - The second breakdown attempt prepared that trial but did not run it
       (fig-quad-tripler: mode_breakdown, second attempt). No collector
       switch is in the product.
     - Not covered: mode_breakdown stays pending, input followers 2.29 to
       2.69 V at wake.
   * - E19
     - A switched tank supply costs headroom at 2.3 V and kicks every
       capacitor on the tank as it wakes.
     - minor
     - Tried as a scratch trial only (U3 of the second breakdown attempt:
       one 2000 um PMOS for both tank centre taps, the buffer followers'
       collectors and the pull-ups). Not kept, and not costed on the
       output at slow_hot.
     - U3 at tt: buffer sinks 1.639 V at wake and 1.928 V at turn-off,
       upper pairs 2.037 and 1.196 V, wake 31.75 ns (wake bench on scratch
       netlists, extracted).
   * - E20
     - A trim search on the tank's impedance at rest is not what a tester
       can do, and a binary code changed while running passes through
       distant codes.
     - minor
     - Belongs to the tank trim, which is not built.
     - None yet. Listed as review_E20 in signoff/pending.
   * - C6
     - Schematic at fasthbt_slowrc_cold_high and 2.7 V, buffer sinks at
       1.531 V, since the core's schematic lacked its wiring.
     - minor
     - quad_tripler adds the core's port wiring from its extraction.
     - signoff/schematic.toml in the CI run of commit a91ef8e, 1.488 V
       worst (slowhbt_fastrc_hot_high), schematic.
   * - C7
     - en low for tens of nanoseconds: the wake timer has not reset, the
       precharge is cut short, and the wake exceeds 100 ns.
     - minor
     - No circuit change; the 100 ns claim is narrowed.
     - Not covered: scratch runs only (datasheet, section 10).
