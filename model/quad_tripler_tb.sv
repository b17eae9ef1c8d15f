// =============================================================================
// quad_tripler_tb.sv  self-checking testbench of the model's figures
// =============================================================================

module quad_tripler_tb;

  import phasor::*;

  localparam real INPUT_MV    = 300.0;   // 150 mV peak per side
  localparam real ERROR_DEG   = 5.0;
  localparam real LAG_DEG     = 90.0;

  logic en, solved;
  real in_i_mv, in_i_deg, in_q_mv, in_q_deg;
  real out_i_mv, out_i_deg, out_q_mv, out_q_deg;
  real out_i_fund_mv, out_i_second_mv, out_q_fund_mv, out_q_second_mv;

  real nominal_i_mv, nominal_q_mv, quad_error_deg, hrr_min_db;
  real early_error_deg, late_error_deg, error_ratio, off_output_mv;

  quad_tripler dut (.*);

  // apply one input pair and check every output
  task automatic apply(input real i_mv, input real i_deg, input real q_mv, input real q_deg);
    in_i_mv  = i_mv;
    in_i_deg = i_deg;
    in_q_mv  = q_mv;
    in_q_deg = q_deg;
    #1;
    if (!solved)
      $fatal(1, "tank voltages did not balance at I %g mV %g deg, Q %g mV %g deg", i_mv, i_deg, q_mv, q_deg);
    if (!(finite(out_i_mv) && finite(out_i_deg) && finite(out_q_mv) && finite(out_q_deg) &&
          finite(out_i_fund_mv) && finite(out_i_second_mv) &&
          finite(out_q_fund_mv) && finite(out_q_second_mv)))
      $fatal(1, "non-finite model output at I %g mV %g deg, Q %g mV %g deg", i_mv, i_deg, q_mv, q_deg);
    if (out_i_mv <= 0.0 || out_q_mv <= 0.0)
      $fatal(1, "no 24 GHz output at I %g mV %g deg, Q %g mV %g deg", i_mv, i_deg, q_mv, q_deg);
  endtask

  function automatic real quadrature_error_deg();
    return wrap_deg(out_q_deg - out_i_deg - LAG_DEG);
  endfunction

  function automatic real rejection_db(input real third_mv, input real fund_mv, input real second_mv);
    real worse;
    worse = (fund_mv > second_mv) ? fund_mv : second_mv;
    return (worse > 0.0) ? db(third_mv / worse) : 1.0e3;
  endfunction

  initial begin
    en = 1'b1;

    // ideal quadrature
    apply(INPUT_MV, 0.0, INPUT_MV, -LAG_DEG);
    nominal_i_mv   = out_i_mv;
    nominal_q_mv   = out_q_mv;
    quad_error_deg = quadrature_error_deg();
    hrr_min_db     = rejection_db(out_i_mv, out_i_fund_mv, out_i_second_mv);
    if (rejection_db(out_q_mv, out_q_fund_mv, out_q_second_mv) < hrr_min_db)
      hrr_min_db = rejection_db(out_q_mv, out_q_fund_mv, out_q_second_mv);

    // Q early and late
    apply(INPUT_MV, 0.0, INPUT_MV, -LAG_DEG + ERROR_DEG);
    early_error_deg = quadrature_error_deg();
    apply(INPUT_MV, 0.0, INPUT_MV, -LAG_DEG - ERROR_DEG);
    late_error_deg  = quadrature_error_deg();
    error_ratio     = absolute(early_error_deg) > absolute(late_error_deg)
                      ? absolute(early_error_deg) / ERROR_DEG : absolute(late_error_deg) / ERROR_DEG;

    if (!(finite(quad_error_deg) && finite(hrr_min_db) && finite(error_ratio)))
      $fatal(1, "non-finite model figure");

    // off: every output at zero with the inputs still running
    en = 1'b0;
    in_i_mv  = INPUT_MV;
    in_i_deg = 0.0;
    in_q_mv  = INPUT_MV;
    in_q_deg = -LAG_DEG;
    #1;
    off_output_mv = absolute(out_i_mv) + absolute(out_q_mv) + absolute(out_i_fund_mv)
                    + absolute(out_i_second_mv) + absolute(out_q_fund_mv) + absolute(out_q_second_mv);
    if (!finite(off_output_mv) || off_output_mv != 0.0)
      $fatal(1, "outputs of %g mV in all with en low", off_output_mv);

    $display("out_i_mv = %.6g", nominal_i_mv);
    $display("out_q_mv = %.6g", nominal_q_mv);
    $display("h3_min_mv = %.6g", (nominal_i_mv < nominal_q_mv ? nominal_i_mv : nominal_q_mv) / 2.0);
    $display("hrr_min_db = %.6g", hrr_min_db);
    $display("quad_error_deg = %.6g", quad_error_deg);
    $display("error_ratio = %.6g", error_ratio);
    $display("off_output_mv = %.6g", off_output_mv);
    $display("model testbench passed");
    $finish(0);
  end

endmodule
