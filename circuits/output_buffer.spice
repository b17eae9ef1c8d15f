* =============================================================================
* output_buffer.spice  differential emitter-follower LO buffer
* =============================================================================

.subckt output_buffer vdd gnd in_p in_n out_p out_n vsink on

* base stoppers
* A follower into the quad's capacitive bases shows negative conductance to
* the tank's common mode, which oscillated at fast_hot without these.
xstop_p    in_p    base_p  gnd rsil w=1u l=8u              ; 64 ohm, 35 ohm a unit was the edge
xstop_n    in_n    base_n  gnd rsil w=1u l=8u              ; as p

* followers, one unit on each tank end
* Each follower's base-collector capacitance sits on a tank end, where its
* mismatch turns into output phase. One unit a side at 1.8 mA (IKF 2.25 mA)
* spreads the quadrature a quarter as much as two units at 0.9 mA did.
xfollow_p  vdd     base_p  out_p gnd npn13G2 Nx=1          ; 1.8 mA
xfollow_n  vdd     base_n  out_n gnd npn13G2 Nx=1          ; as p

* sinks, degeneration from vsink_buffer
* Unit devices, each with its own resistor and mismatch draw. At one sigma the
* four units of a side spread the output phase by 0.14 deg, one Nx = 4 by 0.23.
xsink_p1   out_p   vsink   esink_p1  gnd npn13G2 Nx=1      ; 0.45 mA, four drive the quad's 40 fF
xsink_p2   out_p   vsink   esink_p2  gnd npn13G2 Nx=1      ; as p1
xsink_p3   out_p   vsink   esink_p3  gnd npn13G2 Nx=1      ; as p1
xsink_p4   out_p   vsink   esink_p4  gnd npn13G2 Nx=1      ; as p1
xsink_n1   out_n   vsink   esink_n1  gnd npn13G2 Nx=1      ; as p1
xsink_n2   out_n   vsink   esink_n2  gnd npn13G2 Nx=1      ; as p1
xsink_n3   out_n   vsink   esink_n3  gnd npn13G2 Nx=1      ; as p1
xsink_n4   out_n   vsink   esink_n4  gnd npn13G2 Nx=1      ; as p1
xdeg_p1    esink_p1  gnd     gnd rppd w=1u l=5.4u          ; 1.46 kohm, 0.65 V at 2.5 V
xdeg_p2    esink_p2  gnd     gnd rppd w=1u l=5.4u          ; as p1
xdeg_p3    esink_p3  gnd     gnd rppd w=1u l=5.4u          ; as p1
xdeg_p4    esink_p4  gnd     gnd rppd w=1u l=5.4u          ; as p1
xdeg_n1    esink_n1  gnd     gnd rppd w=1u l=5.4u          ; as p1
xdeg_n2    esink_n2  gnd     gnd rppd w=1u l=5.4u          ; as p1
xdeg_n3    esink_n3  gnd     gnd rppd w=1u l=5.4u          ; as p1
xdeg_n4    esink_n4  gnd     gnd rppd w=1u l=5.4u          ; as p1

* output pull-ups while off
* With their sinks off, the followers would charge the outputs toward vdd in
* weak conduction, a current that falls only as 1/t for tens of nanoseconds.
* The pull-ups take the outputs to vdd at once, so the followers stop.
xpull_p    out_p   on      vdd     vdd sg13_hv_pmos w=2u l=0.45u ; about 3.5 kohm, a few fF on the output
xpull_n    out_n   on      vdd     vdd sg13_hv_pmos w=2u l=0.45u ; as p

.ends output_buffer
