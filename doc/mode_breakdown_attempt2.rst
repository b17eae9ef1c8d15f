=====================================================
fig-quad-tripler: mode_breakdown, second attempt
=====================================================

1 Result
========

mode_breakdown is still not met, and no lever was kept in the product. Its
best figure stays 2.29 to 2.72 V (two-run wake bench of this revision, bias
mirror and core extracted, every corner). The trials below are scratch
copies of the wake bench's own netlists under build/, extracted core and
bias mirror with the output buffer and top level edited, run at tt and
fast_cold only. None was judged on the chain, the margin rows, off_current,
en_low_threshold or the crossings, and the device currents at the worst
points were not read. The work stopped before the input-follower trial
(collector switch, collector pull-down and sink foot, on the schematic core)
and its schematic reference were run.

2 Before
========

The worst V_CE while conducting of each device group, from the wake bench
(``signoff sim signoff/tripler.toml wake --corner C``, extracted), is:

===================== ========= ========= ========= ========= =========
Group                 tt        slow_cold slow_hot  fast_hot  fast_cold
===================== ========= ========= ========= ========= =========
input followers       2.492 W   2.294 W   2.288 W   2.689 W   2.693 W
input-follower sinks  1.351 T   1.403 T   1.248 T   1.301 T   1.348 T
lower pairs           1.203     1.048     1.056     1.349     1.448
upper pairs           2.432 T   2.332 T   2.292 T   2.579 T   2.553 W
buffer followers      1.255     1.211     1.033     1.174     1.358
buffer sinks          2.504 W   2.301 W   2.269 W   2.711 W   2.719 W
bias-mirror devices   0.806     0.874     0.750     0.755     0.869
===================== ========= ========= ========= ========= =========

W marks a peak in the wake run, T one in the turn-off run, and the others
are normal operation (V in every column). Three groups fail: the input
followers as their bases rise with the sinks already holding their emitters
down, the buffer sinks as vsink_buffer rises and falls under outputs near
vdd, and the upper pairs at vupper's release and as the tails die.

3 Trials
========

Each trial is one lever, added to the netlists of this revision:

- T1, buffer-sink foot: the sinks' degeneration returns to a foot node,
  grounded by two series NMOS gated by on and vupper, and tied to
  vsink_buffer by PMOS gated by vupper (T1d adds one gated by on) while off
  and waking, so the sinks stay off until their bases are up. T1b and later
  add a 17 kohm pull-down on each output while waking, so the followers carry
  current before the sinks do. T1c drives the on-gated foot device from on
  itself (40 um) instead of through two inverters.
- U3, stack supply: one PMOS of 2000 um from vdd to a rail that feeds both
  tank centre taps, the buffer followers' collectors and the output
  pull-ups, closed by NAND(on, vupper); U3b delays vupper into the NAND by
  an 18 kohm and 600 fF RC.

The table gives each trial's figures (wake bench, extracted):

======== ========= ======================== ======================== ==========
Trial    Corner    Buffer sinks, wake and   Upper pairs, wake and    wake_time
                   turn-off                 turn-off
======== ========= ======================== ======================== ==========
before   tt        2.504, 1.989             2.306, 2.432             31.50 ns
T1       tt        1.678, 1.716             unchanged                34.00 ns
T1b      tt        1.316, 1.646             unchanged                32.50 ns
T1b      fast_cold 1.449, 1.950             unchanged                23.00 ns
T1c      tt        1.316, 1.549             unchanged                32.75 ns
T1c      fast_cold not read, 1.842          unchanged                23.13 ns
T1d      fast_cold not read, 1.761          unchanged                23.25 ns
U3       tt        1.639, 1.928             2.037, 1.196             31.75 ns
U3b      tt        1.649, not run           2.030, not run           44.50 ns
======== ========= ======================== ======================== ==========

The sink foot clears the wake of the buffer sinks, which then read their
normal-operation figure, once the outputs are pulled to the followers'
level while waking. The turn-off is a race: vsink_buffer is pulled to ground
by the bias mirror one inverter after on falls, and the foot must open and
the emitters rise before that. The best trial still reads 1.55 V at tt and
1.76 V at fast_cold, so the lever needs the bias mirror to hold its bias
lines a few nanoseconds after on falls.

The stack supply clears the upper pairs' turn-off (1.196 V at tt, normal
operation) because the tank collapses while the tails still conduct. At wake
it closed while x was still rising with the upper bases, and the upper pairs
read 2.04 V; delaying the close by the RC moved the wake time to 44.5 ns and
left 2.03 V, since x follows the upper bases through 3 kohm and 300 fF more
slowly than assumed. Its drop was 50 mV at tt (2.45 V on the rail from 2.5
V), which the output at slow_hot would pay; that cost was not run. U3b's
turn-off run found no operating point (with en high) and was not retried.

4 Next
======

The input followers, the worst group at four corners, were not trialled. The
lever planned is a PMOS replacing 100 ohm of the 300 ohm collector feed,
closed when the precharge ends (wait low), with the collector pulled down
while off and the sinks on a foot like T1 so that the emitters rise with the
bases; it needs wait and off as new ports of the drawn core and the bias
mirror. The turn-off of both the buffer sinks and the upper pairs needs the
bias lines held for a few nanoseconds after the supplies and feet have been
cut, which is a change of the drawn bias mirror.
