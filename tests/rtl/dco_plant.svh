// Behavioural DCO in time, with the prescaler, four 26/27 dividers and their
// sense-amplifier flip-flops, for the testbenches of the digital top. The
// reference rising edge is clk's falling edge.
module dco_plant (
  input  logic       clk,
  input  logic [3:0] mc,
  input  logic [3:0] realign,
  input  logic [5:0] coarse,
  input  logic [9:0] fine,
  output logic [3:0] early,
  output logic       clk_mon,
  output logic       tap0
);

  // Set by the testbench
  real base_hz        = 1.4485e9;
  real coarse_step_hz = 4.9e6;
  real fine_step_hz   = 112.0e3;
  real jitter_ps      = 0.3;
  real reference_ns   = 16.666;
  bit  running        = 1;
  int  seed           = 7;

  function automatic real frequency_hz();
    return base_hz + real'(coarse) * coarse_step_hz + (real'(fine) - 512.0) * fine_step_hz;
  endfunction

  // Oscillator, edge times kept in real time so that rounding never adds up
  logic dco = 0;
  real  next_ns = 1.0;

  always begin
    if (!running) begin
      #1;
      next_ns = $realtime + 0.3;
    end else begin
      #(next_ns - $realtime) dco = !dco;
      next_ns = next_ns + 0.5e9 / frequency_hz() + jitter_ps * 1.0e-3 * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    end
  end

  // Prescaler
  logic [3:0] prescale = 0;
  always @(posedge dco) prescale <= prescale + 1'b1;
  assign clk_mon = prescale[3];

  // Dividers. Tap 0 is released on a reference edge, the others on tap 0's
  // edges; each captures mc on its own edge for the next count.
  int      count   [4];
  bit      counting[4];
  bit      waiting [4];
  realtime last_edge [4];

  initial begin
    early = 4'b0000;
    tap0  = 1'b0;
    for (int k = 0; k < 4; k++) begin
      count[k]     = 0;
      counting[k]  = 0;
      waiting[k]   = 0;
      last_edge[k] = 0;
    end
  end

  always @(posedge dco) begin
    for (int k = 0; k < 4; k++)
      if (realign[k]) begin
        counting[k] = 0;
        waiting[k]  = 0;
      end

    for (int k = 0; k < 4; k++)
      if (counting[k]) begin
        count[k] = count[k] - 1;
        if (count[k] == 0) begin
          count[k]     = 26 + int'(mc[k]);
          last_edge[k] = $realtime;
          if (k == 0) begin
            tap0 <= 1'b1;
            tap0 <= #2 1'b0;
            for (int j = 1; j < 4; j++)
              if (waiting[j]) begin
                waiting[j]  = 0;
                counting[j] = 1;
                count[j]    = 26 + int'(mc[j]);
              end
          end
        end
      end
  end

  // Reference edge: release tap 0, mark the others, and decide
  always @(negedge clk) begin
    if (!realign[0] && !counting[0] && running) begin
      counting[0] = 1;
      count[0]    = 26 + int'(mc[0]);
    end
    for (int k = 1; k < 4; k++)
      if (!realign[k] && !counting[k]) waiting[k] = 1;
    for (int k = 0; k < 4; k++)
      early[k] <= counting[k] && ($realtime - last_edge[k]) < reference_ns / 2.0;
  end

endmodule
