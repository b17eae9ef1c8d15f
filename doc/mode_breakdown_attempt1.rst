=====================================================
fig-quad-tripler: mode_breakdown, first attempt
=====================================================

This record was section 8.4 of the design notes. Its figures are from the
sign-off run of commit 59bc230 (wake bench in one run of 126 ns, bias mirror
and core extracted).

1 Breakdown through the transitions
===================================

mode_breakdown is not met. The wake bench reads 2.30 to 2.72 V of V_CE on
conducting npn13G2 against 1.5 V (sign-off run, datasheet section 10). Any device whose base swings through V_BE = 0.5 V while its
collector sits near vdd and its emitter near ground counts, however small
its current:

- the input followers, collectors at vdd through 300 ohm, while their bases
  rise from ground on wake and fall on turn-off;
- the buffer sinks, whose collectors are the outputs near vdd, while
  vsink_buffer passes 0.5 V with their emitters still at ground;
- the upper pairs, whenever vupper and the tails do not rise together.

At V_BE = 0.5 V an npn13G2 of Nx = 1 carries well under a microamp, but the
row counts it as conducting. The switches in the bias mirror cannot change
this, because they act on bases, and the device's base must pass 0.5 V with
its collector at vdd. The lever is on the supply side: switches at the top of
each stack (the input followers' collector feeds, the tank centre taps and
the buffer followers' collectors) that raise the stacks' supply only after
their bases are up, so that every V_CE grows with the supply and never
exceeds its value in operation. That is a change of the drawn core and of the
output buffer, and it is the next attempt.
