// =============================================================================
// quad_tripler.sv  real-number phasor model of the quadrature tripler
// =============================================================================

// Amplitudes are differential peak values: inputs at the 50 ohm sources' EMF,
// drives at the followers' outputs, cell currents at the collector taps and outputs
// at the buffers into their quads. Phases are in degrees, cosine reference.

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

  // tank and buffer, mV per mA of cell current
  parameter real TANK_OHM        = 0.0,   // 24 GHz
  parameter real TANK_DEG        = 0.0,
  parameter real BUFFER_GAIN     = 0.0,   // 24 GHz
  parameter real BUFFER_DEG      = 0.0,
  parameter real TRANSFER1_OHM   = 0.0,   // tank and buffer at 8 GHz
  parameter real TRANSFER2_OHM   = 0.0    // tank and buffer at 16 GHz
)(
  input  real upper_mv,
  input  real upper_deg,
  input  real lower_mv,
  input  real lower_deg,
  output real out_mv,
  output real out_deg,
  output real fund_mv,
  output real second_mv
);

  real upper_db, lower_db;
  real conv_ma, conv_deg, inj_ma, inj_deg, fourth_ma, fourth_deg, fifth_ma, fifth_deg;
  real third_re, third_im, fund_re, fund_im;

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

    third_re   = conv_ma * cosd(conv_deg) + inj_ma * cosd(inj_deg)
                 + fourth_ma * cosd(fourth_deg) + fifth_ma * cosd(fifth_deg);
    third_im   = conv_ma * sind(conv_deg) + inj_ma * sind(inj_deg)
                 + fourth_ma * sind(fourth_deg) + fifth_ma * sind(fifth_deg);

    // tank and buffer
    out_mv     = TANK_OHM * BUFFER_GAIN * magnitude(third_re, third_im);
    out_deg    = wrap_deg(angle_deg(third_re, third_im) + TANK_DEG + BUFFER_DEG);

    // leaks
    fund_re    = FUND_MA * cosd(upper_deg + FUND_DEG)
                 + FUND_INJ_MA * cosd(2.0 * lower_deg - upper_deg + FUND_INJ_DEG);
    fund_im    = FUND_MA * sind(upper_deg + FUND_DEG)
                 + FUND_INJ_MA * sind(2.0 * lower_deg - upper_deg + FUND_INJ_DEG);
    fund_mv    = TRANSFER1_OHM * magnitude(fund_re, fund_im);
    second_mv  = TRANSFER2_OHM * SECOND_MA;
  end

endmodule


// -----------------------------------------------------------------------------
// Followers and both channels
// -----------------------------------------------------------------------------

module quad_tripler
  import phasor::*;
  import quad_tripler_parameters::*;
(
  input  real in_i_mv,
  input  real in_i_deg,
  input  real in_q_mv,
  input  real in_q_deg,
  output real out_i_mv,
  output real out_i_deg,
  output real out_q_mv,
  output real out_q_deg,
  output real out_i_fund_mv,
  output real out_i_second_mv,
  output real out_q_fund_mv,
  output real out_q_second_mv
);

  real drive_i_mv, drive_i_deg, drive_q_mv, drive_q_deg;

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
    .TANK_OHM        (I_TANK_OHM),        .TANK_DEG        (I_TANK_DEG),
    .BUFFER_GAIN     (I_BUFFER_GAIN),     .BUFFER_DEG      (I_BUFFER_DEG),
    .TRANSFER1_OHM   (I_TRANSFER1_OHM),   .TRANSFER2_OHM   (I_TRANSFER2_OHM)
  ) channel_i (
    .upper_mv (drive_i_mv), .upper_deg (drive_i_deg),
    .lower_mv (drive_q_mv), .lower_deg (drive_q_deg),
    .out_mv   (out_i_mv),   .out_deg   (out_i_deg),
    .fund_mv  (out_i_fund_mv), .second_mv (out_i_second_mv)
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
    .TANK_OHM        (Q_TANK_OHM),        .TANK_DEG        (Q_TANK_DEG),
    .BUFFER_GAIN     (Q_BUFFER_GAIN),     .BUFFER_DEG      (Q_BUFFER_DEG),
    .TRANSFER1_OHM   (Q_TRANSFER1_OHM),   .TRANSFER2_OHM   (Q_TRANSFER2_OHM)
  ) channel_q (
    .upper_mv (drive_q_mv), .upper_deg (drive_q_deg),
    .lower_mv (drive_i_mv), .lower_deg (drive_i_deg),
    .out_mv   (out_q_mv),   .out_deg   (out_q_deg),
    .fund_mv  (out_q_fund_mv), .second_mv (out_q_second_mv)
  );

endmodule
