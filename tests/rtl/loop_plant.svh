// Behavioural DCO, four 26/27 dividers and their detectors, for the testbenches.
// Phases are in ps against the reference rising edge, which is clk's falling edge.
module loop_plant (
  input  logic       clk,
  input  logic [3:0] mc,
  input  logic [3:0] realign,
  input  logic [5:0] coarse,
  input  logic [9:0] fine,
  output logic [3:0] early,
  output logic       slip
);

  // Set by the testbench
  real    reference_ps  = 16666.0;
  real    fraction      = 2.0 / 3.0;
  real    offset_ppm    = 0.0;
  real    fine_step_hz  = 94.0e3;
  real    coarse_step_hz = 4.9e6;
  int     coarse_centre = 32;
  real    start_ps      = 100.0;
  real    jitter_ps     = 1.0;
  int     seed          = 1;
  logic [3:0] stuck_mask  = 4'b0000;
  logic [3:0] stuck_value = 4'b0000;

  real  phase [4];
  logic held_mc [4];
  logic started [4];

  function automatic real lock_hz();
    return (26.0 + fraction) / (reference_ps * 1.0e-12);
  endfunction

  function automatic real frequency_hz();
    return lock_hz() * (1.0 + offset_ppm * 1.0e-6)
         + (real'(fine) - 512.0) * fine_step_hz
         + (real'(coarse) - real'(coarse_centre)) * coarse_step_hz;
  endfunction

  initial begin
    early = 4'b0000;
    slip  = 1'b0;
    for (int k = 0; k < 4; k++) begin
      phase[k]   = 0.0;
      held_mc[k] = 1'b0;
      started[k] = 1'b0;
    end
  end

  // One divider edge a reference cycle
  always @(negedge clk) begin
    real period_ps, wander_ps;
    period_ps = 1.0e12 / frequency_hz();
    wander_ps = jitter_ps * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    slip      = 1'b0;
    for (int k = 0; k < 4; k++) begin
      if (realign[k]) begin
        phase[k] = start_ps;
        started[k] = 1'b0;
      end else if (!started[k]) begin
        phase[k] = k == 0 ? start_ps : phase[0];
        started[k] = 1'b1;
      end else begin
        phase[k] = phase[k] + (26.0 + real'(held_mc[k])) * period_ps - reference_ps + wander_ps;
        if (phase[k] >= reference_ps / 2.0) begin
          phase[k] = phase[k] - reference_ps;
          if (k == 0) slip = 1'b1;
        end else if (phase[k] < -reference_ps / 2.0) begin
          phase[k] = phase[k] + reference_ps;
          if (k == 0) slip = 1'b1;
        end
      end
      held_mc[k] = mc[k];
      early[k]   = stuck_mask[k] ? stuck_value[k] : (phase[k] < 0.0);
    end
  end

endmodule
