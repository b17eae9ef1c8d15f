* =============================================================================
* input_follower.spice  AC-coupled input emitter follower
* =============================================================================

.subckt input_follower vdd gnd in out vfollow vsink

* input coupling and bias
cin        in     base   cap_cmim w=25.8u l=25.8u   ; 1 pF, 20 ohm at 8 GHz against the 50 ohm source
xbias      vfollow base  gnd rppd w=0.5u l=9.6u     ; 5 kohm, pole well under 8 GHz

* follower, four unit devices for matching
xfollow1   collector base out gnd npn13G2 Nx=1      ; 0.3 mA each
xfollow2   collector base out gnd npn13G2 Nx=1
xfollow3   collector base out gnd npn13G2 Nx=1
xfollow4   collector base out gnd npn13G2 Nx=1

* collector drop for breakdown
xcollector vdd collector gnd rppd w=2u l=2.65u      ; 375 ohm, 0.45 V at 1.2 mA
ccollector collector gnd cap_cmim w=26u l=26u       ; 1 pF decoupler

* sink, 0.3 V of degeneration like the string tail
xsink      out vsink esink gnd npn13G2 Nx=4         ; 1.2 mA
xsink_deg  esink gnd gnd rppd w=4u l=3.3u           ; 230 ohm

.ends input_follower
