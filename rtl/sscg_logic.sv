// Loop logic of the spread-spectrum clock generator, clk_logic domain.
// Each cycle the four tap decisions are summed and drive the PI loop filter
// that sets fine[9:0], while the modulator's bit runs down a delay line to the
// four dividers. After reset, start or a realignment request the dividers are
// released tap by tap and the filter resumes once every tap decides again.
// freeze holds the loop at once, without waiting for a clock edge, so the
// first edges after a reference dropout feed the filter nothing. It may only
// rise while clk is stopped. hold does the same from a clk edge.
module sscg_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  early,

  input  logic        start,
  input  logic        realign_request,
  input  logic        freeze,
  input  logic        hold,
  input  logic        slip,
  input  logic        fir_mode,
  input  logic [23:0] fraction,
  input  logic [4:0]  dither_shift,
  input  logic [1:0]  threshold_width,
  input  logic signed [15:0] feed,

  input  logic [5:0]  coarse_preload,
  input  logic [21:0] integral_preload,
  input  logic        gear_preload,

  input  logic [9:0]  kp_track,
  input  logic [9:0]  ki_track,
  input  logic [9:0]  kp_acquire,
  input  logic [9:0]  ki_acquire,
  input  logic [2:0]  iir_shift,

  output logic [3:0]  mc,
  output logic [3:0]  realign,
  output logic [5:0]  coarse,
  output logic [9:0]  fine,
  output logic        lock,
  output logic        acquire,
  output logic        running,
  output logic signed [3:0] tap_sum,
  output logic [9:0]  integral_code,
  output logic        modulator_overload
);

  // Reset release
  logic rst_sync_n;

  reset_sync u_reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // Asynchronous hold, released through two flops, and the synchronous one
  logic thawed, frozen;

  reset_sync u_freeze_sync (
    .clk        (clk),
    .rst_n      (rst_n && !freeze),
    .rst_sync_n (thawed)
  );

  assign frozen = !thawed || hold;

  // Tap sum, positive when the dividers are late. A probed tap's answer is
  // left out, see lock_detector.
  logic [3:0] loop_early, probe, probed, displaced, tap_bits;
  logic       probe_bit;

  always_comb begin
    tap_sum = '0;
    for (int k = 0; k < 4; k++)
      tap_sum = loop_early[k] ? tap_sum - 4'sd1 : tap_sum + 4'sd1;
  end

  // Idle for the first cycle after reset and while start is low, which is
  // when the preloads are taken
  logic fresh, idle;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) fresh <= 1'b1;
    else             fresh <= 1'b0;

  assign idle = fresh || !start;

  // Modulator and taps
  logic y, run, run_ready;

  sigma_delta u_sigma_delta (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .fraction     (fraction),
    .dither_shift (dither_shift),
    .threshold_width (threshold_width),
    .y            (y),
    .overload     (modulator_overload)
  );

  tap_control u_tap_control (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .hold     (idle || realign_request || frozen),
    .y        (y),
    .fir_mode (fir_mode),
    .fraction (fraction),
    .probe    (probe),
    .probe_bit(probe_bit),
    .probed   (probed),
    .displaced(displaced),
    .tap_bits (tap_bits),
    .mc       (mc),
    .realign  (realign),
    .run      (run_ready)
  );

  assign run     = run_ready && !frozen;
  assign running = run;

  // Coarse code, only the preload for now
  logic [5:0] coarse_held;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) coarse_held <= '0;
    else if (idle)   coarse_held <= coarse_preload;

  // The DCO sees the preloaded codes in reset and the first cycle after it, so
  // that its banks have settled on them before the first tap is released.
  // The coarse bank's slowest nodes take a few hundred nanoseconds.
  logic [9:0] fine_filtered, fine_preload;

  assign fine_preload = (integral_preload[21:12] == 10'h3ff) ? 10'h3ff
                                                             : integral_preload[21:12] + integral_preload[11];
  assign coarse = (fresh || !rst_sync_n) ? coarse_preload : coarse_held;
  assign fine   = (fresh || !rst_sync_n) ? fine_preload   : fine_filtered;

  // Integral set from the first long swing, which ends acquisition
  logic               swing_load;
  logic [21:0]        swing_value;
  logic signed [19:0] control;

  // Gear: acquisition ends after GEAR_REVERSALS sign reversals of the tap
  // sum, each within GEAR_GAP cycles of the previous one, or when the first
  // long swing has set the integral. A realignment or a dropout resumes in the
  // gear the loop was in.
  localparam logic [3:0] GEAR_REVERSALS = 4'd8;
  localparam logic [4:0] GEAR_GAP       = 5'd16;

  logic       last_positive, seen_sign;
  logic [3:0] reversals;
  logic [4:0] gap;
  logic       reversal;

  assign reversal = seen_sign && tap_sum != 0 && ((tap_sum > 0) != last_positive);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      acquire       <= 1'b0;
      seen_sign     <= 1'b0;
      last_positive <= 1'b0;
      reversals     <= '0;
      gap           <= '0;
    end else if (idle || realign_request || frozen) begin
      if (idle) acquire <= gear_preload;
      seen_sign     <= 1'b0;
      reversals     <= '0;
      gap           <= '0;
    end else if (swing_load) begin
      acquire <= 1'b0;
    end else if (run && acquire) begin
      if (tap_sum != 0) begin
        seen_sign     <= 1'b1;
        last_positive <= tap_sum > 0;
      end

      if (reversal) begin
        reversals <= (gap < GEAR_GAP || reversals == 0) ? reversals + 1'b1 : 4'd1;
        gap       <= '0;
      end else if (gap != GEAR_GAP) begin
        gap <= gap + 1'b1;
      end

      if (reversal && reversals == GEAR_REVERSALS - 4'd1 && gap < GEAR_GAP)
        acquire <= 1'b0;
    end

  // Frequency from the first long swing
  swing_mean u_swing_mean (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .clear    (idle || realign_request || frozen),
    .active   (run && acquire),
    .reversal (reversal),
    .positive (tap_sum > 0),
    .control  (control),
    .load     (swing_load),
    .value    (swing_value)
  );

  // After a dropout the codes still hold the right frequency, and the loop
  // only has to slew out the phase error that the realignment leaves. The
  // integral is held until the tap sum first changes sign, or for at most
  // PULL_LONGEST cycles, so that it does not wind up during the slew and
  // overshoot.
  localparam logic [7:0] PULL_LONGEST = 8'd255;

  logic       pulling, pull_seen, pull_positive;
  logic [7:0] pull_cycles;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      pulling       <= 1'b0;
      pull_seen     <= 1'b0;
      pull_positive <= 1'b0;
      pull_cycles   <= '0;
    end else if (frozen) begin
      pulling     <= 1'b1;
      pull_seen   <= 1'b0;
      pull_cycles <= '0;
    end else if (idle) begin
      pulling <= 1'b0;
    end else if (run && pulling) begin
      pull_cycles <= pull_cycles + 1'b1;
      if (pull_cycles == PULL_LONGEST) pulling <= 1'b0;
      if (tap_sum != 0) begin
        if (!pull_seen) begin
          pull_seen     <= 1'b1;
          pull_positive <= tap_sum > 0;
        end else if ((tap_sum > 0) != pull_positive) begin
          pulling <= 1'b0;
        end
      end
    end

  // Loop filter. The integral's six lowest bits are below the lock
  // detector's resolution.
  // verilator lint_off UNUSEDSIGNAL
  logic [21:0] integral;
  // verilator lint_on UNUSEDSIGNAL
  logic        integral_at_end;

  loop_filter u_loop_filter (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .load             (idle),
    .settle           (swing_load),
    .settle_value     (swing_value),
    .run              (run),
    .early            (early),
    .kp               (acquire ? kp_acquire : kp_track),
    .ki               (pulling ? 10'd0 : acquire ? ki_acquire : ki_track),
    .iir_shift        (iir_shift),
    .feed             (feed),
    .integral_preload (integral_preload),
    .integral         (integral),
    .integral_at_end  (integral_at_end),
    .control          (control),
    .fine             (fine_filtered)
  );

  assign integral_code = integral[21:12];

  // Lock detector, cleared while the loop is held
  logic lock_judged;

  lock_detector u_lock_detector (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .clear       (!run),
    .forget      (idle),
    .run         (run),
    .code        (integral[21:6]),
    .code_at_end (integral_at_end),
    .tap_sum     (tap_sum),
    .early       (early),
    .fraction    (fraction),
    .slip        (slip),
    .tap_bits    (tap_bits),
    .probed      (probed),
    .displaced   (displaced),
    .probe       (probe),
    .probe_bit   (probe_bit),
    .loop_early  (loop_early),
    .lock        (lock_judged)
  );

  assign lock = lock_judged && !frozen;

endmodule
