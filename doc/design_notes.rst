=======================================
fig-quad-tripler design notes
=======================================

These notes keep the choices that differ from the plan and every design
failure met, each with its cause and fix. Unless a note says otherwise, a
figure comes from the schematic, from ``signoff sim signoff/tripler.toml BENCH
--corner C --samples 0`` on the circuits of that step.

1 Operating point
=================

1.1 Bias lines
--------------

The 100 uA reference runs down one string: a diode for the follower, a diode
for the lower pair and a resistor for the tail voltage V_J. vfollow is the top
of the string (2 V_BE + V_J) and vsink the node under the first diode
(V_BE + V_J). Followers and follower sinks therefore track V_BE, and no bias
line derived from the string moves with vdd.

The plan had one vsink for every sink. It cannot serve the buffer sinks, whose
degeneration must be near 0.66 V at 2.7 V for breakdown and near 0.55 V at
2.3 V for headroom. bias_mirror therefore has a fifth output, vsink_buffer, a
diode and resistor divider of vdd whose degeneration grows with vdd.

The table gives the bias levels at rest at tt, 2.5 V, from the operating point
of the rest bench.

.. table::

   ============ =======
   Node         Level
   ============ =======
   vfollow      1.92 V
   vsink        1.14 V
   V_J replica  0.36 V
   vupper       2.28 V
   vsink_buffer 1.49 V
   ============ =======

1.2 Split of the supply between the pairs
-----------------------------------------

At 2.7 V the upper pair, the lower pair and the tail share the supply plus the
tank swing, and with the 16 GHz ripple on x there are only a few tens of
millivolts to spare on each pair. vupper is set by a 1.28 kohm feed from vdd
and a 4 kohm pull-down through two diodes, which gives a slope of about three
quarters on vdd. The tail voltage V_J is set by an rsil resistor in the string,
whose 3100 ppm/K raises J when hot, where the lower pair is the tighter, and
lowers it when cold, where the upper pair and the followers are. The tail
current rises with temperature to match, which also holds the swing at
slow_hot.

The followers need no bleeder. With V_J near 0.36 V, a fixed 0.5 V collector
drop keeps them under 1.5 V at 2.7 V at every corner.

2 Tripler cell
==============

2.1 Lower pair
--------------

The lower pair has two Nx = 4 devices a side, each with 1.5 ohm of rsil on
top of the kit's own 7 ohm of emitter resistance. In the chain at tt the
current into x has I0 = 4.3 mA, I2/I0 = 0.90 and I4/I0 = 0.21, read with a
0 V probe in a copy of the cell. The plan asked for I4/I0 under 0.1. That
needs more degeneration, which cost third harmonic at slow_hot (section 4.4). The fourth-harmonic term
is left as it is because the rows that it threatens hold: the error ratio is
at most 0.53 and the third-harmonic peak lies 10.9 deg from quadrature.

2.2 Upper pair and its drive
----------------------------

The upper bases are driven through 300 fF of cap_cmim, with the pair's own
input capacitance as the shunt arm of the divider. In the chain at tt the
inputs carry 298 mV peak differential, the follower outputs 285 mV and the
upper bases 266 mV, against the plan's 200 mV. The upper pair has three
unit devices a side (section 4.7).

2.3 Tank
--------

The tank capacitor is two anti-parallel cap_cmim of 68 fF. At rest at tt the
tank peaks at 24.4 GHz, read from a small-signal sweep of the differential
tank impedance, and under drive the swing is balanced between slow_hot and
fast_hot.

3 Output buffer
===============

Each follower has a 64 ohm rsil base stopper (section 4.6).

4 Design failures
=================

4.1 Sinks off
-------------

The first chain run gave 0.96 mV of third harmonic. vsink had been taken from
the bottom of the reference string, at V_J (0.33 V), so every sink and the
vupper pull-down were off. vsink was moved to the node above the lower diode.

4.2 Input coupling capacitors charged at start
----------------------------------------------

The next run gave 124 mV on one channel, 236 mV on the other and -40 deg of
quadrature error. The Q sources were given as sines with a phase of 90 deg,
so they started at 150 mV and the operating point charged their 1 pF coupling
capacitors to it. The offset then decayed through the 5 kohm base feed with a
time constant of 5 ns, far longer than the run. Every input now starts at zero
and the Q lag is a source delay, in ``benches/sine_inputs.spice``.

4.3 Tank centred high
---------------------

The first full sign-off run missed harmonic_rejection at fast_hot (19.2 dB).
The tank peaked at 24.8 GHz at tt, so the fast corner, with less capacitance,
was detuned furthest. The tank capacitor went from 65 to 68 fF.

4.4 Weak upper drive at slow_hot
--------------------------------

With the plan's divider (300 fF series, 60 fF shunt) and 9 ohm of lower-pair
degeneration, slow_hot gave 121 to 151 mV against 150. The hot pair switches
softer and the slow tank is detuned low. Dropping the explicit shunt raised
the upper drive to 0.93 of the follower swing and slow_hot to 174 mV.

4.5 Injection optimum away from quadrature
------------------------------------------

With sixteen Nx = 1 equivalents a side and light degeneration, the technique
sweep put the third-harmonic peak at 67 deg, 22.7 deg from quadrature. The
heavy lower-pair base load lagged the Q drive. Going to eight equivalents a
side put the peak at 80.6 deg (9.4 deg), with the amplitude unchanged.

4.6 Breakdown at 2.7 V
----------------------

The first breakdown runs gave 2.24 V on the vupper sink of the bias mirror,
1.67 V on the input followers and 1.63 V on the lower pairs. The vupper sink
sat between vupper and the tail replica and was replaced by the diode
pull-down of section 1.2. The follower collector drop went from 0.23 to
0.5 V and V_J from 0.29 to 0.36 V. At each step one of the upper pair at cold
and the lower pair at hot came out worst, which set the slope and the
temperature coefficient of section 1.2. The worst device is now 1.461 V.

4.7 Common-mode oscillation at fast_hot
---------------------------------------

After the changes above the rest bench read 229 mV of common-mode ringing at
fast_hot, a sustained oscillation of both tanks with the buffers. Each
follower drives the quad's capacitive bases and shows negative conductance to
the tank's common mode. A 64 ohm base stopper per follower removed it (0.0009
mV at every corner) for 4 mV less output at slow_hot. 35 ohm was enough in
the same run, and 64 ohm was kept for margin.

4.8 Quadrature spread over mismatch
-----------------------------------

The sign-off run over 30 fixed-seed mismatch samples at tt gave a three-sigma
quadrature error of 6.13 deg against 4. The spread was split by runs in which
only one group of devices had mismatch (30 samples each, tt, schematic).

.. table::

   ==================================== ====================
   Group with mismatch                  Three sigma, deg
   ==================================== ====================
   upper pairs, 4 a side                7.0
   upper pairs, 3 a side                5.5
   tank cap_cmim                        1.8
   output buffers                       1.8
   lower pairs and tails                1.4
   mixer quad load (bench)              1.3
   input followers                      0.3
   bias mirror                          0.0
   ==================================== ====================

The upper pairs dominate. A run with every upper device of one cell 10%
larger moved the quadrature error by -3.5 deg, and the p side alone by half of
that, so the cause is capacitance on the tank (about 2.7 fF of area-scaled
collector and substrate capacitance per unit device), not the switching
offset. The plan's budget assumed about a fifth of that.

The attempts so far:

1. Upper pairs from four to three devices a side: 5.05 deg.
2. Upper pairs at two devices a side: 4.95 deg, with the fast_hot output down
   to 179 mV until the tank is retuned. Not kept.

The phase spread is w R_p sigma_C, so the remaining lever is a lower-impedance
tank with more current into it, which the 3.5 mA left in the supply budget
covers only in part. The row stays on the pending list.
