=======================================
fig-quad-tripler design review
=======================================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, working by hand from the kit's model files. A
second reading of the plan and the specification added two cases, S1 and S2,
which nothing had simulated. Each finding below is covered by a bench or a
run of this project, and its result is from the schematic at the state of the
design notes, unless it says otherwise.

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
     - Sized on the kit model: upper drive 266 mV peak differential
       through 300 fF, lower pair of 2 x Nx = 4 a side at I2/I0 = 0.90.
     - chain at every corner: third_harmonic 178 mV worst (slow_hot),
       harmonic_rejection 22.4 dB worst (fast_hot), both met.
   * - R2
     - The fourth-harmonic product is in antiphase with the injection and
       adds to the conventional error, so a stiff lower pair makes quadrature
       a local minimum of the third harmonic and the error ratio reaches 1.64.
     - serious
     - The mix is judged on the rows, not on I4/I0 alone. I4/I0 is 0.21, above
       the plan's 0.1, but the sweep peaks near quadrature and the ratio is low
       (design notes, section 2.1).
     - technique at tt: peak 10.9 deg and minimum 0.13 deg from quadrature,
       met. quadrature at every corner: error_ratio 0.53 worst, met.
   * - R3
     - The amplitude budget left no margin at slow_hot (136 to 145 mV).
     - serious
     - Typical raised to 288 mV at the load, slow_hot tracked by name. The
       rsil tail replica raises the tail current when hot.
     - chain at slow_hot and slow_cold: 178 and 232 mV, met. The crossings are
       not run yet and are on the pending list.
   * - R4
     - The mismatch budget missed terms and the lever, 4.6 to 5.3 deg against
       4.
     - serious
     - Upper pairs cut to three a side. The split was measured by group.
     - chain with 30 mismatch samples: 5.05 deg, missed and pending. The
       split is in the design notes, section 4.8.
   * - R5
     - idd_ma counted the bench's mixer quads, 25.6 mA against 25.
     - serious
     - The quads return to their own supply vquad, and idd_ma reads only the
       vdd source, which also feeds the 100 uA reference.
     - chain at tt: 21.5 mA, met. tests/test_measure.py holds a table with
       both supplies and checks that only i(vdd) is counted.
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
     - Nx = 4 off the tank, technique as a command bench of four workers.
     - chain 4.3 s at one thread, technique 14.6 s, whole sign-off 47 s on 8
       cores (README, section 6).
   * - R8
     - The DC table used twice the kit's V_BE slope, so the follower reached
       1.5 V hot and saturated cold.
     - minor
     - Levels rebuilt on simulation. The follower needs no bleeder at
       V_J = 0.36 V. vupper has a slope of three quarters, and V_J a positive
       temperature coefficient (design notes, section 1.2).
     - breakdown at 2.7 V at every corner: 1.461 V worst (fast_hot), met. The
       crossings are on the pending list.
   * - R9
     - With the coil halves uncoupled the common mode resonates near 80 GHz
       and the capacitively loaded buffers oscillate.
     - minor
     - k = 0.5 in the coil model. The common mode still oscillated at
       fast_hot after later changes, and 64 ohm base stoppers were added
       (design notes, section 4.7).
     - rest at every corner: 0.0009 mV worst, met.
   * - S1
     - A supply kick with the inputs at rest never excites the differential
       mode, so a differential oscillation of tank and buffer could pass.
     - serious
     - The rest bench also applies a 20 ps, 200 mV differential pulse to both
       input pairs through their 50 ohm sources at the instant of the supply
       kick.
     - rest at fast_hot, with the supply kick alone: 1e-7 mV differential
       from 1 to 1.5 ns. With the pulse: 503 mV differential from 1 to 1.5 ns,
       0.0004 mV from 5 to 6 ns, met. The stability row reads this bench.
   * - S2
     - Signed offsets and deviations pass a lone maximum: a peak 30 deg early
       would print -30, and an output 4 dB low would print -4.
     - serious
     - h3_peak_offset_deg and h1_min_offset_deg are the circular distance to
       the nearest quadrature point (90 or 270 deg), and deviation_db is the
       largest absolute deviation over frequencies and pins.
     - tests/test_measure.py: a peak at 60 deg reads 30, and an output 4 dB
       low reads 4.
