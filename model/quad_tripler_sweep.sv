// =============================================================================
// quad_tripler_sweep.sv  input phase and amplitude error sweeps
// =============================================================================

// +sweep=phase or +sweep=amplitude picks the table; +corner=NAME labels it.

module quad_tripler_sweep;

  import phasor::*;

  localparam real INPUT_MV = 300.0;
  localparam real LAG_DEG  = 90.0;
  localparam int  STEPS    = 10;

  logic en, solved;
  real in_i_mv, in_i_deg, in_q_mv, in_q_deg;
  real out_i_mv, out_i_deg, out_q_mv, out_q_deg;
  real out_i_fund_mv, out_i_second_mv, out_q_fund_mv, out_q_second_mv;

  string sweep, corner;
  real   input_error_deg, input_imbalance_db, output_error_deg, output_imbalance_db;
  real   error_ratio, least_mv, worst_ratio, worst_error_deg;

  quad_tripler dut (.*);

  task automatic apply(input real i_mv, input real i_deg, input real q_mv, input real q_deg);
    in_i_mv  = i_mv;
    in_i_deg = i_deg;
    in_q_mv  = q_mv;
    in_q_deg = q_deg;
    #1;
    if (!solved)
      $fatal(1, "tank voltages did not balance at I %g mV %g deg, Q %g mV %g deg", i_mv, i_deg, q_mv, q_deg);
    if (!(finite(out_i_mv) && finite(out_i_deg) && finite(out_q_mv) && finite(out_q_deg)))
      $fatal(1, "non-finite model output at I %g mV %g deg, Q %g mV %g deg", i_mv, i_deg, q_mv, q_deg);
    if (out_i_mv <= 0.0 || out_q_mv <= 0.0)
      $fatal(1, "no 24 GHz output at I %g mV %g deg, Q %g mV %g deg", i_mv, i_deg, q_mv, q_deg);
    output_error_deg = wrap_deg(out_q_deg - out_i_deg - LAG_DEG);
    if (out_i_mv / 2.0 < least_mv) least_mv = out_i_mv / 2.0;
    if (out_q_mv / 2.0 < least_mv) least_mv = out_q_mv / 2.0;
    if (absolute(output_error_deg) > absolute(worst_error_deg)) worst_error_deg = output_error_deg;
  endtask

  initial begin
    en = 1'b1;
    if (!$value$plusargs("sweep=%s", sweep)) sweep = "";
    if (!$value$plusargs("corner=%s", corner)) corner = "unnamed";
    least_mv        = 1.0e9;
    worst_ratio     = 0.0;
    worst_error_deg = 0.0;

    // input quadrature error, Q early for positive values
    if (sweep == "phase") begin
      $display("# model phase sweep at %s, inputs %g mV differential", corner, INPUT_MV);
      $display("# at zero input error, error_ratio is the slope over +-0.1 deg");
      $display("input_error_deg output_error_deg error_ratio out_i_mv out_q_mv");
      for (int step = -STEPS; step <= STEPS; step++) begin
        input_error_deg = 1.0 * step;
        if (step == 0) begin
          apply(INPUT_MV, 0.0, INPUT_MV, -LAG_DEG + 0.1);
          error_ratio = output_error_deg;
          apply(INPUT_MV, 0.0, INPUT_MV, -LAG_DEG - 0.1);
          error_ratio = absolute(error_ratio - output_error_deg) / 0.2;
        end
        apply(INPUT_MV, 0.0, INPUT_MV, -LAG_DEG + input_error_deg);
        if (step != 0)
          error_ratio = absolute(output_error_deg / input_error_deg);
        if (error_ratio > worst_ratio)
          worst_ratio = error_ratio;
        $display("%6.1f %10.4f %8.4f %9.2f %9.2f", input_error_deg, output_error_deg, error_ratio,
                 out_i_mv, out_q_mv);
      end
      $display("# largest error ratio %.4f, least output %.2f mV per side", worst_ratio, least_mv);
    end

    // I over Q amplitude, split evenly so that the mean stays
    else if (sweep == "amplitude") begin
      $display("# model amplitude sweep at %s, inputs %g mV differential on average", corner, INPUT_MV);
      $display("input_imbalance_db output_imbalance_db output_error_deg out_i_mv out_q_mv");
      for (int step = -STEPS; step <= STEPS; step++) begin
        input_imbalance_db = 0.1 * step;
        apply(INPUT_MV * from_db(input_imbalance_db / 2.0), 0.0,
              INPUT_MV * from_db(-input_imbalance_db / 2.0), -LAG_DEG);
        output_imbalance_db = db(out_i_mv / out_q_mv);
        $display("%6.2f %10.4f %10.4f %9.2f %9.2f", input_imbalance_db, output_imbalance_db,
                 output_error_deg, out_i_mv, out_q_mv);
      end
      $display("# largest output error %.4f deg, least output %.2f mV per side", worst_error_deg, least_mv);
    end

    else
      $fatal(1, "give +sweep=phase or +sweep=amplitude");

    $finish(0);
  end

endmodule
