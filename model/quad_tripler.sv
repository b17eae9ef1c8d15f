// =============================================================================
// quad_tripler.sv  real-number phasor model of the quadrature tripler
// =============================================================================

// Amplitudes are differential peak values: inputs at the 50 ohm sources' EMF,
// drives at the followers' outputs, cell currents at the collector taps, tank
// voltages at the taps and outputs at the buffers into their quads. Phases are
// in degrees, cosine reference. Currents are in mA, admittances in mS, so a
// tank voltage in V is a current over an admittance.

package phasor;

  localparam real PI = 3.14159265358979323846;

  function automatic real cosd(input real degrees);
    return $cos(degrees * PI / 180.0);
  endfunction

  function automatic real sind(input real degrees);
    return $sin(degrees * PI / 180.0);
  endfunction

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  function automatic real angle_deg(input real re, input real im);
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  // into [-180, 180)
  function automatic real wrap_deg(input real degrees);
    return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
  endfunction

  // false for NaN and for either infinity
  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic real absolute(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic real from_db(input real decibels);
    return 10.0 ** (decibels / 20.0);
  endfunction

  // complex products and quotients, parts apart
  function automatic real mul_re(input real a_re, input real a_im, input real b_re, input real b_im);
    return a_re * b_re - a_im * b_im;
  endfunction

  function automatic real mul_im(input real a_re, input real a_im, input real b_re, input real b_im);
    return a_re * b_im + a_im * b_re;
  endfunction

  function automatic real div_re(input real a_re, input real a_im, input real b_re, input real b_im);
    return (a_re * b_re + a_im * b_im) / (b_re * b_re + b_im * b_im);
  endfunction

  function automatic real div_im(input real a_re, input real a_im, input real b_re, input real b_im);
    return (a_im * b_re - a_re * b_im) / (b_re * b_re + b_im * b_im);
  endfunction

endpackage


// -----------------------------------------------------------------------------
// One cell with its tank and buffer
// -----------------------------------------------------------------------------

module tripler_channel
  import phasor::*;
#(
  // drives at which the products were fitted
  parameter real UPPER_MV        = 1.0,
  parameter real LOWER_MV        = 1.0,

  // conventional product, 3 phi_upper
  parameter real CONV_MA         = 0.0,
  parameter real CONV_DEG        = 0.0,
  parameter real CONV_AM_UPPER   = 0.0,   // dB per dB of drive
  parameter real CONV_AM_LOWER   = 0.0,
  parameter real CONV_PM_UPPER   = 0.0,   // deg per dB of drive
  parameter real CONV_PM_LOWER   = 0.0,

  // injected product, phi_upper + 2 phi_lower
  parameter real INJ_MA          = 0.0,
  parameter real INJ_DEG         = 0.0,
  parameter real INJ_AM_UPPER    = 0.0,
  parameter real INJ_AM_LOWER    = 0.0,
  parameter real INJ_PM_UPPER    = 0.0,
  parameter real INJ_PM_LOWER    = 0.0,

  // fourth-harmonic product, 4 phi_lower - phi_upper
  parameter real FOURTH_MA       = 0.0,
  parameter real FOURTH_DEG      = 0.0,
  parameter real FOURTH_AM_UPPER = 0.0,
  parameter real FOURTH_AM_LOWER = 0.0,
  parameter real FOURTH_PM_UPPER = 0.0,
  parameter real FOURTH_PM_LOWER = 0.0,

  // fifth-harmonic product, 5 phi_upper - 2 phi_lower
  parameter real FIFTH_MA        = 0.0,
  parameter real FIFTH_DEG       = 0.0,
  parameter real FIFTH_AM_UPPER  = 0.0,
  parameter real FIFTH_AM_LOWER  = 0.0,
  parameter real FIFTH_PM_UPPER  = 0.0,
  parameter real FIFTH_PM_LOWER  = 0.0,

  // fundamental and second-harmonic leak
  parameter real FUND_MA         = 0.0,   // phi_upper
  parameter real FUND_DEG        = 0.0,
  parameter real FUND_INJ_MA     = 0.0,   // 2 phi_lower - phi_upper
  parameter real FUND_INJ_DEG    = 0.0,
  parameter real SECOND_MA       = 0.0,

  // tank and buffer at rest, mV per mA of cell current
  parameter real TRANSFER1_OHM   = 0.0,   // 8 GHz
  parameter real TRANSFER2_OHM   = 0.0    // 16 GHz
)(
  input  real upper_mv,
  input  real upper_deg,
  input  real lower_mv,
  input  real lower_deg,
  output real cell_re,                    // 24 GHz current into the held collectors, mA
  output real cell_im,
  output real fund_mv,
  output real second_mv
);

  real upper_db, lower_db;
  real conv_ma, conv_deg, inj_ma, inj_deg, fourth_ma, fourth_deg, fifth_ma, fifth_deg;
  real fund_re, fund_im;

  always @* begin
    upper_db   = db(upper_mv / UPPER_MV);
    lower_db   = db(lower_mv / LOWER_MV);

    // products at 24 GHz
    conv_ma    = CONV_MA * from_db(CONV_AM_UPPER * upper_db + CONV_AM_LOWER * lower_db);
    conv_deg   = 3.0 * upper_deg + CONV_DEG + CONV_PM_UPPER * upper_db + CONV_PM_LOWER * lower_db;

    inj_ma     = INJ_MA * from_db(INJ_AM_UPPER * upper_db + INJ_AM_LOWER * lower_db);
    inj_deg    = upper_deg + 2.0 * lower_deg + INJ_DEG + INJ_PM_UPPER * upper_db + INJ_PM_LOWER * lower_db;

    fourth_ma  = FOURTH_MA * from_db(FOURTH_AM_UPPER * upper_db + FOURTH_AM_LOWER * lower_db);
    fourth_deg = 4.0 * lower_deg - upper_deg + FOURTH_DEG
                 + FOURTH_PM_UPPER * upper_db + FOURTH_PM_LOWER * lower_db;

    fifth_ma   = FIFTH_MA * from_db(FIFTH_AM_UPPER * upper_db + FIFTH_AM_LOWER * lower_db);
    fifth_deg  = 5.0 * upper_deg - 2.0 * lower_deg + FIFTH_DEG
                 + FIFTH_PM_UPPER * upper_db + FIFTH_PM_LOWER * lower_db;

    cell_re    = conv_ma * cosd(conv_deg) + inj_ma * cosd(inj_deg)
                 + fourth_ma * cosd(fourth_deg) + fifth_ma * cosd(fifth_deg);
    cell_im    = conv_ma * sind(conv_deg) + inj_ma * sind(inj_deg)
                 + fourth_ma * sind(fourth_deg) + fifth_ma * sind(fifth_deg);

    // leaks, through the tank and buffer at rest
    fund_re    = FUND_MA * cosd(upper_deg + FUND_DEG)
                 + FUND_INJ_MA * cosd(2.0 * lower_deg - upper_deg + FUND_INJ_DEG);
    fund_im    = FUND_MA * sind(upper_deg + FUND_DEG)
                 + FUND_INJ_MA * sind(2.0 * lower_deg - upper_deg + FUND_INJ_DEG);
    fund_mv    = TRANSFER1_OHM * magnitude(fund_re, fund_im);
    second_mv  = TRANSFER2_OHM * SECOND_MA;
  end

endmodule


// -----------------------------------------------------------------------------
// One cell's answer to the tank swing
// -----------------------------------------------------------------------------

// The cell current under a swing V of its own tank and W of the other's is
//   I_held + Y_self V + Y_self~ conj(V) + Y_cross W + Y_cross~ conj(W),
// each admittance a sum of terms c exp(j (a phi_u + b phi_l)) in the drive
// phases. Y_self holds the upper pairs' collector capacitance and its
// switching, Y_cross the other tank reaching this cell's lower pair through
// the shared follower, and the conjugate terms the part that depends on the
// swing's phase against the drives.

module cell_admittance
  import phasor::*;
#(
  parameter real SELF0_MS       = 0.0,   // (0, 0)
  parameter real SELF0_DEG      = 0.0,
  parameter real SELF1_MS       = 0.0,   // (2, -2)
  parameter real SELF1_DEG      = 0.0,
  parameter real SELF2_MS       = 0.0,   // (-2, 2)
  parameter real SELF2_DEG      = 0.0,
  parameter real SELF_CONJ0_MS  = 0.0,   // (6, 0)
  parameter real SELF_CONJ0_DEG = 0.0,
  parameter real SELF_CONJ1_MS  = 0.0,   // (4, 2)
  parameter real SELF_CONJ1_DEG = 0.0,
  parameter real SELF_CONJ2_MS  = 0.0,   // (8, -2)
  parameter real SELF_CONJ2_DEG = 0.0,
  parameter real CROSS0_MS      = 0.0,   // (1, -1)
  parameter real CROSS0_DEG     = 0.0,
  parameter real CROSS1_MS      = 0.0,   // (-1, 1)
  parameter real CROSS1_DEG     = 0.0,
  parameter real CROSS_CONJ0_MS  = 0.0,  // (3, 3)
  parameter real CROSS_CONJ0_DEG = 0.0,
  parameter real CROSS_CONJ1_MS  = 0.0,  // (1, 5)
  parameter real CROSS_CONJ1_DEG = 0.0,
  parameter real CROSS_CONJ2_MS  = 0.0,  // (5, 1)
  parameter real CROSS_CONJ2_DEG = 0.0
)(
  input  real upper_deg,
  input  real lower_deg,
  output real self_re,
  output real self_im,
  output real self_conj_re,
  output real self_conj_im,
  output real cross_re,
  output real cross_im,
  output real cross_conj_re,
  output real cross_conj_im
);

  real u, l;

  // phase of the term (a, b) whose coefficient has angle c
  function automatic real at(input real c, input real a, input real b, input real u, input real l);
    return c + a * u + b * l;
  endfunction

  always @* begin
    u = upper_deg;
    l = lower_deg;
    self_re       = SELF0_MS * cosd(at(SELF0_DEG, 0, 0, u, l))
                  + SELF1_MS * cosd(at(SELF1_DEG, 2, -2, u, l))
                  + SELF2_MS * cosd(at(SELF2_DEG, -2, 2, u, l));
    self_im       = SELF0_MS * sind(at(SELF0_DEG, 0, 0, u, l))
                  + SELF1_MS * sind(at(SELF1_DEG, 2, -2, u, l))
                  + SELF2_MS * sind(at(SELF2_DEG, -2, 2, u, l));
    self_conj_re  = SELF_CONJ0_MS * cosd(at(SELF_CONJ0_DEG, 6, 0, u, l))
                  + SELF_CONJ1_MS * cosd(at(SELF_CONJ1_DEG, 4, 2, u, l))
                  + SELF_CONJ2_MS * cosd(at(SELF_CONJ2_DEG, 8, -2, u, l));
    self_conj_im  = SELF_CONJ0_MS * sind(at(SELF_CONJ0_DEG, 6, 0, u, l))
                  + SELF_CONJ1_MS * sind(at(SELF_CONJ1_DEG, 4, 2, u, l))
                  + SELF_CONJ2_MS * sind(at(SELF_CONJ2_DEG, 8, -2, u, l));
    cross_re      = CROSS0_MS * cosd(at(CROSS0_DEG, 1, -1, u, l))
                  + CROSS1_MS * cosd(at(CROSS1_DEG, -1, 1, u, l));
    cross_im      = CROSS0_MS * sind(at(CROSS0_DEG, 1, -1, u, l))
                  + CROSS1_MS * sind(at(CROSS1_DEG, -1, 1, u, l));
    cross_conj_re = CROSS_CONJ0_MS * cosd(at(CROSS_CONJ0_DEG, 3, 3, u, l))
                  + CROSS_CONJ1_MS * cosd(at(CROSS_CONJ1_DEG, 1, 5, u, l))
                  + CROSS_CONJ2_MS * cosd(at(CROSS_CONJ2_DEG, 5, 1, u, l));
    cross_conj_im = CROSS_CONJ0_MS * sind(at(CROSS_CONJ0_DEG, 3, 3, u, l))
                  + CROSS_CONJ1_MS * sind(at(CROSS_CONJ1_DEG, 1, 5, u, l))
                  + CROSS_CONJ2_MS * sind(at(CROSS_CONJ2_DEG, 5, 1, u, l));
  end

endmodule


// -----------------------------------------------------------------------------
// Followers and both channels
// -----------------------------------------------------------------------------

module quad_tripler
  import phasor::*;
  import quad_tripler_parameters::*;
(
  input  logic en,                        // high: running; low: off, every output at zero
  input  real  in_i_mv,
  input  real  in_i_deg,
  input  real  in_q_mv,
  input  real  in_q_deg,
  output real  out_i_mv,
  output real  out_i_deg,
  output real  out_q_mv,
  output real  out_q_deg,
  output real  out_i_fund_mv,
  output real  out_i_second_mv,
  output real  out_q_fund_mv,
  output real  out_q_second_mv,
  output logic solved                     // the tank voltages met their balance
);

  localparam int  SWEEPS    = 60;
  localparam real TOLERANCE = 1.0e-12;    // V, last step of the substitution

  real drive_i_mv, drive_i_deg, drive_q_mv, drive_q_deg;
  real cell_i_re, cell_i_im, cell_q_re, cell_q_im;
  real fund_i_mv, second_i_mv, fund_q_mv, second_q_mv;
  real self_i_re, self_i_im, self_conj_i_re, self_conj_i_im;
  real cross_i_re, cross_i_im, cross_conj_i_re, cross_conj_i_im;
  real self_q_re, self_q_im, self_conj_q_re, self_conj_q_im;
  real cross_q_re, cross_q_im, cross_conj_q_re, cross_conj_q_im;
  real diag_i_re, diag_i_im, diag_q_re, diag_q_im;
  real v_i_re, v_i_im, v_q_re, v_q_im, moved_i, moved_q, step;
  real gain_i_re, gain_i_im, gain_q_re, gain_q_im;
  real buffered_i_re, buffered_i_im, buffered_q_re, buffered_q_im;

  // input followers
  always @* begin
    drive_i_mv  = FOLLOW_I_GAIN * in_i_mv;
    drive_i_deg = in_i_deg + FOLLOW_I_DEG;
    drive_q_mv  = FOLLOW_Q_GAIN * in_q_mv;
    drive_q_deg = in_q_deg + FOLLOW_Q_DEG;
  end

  // I cell: upper pair on I, lower pair on Q
  tripler_channel #(
    .UPPER_MV        (I_UPPER_MV),        .LOWER_MV        (I_LOWER_MV),
    .CONV_MA         (I_CONV_MA),         .CONV_DEG        (I_CONV_DEG),
    .CONV_AM_UPPER   (I_CONV_AM_UPPER),   .CONV_AM_LOWER   (I_CONV_AM_LOWER),
    .CONV_PM_UPPER   (I_CONV_PM_UPPER),   .CONV_PM_LOWER   (I_CONV_PM_LOWER),
    .INJ_MA          (I_INJ_MA),          .INJ_DEG         (I_INJ_DEG),
    .INJ_AM_UPPER    (I_INJ_AM_UPPER),    .INJ_AM_LOWER    (I_INJ_AM_LOWER),
    .INJ_PM_UPPER    (I_INJ_PM_UPPER),    .INJ_PM_LOWER    (I_INJ_PM_LOWER),
    .FOURTH_MA       (I_FOURTH_MA),       .FOURTH_DEG      (I_FOURTH_DEG),
    .FOURTH_AM_UPPER (I_FOURTH_AM_UPPER), .FOURTH_AM_LOWER (I_FOURTH_AM_LOWER),
    .FOURTH_PM_UPPER (I_FOURTH_PM_UPPER), .FOURTH_PM_LOWER (I_FOURTH_PM_LOWER),
    .FIFTH_MA        (I_FIFTH_MA),        .FIFTH_DEG       (I_FIFTH_DEG),
    .FIFTH_AM_UPPER  (I_FIFTH_AM_UPPER),  .FIFTH_AM_LOWER  (I_FIFTH_AM_LOWER),
    .FIFTH_PM_UPPER  (I_FIFTH_PM_UPPER),  .FIFTH_PM_LOWER  (I_FIFTH_PM_LOWER),
    .FUND_MA         (I_FUND_MA),         .FUND_DEG        (I_FUND_DEG),
    .FUND_INJ_MA     (I_FUND_INJ_MA),     .FUND_INJ_DEG    (I_FUND_INJ_DEG),
    .SECOND_MA       (I_SECOND_MA),
    .TRANSFER1_OHM   (I_TRANSFER1_OHM),   .TRANSFER2_OHM   (I_TRANSFER2_OHM)
  ) channel_i (
    .upper_mv (drive_i_mv), .upper_deg (drive_i_deg),
    .lower_mv (drive_q_mv), .lower_deg (drive_q_deg),
    .cell_re  (cell_i_re),  .cell_im   (cell_i_im),
    .fund_mv  (fund_i_mv),  .second_mv (second_i_mv)
  );

  cell_admittance #(
    .SELF0_MS       (I_SELF0_MS),       .SELF0_DEG       (I_SELF0_DEG),
    .SELF1_MS       (I_SELF1_MS),       .SELF1_DEG       (I_SELF1_DEG),
    .SELF2_MS       (I_SELF2_MS),       .SELF2_DEG       (I_SELF2_DEG),
    .SELF_CONJ0_MS  (I_SELF_CONJ0_MS),  .SELF_CONJ0_DEG  (I_SELF_CONJ0_DEG),
    .SELF_CONJ1_MS  (I_SELF_CONJ1_MS),  .SELF_CONJ1_DEG  (I_SELF_CONJ1_DEG),
    .SELF_CONJ2_MS  (I_SELF_CONJ2_MS),  .SELF_CONJ2_DEG  (I_SELF_CONJ2_DEG),
    .CROSS0_MS      (I_CROSS0_MS),      .CROSS0_DEG      (I_CROSS0_DEG),
    .CROSS1_MS      (I_CROSS1_MS),      .CROSS1_DEG      (I_CROSS1_DEG),
    .CROSS_CONJ0_MS (I_CROSS_CONJ0_MS), .CROSS_CONJ0_DEG (I_CROSS_CONJ0_DEG),
    .CROSS_CONJ1_MS (I_CROSS_CONJ1_MS), .CROSS_CONJ1_DEG (I_CROSS_CONJ1_DEG),
    .CROSS_CONJ2_MS (I_CROSS_CONJ2_MS), .CROSS_CONJ2_DEG (I_CROSS_CONJ2_DEG)
  ) admittance_i (
    .upper_deg     (drive_i_deg),    .lower_deg     (drive_q_deg),
    .self_re       (self_i_re),       .self_im       (self_i_im),
    .self_conj_re  (self_conj_i_re),  .self_conj_im  (self_conj_i_im),
    .cross_re      (cross_i_re),      .cross_im      (cross_i_im),
    .cross_conj_re (cross_conj_i_re), .cross_conj_im (cross_conj_i_im)
  );

  // Q cell: upper pair on Q, lower pair on I
  tripler_channel #(
    .UPPER_MV        (Q_UPPER_MV),        .LOWER_MV        (Q_LOWER_MV),
    .CONV_MA         (Q_CONV_MA),         .CONV_DEG        (Q_CONV_DEG),
    .CONV_AM_UPPER   (Q_CONV_AM_UPPER),   .CONV_AM_LOWER   (Q_CONV_AM_LOWER),
    .CONV_PM_UPPER   (Q_CONV_PM_UPPER),   .CONV_PM_LOWER   (Q_CONV_PM_LOWER),
    .INJ_MA          (Q_INJ_MA),          .INJ_DEG         (Q_INJ_DEG),
    .INJ_AM_UPPER    (Q_INJ_AM_UPPER),    .INJ_AM_LOWER    (Q_INJ_AM_LOWER),
    .INJ_PM_UPPER    (Q_INJ_PM_UPPER),    .INJ_PM_LOWER    (Q_INJ_PM_LOWER),
    .FOURTH_MA       (Q_FOURTH_MA),       .FOURTH_DEG      (Q_FOURTH_DEG),
    .FOURTH_AM_UPPER (Q_FOURTH_AM_UPPER), .FOURTH_AM_LOWER (Q_FOURTH_AM_LOWER),
    .FOURTH_PM_UPPER (Q_FOURTH_PM_UPPER), .FOURTH_PM_LOWER (Q_FOURTH_PM_LOWER),
    .FIFTH_MA        (Q_FIFTH_MA),        .FIFTH_DEG       (Q_FIFTH_DEG),
    .FIFTH_AM_UPPER  (Q_FIFTH_AM_UPPER),  .FIFTH_AM_LOWER  (Q_FIFTH_AM_LOWER),
    .FIFTH_PM_UPPER  (Q_FIFTH_PM_UPPER),  .FIFTH_PM_LOWER  (Q_FIFTH_PM_LOWER),
    .FUND_MA         (Q_FUND_MA),         .FUND_DEG        (Q_FUND_DEG),
    .FUND_INJ_MA     (Q_FUND_INJ_MA),     .FUND_INJ_DEG    (Q_FUND_INJ_DEG),
    .SECOND_MA       (Q_SECOND_MA),
    .TRANSFER1_OHM   (Q_TRANSFER1_OHM),   .TRANSFER2_OHM   (Q_TRANSFER2_OHM)
  ) channel_q (
    .upper_mv (drive_q_mv), .upper_deg (drive_q_deg),
    .lower_mv (drive_i_mv), .lower_deg (drive_i_deg),
    .cell_re  (cell_q_re),  .cell_im   (cell_q_im),
    .fund_mv  (fund_q_mv),  .second_mv (second_q_mv)
  );

  cell_admittance #(
    .SELF0_MS       (Q_SELF0_MS),       .SELF0_DEG       (Q_SELF0_DEG),
    .SELF1_MS       (Q_SELF1_MS),       .SELF1_DEG       (Q_SELF1_DEG),
    .SELF2_MS       (Q_SELF2_MS),       .SELF2_DEG       (Q_SELF2_DEG),
    .SELF_CONJ0_MS  (Q_SELF_CONJ0_MS),  .SELF_CONJ0_DEG  (Q_SELF_CONJ0_DEG),
    .SELF_CONJ1_MS  (Q_SELF_CONJ1_MS),  .SELF_CONJ1_DEG  (Q_SELF_CONJ1_DEG),
    .SELF_CONJ2_MS  (Q_SELF_CONJ2_MS),  .SELF_CONJ2_DEG  (Q_SELF_CONJ2_DEG),
    .CROSS0_MS      (Q_CROSS0_MS),      .CROSS0_DEG      (Q_CROSS0_DEG),
    .CROSS1_MS      (Q_CROSS1_MS),      .CROSS1_DEG      (Q_CROSS1_DEG),
    .CROSS_CONJ0_MS (Q_CROSS_CONJ0_MS), .CROSS_CONJ0_DEG (Q_CROSS_CONJ0_DEG),
    .CROSS_CONJ1_MS (Q_CROSS_CONJ1_MS), .CROSS_CONJ1_DEG (Q_CROSS_CONJ1_DEG),
    .CROSS_CONJ2_MS (Q_CROSS_CONJ2_MS), .CROSS_CONJ2_DEG (Q_CROSS_CONJ2_DEG)
  ) admittance_q (
    .upper_deg     (drive_q_deg),    .lower_deg     (drive_i_deg),
    .self_re       (self_q_re),       .self_im       (self_q_im),
    .self_conj_re  (self_conj_q_re),  .self_conj_im  (self_conj_q_im),
    .cross_re      (cross_q_re),      .cross_im      (cross_q_im),
    .cross_conj_re (cross_conj_q_re), .cross_conj_im (cross_conj_q_im)
  );

  // One channel's tap voltage, in V, from the balance of currents at its taps
  //   (Y_tank + Y_self) V + Y_self~ conj(V) + Y_cross W + Y_cross~ conj(W) = -I_held
  // with V the channel's own tap voltage and W the other's, given the latest
  // V and W; moved is how far V moved.
  task automatic settle(input real cell_re, input real cell_im, input real diag_re, input real diag_im,
                        input real self_conj_re, input real self_conj_im, input real cross_re,
                        input real cross_im, input real cross_conj_re, input real cross_conj_im,
                        input real w_re, input real w_im, inout real v_re, inout real v_im,
                        output real moved);
    real rest_re, rest_im, next_re, next_im;
    rest_re = cell_re + mul_re(self_conj_re, self_conj_im, v_re, -v_im) + mul_re(cross_re, cross_im, w_re, w_im)
              + mul_re(cross_conj_re, cross_conj_im, w_re, -w_im);
    rest_im = cell_im + mul_im(self_conj_re, self_conj_im, v_re, -v_im) + mul_im(cross_re, cross_im, w_re, w_im)
              + mul_im(cross_conj_re, cross_conj_im, w_re, -w_im);
    next_re = -div_re(rest_re, rest_im, diag_re, diag_im);
    next_im = -div_im(rest_re, rest_im, diag_re, diag_im);
    moved   = magnitude(next_re - v_re, next_im - v_im);
    v_re    = next_re;
    v_im    = next_im;
  endtask

  // Both tank voltages. The conjugate and cross terms are a few per cent of
  // the diagonal, so substituting each side's latest voltage converges in a
  // few sweeps.
  always @* begin
    diag_i_re = I_TANK_MS * cosd(I_TANK_DEG) + self_i_re;
    diag_i_im = I_TANK_MS * sind(I_TANK_DEG) + self_i_im;
    diag_q_re = Q_TANK_MS * cosd(Q_TANK_DEG) + self_q_re;
    diag_q_im = Q_TANK_MS * sind(Q_TANK_DEG) + self_q_im;
    v_i_re = 0.0;
    v_i_im = 0.0;
    v_q_re = 0.0;
    v_q_im = 0.0;
    step   = 0.0;
    for (int sweep = 0; sweep < SWEEPS; sweep++) begin
      settle(cell_i_re, cell_i_im, diag_i_re, diag_i_im, self_conj_i_re, self_conj_i_im, cross_i_re, cross_i_im,
             cross_conj_i_re, cross_conj_i_im, v_q_re, v_q_im, v_i_re, v_i_im, moved_i);
      settle(cell_q_re, cell_q_im, diag_q_re, diag_q_im, self_conj_q_re, self_conj_q_im, cross_q_re, cross_q_im,
             cross_conj_q_re, cross_conj_q_im, v_i_re, v_i_im, v_q_re, v_q_im, moved_q);
      step = (moved_i > moved_q) ? moved_i : moved_q;
    end
    solved = finite(step) && step <= TOLERANCE;

    // buffers, from the taps into the quads, in mV
    gain_i_re     = I_BUFFER_GAIN * cosd(I_BUFFER_DEG);
    gain_i_im     = I_BUFFER_GAIN * sind(I_BUFFER_DEG);
    gain_q_re     = Q_BUFFER_GAIN * cosd(Q_BUFFER_DEG);
    gain_q_im     = Q_BUFFER_GAIN * sind(Q_BUFFER_DEG);
    buffered_i_re = 1.0e3 * mul_re(gain_i_re, gain_i_im, v_i_re, v_i_im);
    buffered_i_im = 1.0e3 * mul_im(gain_i_re, gain_i_im, v_i_re, v_i_im);
    buffered_q_re = 1.0e3 * mul_re(gain_q_re, gain_q_im, v_q_re, v_q_im);
    buffered_q_im = 1.0e3 * mul_im(gain_q_re, gain_q_im, v_q_re, v_q_im);
  end

  // outputs, all at zero while off
  always @* begin
    out_i_mv        = en ? magnitude(buffered_i_re, buffered_i_im) : 0.0;
    out_i_deg       = en ? angle_deg(buffered_i_re, buffered_i_im) : 0.0;
    out_q_mv        = en ? magnitude(buffered_q_re, buffered_q_im) : 0.0;
    out_q_deg       = en ? angle_deg(buffered_q_re, buffered_q_im) : 0.0;
    out_i_fund_mv   = en ? fund_i_mv : 0.0;
    out_i_second_mv = en ? second_i_mv : 0.0;
    out_q_fund_mv   = en ? fund_q_mv : 0.0;
    out_q_second_mv = en ? second_q_mv : 0.0;
  end

endmodule
