* =============================================================================
* tripler_cell.spice  second-harmonic injection tripler cell
* =============================================================================

* The lower pair works push-push: its joined collectors carry
* I0 + I2 cos(2wt + 2 phi_low) into the upper pair's emitters at x, and the
* upper pair multiplies that by its switching function, so the injected
* product lands at 24 GHz in phase with the pair's own third harmonic.

.subckt tripler_cell vdd gnd up_p up_n low_p low_n collector_p collector_n tank_p tank_n vupper

* upper drive coupling
* The pair's own input capacitance is the divider's shunt arm. An added shunt
* cost 2 dB of third harmonic at slow_hot, where the pair switches softest.
xcseries_p up_p    base_p  cap_cmim w=14.1u l=14.1u       ; 300 fF, 0.92 of the follower swing
xbias_p    vupper  base_p  gnd rppd w=0.5u l=5.8u          ; 3 kohm, 1.2 deg of lead at 8 GHz
xcseries_n up_n    base_n  cap_cmim w=14.1u l=14.1u       ; as p side
xbias_n    vupper  base_n  gnd rppd w=0.5u l=5.8u          ; as p side

* upper pair, unit devices on the coil taps
* Five a side keeps every unit's peak under IKF (2.25 mA) at every corner.
* Each unit's area-scaled junction capacitance reaches the tank through the
* tap, and it is still the largest term of the quadrature spread, so no more
* are used.
xupper_p1  collector_p base_p x gnd npn13G2 Nx=1      ; 0.5 mA mean, 1.84 mA peak at fast_cold
xupper_p2  collector_p base_p x gnd npn13G2 Nx=1      ; as p1
xupper_p3  collector_p base_p x gnd npn13G2 Nx=1      ; as p1
xupper_p4  collector_p base_p x gnd npn13G2 Nx=1      ; as p1
xupper_p5  collector_p base_p x gnd npn13G2 Nx=1      ; as p1
xupper_n1  collector_n base_n x gnd npn13G2 Nx=1      ; as p1
xupper_n2  collector_n base_n x gnd npn13G2 Nx=1      ; as p1
xupper_n3  collector_n base_n x gnd npn13G2 Nx=1      ; as p1
xupper_n4  collector_n base_n x gnd npn13G2 Nx=1      ; as p1
xupper_n5  collector_n base_n x gnd npn13G2 Nx=1      ; as p1

* lower pair, push-push, degenerated
* Eight units a side, not sixteen: the lighter base load lags less at 8 GHz and
* brings the injection optimum near quadrature. The degeneration holds the
* fourth harmonic down, which otherwise pulls the third-harmonic peak off
* quadrature.
xlower_p1  x       low_p   elow_p1 gnd npn13G2 Nx=1        ; 0.3 mA mean, peaks under IKF
xlower_p2  x       low_p   elow_p2 gnd npn13G2 Nx=1        ; as p1
xlower_p3  x       low_p   elow_p3 gnd npn13G2 Nx=1        ; as p1
xlower_p4  x       low_p   elow_p4 gnd npn13G2 Nx=1        ; as p1
xlower_p5  x       low_p   elow_p5 gnd npn13G2 Nx=1        ; as p1
xlower_p6  x       low_p   elow_p6 gnd npn13G2 Nx=1        ; as p1
xlower_p7  x       low_p   elow_p7 gnd npn13G2 Nx=1        ; as p1
xlower_p8  x       low_p   elow_p8 gnd npn13G2 Nx=1        ; as p1
xlower_n1  x       low_n   elow_n1 gnd npn13G2 Nx=1        ; as p1
xlower_n2  x       low_n   elow_n2 gnd npn13G2 Nx=1        ; as p1
xlower_n3  x       low_n   elow_n3 gnd npn13G2 Nx=1        ; as p1
xlower_n4  x       low_n   elow_n4 gnd npn13G2 Nx=1        ; as p1
xlower_n5  x       low_n   elow_n5 gnd npn13G2 Nx=1        ; as p1
xlower_n6  x       low_n   elow_n6 gnd npn13G2 Nx=1        ; as p1
xlower_n7  x       low_n   elow_n7 gnd npn13G2 Nx=1        ; as p1
xlower_n8  x       low_n   elow_n8 gnd npn13G2 Nx=1        ; as p1
xdeg_p1    elow_p1 j       gnd rsil w=1u l=1.6u       ; 20 ohm on top of the kit's 28.5 ohm RE
xdeg_p2    elow_p2 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_p3    elow_p3 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_p4    elow_p4 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_p5    elow_p5 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_p6    elow_p6 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_p7    elow_p7 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_p8    elow_p8 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_n1    elow_n1 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_n2    elow_n2 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_n3    elow_n3 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_n4    elow_n4 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_n5    elow_n5 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_n6    elow_n6 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_n7    elow_n7 j       gnd rsil w=1u l=1.6u       ; as p1
xdeg_n8    elow_n8 j       gnd rsil w=1u l=1.6u       ; as p1

* tail, bypassed at 16 GHz
xtail      j       gnd     gnd rppd w=10u l=2.74u          ; 77 ohm, 5.0 mA under drive
xcbypass   j       gnd     cap_cmim w=36.5u l=36.5u        ; 2 pF, 5 ohm at 16 GHz

* tank capacitor, two anti-parallel halves, each two in series
* Each half keeps its value on four times the plate area, which halves the
* cap_cmim mismatch on the tank. The middle nodes are differential virtual
* grounds, so their feeds carry common mode only.
xctank_a1  tank_p   middle_a cap_cmim w=6.12u l=6.12u       ; 56.7 fF, half a of 28 fF centres the tapped tank with its coil's capacitance
xctank_a2  middle_a tank_n   cap_cmim w=6.12u l=6.12u       ; as a1, same facing as the half
xctank_b1  tank_n   middle_b cap_cmim w=6.12u l=6.12u       ; as a1, mirror half
xctank_b2  middle_b tank_p   cap_cmim w=6.12u l=6.12u       ; as a1
xmiddle_a  vdd      middle_a gnd rppd w=0.5u l=9.6u         ; 5 kohm, no DC across the plates, 1.2 ns against them
xmiddle_b  vdd      middle_b gnd rppd w=0.5u l=9.6u         ; as a

.ends tripler_cell
