* =============================================================================
* tripler_cell.spice  second-harmonic injection tripler cell
* =============================================================================

* The lower pair works push-push: its joined collectors carry
* I0 + I2 cos(2wt + 2 phi_low) into the upper pair's emitters at x, and the
* upper pair multiplies that by its switching function, so the injected
* product lands at 24 GHz in phase with the pair's own third harmonic.

.subckt tripler_cell vdd gnd up_p up_n low_p low_n tank_p tank_n vupper

* upper drive divider, 0.75 of the follower swing
cseries_p  up_p    base_p  cap_cmim w=14.1u l=14.1u   ; 300 fF
cshunt_p   base_p  gnd     cap_cmim w=6.3u  l=6.3u    ; 60 fF, with the bases sets the ratio
xbias_p    vupper  base_p  gnd rsil w=0.5u l=70u       ; 1 kohm, 3 deg of lead at 8 GHz
cseries_n  up_n    base_n  cap_cmim w=14.1u l=14.1u
cshunt_n   base_n  gnd     cap_cmim w=6.3u  l=6.3u
xbias_n    vupper  base_n  gnd rsil w=0.5u l=70u

* upper pair, unit devices on the tank for matching
xupper_p1  tank_p  base_p  x gnd npn13G2 Nx=1
xupper_p2  tank_p  base_p  x gnd npn13G2 Nx=1
xupper_p3  tank_p  base_p  x gnd npn13G2 Nx=1
xupper_p4  tank_p  base_p  x gnd npn13G2 Nx=1
xupper_n1  tank_n  base_n  x gnd npn13G2 Nx=1
xupper_n2  tank_n  base_n  x gnd npn13G2 Nx=1
xupper_n3  tank_n  base_n  x gnd npn13G2 Nx=1
xupper_n4  tank_n  base_n  x gnd npn13G2 Nx=1

* lower pair, push-push, each device degenerated to keep I4 low
xlower_p1  x low_p elow_p1 gnd npn13G2 Nx=4
xlower_p2  x low_p elow_p2 gnd npn13G2 Nx=4
xlower_p3  x low_p elow_p3 gnd npn13G2 Nx=4
xlower_p4  x low_p elow_p4 gnd npn13G2 Nx=4
xlower_n1  x low_n elow_n1 gnd npn13G2 Nx=4
xlower_n2  x low_n elow_n2 gnd npn13G2 Nx=4
xlower_n3  x low_n elow_n3 gnd npn13G2 Nx=4
xlower_n4  x low_n elow_n4 gnd npn13G2 Nx=4
xdeg_p1    elow_p1 j gnd rsil w=2u l=1.6u              ; 7 ohm on top of 7 ohm RE
xdeg_p2    elow_p2 j gnd rsil w=2u l=1.6u
xdeg_p3    elow_p3 j gnd rsil w=2u l=1.6u
xdeg_p4    elow_p4 j gnd rsil w=2u l=1.6u
xdeg_n1    elow_n1 j gnd rsil w=2u l=1.6u
xdeg_n2    elow_n2 j gnd rsil w=2u l=1.6u
xdeg_n3    elow_n3 j gnd rsil w=2u l=1.6u
xdeg_n4    elow_n4 j gnd rsil w=2u l=1.6u

* tail, bypassed at 16 GHz
xtail      j gnd gnd rppd w=10u l=2u                   ; 60 ohm, V_J = 0.3 V at 5 mA
cbypass    j gnd cap_cmim w=36.5u l=36.5u               ; 2 pF, 5 ohm at 16 GHz

* tank capacitor, two anti-parallel halves
ctank_a    tank_p tank_n cap_cmim w=6.6u l=6.6u         ; 65 fF
ctank_b    tank_n tank_p cap_cmim w=6.6u l=6.6u         ; 65 fF

.ends tripler_cell
