// Background gain calibration: correlation sign, step size, target, ends, hold and reset
`timescale 1ns/1ps
module tb_gain_control;

  logic clk = 0, rst_n = 0;
  int   failures = 0;
  always #8.333 clk = !clk;

  logic              clear = 0, enable = 1, tracking = 0;
  logic signed [3:0] sum = 0;
  logic signed [7:0] target = 0;
  logic [7:0]        trim;

  gain_control dut (
    .clk(clk), .rst_n(rst_n), .clear(clear), .enable(enable), .tracking(tracking),
    .tap_sum(sum), .target(target), .trim(trim)
  );

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      $display("FAIL %s", message);
      failures++;
    end
  endtask

  // Sequences, one tap sum a cycle from the negative edge
  typedef enum {STEADY, ALTERNATE, PAIRS, EVERY_OTHER} pattern_t;

  task automatic play(input pattern_t pattern, input int count, input logic signed [3:0] level);
    for (int n = 0; n < count; n++) begin
      @(negedge clk) tracking = 1;
      case (pattern)
        STEADY:      sum = level;
        ALTERNATE:   sum = n[0] ? -level : level;
        PAIRS:       sum = n[1] ? -level : level;
        EVERY_OTHER: sum = n[0] ? 4'sd0 : level;
      endcase
    end
    @(negedge clk) tracking = 0;
  endtask

  // One window is the first decision plus 32 products
  task automatic windows(input pattern_t pattern, input int count, input logic signed [3:0] level);
    play(pattern, 1 + 32 * count, level);
  endtask

  task automatic restart();
    @(negedge clk) clear = 1;
    @(negedge clk) clear = 0;
  endtask

  initial begin
    #20 rst_n = 1;

    // Reset value
    check(trim == 64, $sformatf("trim after reset %0d, not 64", trim));

    // Same-sign decisions: gain too low, one step of 64 >> 5 up
    windows(STEADY, 1, 4'sd4);
    check(trim == 66, $sformatf("steady +4: trim %0d, not 66", trim));
    windows(STEADY, 1, -4'sd4);
    check(trim == 68, $sformatf("steady -4: trim %0d, not 68", trim));

    // Alternating decisions: gain too high, one step of 68 >> 5 down
    windows(ALTERNATE, 1, 4'sd4);
    check(trim == 66, $sformatf("alternating: trim %0d, not 66", trim));

    // Half tap sums: +2 then -2 give products of 1 and -1
    restart();
    windows(ALTERNATE, 1, 4'sd2);
    check(trim == 62, $sformatf("alternating +-2: trim %0d, not 62", trim));

    // Sum of products against the target. Pairs of +4, +4, -4, -4 give
    // 4 - 4 + 4 - 4 ... over 32 products, so 0 to within one product
    restart();
    target = 8'sd0;
    windows(PAIRS, 1, 4'sd4);
    check(trim == 64, $sformatf("pairs at target 0: trim %0d, not 64", trim));

    // +4 and 0 in turn: every product is 0, which is under a target of 5 and
    // over one of -5
    target = 8'sd5;
    windows(EVERY_OTHER, 1, 4'sd4);
    check(trim == 62, $sformatf("zero products under target 5: trim %0d, not 62", trim));
    restart();
    target = -8'sd5;
    windows(EVERY_OTHER, 1, 4'sd4);
    check(trim == 66, $sformatf("zero products over target -5: trim %0d, not 66", trim));

    // Steady +2 gives 32 products of 1: held at a target of 32, up under 31, down over 33
    restart();
    target = 8'sd32;
    windows(STEADY, 1, 4'sd2);
    check(trim == 64, $sformatf("sum 32 at target 32: trim %0d, not 64", trim));
    target = 8'sd31;
    windows(STEADY, 1, 4'sd2);
    check(trim == 66, $sformatf("sum 32 over target 31: trim %0d, not 66", trim));
    restart();
    target = 8'sd33;
    windows(STEADY, 1, 4'sd2);
    check(trim == 62, $sformatf("sum 32 under target 33: trim %0d, not 62", trim));
    target = 8'sd0;

    // Part of a window does not count, and a hold starts the window again
    restart();
    play(STEADY, 20, 4'sd4);
    windows(ALTERNATE, 1, 4'sd4);
    check(trim == 62, $sformatf("window after a hold: trim %0d, not 62", trim));

    // Disabled: held
    restart();
    enable = 0;
    windows(STEADY, 4, 4'sd4);
    check(trim == 64, $sformatf("disabled: trim %0d, not 64", trim));
    enable = 1;

    // Top end
    windows(STEADY, 120, 4'sd4);
    check(trim == 192, $sformatf("top end: trim %0d, not 192", trim));
    windows(STEADY, 2, 4'sd4);
    check(trim == 192, $sformatf("held at the top: trim %0d", trim));

    // Bottom end, where the step is one code
    windows(ALTERNATE, 120, 4'sd4);
    check(trim == 24, $sformatf("bottom end: trim %0d, not 24", trim));
    windows(STEADY, 1, 4'sd4);
    check(trim == 25, $sformatf("one code up from the bottom: trim %0d, not 25", trim));

    // Clear and reset go back to unity
    restart();
    check(trim == 64, $sformatf("after clear: trim %0d, not 64", trim));
    windows(STEADY, 3, 4'sd4);
    rst_n = 0;
    #1 check(trim == 64, $sformatf("in reset: trim %0d, not 64", trim));
    rst_n = 1;

    $display("RESULT tb_gain_control %0d", failures);
    $finish;
  end

endmodule
