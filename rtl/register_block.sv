// Host register block, pclk domain. Writes land in a staged copy that the
// loop never sees. Writing apply checks the staged copy and, if every value is
// in range, makes it the accepted copy and sends it to clk whole, so a value
// split over two words can never reach the loop half written. Commands travel
// with the accepted copy, and a refused apply or a command sent while the
// last one is still in flight only sets a sticky flag.
module register_block #(
  parameter logic [23:0] RATIO_LOW_LIMIT  = 24'h333333,
  parameter logic [23:0] RATIO_HIGH_LIMIT = 24'hcccccc,
  parameter logic [15:0] DEPTH_LIMIT      = 16'd19200,
  parameter logic [15:0] HALF_PERIOD_MIN  = 16'd16,
  parameter logic [15:0] GATE_MIN         = 16'd63,
  parameter logic [172:0] DEFAULTS        = '0
) (
  input  logic         pclk,
  input  logic         rst_n,
  input  logic [5:0]   addr,
  input  logic [15:0]  wdata,
  input  logic         write,
  output logic [15:0]  rdata,

  output logic         enable,
  output logic         send,
  output logic [2:0]   command,
  output logic [172:0] settings,
  input  logic         busy,
  input  logic         timed_out,

  input  logic [91:0]  status,
  input  logic         lock,
  input  logic         loss_of_lock,
  input  logic         dropout
);

  // Addresses
  localparam logic [5:0] CONTROL = 6'h00, MODE = 6'h01, RATIO_LOW = 6'h02, RATIO_HIGH = 6'h03,
                         SPREAD_DEPTH = 6'h04, SPREAD_HALF_PERIOD = 6'h05,
                         KP_TRACK = 6'h06, KI_TRACK = 6'h07, KP_ACQUIRE = 6'h08, KI_ACQUIRE = 6'h09,
                         FILTER = 6'h0a, MONITOR_GATE = 6'h0b, COARSE_PRELOAD = 6'h0c,
                         INTEGRAL_LOW = 6'h0d, INTEGRAL_HIGH = 6'h0e, GAIN_REFERENCE = 6'h0f,
                         STATUS = 6'h10, CALIBRATION = 6'h11, FINE_SPAN = 6'h12, GAIN_SCALE = 6'h13,
                         FEED_GAIN_LOW = 6'h14, FEED_GAIN_HIGH = 6'h15, MONITOR_COUNT = 6'h16,
                         MONITOR_STATUS = 6'h17, FINE_CODE = 6'h18;

  // Staged settings
  logic [23:0] ratio;
  logic        spread_on, fir_mode, bypass, open_loop, gear;
  logic [15:0] depth, half_period, gate;
  logic [9:0]  kp_track, ki_track, kp_acquire, ki_acquire;
  logic [2:0]  iir_shift;
  logic [4:0]  dither_shift;
  logic [1:0]  threshold_width;
  logic [1:0]  align;
  logic [5:0]  coarse_preload;
  logic [21:0] integral_preload;
  logic [7:0]  gain_reference, span_preload;
  logic [172:0] staged;

  assign staged = {threshold_width, ratio, spread_on, depth, half_period, kp_track, ki_track,
                   kp_acquire, ki_acquire, iir_shift, dither_shift, gate, align, fir_mode, bypass, open_loop, gear,
                   coarse_preload, integral_preload, gain_reference, span_preload};

  // Range checks on the staged copy
  logic [24:0] spread_bottom;
  logic        ratio_bad, spread_bad, other_bad;

  assign spread_bottom = {1'b0, ratio} - {1'b0, depth, 8'd0};
  assign ratio_bad  = ratio < RATIO_LOW_LIMIT || ratio > RATIO_HIGH_LIMIT;
  assign spread_bad = spread_on && (depth > DEPTH_LIMIT || half_period < HALF_PERIOD_MIN
                                    || spread_bottom[24] || spread_bottom[23:0] < RATIO_LOW_LIMIT);
  assign other_bad  = gate < GATE_MIN || gain_reference == 0 || (bypass && span_preload == 0);

  // Writes
  logic apply, refused, refused_ratio, refused_spread, refused_other, refused_busy, lost_handshake;
  logic loss_seen, sent_toggle, settings_waiting;

  assign apply = write && addr == CONTROL && wdata[0];

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b1;
      {threshold_width, ratio, spread_on, depth, half_period, kp_track, ki_track,
       kp_acquire, ki_acquire, iir_shift, dither_shift, gate, align, fir_mode, bypass, open_loop, gear,
       coarse_preload, integral_preload, gain_reference, span_preload} <= DEFAULTS;
    end else if (write) begin
      case (addr)
        MODE: begin
          spread_on <= wdata[0];
          fir_mode  <= wdata[1];
          bypass    <= wdata[2];
          open_loop <= wdata[3];
          gear      <= wdata[4];
          align     <= wdata[6:5];
          enable    <= wdata[8];
        end
        RATIO_LOW:          ratio[15:0]             <= wdata;
        RATIO_HIGH:         ratio[23:16]            <= wdata[7:0];
        SPREAD_DEPTH:       depth                   <= wdata;
        SPREAD_HALF_PERIOD: half_period             <= wdata;
        KP_TRACK:           kp_track                <= wdata[9:0];
        KI_TRACK:           ki_track                <= wdata[9:0];
        KP_ACQUIRE:         kp_acquire              <= wdata[9:0];
        KI_ACQUIRE:         ki_acquire              <= wdata[9:0];
        FILTER: begin
          iir_shift       <= wdata[2:0];
          threshold_width <= wdata[5:4];
          dither_shift    <= wdata[12:8];
        end
        MONITOR_GATE:       gate                    <= wdata;
        COARSE_PRELOAD:     coarse_preload          <= wdata[5:0];
        INTEGRAL_LOW:       integral_preload[15:0]  <= wdata;
        INTEGRAL_HIGH:      integral_preload[21:16] <= wdata[5:0];
        GAIN_REFERENCE: begin
          gain_reference <= wdata[7:0];
          span_preload   <= wdata[15:8];
        end
        default: ;
      endcase
    end

  // Commands and the accepted copy
  logic [2:0] asked;

  assign asked = (write && addr == CONTROL) ? wdata[2:0] : 3'b000;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      settings       <= DEFAULTS;
      send           <= 1'b0;
      command        <= '0;
      refused        <= 1'b0;
      refused_ratio  <= 1'b0;
      refused_spread <= 1'b0;
      refused_other  <= 1'b0;
      refused_busy   <= 1'b0;
      lost_handshake <= 1'b0;
      loss_seen      <= 1'b0;
      sent_toggle    <= 1'b0;
    end else begin
      send <= 1'b0;

      if (asked != 0) begin
        if (busy || send || (apply && settings_waiting)) begin
          refused_busy <= 1'b1;
        end else if (apply && (ratio_bad || spread_bad || other_bad)) begin
          refused        <= 1'b1;
          refused_ratio  <= ratio_bad;
          refused_spread <= spread_bad;
          refused_other  <= other_bad;
        end else begin
          send    <= 1'b1;
          command <= asked;
          if (apply) begin
            settings    <= staged;
            sent_toggle <= !sent_toggle;
          end
        end
      end

      if (timed_out)    lost_handshake <= 1'b1;
      if (loss_of_lock) loss_seen      <= 1'b1;

      if (write && addr == CONTROL && wdata[3]) begin
        refused        <= 1'b0;
        refused_ratio  <= 1'b0;
        refused_spread <= 1'b0;
        refused_other  <= 1'b0;
        refused_busy   <= 1'b0;
        lost_handshake <= 1'b0;
        loss_seen      <= 1'b0;
      end
    end

  // Status from clk, in the order sscg_digital packs it
  logic        cal_fail, loop_ready, acquire, monitor_void, monitor_timed_out, monitor_sequence;
  logic        applied_toggle, overload_seen;
  logic [1:0]  failures;
  logic [3:0]  voids;
  logic [5:0]  band;
  logic [7:0]  span;
  logic [15:0] gain_scale;
  logic [19:0] feed_gain;
  logic [17:0] monitor_count;
  logic [9:0]  fine;

  assign {cal_fail, loop_ready, acquire, failures, voids, band, span, gain_scale, feed_gain,
          monitor_count, monitor_void, monitor_timed_out, monitor_sequence, fine, applied_toggle, overload_seen} = status;

  // An accepted copy is waiting in clk until the triangle's top
  assign settings_waiting = sent_toggle != applied_toggle;

  // Reads
  always_comb
    case (addr)
      CONTROL:            rdata = {15'd0, busy};
      MODE:               rdata = {7'd0, enable, 1'b0, align, gear, open_loop, bypass, fir_mode, spread_on};
      RATIO_LOW:          rdata = ratio[15:0];
      RATIO_HIGH:         rdata = {8'd0, ratio[23:16]};
      SPREAD_DEPTH:       rdata = depth;
      SPREAD_HALF_PERIOD: rdata = half_period;
      KP_TRACK:           rdata = {6'd0, kp_track};
      KI_TRACK:           rdata = {6'd0, ki_track};
      KP_ACQUIRE:         rdata = {6'd0, kp_acquire};
      KI_ACQUIRE:         rdata = {6'd0, ki_acquire};
      FILTER:             rdata = {3'd0, dither_shift, 2'd0, threshold_width, 1'b0, iir_shift};
      MONITOR_GATE:       rdata = gate;
      COARSE_PRELOAD:     rdata = {10'd0, coarse_preload};
      INTEGRAL_LOW:       rdata = integral_preload[15:0];
      INTEGRAL_HIGH:      rdata = {10'd0, integral_preload[21:16]};
      GAIN_REFERENCE:     rdata = {span_preload, gain_reference};
      STATUS:             rdata = {overload_seen, lost_handshake, refused_busy, refused_other, refused_spread,
                                   refused_ratio, refused, loss_seen, busy, settings_waiting, acquire, loop_ready,
                                   dropout, cal_fail, loss_of_lock, lock};
      CALIBRATION:        rdata = {voids, 2'd0, failures, 2'd0, band};
      FINE_SPAN:          rdata = {8'd0, span};
      GAIN_SCALE:         rdata = gain_scale;
      FEED_GAIN_LOW:      rdata = feed_gain[15:0];
      FEED_GAIN_HIGH:     rdata = {12'd0, feed_gain[19:16]};
      MONITOR_COUNT:      rdata = monitor_count[15:0];
      MONITOR_STATUS:     rdata = {9'd0, monitor_sequence, monitor_timed_out, monitor_void, 2'd0, monitor_count[17:16]};
      FINE_CODE:          rdata = {6'd0, fine};
      default:            rdata = 16'd0;
    endcase

endmodule
