=======================================
fig-quad-tripler design notes
=======================================

These notes keep the choices that differ from the plan and every design
failure met, each with its cause and fix. A figure names the run that made
it. ``signoff sim`` and ``signoff run`` on ``signoff/tripler.toml`` simulate
the drawn core from its extraction (capacitance only) and the other blocks
from their schematics, so their figures are extracted unless a note says
schematic (``--schematic``, or a run made before the core was drawn). signoff
prints "on the schematic" beside every row of the models configuration,
whatever netlist the run used; the run folders show the extracted core.

1 Operating point
=================

1.1 Bias lines
--------------

The 100 uA reference runs down one string: a diode for the follower, a diode
for the lower pair and an rsil resistor for the tail voltage V_J. vfollow is
the top of the string (2 V_BE + V_J) and vsink the node under the first diode
(V_BE + V_J). Followers and follower sinks therefore track V_BE, and no bias
line derived from the string moves with vdd.

The plan had one vsink for every sink. It cannot serve the buffer sinks, whose
degeneration must be near 0.66 V at 2.7 V for breakdown and near 0.55 V at
2.3 V for headroom. bias_mirror therefore has a fifth output, vsink_buffer, a
diode and resistor divider of vdd whose degeneration grows with vdd.

V_J is 0.45 V, not the plan's 0.3 V. It sets the lower pairs' emitters, and
a higher J takes voltage off the lower pair at 2.7 V (section 4.11) and sets
more tail current for the weak corners (section 4.10). The table gives the
bias levels at rest at tt, 2.5 V, read at 0.9 ns in a hand rerun of the rest
bench's deck (``signoff run signoff/tripler.toml``, extracted core).

.. table::

   ============ =======
   Node         Level
   ============ =======
   vfollow      2.01 V
   vsink        1.23 V
   V_J replica  0.45 V
   J            0.34 V
   x            1.43 V
   vupper       2.28 V
   vsink_buffer 1.49 V
   tank         2.48 V
   ============ =======

1.2 Split of the supply between the pairs
-----------------------------------------

At 2.7 V the upper pair, the lower pair and the tail share the supply plus the
tank swing, and with the 16 GHz ripple on x there are only a few tens of
millivolts to spare on each pair. vupper is set by a 1.28 kohm feed from vdd
and a 4 kohm pull-down through two diodes, which gives a slope of about three
quarters on vdd. The feed is rsil. Its positive temperature coefficient lifts
x when cold, where the upper pair peaks, and lowers it when hot, where the
lower pair and the followers do. The tail voltage V_J is also set by rsil, so
J rises when hot.

The followers need no bleeder. A fixed 300 ohm collector drop keeps them
under 1.5 V at 2.7 V at every corner and crossing, and out of saturation at
2.3 V and -40 C.

1.3 Supply current
------------------

The table gives the current of each branch at tt, from the levels of section
1.1 and collector-current probes (schematic), made as in fig-quad-tripler
quadrature mismatch, third attempt, section 2.3. The total of
the chain bench is 24.33 mA (the sign-off run of the CI run with the
power-down mode, core and bias mirror extracted). The output traps are passive and draw nothing.

.. table::

   ============================== =========
   Branch                         Current
   ============================== =========
   input followers, 4 at 1.72 mA  6.9 mA
   tripler cells, 2 at 5.0 mA     10.0 mA
   output buffers, 4 at 1.8 mA    7.2 mA
   bias mirror and reference      0.4 mA
   ============================== =========

2 Tripler cell
==============

2.1 Lower pair
--------------

The lower pair has eight Nx = 1 units a side, each with 20 ohm of rsil on top
of the kit's own 28.5 ohm of emitter resistance. The degeneration holds the
fourth-harmonic term down, which otherwise pulls the third-harmonic peak of
the technique sweep away from quadrature (section 4.13). Each unit peaks at
1.2 mA at tt, half of IKF.

2.2 Upper pair and its drive
----------------------------

The upper bases are driven through 300 fF of cap_cmim, with the pair's own
input capacitance as the shunt arm of the divider, and are fed from vupper
through 3 kohm of rppd. The feed's lead at 8 GHz is 1.2 deg. The upper pair
has five Nx = 1 units a side, the least count that kept every unit's peak
collector current under IKF (2.25 mA) at every corner on the untapped coil.
With the collectors on the coil's taps (section 2.3) the units peak at 1.44 mA
at tt, 1.84 mA at fast_cold and 1.77 mA at the crossing of fast transistors
with slow passives, cold, 2.7 V, against 1.74, 1.98 and 2.05 mA before
(extracted core, 0 V collector senses in hand copies of the chain run decks
of ``signoff run signoff/tripler.toml`` and ``signoff run
signoff/crossings.toml``).

2.3 Tank
--------

The tank coil is tapped. Each half runs from its end, where the tank
capacitor and the output buffer sit, to a tap where the five upper collectors
of that side sit, and on to the centre tap at the supply. The tap's
open-circuit voltage is n = 0.55 of the end's. At a fixed output the
collectors' junction capacitance and its mismatch reach the tank scaled by n,
and the end's by 1/n, so n is set where the two parts of the quadrature
spread are alike (fig-quad-tripler quadrature mismatch, fourth attempt,
section 3.2). The collectors also swing only n times the tank, which keeps
the upper pair out of soft saturation at the trough and raised the output at
the weakest corners by about 0.6 dB. 0.3 dB of it was taken back by a
smaller coil, as a lower tank impedance.

The coil model (circuits/tank_coil.spice) gives each half as two coupled
segments, tap side and end side, with series loss for Q = 10 at 24 GHz. The
table gives its values.

.. table::

   ================= ========== ==============================================
   Parameter         Value      Basis
   ================= ========== ==============================================
   L, end to end     0.50 nH    l_half 165.3 pH, k 0.5, centres the tank
   n                 0.55       collector and end terms of the spread alike
   k_tap             0.65       estimate for two concentric turns
   k, between halves 0.5        common-mode inductance kept low (section 4.9)
   Q at 24 GHz       10         the specification's coil
   c_end             8.5 fF     section 2.4
   c_across          3.2 fF     section 2.4
   ================= ========== ==============================================

The tank capacitor is two anti-parallel halves, each two cap_cmim of 6.12 um
square in series, so the capacitor keeps its value on four times the plate
area of one half and its mismatch term is halved. Each pair faces as the half
it replaces, so each tank node carries one top and one bottom plate. The
middle node of each pair is a differential virtual ground, held at vdd
through 5 kohm of rppd. The tank is centred on the extracted core, so that
slow_hot and the crossing of slow transistors with fast passives, hot, which
lie at the two sides of the tank, read alike (169.1 and 169.3 mV with one
buffer follower a side, section 6.3, ``signoff sim`` of each configuration). The coil's centre tap returns to vdd
through 4 ohm of rsil, which damps the common mode (section 4.9).

2.4 Coil capacitance
--------------------

Both coil models carry their own capacitance to ground at each end (c_end)
and across (c_across), drawn with cparasitic so that it follows the
capacitance corner. The values are estimated on coils of the same inductance
made with the kit's inductor PCells in KLayout. TopMetal2 area and
perimeter, facing turn-to-turn runs and underpass overlaps are measured from
the shapes and multiplied by the nominal coefficients of the kit's Magic
extraction rules: 3.233 aF/um^2 and 31.175 aF/um to the substrate,
227.323 / (s + 1.893) aF/um between turns and 12.965 aF/um^2 of TopMetal2
over TopMetal1. The inductance is from the modified Wheeler formula with
octagonal coefficients, which gives 215 pH for the inductor3 defaults against
the PCell's own 221.5 pH. Each half's substrate capacitance is lumped at its
end, weighted by the mean square of its voltage along the winding, since the
centre tap is at AC ground. Turn-to-turn and crossing capacitance counts
across the coil, weighted by the square of the voltage between the turns.
The leads outside each coil's footprint are route and are counted in the
wire loads.

The table gives the estimate of each coil.

.. table::

   ===================== ============ ============ ========== ========== ===========
   Coil                  Geometry     Substrate    c_end      c_across   Resonance
   ===================== ============ ============ ========== ========== ===========
   tank, 0.50 nH         2 turns,     40 fF        8.5 fF     3.2 fF     82 GHz
                         w 6, s 2.1
   trap, 1.8 nH          3 turns,     74 fF        12.9 fF    4.9 fF     35 GHz
                         w 2, s 6
   trap, 3.0 nH (not     3 turns,     110 fF       18.9 fF    7.7 fF     22 GHz
   kept)                 w 2, s 6
   ===================== ============ ============ ========== ========== ===========

For the 1.8 nH trap the arithmetic is: (2203 - 62) um^2 x 3.233 = 6.9 fF and
(2211 - 62) um x 31.175 = 67.0 fF to the substrate, 11.1 fF of it at each end
after the voltage weighting, with 1.6 fF of TopMetal1 leads and 0.2 fF of
underpass, 12.9 fF an end; 638 um of facing turns at 28.8 aF/um is 18.4 fF,
4.9 fF across after the weighting. Its differential capacitance is 4.9 + 12.9
/ 2 = 11.3 fF, self-resonant at 35.2 GHz, above 1.4 times 24 GHz. No 2.0 nH
coil on TopMetal2 reaches that (33.0 GHz at best, three turns of w 2 um,
s 8 um). ``make coil-sweep`` scales each coil's capacitance from 0 to 2 times
its estimate at slow_hot, slowhbt_fastrc_hot_low and fast_hot, and the
datasheet gives the range over which the rows hold. The trap holds 150 mV
and 20 dB over the whole range. The tapped tank does not: slow_hot falls
under 150 mV above about 1.34 times the tank coil's estimate and the
slow-transistor, fast-passive hot crossing below about 0.59 times (linear
between the sweep's points), and the 168 mV margin holds only from about
0.92 to 1.08 times. The tank's centre therefore rests on the estimate, and
the tank capacitor must be set again once the coil is drawn and extracted.

3 Output buffer
===============

Each side has one follower (section 6.3) with a 64 ohm rsil base stopper
(section 4.7). Each sink is four
Nx = 1 units, each with its own 1.46 kohm of rppd, so that each unit has its
own mismatch draw.

Each output pair carries a fundamental trap at the top level: a 1.8 nH
centre-tapped coil between two 0.42 pF cap_cmim (16.6 um square), series
resonant at 8 GHz on the coil's effective 1.9 nH there. The coil
(circuits/center_tap_coil.spice) is the lumped model of two coupled halves
with loss for the same Q of 10 at 24 GHz and its own capacitance (section
2.4). Its centre tap is tied to ground through about 10 kohm of rppd, which
only sets the DC level of the trap nodes. At 8 GHz the trap's loss across the
outputs works against the followers' output impedance and takes about 10 dB
off the fundamental, whether it came from the tank or from the buffer itself.
At 24 GHz the trap is inductive and cancels about 28 fF of each output's load.
The trap is differential, so the outputs' common mode and its stability loop
(section 4.9) do not see it.

The first trap was 3.0 nH. With its own capacitance it self-resonates near
22 GHz, where it cancels little load, and it read 12 mV and 4 dB less at
slow_hot than the 1.8 nH coil (section 4.19).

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

The first two attempts cut the upper pairs (tt, schematic):

1. From four to three devices a side: 5.05 deg over the row's 30 samples.
   Kept (fig-quad-tripler quadrature mismatch, first attempt).
2. To two devices a side: 4.95 deg, with the fast_hot output down to 179 mV
   and the tank not retuned. Not kept (fig-quad-tripler quadrature
   mismatch, second attempt).

The phase spread is w R_p sigma_C, so the lever left after these two was a
lower-impedance tank with more current into it, which the 3.5 mA then left in
the supply budget covered only in part. The third attempt tried it (section
6). The row stays on the pending list.

4.9 Common-mode oscillation at fast_cold
----------------------------------------

With the inputs at rest, the first cut oscillated at fast_cold (ff, bcs, 2.7
V, -40 C) in common mode, both channels alike, at about 132 GHz: 240 mV
peak-to-peak on the outputs and 343 mV on the tank nodes (rest bench, hand
rerun with every tank, drive and bias node saved, schematic). The rest bench
read 239.8 mV at a step ceiling of 1 ps and 240.8 mV at 0.25 ps, so the
oscillation is not numerical.

A small-signal look at the common-mode loop found the cause. At rest at
fast_cold a common-mode AC current was injected into both nodes of the I
tank, and the branch currents into the buffer inputs, the core and the coil
were read through 0 V sources (schematic, hand AC deck from 1 to 400 GHz).
The conductance into the buffer inputs, through their 64 ohm stoppers, was
negative from 24 GHz up, -1.97 mS at its lowest near 108 GHz. The core's
conductance, which holds the Q channel through the shared followers, fell to
-4.4 mS near 135 GHz. The coil's loss gave only +1.2 to +1.7 mS there. The
total susceptance crossed zero at 133.9 GHz with a total conductance of -3.98
mS, so the loop oscillated. The capacitively loaded followers' negative
conductance rises with f_T, which is highest at fast and cold.

Larger base stoppers helped only in part: 96 ohm (ideal) left 0.67 mS and
cost output, and the rsil stoppers' own capacitance undid some of it. A
resistor in series with each coil's centre tap damps the common mode alone,
because the differential current of a centre tap never crosses it. With 10
ohm the total conductance stayed above +10 mS from 30 to 400 GHz. The rest
bench then read 0.0008 mV at fast_cold at step ceilings of 1 ps and 0.25 ps
alike. The tap resistor was later lowered to 4 ohm for the harmonic rejection
at 2.3 V (section 4.12). With it the rest bench reads at most 0.0051 mV over
the five corners (``signoff run signoff/tripler.toml``) and 0.0087 mV over
the crossings (``make crossings``), extracted.

4.10 Output low at slow transistors with fast passives, hot
-----------------------------------------------------------

At hbt wcs with res and cap bcs, 2.3 V and 85 C, the first cut gave 141 mV
against 150 (crossing run, schematic). At rest there the tank peaked at 25.6
GHz, like fast_hot, while slow_hot peaked at 23.3 GHz (AC current source
across the I tank, schematic). The cap_cmim corner detunes the tank to one
side, and the slow hot transistors, which switch softest, cannot make up for
it as the fast ones do at fast_hot. The fix was more cell current (V_J from
0.36 to 0.45 V, tail from 76 to 77 ohm) and a tank recentred between the two
sides. Once the core was drawn the same crossing fell again (section 4.14).

4.11 Breakdown at the crossings
-------------------------------

The first cut peaked at 1.535 V on an upper device at fast transistors with
slow passives, -40 C, 2.7 V, and at 1.527 V on a lower unit at slow
transistors with fast passives, 85 C, 2.7 V (crossing run, schematic). The
stack of the two pairs is tallest at 2.7 V, and x rises when hot, so the
upper pair peaks cold and the lower pair hot, where the rsil corner also puts
J low. Moving the split between the pairs with vupper traded one for the
other. The fixes were a higher J (V_J 0.45 V), which takes voltage off the
lower pair at every corner, the tap resistor's DC drop, and the rsil vupper
feed, which moves x against temperature. The worst device at the crossings is
now an input follower, 1.482 V at 0.13 ns into the run at slow transistors with
fast passives, 85 C, 2.7 V (``make crossings``, extracted core). That
figure is a start-up peak of the bench, and the settled peak there is 1.483 V
(section 4.17).

4.12 Harmonic rejection at 2.3 V against the tap resistor
---------------------------------------------------------

A larger tap resistor lowers the tank's DC level and takes headroom from the
upper pair at 2.3 V, where the fundamental then leaks. At slow_hot HRR1 read
20.6 dB with 10 ohm and 21.7 dB with 7 ohm on one design (schematic), and
20.3 dB with 7 ohm and 20.9 dB with 4 ohm on a later one (extracted), each
pair from ``signoff sim`` of a scratch configuration with the crossing
corners. 4 ohm keeps the common mode damped (section 4.9) and gives 20.86 dB
at slow_hot and 20.41 dB at the worst crossing, fast transistors with slow
passives, 85 C, 2.3 V (extracted).

The tap resistor is no longer what sets the rejection at 2.3 V. The buffer is
(section 4.18).

4.13 Technique sweep off quadrature on the whole chain
------------------------------------------------------

The first technique bench swept one cell with a fixture of its own, whose Q
drive lagged the I drive by 1.8 deg more than in the chain. Swept on the whole
chain, the third-harmonic peak lay 16.7 deg from quadrature against 15 (tt,
schematic). More lower-pair degeneration (6.4 to 20 ohm a unit), which holds
the fourth-harmonic term down, and a 3 kohm upper bias feed in place of 1 kohm
of rsil, which removes most of the feed's lead, together moved the peak by 5.1
deg, the feed alone by 1.9 deg (``signoff sim ... technique --corner tt``,
schematic). The
sweep now peaks 10.9 deg from quadrature and the fundamental's minimum lies
8.9 deg from it (``signoff run signoff/tripler.toml``, extracted core). Base
stoppers of 25 and 50 ohm on the upper devices moved the peak by less than
0.3 deg and were not kept.

4.14 Tank detuned by the drawn wiring
-------------------------------------

With the core drawn, slow_hot fell to 117 mV (``signoff run
signoff/tripler_core.toml``, extracted core, tank halves at 6.8 um). Each tank
node carries 10.6 to 10.9 fF of wiring, 4.3 fF of it between the two sides and
most of it the MIM's plate-edge fringe, and each drive net about 72.5 fF
against the 10 fF estimate, 30 fF of that in the drive channel that crosses
the core. Dropping each group's wiring in turn from a hand rerun of that deck
put 34 mV of the loss on the tank nets, 10 mV on the drive nets, 6 mV on the
upper bases and 3 mV on x. A smaller tank capacitor recentred the tank, but
with the 0.28 nH coil the two sides of the tank then read 151 mV at best, at
slow_hot and at slow transistors with fast passives, hot. The output at the
weakest corner scales with the tank impedance, so the coil went to 0.30 nH,
the upper pair to five units a side (section 2.2), and the tail to 77 ohm.
The two sides now read 171.7 mV (slow_hot) and 173.6 mV (crossing), extracted.

4.15 Model products that three terms could not hold
---------------------------------------------------

The first model bench fitted the conventional, injected and fourth-harmonic
products over four Q lags, 45 deg apart. At fast_cold that fit left 5.9 % of
the held-pin 24 GHz current unexplained, and the bench refused it
(``signoff sim signoff/tripler.toml model --corner fast_cold``). A four-term
fit of the same runs put 0.17 mA, about 4 % of the product sum, on
5 phi_u - 2 phi_l, the upper pair's fifth harmonic times the lower pair's
second. The model now carries that product too, and the bench fits the four
terms over five lags 36 deg apart, so that a residual is still left to show
an unmodelled term. The residual is 0.4 to 2.3 % at the five corners.

4.16 Model fault that one corner did not see
--------------------------------------------

The first planted slip for the model was the output buffers' base stoppers at
ten times their length (640 ohm). On a patched copy the model's least output
fell from 282.5 to 189.5 mV at tt but only from 299.5 to 285.5 mV at
fast_cold, where it still met 150 mV, so the slip would not have failed the
model row at every corner. The planted slip is now the coil coupling entered
as 0.05 for 0.5, which detunes both tanks to about 29 GHz. It took the model's
output to 90.5 mV at fast_cold and 64.9 mV at slow_hot.

4.17 Start-up peak of the breakdown bench
-----------------------------------------

At slow transistors with fast passives, 85 C, 2.7 V, the breakdown bench
reads 1.482 V on a unit of the Q+ input follower (x136 of the extracted core,
collector xfollow_qp_collector, emitter drive_q_p) 0.133 ns into the run.
That is the first trough of the Q+ input, which starts 31 ps late for its
90 deg lag. At that instant the collector is at 2.340 V, the base at 1.642 V
and the emitter at 0.858 V. At the trough near 1.0 ns the collector is 3.0 mV
lower and the emitter 0.4 mV higher, and over 1 to 4 ns the worst device of
the IP reads 1.479 V, the I+ follower (``signoff sim signoff/crossings.toml
breakdown --corner slowhbt_fastrc_hot_high --samples 0``, extracted core). A
hand copy of that run deck reproduced 1.482 V.

The peak comes from the bench's sources. The run starts from the operating
point, and the sines start at full amplitude. Each follower's collector node
(300 ohm of rppd from vdd, 1 pF of cap_cmim to ground) carries the 8 GHz
current of its load, and its ripple starts off centre when the drive starts
at once. The offset dies out with the node's time constant of about 0.3 ns,
and the Q+ follower's peak reads 3.3, 2.3, 1.1 and 0.4 mV above its level at
1 ns over its first four troughs. With the inputs brought in over a few
periods the peak is gone. The table gives the worst V_CE of the IP in hand
copies of the run deck, each changed in its sources or its length alone
(extracted core, same corner).

.. table::

   ============================================ ======== ================= ==============
   Run deck                                     Length   Worst of the run  After 1 ns
   ============================================ ======== ================= ==============
   bench sources                                4 ns     1.4818 V, 0.13 ns 1.4790 V
   inputs ramped linearly over 0.5 ns           4 ns     1.4794 V, 0.57 ns 1.4787 V
   inputs ramped by a raised cosine over 1 ns   4 ns     1.4786 V, 3.98 ns 1.4786 V
   bench sources                                20 ns    1.4818 V, 0.13 ns 1.4810 V
   bench sources                                100 ns   1.4829 V, 90 ns   1.4829 V
   ============================================ ======== ================= ==============

The circuit itself keeps moving after the bench stops. Under drive the bias
lines and the devices' thermal nodes settle with a time constant of about
20 ns. From the first nanosecond to 100 ns vsink falls by 2.0 mV and vfollow
by 2.5 mV, and the follower currents fall and their collectors rise. The
four input followers' peaks climb together and settle at 1.4829 V after about
80 ns, the worst of every npn13G2 of the IP over 80 to 100 ns. Of the two
100 ns runs, one wrote every node from 80 ns and the other the follower and
bias nodes over the whole run. They do not separate the bias lines from the
self-heating as the cause of the drift.

The circuit needs no change, because the settled peak leaves 17 mV to the
1.5 V limit. The bench is kept as it is. A ramped start would remove its
3 mV start-up term but would leave it about 4 mV under the settled level, and
the settled level needs about 80 ns of run, about 22 minutes on one thread
against about 1 minute for the 4 ns run. At this crossing the 4 ns figure,
start-up included, reads 1 mV under the settled one (1.482 against 1.483 V),
and the 100 ns figure above is the one to hold against the limit. The
settling was measured at this crossing alone.

4.18 Harmonic rejection lost in the buffers at 2.3 V
----------------------------------------------------

The signed-off design of the previous release met the rejection row with
20.86 dB at slow_hot and 20.41 dB at fast transistors with slow passives,
85 C, 2.3 V, and missed 20 dB with LO lines of 30 fF in place of the bench's
20 fF (19.58 and 18.70 dB, ``signoff run signoff/load_range.toml`` on that
design). The fundamental was traced with hand copies of the chain run deck
of each corner (``signoff sim ... chain --samples 0``, extracted core), with
a 0 V sense on every upper and lower collector of the I cell. The table
compares the tank and the output at the two corners, and at the same corners
with the supply alone raised to 2.7 V.

.. table::

   ============================ ========== ========== ========== ==========
   Figure                       slow_hot   same,      crossing   same,
                                           2.7 V                 2.7 V
   ============================ ========== ========== ========== ==========
   upper collectors, h1 / h3    6.17 dB    6.05 dB    5.74 dB    5.65 dB
   HRR1 on the tank             22.76 dB   22.91 dB   23.04 dB   23.15 dB
   HRR1 at the output           20.86 dB   21.86 dB   20.41 dB   21.87 dB
   buffer gain at 8 GHz         1.15       1.08       1.21       1.11
   buffer gain at 24 GHz        0.92       0.96       0.89       0.96
   ============================ ========== ========== ========== ==========

The cells and the tank give the same rejection at both supplies. The buffer
loses 2 to 2.6 dB of it at 2.3 V and about 1 dB at 2.7 V, and passes more
fundamental than it receives. Each follower drives about 75 fF of quad, line
and sink capacitance, which takes about 2 mA peak at 24 GHz, while its sinks
carry 1.5 mA a side at 2.3 V (the degeneration follows vdd for breakdown at
2.7 V). The follower is near cut-off on each falling edge, and its V_BE mixes
the 24 GHz differential swing with the tank's 16 GHz common mode into a
differential 8 GHz product. At fast_hot the buffer loses nothing, and the
rejection (21.61 dB) is the tank's own at a tank detuned high.

The candidates, each one change in a hand copy of the slow_hot and crossing
decks (extracted core), were:

.. table::

   ========================================== ============== ============== ==========================
   Change                                     slow_hot       crossing       Cost
   ========================================== ============== ============== ==========================
   none                                       20.86 dB, 172  20.41 dB, 271  
   buffer sinks at their 2.7 V current        21.62 dB, 178  21.69 dB, 290  1.1 mA more at slow_hot,
                                                                            over the supply at tt
   two sink units a side, same degeneration   21.23 dB, 175  20.90 dB, 278  none
   lower-pair degeneration 20 to 13 ohm       20.95 dB, 174  20.39 dB, 275  more fourth harmonic
   two sink units, follower current 15% less  20.80 dB, 179  20.77 dB, 281  lower pairs rebiased
   buffer base stoppers 64 to 40 ohm          20.94 dB, 173  (not run)      common-mode damping
   8 GHz trap across each tank, 1.1 nH        22.53 dB, 103  (not run)      4 dB of output
   same, 2.0 nH                               24.93 dB, 171  17.37 dB, 89   centres the tank high
   one 0.3 nH trap per output to ground       36.10 dB, 95   34.81 dB, 118  half the output
   differential output trap, 1.32 nH          36.07 dB, 159  35.82 dB, 264  output
   differential output trap, 2.0 nH           33.63 dB, 172  32.51 dB, 282  
   differential output trap, 2.6 nH           32.21 dB, 176  31.23 dB, 288  
   differential output trap, 3.5 nH           30.69 dB, 179  30.06 dB, 292  coil size
   ========================================== ============== ============== ==========================

Each entry is HRR1 and the least output per side in mV. The tank-trap rows
were run on the later tank of 6.26 um, so their slow_hot reference is
20.51 dB and 164 mV, and their crossing column is the slow-transistor,
fast-passive crossing (reference 22.80 dB, 180 mV). A trap across the tank
shorts the fundamental only where its loss is small against the tank's
17 ohm at 8 GHz, and at 24 GHz it is an inductor across the tank, which moves
the tank's centre up and takes the output at the fast-passive crossing. A trap
at the outputs works against the followers' output impedance instead, and
costs the tank nothing at 8 GHz. Inductive at 24 GHz, it cancels part of the
followers' capacitive load, so it also takes away the negative resistance that
a capacitively loaded follower shows its tank. A single-ended 0.3 nH trap
over-cancels the load, and the follower, with an inductive load, shows its
tank a positive resistance that halves the output. A differential trap of
2 nH or more leaves each output slightly capacitive.

The differential trap of 3.0 nH was kept. It raised slow_hot and lowered the
crossing of slow transistors with fast passives, hot, to 164.0 mV (hand run,
tank halves at 6.22 um), because the followers' negative resistance had
propped up that crossing's tank. The tank halves were therefore taken from
6.22 um square to the area of a 6.255 um square, which centres the tank
between the two again (170.8 and 169.0 mV, ``signoff sim`` at each corner,
extracted core). With the traps
the LO-line load hardly matters: with a 2.6 nH trap at 30 fF, slow_hot read
176.9 mV and 32.3 dB against 176.3 mV and 32.2 dB at 20 fF (hand run).

Moving about 0.9 mA from the buffer sinks (15% less) into the cell tails (8%
more) raised the two weakest corners by 4.5 mV within the same supply
current, but took the upper units' peak collector current at fast
transistors with slow passives, cold, 2.7 V from 2.26 to 2.33 mA by collector
sense (displacement current included), past IKF. It was not kept.

4.19 Trap coil resonating by itself
-----------------------------------

With its own capacitance estimated (section 2.4), the 3.0 nH trap coil
self-resonates near 22 GHz, below the 24 GHz that it must look inductive at.
On patched copies of the extracted chain with the tank at 6.15 by 6.16 um,
the 3.0 nH coil with 12.3 um capacitors read 155.8 mV and 29.0 dB at
slow_hot, against 168.3 mV and 33.4 dB with a 1.8 nH coil of three turns,
self-resonant at 35.2 GHz. The trap is now 1.8 nH with 0.42 pF capacitors.

4.20 Tank coil capacitance at the weakest corner
------------------------------------------------

The tank coil's own capacitance detunes the tank low. Added to the design as
it stood (6.25 by 6.26 um halves), it took slow_hot from 170.8 to 149.7 mV
(``signoff sim``, extracted core). The tank halves were made smaller until
slow_hot and the slow-transistor, fast-passive hot crossing read alike, and
the tank was centred again on every later change of the coil.

4.21 Series halves at a smaller plate
-------------------------------------

At 6.0 um plates the extracted core left each outer series capacitor's bottom
plate unconnected, and LVS found four extra nets. The drop from that plate to
the tank bus started at a fixed 9.0 um above the plate's origin, inside the
8.85 um plate that it was drawn for. It now starts 0.45 um inside the plate's
own Metal5 edge. At 6.12 um the middle-node pad on TopMetal1 overlapped the
outer top plate by 0.46 um, and the corner between the two failed the kit's
1.64 um TopMetal1 width rule at eight places. The pad now reaches 1.7 um into
the plate at every side.

4.22 Drive from the followers
-----------------------------

From the 50 ohm sources the follower base reads -0.20 dB, the drive nets
-0.83 dB (-22.5 deg) and the upper bases -2.01 dB at slow_hot (hand copies
of the chain run deck, extracted core). The follower's output resistance of
about 42 ohm against about 150 fF of load costs most of it. A 2 pF input
coupling gained 0.09 dB at slow_hot, and halving the drive wiring would gain
0.17 dB, but the drive buses cannot shorten while the drive nets stay twins.
More follower current lost output: its base current drops across the 5 kohm
base feed and lowers the drive level, J and the tail current (+10% read 168.3
mV at slow_hot against 170.8 mV). A series resistor ahead of the input
coupling gave only loss (100 ohm, 166.2 mV). None of these was kept.

4.23 Coil sweep after alter
---------------------------

The first coil sweep altered the coils' capacitors between transients, and
every transient after the first failed at its first time point. Each point of
``make coil-sweep`` now starts from reset, which also puts back the other
coil's estimate.

4.24 Wake from the reference alone
----------------------------------

The first cut of the mode had only the switches. In a hand wake run at tt
(the wake bench's deck, extracted core, bias mirror schematic) the outputs
were still 1.3 dB under their level 95 ns after en rose. About 10 pC of input
couplings and decouplers charge from the 100 uA reference, and the string
takes most of that current as it nears its level. A precharge was added
(sections 4.26 and 8.2).

4.25 vupper before the tails
----------------------------

In the same run vupper rose within 5 ns, long before the tails. The upper
pairs then drove about 20 mA through the lower pairs' two junctions, which
were saturated with their bases low. vupper is now held at ground until a
delay of about 28 ns after en, while the precharge runs.

4.26 Timed precharge
--------------------

A precharge from vdd through 1.5 kohm for the first 10 ns gave 51 ns of wake
at tt and 72 ns at slow_cold, where the outputs still crept up at 100 ns
(hand wake runs, extracted core). The precharge stopped short of the level,
and the rest came from the reference with the time constant of the string's
5 kohm and about 5 pF, some 26 ns. The precharge now compares vfollow with
the top of the string and charges until they meet, with the feed between
them opened, so the string settles alone.

4.27 Precharge short of headroom
--------------------------------

With 1 kohm in the precharge path the current fell to 0.25 mA as vfollow
neared its 2.1 V at slow_cold, 0.2 V under vdd, and the wake took 66 ns. The
path is now 250 ohm with a 40 um switch, and the same run gives 39 ns.

4.28 Operating point lost
-------------------------

The first comparator precharge had two switches in series, one gated by the
wake timing and one by the comparator. With both off, the node between them
floated, and the operating point failed at every corner with en high. One
switch now does both, and the comparator's output is held high when idle.

4.29 Slow turn-off
------------------

The supply read 10.3 uA, 20 ns after en fell to 0.3 V at fast_hot (hand
power_down run, extracted core). With their sinks off, the buffer followers
charged the outputs toward vdd in weak conduction, a current that falls only
as 1/t, and the trap capacitors recharged through their 10 kohm tie. The
outputs now have 2 um pull-ups to vdd, gated by on, and the trap tie is
2 kohm. The same run reads 5.1 uA.

4.30 Mixer base current in the off figure
-----------------------------------------

With the mixer quads left on, the IP supplied their base current through its
outputs. off_current read 14.0 uA at slow_hot and 5.6 uA at tt (``signoff
sim`` of the power_down bench, extracted core). No design of the IP can
remove that current while the quads stay biased, so the bench switches the
quads off with en, as the receiver is between frames. The datasheet gives
both figures.

4.31 Reference current zero by construction
-------------------------------------------

The first bench reference fell to exactly zero at vdd and could not sink.
The blocked pin then floated 0.12 V over vdd, kicked up by the switch's gate,
and off_reference read exactly 0 uA. The reference now looks like a PMOS
mirror's output near zero drain voltage, about 100 ohm to vdd, and carries
the IP's leakage at the pin.

4.32 Core capacitors as plain capacitors
----------------------------------------

The drawn bias mirror's bench includes the core's schematic, and ngspice
stopped on its first cap_cmim, which was named with a c prefix and so read
as a plain capacitor. Every cap_cmim of the core's blocks is now an x
instance.

4.33 Breakdown on the schematic without the core's wiring
---------------------------------------------------------

With every block from its schematic, the breakdown row read 1.531 V at
fasthbt_slowrc_cold_high and 1.499 V at fasthbt_slowrc_hot_high, both at
2.7 V, on the buffer sinks (``signoff run signoff/schematic.toml`` at
268bf32, schematic). The extracted core reads 1.404 V at the first of them.
The drawn core's schematic carries no wiring, because its extraction does
and LVS refuses ideal capacitors in it. Without the 9 fF of wiring on each
tank node and the 11 fF on each collector net the tanks resonate higher,
which with fast transistors and slow passives is nearer 24 GHz, and the
outputs swing harder over the sinks' emitters.

quad_tripler now adds the core's port wiring, scaled by the parameter
core_wiring, which every configuration that simulates the core's schematic
sets to 1. Each value is a port net's capacitance in the core's extraction,
the coupling between twin tank and collector nets across the pair and the
rest to ground. The core's inner nets get none, since quad_tripler cannot
reach them. Scratch runs at fasthbt_slowrc_cold_high (plain capacitors)
read 1.429 V with this estimate, 1.461 V with the twin coupling taken to
ground as well, and 1.402 V with every capacitor of the extraction placed on
the schematic's nets by hierarchical name, so the estimate errs by 25 mV on
the safe side. The row now reads 1.488 V worst, an input follower at
start-up at slowhbt_fastrc_hot_high, and 1.416 V at fasthbt_slowrc_cold_high
(``signoff run signoff/schematic.toml`` at b45dde4, schematic).

5 Crossings
===========

The shortest bench of each block (chain, breakdown at 2.7 V and rest) runs at
the ten crossings of ``signoff/crossings.toml``. The table gives every figure
of one ``make crossings`` run, with the drawn core extracted. V_CE is the
peak of any npn13G2 with the supply at 2.7 V.

.. table::

   ========================= ======== ======== ========== ========
   Corner                    h3, mV   HRR, dB  V_CE, V    ring, mV
   ========================= ======== ======== ========== ========
   slow_cold_high            266.0    34.62    1.380      0.0086
   fast_hot_low              258.3    31.15    1.377      0.0017
   slowhbt_fastrc_cold_low   250.3    34.39    1.480      0.0015
   slowhbt_fastrc_cold_high  251.5    33.74    1.480      0.0014
   slowhbt_fastrc_hot_low    172.5    33.23    1.481      0.0010
   slowhbt_fastrc_hot_high   174.2    32.44    1.481      0.0009
   fasthbt_slowrc_cold_low   372.8    36.03    1.425      0.0146
   fasthbt_slowrc_cold_high  378.8    34.55    1.425      0.0145
   fasthbt_slowrc_hot_low    287.5    32.84    1.404      0.0097
   fasthbt_slowrc_hot_high   293.8    31.80    1.404      0.0097
   ========================= ======== ======== ========== ========

Every row is met. The limits are the specification's: at least 150 mV and
20 dB, at most 1.5 V and 2 mV. The first cut missed three rows here (sections
4.9 to 4.11). The two margin rows of the project's own, 168 mV and 21 dB, are
met at every crossing, with 172.5 mV at slowhbt_fastrc_hot_low and 31.15 dB
at fast_hot_low (``signoff run signoff/crossings.toml -j 2``, SIGNOFF PASS).


6 Quadrature mismatch, third attempt
====================================

The third attempt started from a sensitivity table of the first cut (tt,
schematic): the change of output quadrature error for +10% of area of each
device group of the I channel, and for fixed capacitance on one tank. The
upper pairs gave 2.85 deg, the tank cap_cmim 2.22 deg at three sigma, the
buffer sinks 1.39 deg, the lower pairs 1.16 deg and 1 fF on both I tank nodes
1.82 deg. A scratch copy of the npn13G2 subcircuit with one multiplier for
each parameter group put 85% of the upper-pair term on the collector
junctions and 4% on IKF, so the term is junction capacitance on the tank and
the delay mechanism of the plan is refuted. The base-collector part acts
about twice its static size, because the tank voltage that it couples onto
the base returns amplified in the collector current. Every tank term scales
with the tank impedance and so with the output. The whole table, the split,
the eight candidates and their figures are in fig-quad-tripler quadrature
mismatch, third attempt, sections 2 to 5.

The best candidate (four upper units a side, unit sinks and lower pairs, a
0.224 nH coil) read 4.76 deg over 300 samples and 4.39 deg over the row's 30
(schematic, before the core was drawn), and 122 mV at the crossing of slow
transistors with fast passives, hot. After extraction the output at the
weakest corner binds (section 4.14), so the design keeps the unit devices,
takes five upper units a side for IKF and raises the tank impedance. The
table gives the row's figures for the design as signed off.

.. table::

   ===================================== ============ =========== ============
   Run                                   Three sigma  Sigma       Output traps
   ===================================== ============ =========== ============
   row's 30 samples, extracted core      6.10 deg     (not given) without
   300 samples, extracted core           5.95 deg     1.97 deg    without
   300 samples, schematic                6.55 deg     2.16 deg    without
   row's 30 samples, extracted core      5.06 deg     1.64 deg    with
   300 samples, extracted core           5.19 deg     1.71 deg    with
   ===================================== ============ =========== ============

The runs were ``signoff run signoff/tripler.toml`` for the row, ``make
mismatch300`` and ``make mismatch300-schematic`` (``signoff sim ... chain
--corner tt --samples 300``). The schematic run was not repeated with the
traps. The row is recorded as out of reach on the three attempts
(fig-quad-tripler quadrature mismatch, first, second and third attempt) and
the analysis of fig-quad-tripler architecture, section 7.1, and stayed
pending until the fourth attempt (section 6.2). Against the first attempt's
30-sample 5.05 deg the spread grew,
because the output that slow_hot needs after extraction holds the tank
impedance up. A tank capacitor of four times the area at the same value
(each half two capacitors in series) halves the tank cap_cmim term, and
section 6.1 gives its trial.

6.1 Tank capacitor at four times the area
-----------------------------------------

In the trial each tank half is two cap_cmim of 8.83 um square (118 fF) in
series, so the tank capacitor keeps its value on four times the plate area and
the tank cap_cmim term of the spread is halved. Half a starts with a top plate
on tank_p on the p side and half b mirrors it, so each tank node still carries
one top and one bottom plate. The middle node of each pair is a virtual
ground. It is held at vdd through 5 kohm of rppd, drawn under the pad between
the two plates, and a Metal3 vdd rail runs over the cells to reach it. The
I and Q cells stay mirror images, and the drive nets are unchanged.

The plate side was chosen so that slow_hot and the crossing of slow
transistors with fast passives, hot (slowhbt_fastrc_hot_low) read alike. The
table gives the least output per side at each side tried, from ``signoff sim
signoff/tripler.toml chain --corner slow_hot --samples 0 -j 1`` and ``signoff
sim signoff/crossings.toml chain --corner slowhbt_fastrc_hot_low --samples 0
-j 1``, extracted core.

.. table::

   ============ ================= ===============================
   Plate side   slow_hot, mV      slowhbt_fastrc_hot_low, mV
   ============ ================= ===============================
   8.80 um      174.04            166.43
   8.83 um      169.93            169.40
   8.84 um      168.56            170.39
   8.88 um      163.11            174.27
   ============ ================= ===============================

The next table compares the trial at 8.83 um with the design of this
revision as it stood with 6.26 um halves, each run from the same tree before
and after the change.
The chain figures are from ``signoff sim ... chain --samples 0 -j 1`` at the
corner named, the three-sigma figure from ``make mismatch300 JOBS=3`` (300
samples at tt), and the layout figures from ``signoff run
signoff/tripler_core.toml`` (whole and with ``-j 2`` for the trial, ``--only
lvs,pex`` for the 6.26 um halves). Every figure is extracted.

.. table::

   ================================================ ============ ============
   Figure                                           6.26 um      Trial
   ================================================ ============ ============
   h3_min_mv at tt                                  309.75       308.82
   h3_min_mv at slow_hot                            169.85       169.93
   h3_min_mv at slowhbt_fastrc_hot_low              169.68       169.40
   hrr_min_db at tt                                 33.10        33.07
   hrr_min_db at slow_hot                           31.06        31.06
   hrr_min_db at slowhbt_fastrc_hot_low             30.96        30.95
   quadrature_mismatch, three sigma of 300 samples  5.32 deg     4.56 deg
   quadrature_mismatch, sigma of 300 samples        1.76 deg     1.50 deg
   area                                             36841 um^2   37675 um^2
   LVS devices, 13 ports each                       152          160
   wiring capacitance of the core                   770.2 fF     827.1 fF
   wiring on tank_i_p and tank_i_n, fF              13.7, 14.2   18.2, 17.8
   of which to the middle nodes                     none         5.6, 4.7
   ================================================ ============ ============

The trial passes DRC with no violation and LVS, and core_third_harmonic reads
169.93 mV worst, at slow_hot (``signoff run signoff/tripler_core.toml -j 2``,
SIGNOFF PASS). Recentred, the trial loses 0.3 mV at the weaker side and 0.9
mV at tt, so it costs no output that matters. The wiring on each tank node grows by
about 4 fF, most of it between the tank nets and the middle nodes, where it
adds to the plates and is taken back by the smaller side. The cells grow by
3.0 um in height for the feed resistors' rail, 834 um^2 in all. The tank
nets differ by 0.4 fF (tank_i_p the heavier), against 0.5 fF the other way
before, because the nearer Metal4 tank bus is tank_p in both halves and now
faces the middle nodes' bottom plates.

Over 300 samples the three-sigma quadrature error fell from 5.32 to 4.56
deg, so the trial stays under 6.0 deg and still misses the row's 4 deg. The
design as signed off, with 6.25 by 6.26 um halves, read 5.19 deg on the same
target. Halving the tank
term of the third attempt's sensitivity table (2.22 deg, schematic, first
cut) predicts about 4.96 deg, so part of the fall is the draw. The trial adds
eight devices to the core, so the same seeds land on other devices, and a
three-sigma figure over 300 independent samples carries a spread of about 4%
of its own (0.2 deg).

The trial was not taken into that revision, and the fourth attempt took the
series halves into the design (section 2.3).

6.2 Fourth attempt
------------------

The fourth attempt gave both coils their own capacitance, measured a
sensitivity table of that revision on the extracted core (4.91 deg
predicted), and ranked the levers on it. The kept design puts the upper
collectors on taps at n = 0.55 of the tank coil and the tank capacitor in
series halves, and takes 0.3 dB of the output that the taps gave as a lower
tank impedance. Its table predicts 3.68 deg. Over 300 samples it reads
3.82 deg (seed 1) and 3.96 deg (seed 2), each with a standard error of
0.17 deg, and the row's own 30 samples read 3.51 deg (``make mismatch300
SEED=N`` and ``signoff run signoff/tripler.toml``, extracted core). The row
is met, and its pending row is removed. The 30-sample figure lies 0.01 deg
over the project's own 3.5 deg bar, and seed 2 leaves 0.04 deg to the limit,
so the margin is thin. The output buffers' followers are now the second term
(2.16 deg), through their base-collector capacitance on the tank ends. The
table, the predictions against the runs and the candidates are in
fig-quad-tripler quadrature mismatch, fourth attempt.

6.3 Fifth attempt
-----------------

The fifth attempt measured the sensitivity table of the revision before it
with ``make sensitivity`` (3.69 deg predicted, 3.90 and 3.92 deg read) and
took the output buffer's followers as the lever. Each side now has one Nx = 1
follower at 1.8 mA with one 64 ohm stopper in place of two at 0.9 mA, and the
tank coil is recentred at 165.3 pH a half for the end capacitance taken off.
The followers' term fell from 2.15 to 0.52 deg, the sinks' and quad's rose
from 0.67 and 0.74 to 0.92 and 1.00 deg, and the table predicts 3.19 deg.
Over 300 samples the kept design reads 3.33 +/- 0.15 deg (seed 1) and
3.37 +/- 0.15 deg (seed 2), and the least output falls from 172.7 to
169.1 mV (slow_hot). The record is fig-quad-tripler quadrature mismatch,
fifth attempt.

Two failures were met. A 32 ohm stopper drawn as one rsil of w = 2 um lost
the operating point at fast_cold, while the same 32 ohm as two 64 ohm
stoppers in parallel converged, so the failure is the solver's. Neither was
kept, because the recentred output fell under the 168 mV margin row. With
KLU the operating point also fails on 32 of 300 mismatch samples of each
seed and at up to seven of the ten crossings, three of them on the revision
before this attempt as well. Sparse converges on every one of those decks
with the same figures, so the fix lies in the solver setting, not in the
circuit, and it is not made here.

7 Drawn core
============

``layout/tripler_core.py`` draws tripler_core from the kit's fixed npn13G2
cell and the SG13_dev PCells for cap_cmim, rppd and rsil, and ``make layout``
writes build/gds/tripler_core.gds. The I and Q cells are mirror images about
the core's vertical axis, with the four followers between them in the order
I+ Q+ Q- I-. The upper units of a cell are interdigitated in one row, the
lower units placed common-centroid about J, and the tank capacitor's two
series pairs symmetric about the cell's axis. Each series capacitor is a
6.12 um square plate (TANK_SIDE), and each middle node sits in the gap
between the pair's plates over its 5 kohm feed. The upper collectors of each
side have their own Metal4 bus over the upper row and rise to their ports on
TopMetal1, outboard of the tank capacitors. The tank buses join only the
capacitor pairs and run above the plates, 3 um clear of the collector buses,
so that the collector and tank nets of one side couple by less than 0.4 fF. The four drive nets run in one Metal5 channel between
ground shields, and every drive lead crosses all four of them, so that the
twin nets have equal area and perimeter on every layer.

The table gives the figures of one ``signoff run signoff/tripler_core.toml``
(DRC, LVS and extraction of the core, and the row core_third_harmonic on the
chain with the core extracted and the other blocks from their schematics).

.. table::

   ============================== ==========================
   Figure                         Value
   ============================== ==========================
   area                           39514 um^2 (274.4 by 144.0 um)
   DRC                            no violation
   LVS                            160 devices, 17 ports match
   wiring capacitance             823.6 fF
   core_third_harmonic, worst     174.0 mV at slow_hot
   ============================== ==========================

.. image:: tripler_core_layout.png

8 Power-down mode
=================

8.1 Switches and holds
----------------------

en comes from 1.2 V logic. A 10 um thick-oxide NMOS pulls en_raw low against
a 20 uA pull-up, and two inverters make on and off at vdd level. The input
device still sinks 50 uA at 0.9 V of gate drive at slow_cold, so en at 0.9 V
switches the IP fully on, and at 0.3 V it leaks under 0.1 uA at fast_hot.
While en is low, the reference is blocked at the pin by a PMOS, the vupper and
vsink_buffer feeds are cut at their tops by PMOS switches, every bias line is
held at ground by an NMOS, and the outputs are pulled to vdd. Every switch is
in the bias mirror except the output pull-ups, which are in the output buffer
beside the pins that they hold.

The table gives what holds each npn13G2 while off, read at 60 ns in a hand
power_down run at fast_hot (extracted core, bench quads on). No device above
1.5 V of V_CE has an open base.

.. table::

   =========================== ================================= =========== ==========
   Device                      Base held by                      V_BE        V_CE
   =========================== ================================= =========== ==========
   input followers             5 kohm to vfollow, held at ground -0.09 V     2.61 V
   input-follower sinks        vsink, held at ground             0 V         0.09 V
   lower pairs                 input followers' emitters         0.09 V      0.24 V
   upper pairs                 3 kohm to vupper, held at ground  -0.24 V     2.46 V
   buffer followers            tank, on vdd through the coil     0 V         0 V
   buffer sinks                vsink_buffer, held at ground      0 V         2.70 V
   bias mirror diodes          their own collectors, at ground   0.13 V      0.13 V
   =========================== ================================= =========== ==========

The lower pairs' bases are held only by the off input followers and sinks,
but the pairs' collectors, at x, sit at 0.24 V, so no lower pair stands over
1.5 V.

8.2 Wake
--------

When en rises the buffer sink bias returns through its feed in a few
nanoseconds. The rest waits for the reference string. About 10 pC must go
onto the four 1 pF input couplings, through their 5 kohm base feeds, and onto
the 0.6 pF decouplers of vfollow and vsink, which would take about 100 ns
from the 100 uA reference alone.

For about 28 ns after en (an RC of 40 kohm and 1 pF into a NAND), the feed
from the string's top to vfollow is opened, and a comparator, an NMOS pair
with a PMOS mirror load, charges vfollow from vdd through 250 ohm until it
reaches the string's top. The string carries the whole reference alone then
and settles in a few nanoseconds. The base couplings lag vfollow by 5 ns, so
the comparator switches on and off until they are full. At the end of the
delay the feed closes, the comparator stops, and vupper is released, so the
tails are up before the upper pairs have their bases. vfollow then sits over
its level by the followers' base current times the string's 5 kohm, 50 to
70 mV, and settles to it with a time constant of about 26 ns.

8.3 Turn-off
------------

The level shift and the bias lines fall within a few nanoseconds of en. The
output pull-ups take the outputs to vdd, so the buffer followers stop at
once, and the 2 kohm trap tie recharges the trap capacitors in about 2 ns.
The input bases discharge through their 5 kohm feeds, and the last of the
supply current falls with their 5 ns time constant.

8.4 Breakdown through the transitions
-------------------------------------

mode_breakdown is not met. The wake bench reads 2.29 to 2.72 V of V_CE on
conducting npn13G2 against 1.5 V. The input followers, the buffer sinks and
the upper pairs pass V_BE = 0.5 V with their collectors near vdd, and switches
on bases cannot avoid it. The first attempt's analysis is in fig-quad-tripler:
mode_breakdown, first attempt, and the trials of levers on the emitters and
the supply are in fig-quad-tripler: mode_breakdown, second attempt.

8.5 Drawn bias mirror
---------------------

``layout/bias_mirror.py`` draws the bias mirror. It takes the Pen, the kit
set-up, the PCell helper and the fixed npn13G2 from ``layout/drawing.py``,
which the core's script uses as well. Every device size sits in one table at
the top of the script. The five diode-connected npn13G2 lie in one row, one
way up, with the reference string's pair adjacent in the middle. The MOS
devices lie in one row, NMOS on a ptap1 rail and PMOS in one NWell on an
ntap1 rail, under one thick-oxide marker. Each net has one Metal3 track in a
channel above the rows; devices rise to it on Metal2 and resistors fall to it
on Metal4, and the decouplers' top plates come down on TopMetal1. The rsil of
V_J is drawn as three segments of 136 um in series, which extracts 0.7 %
high for its two extra pairs of contact heads, within the 1 % that LVS
allows. The NAND stacks' inner nodes and the comparator's tail join under
the MOS row on Metal1. The first layout of the comparator placed its tail
device between the pair, and that Metal1 joint shorted the tail to ground
through the tail device's source strip (LVS: "cmp_tail" unmatched); the tail
device now stands first in the row.

8.6 Wake bench in two runs
--------------------------

The wake bench made the wake and the turn-off in one run of 126 ns at 3 ps
steps, with the settled level taken over 106 to 111 ns. With KLU it took
129 s of CPU time at tt and 168 s at slow_cold (``signoff sim
signoff/tripler.toml wake -j 1``, one core, extracted). The outputs come up
at once when vupper is released, 22 to 43 ns after en over the corners, so
the settled window now lies at 55 to 58 ns and the wake run ends there. The
turn-off is a run of its own from the operating point with en high, since
the chain bench finds the running state settled within 2 ns, and each run
has its own folder. The two runs took 90 to 163 s a corner on one core, and
the wake and V_CE figures moved as the datasheet, section 10, shows.

In the single run the input followers at slow_hot were still conducting at
its end, 15 ns after en fell, at 2.0 V of V_CE. In the turn-off run they stop
16.5 ns after en falls. The run now goes on for 25 ns and fails if any
npn13G2 still conducts with its collector above its base in its last input
period, so a turn-off that outlasts it cannot pass unseen.

The bench prints each device group's worst V_CE while conducting, with its
V_BE, time and run. The groups come from the nets alone (diode-connected
devices, bases on vsink or vsink_buffer, followers on those sinks'
collectors, lower pairs on the followers' emitters, upper pairs on the lower
pairs' collectors), since extraction renames the devices.

8.7 No operating point with KLU
-------------------------------

KLU solves the chain's matrices in about half the time of Sparse, with the
same figures to every printed digit at tt. With its defaults it found no
operating point ("Transient op failed, timestep too small", after gmin and
source stepping) in the wake run at fast_cold, where the comparator's tail
node in the bias mirror floats with en low, in the chain at three crossings
and in about one mismatch sample in ten, where ngspice reported a singular
matrix at an internal node of a resistor. Sparse found every one. A teraohm
from every node to ground (``rshunt=1e12``) cured the wake run and the three
crossings, whose figures then read as the Sparse runs did (252.28, 172.9 and
379.74 mV, ``signoff sim signoff/crossings.toml chain``, extracted), but not
every mismatch sample. A pivot threshold of 0.1 cured the samples tried and
then lost the transient of the bias mirror's power-down bench at tt ("Timestep
too small"), and thresholds of 0.01 to 0.05 each failed one or the other.
Fix: the tripler and bias-mirror configurations, which hold the mismatch
samples and the power-down benches, run on Sparse; the crossings, load-range
and core configurations, whose decks are the chain, breakdown and rest
benches at fixed corners, run on KLU with the teraohm shunt.

8.8 Reference leakage read as a missing prefix
----------------------------------------------

With the teraohm shunt of section 8.7, off_reference read 0.00072 uA at tt,
and signoff took a value under a thousandth of its 1 uA limit for a figure
printed without its unit's prefix, so the row went unmeasured (``signoff sim
signoff/tripler.toml power_down``, extracted). The figure is printed in uA
by benches/measure.py. Fix: the power_down and mirror_power_down benches
list it in as_printed; the limit is unchanged.

8.9 Model bench past its minutes on a slower machine
----------------------------------------------------

The CI run of d387189 (fresh clone, empty HOME, eight cores) stopped the
model bench at slow_cold and slow_hot after its 15 minutes, so the model rows
gave no value there and the coil fault could catch nothing. Every step of
that run took 2.5 to 3.6 times the CPU time of the CI run of 7e85f32, so
the machine is slower per core and the minutes measured on the earlier one
no longer held three times a bench's time. Fix: each command bench was timed
again on two cores of this machine (BENCH_CORES=2 and taskset, four benches
at once on the eight cores). The model bench took 534 s at slow_cold and
786 s at slow_hot, the wake bench 252 s at fast_cold and the technique bench
385 s at tt, so the model bench now has 40 minutes and the wake bench 13,
and the technique bench keeps 20.

9 The model under the swing
===========================

9.1 What the held pins left out
-------------------------------

The model's cells came from runs with the collector pins held at vdd, and its
tanks and buffers from AC runs with the core at rest. In the chain the tanks
swing by about 0.38 V at the taps (tt), and the cells answer that swing. Hand
runs on the extracted core of the sign-off netlists (the same header and
netlist as the model bench, scratch decks) split it into parts: the chain
itself with a 0 V meter between each collector pin and its coil tap, and
block runs in which both the pins and the taps are forced to vdd plus a
24 GHz swing while the inputs run. The forced runs give, for each channel,
the cell's extra current per volt of its own swing and of the other
channel's, each with a part on the swing's conjugate (the cell switches
periodically, and its 48 GHz content mixes a 24 GHz swing back onto 24 GHz
with its phase mirrored), the tank's current and the output. At tt, Q lag 90 deg:

* the cell's own admittance under drive is 4.86 mS at 77.6 deg, about 32 fF
  with 1.0 mS of loss, against the core's admittance at rest that the AC run
  folds into the tank;
* the other tank's swing reaches the cell at 0.22 mS. It goes through the
  upper pairs' collector-base capacitance onto the shared follower, which
  drives the other channel's lower pair; the push-push pair turns it into 16
  and 32 GHz tail current, and the upper pair's fundamental moves that to
  24 GHz. So it turns with the phase between the two drives, as
  exp(+-j (phi_u - phi_l)): 0.17, 0.22 and 0.28 mS at Q lags 85, 90 and 95
  deg for the I cell;
* the tank with its buffer is linear under the swing: 8.48 mS at -21.7 deg
  at the taps with the core apart (and the collector wiring's 8 fF a side
  with the tank, where the model bench keeps it with the cell instead), and
  1.731 at -4.1 deg from the taps to the output, the same at every lag,
  against 1.73 at -4.7 deg in AC.

Solving the balance at the taps with these admittances, taken at each of the
three lags, reproduces the chain. The table takes the parts in turn (forced
at 0.3 V, Q lags 85, 90 and 95 deg, hand runs):

.. table::

   =============================================== ======== ======== ======== ========
   Model of the swing                              Error    Error    Output   Output
                                                   ratio,   ratio,   against  against
                                                   tt       slow_hot chain,   chain,
                                                                     tt       slow_hot
   =============================================== ======== ======== ======== ========
   held cells, tank and buffer at rest (AC)        0.358    0.518    -0.86 dB -0.56 dB
   own admittance under drive                      0.353    0.524    +0.11 dB -0.22 dB
   and its conjugate part                          0.397    0.536    +0.18 dB -0.20 dB
   and the cross term through the followers        0.525    0.629    +0.13 dB -0.07 dB
   and its conjugate part (the whole path)         0.523    0.629    +0.09 dB -0.10 dB
   the whole path with the buffer from AC at rest  0.525    0.626    +0.10 dB -0.06 dB
   chain (meters in place)                         0.532    0.646
   =============================================== ======== ======== ======== ========

The amplitude the model lacked is the cell's own admittance under drive:
with it, the model's 0.86 dB shortfall at tt becomes 0.11 dB over. The error
ratio it lacked is the cross term through the shared followers, 0.128 of it
at tt and 0.093 at slow_hot, with 0.044 and 0.012 from the own conjugate
part. The buffer under drive carries neither: its gain from the taps differs
from the AC run's by less than 0.05 dB and 0.7 deg.

9.2 The model's swing path
--------------------------

The model now solves for the tank voltages instead of taking the tank's
impedance at rest. At each channel's taps the held cell current and the
currents that the swing adds balance the tank's current:

  (Y_tank + Y_self) V + Y_self~ conj(V) + Y_cross W + Y_cross~ conj(W) = -I_held

with V the channel's own tap voltage and W the other channel's. Each cell
admittance is a short series exp(j (a phi_u + b phi_l)) in the drive phases.
A time shift moves the swing and the current alike, so the direct terms have
a + b = 0 and the conjugate ones a + b = 6; the push-push lower pair makes
the own terms even in phi_l and the cross terms odd. The model bench forces
each channel's pins and taps, with the other held, at the swing that its held
current makes in the tank at rest and again 90 deg later, at Q lags 72, 90
and 108 deg (which cover the sweeps' 80 to 100 deg), and fits three terms to
each admittance and two to the direct cross term, which leaves a residual to
check (at most 10 %). The tank and buffer are the forced runs' own.

9.3 Failures met on the way
---------------------------

**Swing lags too far apart.** A first fit took the forced runs at the cell
runs' own lags 54, 90 and 126 deg, with the own admittance as one constant.
Over that span the own admittance moves from 4.73 to 4.86 mS and its
conjugate part does not follow 6 phi_u, and the model read an error ratio
of 0.573 against the chain's 0.532 at tt, with 0.19 deg of quadrature error
of its own against the chain's 0.03 deg (hand runs). Fix: lags 72, 90 and
108 deg, 18 deg apart, and three terms for the own admittance and for each
conjugate part.

**Too few terms.** With two terms for the own admittance and its conjugate
part and one for the cross conjugate part, fast_cold read 0.348 against the
chain's 0.331, with 0.136 deg of quadrature error against 0.024 deg (hand
runs). Fix: three terms each, as above.

**Forcing at fixed phases.** Forcing every channel at 0 and 90 deg put the
secant far from the chain's own swing at fast_cold, where the cell's
conjugate part is largest (0.26 mS, against 0.08 mS at tt) and not linear:
0.366 against 0.331, with 0.167 deg of quadrature error (hand runs). The
swing's amplitude matters less but still: forcing at 0.15, 0.30 and 0.45 V
at tt put the model 0.17, 0.09 and 0.02 dB over the chain, whose swing is
0.38 V. Fix: each channel is forced at the swing that its held current makes
in the tank at rest and again 90 deg later, so the bench runs in two stages,
the held swing runs and the AC runs first.

**A model block that never woke.** The first cell admittance block computed
its terms through a function that read the module's drive-phase inputs
itself, and Icarus found no sensitivity in the block ("@* found no
sensitivities"), so the admittance stayed zero: 715.8 mV at tt where the
balance gives 669.5 mV (first compile, scratch parameters). Fix: the drive
phases pass as arguments, and a test holds the model's own admittance to a
known answer.

9.4 The bench cut to a few CPU-minutes
--------------------------------------

The bench took 350 s of CPU time at tt with KLU (10.8 minutes with Sparse),
most of it in three sets of cell runs at five lags, six forced swing pairs
and three held swing runs, each 4 ns. The Q cell at a lag L stands for the I
cell at 180 - L, so cell runs at 18, 54 and 90 deg give all five lags of a
cell, and the drive steps are pooled over the twin cells. Both channels are
forced at 72 deg and the I channel alone at 90 deg, which covers the own
terms at 72, 90 and 108 deg. Every run is 2.5 ns, read over 1.5 to 2.5 ns.
The bench now takes 136 s at tt on one core (``BENCH_CORES=1 signoff sim
signoff/tripler.toml model --corner tt -j 1``, extracted, on the revision
with two buffer followers a side), and its figures moved by at most 0.04 dB
and 0.01 of error ratio against the longer bench, which read +0.014 to
+0.122 dB, +0.001 to +0.053 of error ratio and 172.95 mV at slow_hot.

**No operating point with KLU.** The longer bench failed with KLU at tt, in
the cell runs, whose coil taps hung on the coils alone, and at slow_hot and
fast_hot in forced swing runs whose sine sources started at a non-zero value.
Fix: the taps are held at vdd like the pins, and each swing's phase is a
source delay, so every source starts at zero. Both changed no printed figure.

**False asymmetry from the lag set.** The follower gain was first averaged
over the new lags, which are no longer symmetric about quadrature, and gave
0.18 deg of I/Q asymmetry that doubled the model's quadrature error. Fix: the
gain is read at 90 deg for each input.
