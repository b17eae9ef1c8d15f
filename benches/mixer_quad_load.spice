* =============================================================================
* mixer_quad_load.spice  mixer switching quad as the LO load
* =============================================================================

* Collectors return to the bench's own vquad, so the quad's current never
* reaches the IP's supply figure.

.subckt mixer_quad_load lo_p lo_n vquad gnd c_line=20f t_quad_off=1

* LO lines
xline_p  lo_p  gnd cparasitic c={c_line}
xline_n  lo_n  gnd cparasitic c={c_line}

* switching quad
* The tails can be switched off at t_quad_off, as the receiver is between
* frames; by default they never are.
xquad1   if_p  lo_p  tail_a gnd npn13G2 Nx=1
xquad2   if_n  lo_n  tail_a gnd npn13G2 Nx=1
xquad3   if_p  lo_n  tail_b gnd npn13G2 Nx=1
xquad4   if_n  lo_p  tail_b gnd npn13G2 Nx=1
itail_a  tail_a gnd pwl(0 1m {t_quad_off} 1m {t_quad_off+100p} 0)
itail_b  tail_b gnd pwl(0 1m {t_quad_off} 1m {t_quad_off+100p} 0)

* IF loads
xload_p  vquad if_p gnd rppd w=2u l=2.1u     ; 300 ohm
xload_n  vquad if_n gnd rppd w=2u l=2.1u

.ends mixer_quad_load
