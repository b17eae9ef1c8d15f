* =============================================================================
* sine_inputs.spice  I/Q sine sources through 50 ohm
* =============================================================================

* Needs .param f_in, q_lag_deg and in_amp (peak per side). The Q lag is a
* source delay, so every source starts at zero and no input coupling capacitor
* starts off charged.

vin_ip src_ip 0 sin(0  {in_amp} {f_in} 0)
vin_in src_in 0 sin(0 {-in_amp} {f_in} 0)
vin_qp src_qp 0 sin(0  {in_amp} {f_in} {q_lag_deg/360/f_in})
vin_qn src_qn 0 sin(0 {-in_amp} {f_in} {q_lag_deg/360/f_in})

rsrc_ip src_ip in_i_p 50
rsrc_in src_in in_i_n 50
rsrc_qp src_qp in_q_p 50
rsrc_qn src_qn in_q_n 50
