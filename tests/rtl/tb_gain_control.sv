// Background gain calibration: correlation sign, normalisation, step size, ends, hold and reset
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

  `include "check.svh"

  // Tap sums set block by block (12 cycles a block) from the negative edge
  typedef enum {STEADY, ALTERNATE, PAIRS, HALVES, QUIET} pattern_t;

  function automatic logic signed [3:0] level(input pattern_t pattern, input int block, input logic signed [3:0] size);
    case (pattern)
      STEADY:    return size;
      ALTERNATE: return block % 2 ? -size : size;
      PAIRS:     return block % 4 >= 2 ? -size : size;
      HALVES:    return block % 2 ? size / 2 : size;
      default:   return 4'sd0;
    endcase
  endfunction

  task automatic play(input pattern_t pattern, input int blocks, input logic signed [3:0] size);
    for (int n = 0; n < 12 * blocks; n++)
      @(negedge clk) begin
        tracking = 1;
        sum = level(pattern, n / 12, size);
      end
    @(negedge clk) tracking = 0;
  endtask

  // A window is 32 products of successive block sums, so the first takes 33 blocks
  task automatic windows(input pattern_t pattern, input int count, input logic signed [3:0] size);
    play(pattern, 1 + 32 * count, size);
  endtask

  task automatic restart();
    @(negedge clk) clear = 1;
    @(negedge clk) clear = 0;
  endtask

  initial begin
    #20 rst_n = 1;

    // Reset value
    check(trim == 64, $sformatf("trim after reset %0d, not 64", trim));

    // Blocks of one sign (correlation 1): gain too low, one step of 64 >> 5 up
    target = -8'sd38;
    windows(STEADY, 1, 4'sd4);
    check(trim == 66, $sformatf("steady +4: trim %0d, not 66", trim));
    windows(STEADY, 1, -4'sd4);
    check(trim == 68, $sformatf("steady -4: trim %0d, not 68", trim));

    // Blocks that alternate (correlation -1): gain too high, one step of 68 >> 5 down
    windows(ALTERNATE, 1, 4'sd4);
    check(trim == 66, $sformatf("alternating: trim %0d, not 66", trim));

    // Two windows move two steps, of 64 >> 5 and then 62 >> 5
    restart();
    windows(ALTERNATE, 2, 4'sd2);
    check(trim == 61, $sformatf("two windows alternating: trim %0d, not 61", trim));

    // Pairs of blocks +, +, -, - give products that cancel: correlation 0,
    // held at target 0, up at -1/128 and down at +1/128
    restart();
    target = 8'sd0;
    windows(PAIRS, 1, 4'sd4);
    check(trim == 64, $sformatf("correlation 0 at target 0: trim %0d, not 64", trim));
    target = -8'sd1;
    windows(PAIRS, 1, 4'sd4);
    check(trim == 66, $sformatf("correlation 0 over target -1: trim %0d, not 66", trim));
    restart();
    target = 8'sd1;
    windows(PAIRS, 1, 4'sd4);
    check(trim == 62, $sformatf("correlation 0 under target 1: trim %0d, not 62", trim));

    // Block sums 48 and 24 in turn: correlation 32 * 1152 / (16 * 2304 + 16 * 576) = 0.8,
    // which is 102.4/128, so up at a target of 102 and down at 103
    restart();
    target = 8'sd102;
    windows(HALVES, 1, 4'sd4);
    check(trim == 66, $sformatf("correlation 0.8 over target 102: trim %0d, not 66", trim));
    restart();
    target = 8'sd103;
    windows(HALVES, 1, 4'sd4);
    check(trim == 62, $sformatf("correlation 0.8 under target 103: trim %0d, not 62", trim));

    // No decisions either way: no power, held
    restart();
    target = -8'sd38;
    windows(QUIET, 2, 4'sd4);
    check(trim == 64, $sformatf("quiet: trim %0d, not 64", trim));

    // Part of a window does not count, and a hold starts the chain again
    play(STEADY, 20, 4'sd4);
    windows(ALTERNATE, 1, 4'sd4);
    check(trim == 62, $sformatf("window after a hold: trim %0d, not 62", trim));

    // Disabled: held
    restart();
    enable = 0;
    windows(STEADY, 2, 4'sd4);
    check(trim == 64, $sformatf("disabled: trim %0d, not 64", trim));
    enable = 1;

    // Top end, one run of many windows
    windows(STEADY, 60, 4'sd4);
    check(trim == 192, $sformatf("top end: trim %0d, not 192", trim));
    windows(STEADY, 1, 4'sd4);
    check(trim == 192, $sformatf("held at the top: trim %0d", trim));

    // Bottom end, where the step is one code
    windows(ALTERNATE, 90, 4'sd4);
    check(trim == 24, $sformatf("bottom end: trim %0d, not 24", trim));
    windows(STEADY, 1, 4'sd4);
    check(trim == 25, $sformatf("one code up from the bottom: trim %0d, not 25", trim));

    // Clear and reset go back to unity
    restart();
    check(trim == 64, $sformatf("after clear: trim %0d, not 64", trim));
    windows(STEADY, 2, 4'sd4);
    check(trim == 68, $sformatf("before reset: trim %0d, not 68", trim));
    rst_n = 0;
    #1 check(trim == 64, $sformatf("in reset: trim %0d, not 64", trim));
    rst_n = 1;

    $display("RESULT tb_gain_control %0d", failures);
    $finish;
  end

endmodule
