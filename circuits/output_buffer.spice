* =============================================================================
* output_buffer.spice  differential emitter-follower LO buffer
* =============================================================================

.subckt output_buffer vdd gnd in_p in_n out_p out_n vsink

* base stoppers
* A follower into the quad's capacitive bases shows negative conductance to
* the tank's common mode, which oscillated at fast_hot without these.
xstop_p1   in_p    base_p1 gnd rsil w=1u l=8u              ; 64 ohm, 35 ohm was the edge
xstop_p2   in_p    base_p2 gnd rsil w=1u l=8u              ; as p1
xstop_n1   in_n    base_n1 gnd rsil w=1u l=8u              ; as p1
xstop_n2   in_n    base_n2 gnd rsil w=1u l=8u              ; as p1

* followers, unit devices on the tank
xfollow_p1 vdd     base_p1 out_p gnd npn13G2 Nx=1          ; 0.9 mA, own mismatch draw
xfollow_p2 vdd     base_p2 out_p gnd npn13G2 Nx=1          ; as p1
xfollow_n1 vdd     base_n1 out_n gnd npn13G2 Nx=1          ; as p1
xfollow_n2 vdd     base_n2 out_n gnd npn13G2 Nx=1          ; as p1

* sinks, degeneration from vsink_buffer
xsink_p    out_p   vsink   esink_p gnd npn13G2 Nx=4        ; 1.8 mA, drives the quad's 40 fF
xdeg_p     esink_p gnd     gnd rppd w=4u l=5.4u            ; 365 ohm, 0.65 V at 2.5 V
xsink_n    out_n   vsink   esink_n gnd npn13G2 Nx=4        ; as p side
xdeg_n     esink_n gnd     gnd rppd w=4u l=5.4u            ; as p side

.ends output_buffer
