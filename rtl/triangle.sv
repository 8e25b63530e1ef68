// Down-spread triangle on the modulator fraction. From its top (offset 0) the
// offset grows by step for half_period cycles and falls back alike, so a
// period is 2 * half_period reference cycles and the depth is
// step * half_period. The triangle sits at its top while disabled.
module triangle (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [23:0] step,
  input  logic [15:0] half_period,
  output logic [23:0] offset,
  output logic        falling,
  output logic        top,
  output logic        bottom
);

  logic [15:0] position;
  logic        last;

  assign last   = position == half_period - 16'd1;
  assign top    = !enable || (!falling && last);
  assign bottom = enable && falling && last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      offset   <= '0;
      position <= '0;
      falling  <= 1'b1;
    end else if (!enable) begin
      offset   <= '0;
      position <= '0;
      falling  <= 1'b1;
    end else begin
      offset   <= falling ? offset + step : offset - step;
      position <= last ? '0 : position + 1'b1;
      if (last) falling <= !falling;
    end

endmodule
