* =============================================================================
* tank_coil.spice  lumped tapped centre-tapped tank coil
* =============================================================================

* The kit has no inductor model. The coil is estimated as two turns of the
* kit's inductor3 (w = 6 um, s = 2.1 um, inner distance about 60 um). Each
* half runs from its end along the inner turn to the crossing, where the
* collectors tap it, and on along the outer turn to the centre tap. Each half is two coupled
* segments with series loss for Q = 10 at 24 GHz. n is the tap's open-circuit
* voltage over the end's, both taken from the centre tap.
*
* l_half    165.3 pH, 0.50 nH differential, centres the tank with 6.12 um halves
* n         0.55, balances the collector and end terms of the quadrature spread
* k_tap     0.65, estimate for two concentric turns 8 um apart
* k         0.5, keeps the common-mode inductance low for the buffers
* c_end     8.5 fF, voltage-weighted share of the coil's 40 fF to substrate
* c_across  3.2 fF, turn to turn and underpass, voltage-weighted

.subckt tank_coil end_p end_n tap_p tap_n centre gnd l_half=165.3p n=0.55 k_tap=0.65 k=0.5
+ c_end=8.5f c_across=3.2f

* own capacitance, lumped at the ends
xend_p    end_p  gnd     cparasitic c={c_end}
xend_n    end_n  gnd     cparasitic c={c_end}
xacross   end_p  end_n   cparasitic c={c_across}

* segments of a half, inner (centre to tap) and outer (tap to end)
.param root   = {(k_tap*(2*n - 1) + sqrt(k_tap*k_tap*(2*n - 1)**2 + 4*n*(1 - n))) / (2*(1 - n))}
.param norm   = {root*root + 1 + 2*k_tap*root}
.param l_in   = {l_half*root*root/norm}
.param l_out  = {l_half/norm}
.param r_half = {2*3.14159265*24e9*l_half*(1 + k)/10}

* half a, end to centre
lout_a  end_p  tap_p   {l_out}
lin_a   tap_p  loss_a  {l_in}
rloss_a loss_a centre  {r_half}

* half b, centre to end
rloss_b centre loss_b  {r_half}
lin_b   loss_b tap_n   {l_in}
lout_b  tap_n  end_n   {l_out}

* couplings
ktap_a  lout_a lin_a   {k_tap}
ktap_b  lin_b  lout_b  {k_tap}
kin     lin_a  lin_b   {k}
kout    lout_a lout_b  {k}
kcross1 lin_a  lout_b  {k}
kcross2 lout_a lin_b   {k}

.ends tank_coil
