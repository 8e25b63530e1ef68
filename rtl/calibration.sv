// Cold-start calibration, clk domain. A binary search over the coarse code,
// with the fine code at mid-range, compares a 64-cycle monitor count with the
// target for the current ratio. Two 150-cycle gates at the fine code's ends
// then give the whole fine range in counts (span), from which the gains and
// the two-point feed are scaled, and the loop starts from the fine code that
// those two counts put at the target, corrected for the fine curve's bow. The
// search runs again if the integral then stays at an end or the loop stays
// unlocked for too long (a loop that slips far outside its range pulls its
// integral nowhere), and cal_fail is set after FAILURES such searches, on a
// target out of reach, on a dead clk_mon, or on VOIDS gates spoilt by dropouts.
module calibration #(
  parameter int SETTLE     = 15,
  parameter int STEP_GATE  = 150,
  parameter int ALIVE_WAIT = 480,
  parameter int REACH      = 2,
  parameter int MIN_SPAN   = 4,
  parameter int END_LIMIT  = 1024,
  parameter int UNLOCKED_LIMIT = 2048,
  parameter int FAILURES   = 3,
  parameter int VOIDS      = 15,
  parameter int FEED_UNIT  = 613800
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        skip,
  input  logic [23:0] ratio,
  input  logic [5:0]  coarse_preload,
  input  logic [7:0]  span_preload,
  input  logic [7:0]  gain_reference,
  input  logic        alive,
  input  logic        dropout,

  output logic        monitor_start,
  output logic [16:0] monitor_cycles,
  input  logic        monitor_busy,
  input  logic        monitor_done,
  input  logic [17:0] monitor_count,
  input  logic        monitor_void,
  input  logic        monitor_timed_out,

  input  logic [9:0]  integral_code,
  input  logic        locked,
  input  logic        running,
  output logic        loop_ready,
  output logic [5:0]  coarse_code,
  output logic [9:0]  fine_code,

  output logic [5:0]  band,
  output logic [7:0]  span,
  output logic [15:0] gain_scale,
  output logic [19:0] feed_gain,
  output logic        scaled,
  output logic        cal_fail,
  output logic [1:0]  failures,
  output logic [3:0]  voids
);

  typedef enum logic [2:0] {ALIVE, SETTLING, MEASURING, SCALING, RUNNING, FAILED} state_t;
  typedef enum logic [1:0] {SEARCH, EDGE, STEP_LOW, STEP_HIGH} trial_t;

  state_t      state;
  trial_t      trial;
  logic [8:0]  waited;
  logic [2:0]  bit_index;
  logic [5:0]  kept;
  logic [9:0]  fine_start;
  logic [17:0] low_count;
  logic [10:0] at_end;
  logic [11:0] unlocked;

  // Trial codes
  logic [5:0] trial_code;

  assign trial_code = (trial == SEARCH) ? (kept | (6'd1 << bit_index)) : kept;

  always_comb begin
    coarse_code = (state == RUNNING || state == SCALING) ? band : trial_code;
    case (trial)
      STEP_LOW:  fine_code = 10'd0;
      STEP_HIGH: fine_code = 10'd1023;
      default:   fine_code = 10'd512;
    endcase
    if (state == RUNNING || state == SCALING) fine_code = fine_start;
  end

  assign monitor_cycles = (trial == STEP_LOW || trial == STEP_HIGH) ? 17'(STEP_GATE) : 17'd64;

  // Count against the target (26 + ratio) * 64 / 16, both in 2^-22 counts
  logic [41:0] measured, target;
  logic        fast, beyond_slow, beyond_fast;

  assign measured    = 42'(monitor_count) << 22;
  assign target      = {13'd0, 5'd26, ratio};
  assign fast        = measured > target;
  assign beyond_slow = !fast && (target - measured) > (42'(REACH) << 22);
  assign beyond_fast = fast && (measured - target) > (42'(REACH) << 22);

  // Gain and feed scale from the span
  logic divide_start, gain_done, feed_done, gain_seen, feed_seen;
  logic [23:0] gain_quotient, feed_quotient;

  serial_divide #(.WIDTH(24)) u_gain_divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend ({8'd0, gain_reference, 8'd0} + 24'(span >> 1)),
    .divisor  ({16'd0, span}),
    .quotient (gain_quotient),
    .done     (gain_done)
  );

  serial_divide #(.WIDTH(24)) u_feed_divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (24'(FEED_UNIT) + 24'(span >> 1)),
    .divisor  ({16'd0, span}),
    .quotient (feed_quotient),
    .done     (feed_done)
  );

  // Fine code at the target, interpolated between the two step counts in
  // 1/64 count: (target - low) * 1023 / span
  logic [31:0] step_target;
  logic [23:0] above_low, start_dividend, start_quotient;
  logic        start_done, start_seen;

  assign step_target = 32'((64'({5'd26, ratio}) * 64'(STEP_GATE)) >> 22);
  assign above_low   = (step_target <= {8'd0, low_count, 6'd0}) ? 24'd0
                     : (step_target - {8'd0, low_count, 6'd0} > {10'd0, span, 6'd0}) ? {10'd0, span, 6'd0}
                     : 24'(step_target - {8'd0, low_count, 6'd0});
  assign start_dividend = 24'(above_low * 24'd1023);

  serial_divide #(.WIDTH(24)) u_start_divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (start_dividend),
    .divisor  ({10'd0, span, 6'd0}),
    .quotient (start_quotient),
    .done     (start_done)
  );

  // Bow of the fine curve. The tank's capacitance, not its frequency, falls
  // linearly with the code, so the code for the target sits above the straight
  // line by 1.5 x (span / low) x x(1 - x) of the range, where x is the straight
  // line's fraction and low is close to the target count of 250. 50 / 2^23 is
  // 1.5 / (1023 x 246).
  logic [1:0]  bow_step;
  logic [27:0] bow_product;
  logic [9:0]  bow;

  assign bow = 10'(({5'd0, bow_product} * 33'd50) >> 23);

  // Sequence
  task automatic search_again();
    state     <= SETTLING;
    trial     <= SEARCH;
    bit_index <= 3'd5;
    kept      <= '0;
    waited    <= '0;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= ALIVE;
      trial         <= SEARCH;
      waited        <= '0;
      bit_index     <= 3'd5;
      kept          <= '0;
      low_count     <= '0;
      at_end        <= '0;
      unlocked      <= '0;
      band          <= '0;
      span          <= '0;
      gain_scale    <= 16'd256;
      feed_gain     <= '0;
      scaled        <= 1'b0;
      cal_fail      <= 1'b0;
      failures      <= '0;
      voids         <= '0;
      monitor_start <= 1'b0;
      divide_start  <= 1'b0;
      gain_seen     <= 1'b0;
      feed_seen     <= 1'b0;
      start_seen    <= 1'b0;
      fine_start    <= 10'd512;
      bow_step      <= '0;
      bow_product   <= '0;
    end else if (restart) begin
      state    <= ALIVE;
      trial    <= SEARCH;
      waited   <= '0;
      cal_fail <= 1'b0;
      failures <= '0;
      voids    <= '0;
      scaled   <= 1'b0;
      monitor_start <= 1'b0;
      divide_start  <= 1'b0;
    end else begin
      monitor_start <= 1'b0;
      divide_start  <= 1'b0;
      scaled        <= 1'b0;

      case (state)
        ALIVE:
          if (skip) begin
            state        <= SCALING;
            band         <= coarse_preload;
            span         <= span_preload;
            divide_start <= 1'b1;
            gain_seen    <= 1'b0;
            feed_seen    <= 1'b0;
            start_seen   <= 1'b1;
            bow_step     <= '0;
          end else if (alive && !dropout) begin
            search_again();
          end else if (waited == 9'(ALIVE_WAIT)) begin
            state <= FAILED;
          end else begin
            waited <= waited + 1'b1;
          end

        SETTLING:
          if (waited < 9'(SETTLE)) begin
            waited <= waited + 1'b1;
          end else if (!monitor_busy && !dropout) begin
            state         <= MEASURING;
            monitor_start <= 1'b1;
          end

        MEASURING:
          if (monitor_done) begin
            waited <= '0;
            if (monitor_timed_out) begin
              state <= FAILED;
            end else if (monitor_void) begin
              if (voids == 4'(VOIDS - 1)) state <= FAILED;
              else                        search_again();
              voids <= voids + 1'b1;
            end else begin
              state <= SETTLING;
              case (trial)
                SEARCH: begin
                  if (!fast) kept <= trial_code;
                  if (bit_index != 0) begin
                    bit_index <= bit_index - 1'b1;
                  end else if (!fast && trial_code == 6'd63) begin
                    if (beyond_slow) state <= FAILED;
                    else             trial <= STEP_LOW;
                  end else if (fast && kept == 6'd0) begin
                    trial <= EDGE;
                  end else begin
                    trial <= STEP_LOW;
                  end
                end

                EDGE:
                  if (beyond_fast) state <= FAILED;
                  else             trial <= STEP_LOW;

                STEP_LOW: begin
                  low_count <= monitor_count;
                  trial     <= STEP_HIGH;
                end

                default:
                  if (monitor_count < low_count + 18'(MIN_SPAN)) begin
                    state <= FAILED;
                  end else begin
                    state        <= SCALING;
                    band         <= kept;
                    span         <= (monitor_count - low_count > 18'd255) ? 8'd255 : 8'(monitor_count - low_count);
                    divide_start <= 1'b1;
                    gain_seen    <= 1'b0;
                    feed_seen    <= 1'b0;
                    start_seen   <= 1'b0;
                    bow_step     <= '0;
                  end
              endcase
            end
          end

        SCALING: begin
          if (gain_done) begin
            gain_seen  <= 1'b1;
            gain_scale <= (gain_quotient > 24'hffff) ? 16'hffff : gain_quotient[15:0];
          end
          if (feed_done) begin
            feed_seen <= 1'b1;
            feed_gain <= (feed_quotient > 24'hfffff) ? 20'hfffff : feed_quotient[19:0];
          end
          if (start_done) begin
            bow_step   <= 2'd1;
            fine_start <= (start_quotient > 24'd1023) ? 10'd1023 : start_quotient[9:0];
          end
          case (bow_step)
            2'd1: begin
              bow_product <= 28'(fine_start * (10'd1023 - fine_start));
              bow_step    <= 2'd2;
            end
            2'd2: begin
              bow_product <= 28'(bow_product[19:0] * span);
              bow_step    <= 2'd3;
            end
            2'd3: begin
              fine_start <= (11'(fine_start) + 11'(bow) > 11'd1023) ? 10'd1023 : fine_start + bow;
              start_seen <= 1'b1;
              bow_step   <= 2'd0;
            end
            default: ;
          endcase
          if (gain_seen && feed_seen && start_seen) begin
            state  <= RUNNING;
            scaled   <= 1'b1;
            at_end   <= '0;
            unlocked <= '0;
          end
        end

        RUNNING:
          if (!skip && running) begin
            if (integral_code == 10'd0 || integral_code == 10'd1023) begin
              if (at_end != 11'(END_LIMIT)) at_end <= at_end + 1'b1;
            end else begin
              at_end <= '0;
            end
            if (!locked) begin
              if (unlocked != 12'(UNLOCKED_LIMIT)) unlocked <= unlocked + 1'b1;
            end else begin
              unlocked <= '0;
            end

            if (at_end == 11'(END_LIMIT) || unlocked == 12'(UNLOCKED_LIMIT)) begin
              at_end   <= '0;
              unlocked <= '0;
              if (failures == 2'(FAILURES - 1)) begin
                state <= FAILED;
              end else begin
                failures <= failures + 1'b1;
                search_again();
              end
            end
          end

        default:
          cal_fail <= 1'b1;
      endcase
    end

  assign loop_ready = state == RUNNING;

endmodule
