// Digital top of the clock generator with its three clock domains: clk (the
// 60 MHz clk_logic) runs the loop, calibration and triangle, clk_mon (the
// prescaler output, which keeps running when the reference stops) runs the
// monitor counter, the dropout detector and the lock outputs, and pclk runs
// the host registers. A few flops on tap 0's divider output check for slips
// and missed reference cycles. Every domain takes reset asynchronously and
// releases it through its own synchroniser.
module sscg_digital (
  input  logic        clk,
  input  logic        clk_mon,
  input  logic        pclk,
  input  logic        rst_n,

  input  logic [3:0]  early,
  input  logic        tap0,

  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,

  output logic [3:0]  mc,
  output logic [3:0]  realign,
  output logic [5:0]  coarse,
  output logic [9:0]  fine,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_fail,
  output logic        en
);

  // Reset values of the settings, shared by the host copy and the clk copy
  localparam logic [15:0] DEPTH_DEFAULT       = 16'd8738;
  localparam logic [15:0] HALF_PERIOD_DEFAULT = 16'd1000;
  localparam logic [23:0] STEP_DEFAULT =
    24'((32'(DEPTH_DEFAULT) * 256 + 32'(HALF_PERIOD_DEFAULT) / 2) / 32'(HALF_PERIOD_DEFAULT));

  localparam logic [172:0] DEFAULTS = {
    2'd2,                // threshold dither over T/6, with spreading off
    24'haaaaab,          // ratio, 2/3
    1'b1,                // spreading on
    DEPTH_DEFAULT,       // depth, 2^-16 of the fraction (-5000 ppm)
    HALF_PERIOD_DEFAULT, // half period, reference cycles (30 kHz)
    10'd86, 10'd76,      // kp, ki tracking
    10'd112, 10'd1023,   // kp, ki acquisition
    3'd4, 5'd8,          // IIR shift, dither shift
    16'd2047,            // monitor gate less one
    2'd0,                // monitor alignment
    1'b1,                // FIR mode
    1'b0, 1'b0,          // bypass, open loop
    1'b1,                // start in the acquisition gear
    6'd32,               // coarse preload
    22'h200000,          // integral preload, 512.0
    8'd15, 8'd15         // gain reference span, span preload
  };

  // Reset release, one synchroniser a domain
  logic rst_clk_n, rst_mon_n, rst_pclk_n;

  reset_sync u_reset_clk  (.clk(clk),     .rst_n(rst_n), .rst_sync_n(rst_clk_n));
  reset_sync u_reset_mon  (.clk(clk_mon), .rst_n(rst_n), .rst_sync_n(rst_mon_n));
  reset_sync u_reset_pclk (.clk(pclk),    .rst_n(rst_n), .rst_sync_n(rst_pclk_n));

  //--------------------------------------------------------------------------
  // pclk: registers
  //--------------------------------------------------------------------------

  logic         host_send, host_busy, host_timed_out;
  logic [2:0]   host_command;
  logic [172:0] host_settings;
  logic [91:0]  status_clk, status_pclk;
  logic         lock_pclk, loss_pclk, dropout_pclk;
  logic         dropout, stopped, mon_lock, mon_loss;

  bit_sync u_lock_pclk    (.clk(pclk), .rst_n(rst_pclk_n), .d(lock),         .q(lock_pclk));
  bit_sync u_loss_pclk    (.clk(pclk), .rst_n(rst_pclk_n), .d(loss_of_lock), .q(loss_pclk));
  bit_sync u_dropout_pclk (.clk(pclk), .rst_n(rst_pclk_n), .d(dropout),      .q(dropout_pclk));

  register_block #(.DEFAULTS(DEFAULTS)) u_registers (
    .pclk         (pclk),
    .rst_n        (rst_pclk_n),
    .addr         (addr),
    .wdata        (wdata),
    .write        (write),
    .rdata        (rdata),
    .enable       (en),
    .send         (host_send),
    .command      (host_command),
    .settings     (host_settings),
    .busy         (host_busy),
    .timed_out    (host_timed_out),
    .status       (status_pclk),
    .lock         (lock_pclk),
    .loss_of_lock (loss_pclk),
    .dropout      (dropout_pclk)
  );

  // Settings and commands to clk, status back
  logic [175:0] received;
  logic         received_valid;
  // The status word is resent whenever it can be, so nothing waits on it
  // verilator lint_off UNUSEDSIGNAL
  logic         status_busy, status_timed_out, status_valid;
  // verilator lint_on UNUSEDSIGNAL

  handshake #(.WIDTH(176), .TIMEOUT(255)) u_settings_crossing (
    .source_clk   (pclk),
    .source_rst_n (rst_pclk_n),
    .send         (host_send),
    .source_data  ({host_command, host_settings}),
    .busy         (host_busy),
    .timed_out    (host_timed_out),
    .target_clk   (clk),
    .target_rst_n (rst_clk_n),
    .target_data  (received),
    .target_valid (received_valid)
  );

  // The status word is sent again whenever the last one has arrived
  handshake #(.WIDTH(92), .TIMEOUT(255)) u_status_crossing (
    .source_clk   (clk),
    .source_rst_n (rst_clk_n),
    .send         (1'b1),
    .source_data  (status_clk),
    .busy         (status_busy),
    .timed_out    (status_timed_out),
    .target_clk   (pclk),
    .target_rst_n (rst_pclk_n),
    .target_data  (status_pclk),
    .target_valid (status_valid)
  );

  //--------------------------------------------------------------------------
  // clk: settings in force
  //--------------------------------------------------------------------------

  logic [172:0] active, pending;
  logic         pending_ready, step_start, step_done;
  logic [23:0]  step, pending_step, step_quotient;
  logic         realign_request, restart, host_request, host_start, applied_toggle;
  logic         top;

  // The depth acts through the step, worked out from the pending copy
  // verilator lint_off UNUSEDSIGNAL
  logic [15:0] depth;
  // verilator lint_on UNUSEDSIGNAL
  logic [23:0] ratio;
  logic        spread_on, fir_mode, bypass, open_loop, gear;
  logic [15:0] half_period, gate_less_one;
  logic [9:0]  kp_track, ki_track, kp_acquire, ki_acquire;
  logic [2:0]  iir_shift;
  logic [4:0]  dither_shift;
  logic [1:0]  threshold_width;
  logic [1:0]  align;
  logic [5:0]  coarse_preload;
  logic [21:0] integral_preload;
  logic [7:0]  gain_reference, span_preload;

  assign {threshold_width, ratio, spread_on, depth, half_period, kp_track, ki_track,
          kp_acquire, ki_acquire, iir_shift, dither_shift, gate_less_one, align, fir_mode, bypass, open_loop, gear,
          coarse_preload, integral_preload, gain_reference, span_preload} = active;

  // Fields of the pending copy that matter before it applies
  logic [15:0] pending_depth, pending_half;
  logic        pending_fir, pending_bypass, pending_open;

  assign pending_depth  = pending[145:130];
  assign pending_half   = pending[129:114];
  assign pending_fir    = pending[47];
  assign pending_bypass = pending[46];
  assign pending_open   = pending[45];

  // Triangle step for the pending depth and rate, worked out before they apply
  serial_divide #(.WIDTH(24)) u_step_divide (
    .clk      (clk),
    .rst_n    (rst_clk_n),
    .start    (step_start),
    .dividend ({pending_depth, 8'd0} + {9'd0, pending_half[15:1]}),
    .divisor  ({8'd0, pending_half}),
    .quotient (step_quotient),
    .done     (step_done)
  );

  // Received settings wait for the triangle's top, where the offset is zero;
  // with spreading off the top is every cycle
  logic apply_now;

  assign apply_now = pending_ready && top;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      active          <= DEFAULTS;
      pending         <= DEFAULTS;
      step            <= STEP_DEFAULT;
      pending_step    <= STEP_DEFAULT;
      pending_ready   <= 1'b0;
      step_start      <= 1'b0;
      realign_request <= 1'b0;
      restart         <= 1'b0;
      host_request    <= 1'b0;
      applied_toggle  <= 1'b0;
    end else begin
      step_start      <= 1'b0;
      realign_request <= 1'b0;
      restart         <= 1'b0;

      if (received_valid) begin
        if (received[175]) restart      <= 1'b1;
        if (received[174]) host_request <= 1'b1;
        if (received[173]) begin
          pending       <= received[172:0];
          pending_ready <= 1'b0;
          step_start    <= 1'b1;
        end
      end else if (step_done) begin
        pending_ready <= 1'b1;
        pending_step  <= step_quotient;
      end else if (apply_now) begin
        applied_toggle  <= !applied_toggle;
        pending_ready   <= 1'b0;
        active          <= pending;
        step            <= pending_step;
        realign_request <= pending_fir != fir_mode;
        restart         <= {pending_bypass, pending_open} != {bypass, open_loop};
      end

      if (host_start) host_request <= 1'b0;
    end

  //--------------------------------------------------------------------------
  // clk: domain crossings from clk_mon and tap 0
  //--------------------------------------------------------------------------

  logic heartbeat, heartbeat_clk, heartbeat_last, alive;
  logic [3:0] beat_gap;
  logic dropout_clk, acknowledge, reference_toggle;
  logic missed_toggle, slip;
  logic core_lock, mon_lock_clk;

  bit_sync u_heartbeat_sync (.clk(clk), .rst_n(rst_clk_n), .d(heartbeat),  .q(heartbeat_clk));
  bit_sync u_dropout_sync   (.clk(clk), .rst_n(rst_clk_n), .d(dropout),    .q(dropout_clk));
  bit_sync u_mon_lock_sync  (.clk(clk), .rst_n(rst_clk_n), .d(mon_lock),   .q(mon_lock_clk));

  // clk_mon alive: its heartbeat changes every four clk_mon cycles
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      heartbeat_last <= 1'b0;
      beat_gap       <= 4'd15;
      alive          <= 1'b0;
    end else begin
      heartbeat_last <= heartbeat_clk;
      if (heartbeat_clk != heartbeat_last) beat_gap <= '0;
      else if (beat_gap != 4'd15)          beat_gap <= beat_gap + 1'b1;
      alive <= beat_gap < 4'd12;
    end

  // Reference toggle for clk_mon and tap 0, acknowledge of a held dropout
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      reference_toggle <= 1'b0;
      acknowledge      <= 1'b0;
    end else begin
      reference_toggle <= !reference_toggle;
      acknowledge      <= dropout_clk && !core_lock;
    end

  //--------------------------------------------------------------------------
  // clk: monitor control, shared by calibration and the host
  //--------------------------------------------------------------------------

  logic        cal_monitor_start, cal_needs_monitor, host_owns;
  logic [16:0] cal_monitor_cycles;
  logic        monitor_busy, monitor_done, monitor_void, monitor_timed_out, monitor_gate;
  logic [17:0] monitor_count;
  logic [18:0] mon_result, mon_result_clk;
  logic        mon_send, mon_result_valid;

  // clk_mon sends a count and forgets it; clk does the waiting and the timeout
  // verilator lint_off UNUSEDSIGNAL
  logic        mon_busy, mon_timed_out;
  // verilator lint_on UNUSEDSIGNAL
  logic        falling, bottom, spreading;

  assign host_start = host_request && !monitor_busy && !cal_needs_monitor && !cal_monitor_start;

  monitor_control u_monitor_control (
    .clk          (clk),
    .rst_n        (rst_clk_n),
    .start        (cal_monitor_start || host_start),
    .cycles       (host_start ? 17'(gate_less_one) + 17'd1 : cal_monitor_cycles),
    .align        (host_start ? align : 2'd0),
    .top          (top),
    .bottom       (bottom || !spreading),
    .alive        (alive),
    .result_valid (mon_result_valid),
    .result       (mon_result_clk),
    .gate         (monitor_gate),
    .busy         (monitor_busy),
    .done         (monitor_done),
    .count        (monitor_count),
    .void_gate    (monitor_void),
    .timed_out    (monitor_timed_out)
  );

  // Host's last result
  logic [17:0] host_count;
  logic        host_void, host_timeout, host_sequence;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      host_owns     <= 1'b0;
      host_count    <= '0;
      host_void     <= 1'b0;
      host_timeout  <= 1'b0;
      host_sequence <= 1'b0;
    end else begin
      if (host_start) host_owns <= 1'b1;
      if (monitor_done && host_owns) begin
        host_owns     <= 1'b0;
        host_count    <= monitor_count;
        host_void     <= monitor_void;
        host_timeout  <= monitor_timed_out;
        host_sequence <= !host_sequence;
      end
    end

  //--------------------------------------------------------------------------
  // clk: calibration and loop
  //--------------------------------------------------------------------------

  logic        loop_ready, scaled, running, acquire, overload;
  logic signed [3:0] tap_sum;
  logic [9:0]  integral_code;
  logic [5:0]  band, cal_coarse;
  logic [9:0]  cal_fine;
  logic [7:0]  span;
  logic [15:0] gain_scale;
  logic [19:0] feed_gain;
  logic [1:0]  failures;
  logic [3:0]  voids;

  calibration u_calibration (
    .clk               (clk),
    .rst_n             (rst_clk_n),
    .restart           (restart),
    .skip              (bypass || open_loop),
    .ratio             (ratio),
    .coarse_preload    (coarse_preload),
    .span_preload      (span_preload),
    .gain_reference    (gain_reference),
    .alive             (alive),
    .dropout           (dropout_clk),
    .monitor_start     (cal_monitor_start),
    .monitor_cycles    (cal_monitor_cycles),
    .monitor_busy      (monitor_busy),
    .monitor_done      (monitor_done && !host_owns),
    .monitor_count     (monitor_count),
    .monitor_void      (monitor_void),
    .monitor_timed_out (monitor_timed_out),
    .integral_code     (integral_code),
    .locked            (core_lock),
    .running           (running),
    .loop_ready        (loop_ready),
    .coarse_code       (cal_coarse),
    .fine_code         (cal_fine),
    .band              (band),
    .span              (span),
    .gain_scale        (gain_scale),
    .feed_gain         (feed_gain),
    .scaled            (scaled),
    .cal_fail          (cal_fail),
    .failures          (failures),
    .voids             (voids)
  );

  assign cal_needs_monitor = !loop_ready && !cal_fail;

  // Gains scaled by the measured fine range
  function automatic logic [9:0] scaled_gain(input logic [9:0] gain, input logic [15:0] scale);
    logic [18:0] product;
    product = 19'((27'(gain) * 27'(scale) + 27'd128) >> 8);
    return (product > 19'd1023) ? 10'd1023 : product[9:0];
  endfunction

  logic [9:0] kp_track_used, ki_track_used, kp_acquire_used, ki_acquire_used;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      kp_track_used   <= '0;
      ki_track_used   <= '0;
      kp_acquire_used <= '0;
      ki_acquire_used <= '0;
    end else begin
      kp_track_used   <= scaled_gain(kp_track, gain_scale);
      ki_track_used   <= scaled_gain(ki_track, gain_scale);
      kp_acquire_used <= scaled_gain(kp_acquire, gain_scale);
      ki_acquire_used <= scaled_gain(ki_acquire, gain_scale);
    end

  // Triangle and two-point feed
  logic [23:0] offset;
  logic signed [15:0] feed;
  logic [19:0] feed_trim;
  logic signed [19:0] correlation;

  // A gate aligned with the top or bottom starts at once while the triangle
  // is still
  assign spreading = spread_on && loop_ready && !open_loop;

  triangle u_triangle (
    .clk         (clk),
    .rst_n       (rst_clk_n),
    .enable      (spreading),
    .step        (step),
    .half_period (half_period),
    .offset      (offset),
    .falling     (falling),
    .top         (top),
    .bottom      (bottom)
  );

  logic [19:0] feed_size;

  assign feed_size = 20'((44'(offset) * 44'(feed_trim) + 44'h800000) >> 24);

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) feed <= '0;
    else            feed <= (feed_size > 20'd32767) ? -16'sd32767 : -$signed({1'b0, feed_size[14:0]});

  // Feed trim: over a period, a feed too small leaves the taps late while the
  // fraction rises and early while it falls
  localparam logic signed [19:0] TRIM_THRESHOLD = 20'sd64;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      feed_trim   <= '0;
      correlation <= '0;
    end else if (scaled) begin
      feed_trim   <= feed_gain;
      correlation <= '0;
    end else if (spread_on && loop_ready) begin
      if (top) begin
        correlation <= '0;
        if (correlation > TRIM_THRESHOLD)        feed_trim <= feed_trim + (feed_trim >> 7);
        else if (correlation < -TRIM_THRESHOLD)  feed_trim <= feed_trim - (feed_trim >> 7);
      end else if (core_lock) begin
        correlation <= falling ? correlation - 20'(tap_sum) : correlation + 20'(tap_sum);
      end
    end

  sscg_logic u_logic (
    .clk                (clk),
    .rst_n              (rst_clk_n),
    .early              (early),
    .start              (loop_ready && !open_loop),
    .realign_request    (realign_request),
    .freeze             (stopped),
    .hold               (dropout_clk),
    .slip               (slip),
    .fir_mode           (fir_mode),
    .fraction           (ratio - offset),
    .dither_shift       (dither_shift),
    .threshold_width    (spread_on ? 2'd0 : threshold_width),
    .feed               (feed),
    .coarse_preload     (open_loop ? coarse_preload : cal_coarse),
    .integral_preload   ((open_loop || bypass) ? integral_preload : {cal_fine, 12'd0}),
    .gear_preload       (gear),
    .kp_track           (kp_track_used),
    .ki_track           (ki_track_used),
    .kp_acquire         (kp_acquire_used),
    .ki_acquire         (ki_acquire_used),
    .iir_shift          (iir_shift),
    .mc                 (mc),
    .realign            (realign),
    .coarse             (coarse),
    .fine               (fine),
    .lock               (core_lock),
    .acquire            (acquire),
    .running            (running),
    .tap_sum            (tap_sum),
    .integral_code      (integral_code),
    .modulator_overload (overload)
  );

  // Modulator overload, held until the next reset
  logic overload_seen;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n)    overload_seen <= 1'b0;
    else if (overload) overload_seen <= 1'b1;

  // The core's lock is an AND of three flops, which can pulse when two of
  // them change on one edge, so it leaves clk from a flop of its own.
  logic core_lock_sent;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) core_lock_sent <= 1'b0;
    else            core_lock_sent <= core_lock;

  // A clk_mon that stops with lock up cannot lower its own lock output, so
  // clk takes it down through the alive flag and raises loss of lock.
  logic dco_lost, alive_last;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      dco_lost   <= 1'b0;
      alive_last <= 1'b0;
    end else begin
      alive_last <= alive;
      if (core_lock && alive)                        dco_lost <= 1'b0;
      else if (alive_last && !alive && mon_lock_clk) dco_lost <= 1'b1;
    end

  assign lock         = mon_lock && alive;
  assign loss_of_lock = mon_loss || dco_lost || (mon_lock && !alive);

  assign status_clk = {cal_fail, loop_ready, acquire, failures, voids, band, span, gain_scale, feed_trim,
                       host_count, host_void, host_timeout, host_sequence, fine, applied_toggle, overload_seen};

  //--------------------------------------------------------------------------
  // clk_mon: dropout, lock outputs and the monitor counter
  //--------------------------------------------------------------------------

  logic detected;

  dropout_detector u_dropout (
    .clk_mon          (clk_mon),
    .rst_n            (rst_mon_n),
    .reference_toggle (reference_toggle),
    .missed_toggle    (missed_toggle),
    .core_lock        (core_lock_sent),
    .acknowledge      (acknowledge),
    .dropout          (dropout),
    .stopped          (stopped),
    .detected         (detected),
    .lock             (mon_lock),
    .loss_of_lock     (mon_loss),
    .heartbeat        (heartbeat)
  );

  monitor_counter u_monitor_counter (
    .clk_mon (clk_mon),
    .rst_n   (rst_mon_n),
    .gate    (monitor_gate),
    .dropout (dropout || detected),
    .send    (mon_send),
    .result  (mon_result)
  );

  handshake #(.WIDTH(19), .TIMEOUT(255)) u_monitor_crossing (
    .source_clk   (clk_mon),
    .source_rst_n (rst_mon_n),
    .send         (mon_send),
    .source_data  (mon_result),
    .busy         (mon_busy),
    .timed_out    (mon_timed_out),
    .target_clk   (clk),
    .target_rst_n (rst_clk_n),
    .target_data  (mon_result_clk),
    .target_valid (mon_result_valid)
  );

  //--------------------------------------------------------------------------
  // tap 0
  //--------------------------------------------------------------------------

  tap_monitor u_tap_monitor (
    .tap0             (tap0),
    .rst_n            (rst_n),
    .reference_toggle (reference_toggle),
    .missed_toggle    (missed_toggle)
  );

  slip_check u_slip_check (
    .clk   (clk),
    .tap0  (tap0),
    .rst_n (rst_n),
    .hold  (realign[0]),
    .slip  (slip)
  );

endmodule
