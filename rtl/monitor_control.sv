// Monitor gate control, clk domain. A request opens the gate for the given
// number of reference cycles, either at once or at the triangle's next top or
// bottom, then waits for the count from clk_mon. If clk_mon is not alive, or
// the count has not come back within RESULT_WAIT cycles of the gate closing,
// the request ends with timed_out and a void count.
module monitor_control #(
  parameter int RESULT_WAIT = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [16:0] cycles,
  input  logic [1:0]  align,
  input  logic        top,
  input  logic        bottom,
  input  logic        alive,
  input  logic        result_valid,
  input  logic [18:0] result,
  output logic        gate,
  output logic        busy,
  output logic        done,
  output logic [17:0] count,
  output logic        void_gate,
  output logic        timed_out
);

  localparam logic [1:0] ALIGN_TOP = 2'd1, ALIGN_BOTTOM = 2'd2;

  typedef enum logic [1:0] {IDLE, ARMED, OPEN, WAITING} state_t;
  state_t      state;
  logic [16:0] remaining;
  logic [1:0]  align_held;
  logic        aligned;

  assign busy    = state != IDLE;
  assign aligned = (align_held == ALIGN_TOP)    ? top
                 : (align_held == ALIGN_BOTTOM) ? bottom
                 : 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      remaining  <= '0;
      align_held <= '0;
      gate       <= 1'b0;
      done       <= 1'b0;
      count      <= '0;
      void_gate  <= 1'b0;
      timed_out  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            if (!alive) begin
              done      <= 1'b1;
              count     <= '0;
              void_gate <= 1'b1;
              timed_out <= 1'b1;
            end else begin
              state      <= ARMED;
              remaining  <= cycles;
              align_held <= align;
            end
          end

        ARMED:
          if (aligned) begin
            state <= OPEN;
            gate  <= 1'b1;
          end

        OPEN:
          if (remaining == 17'd1) begin
            state     <= WAITING;
            gate      <= 1'b0;
            remaining <= 17'(RESULT_WAIT);
          end else begin
            remaining <= remaining - 1'b1;
          end

        default:
          if (result_valid) begin
            state     <= IDLE;
            done      <= 1'b1;
            count     <= result[17:0];
            void_gate <= result[18];
            timed_out <= 1'b0;
          end else if (remaining == 0) begin
            state     <= IDLE;
            done      <= 1'b1;
            count     <= '0;
            void_gate <= 1'b1;
            timed_out <= 1'b1;
          end else begin
            remaining <= remaining - 1'b1;
          end
      endcase
    end

endmodule
