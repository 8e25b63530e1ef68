// Dropout detector alone: quiet reference, missed cycles armed only with lock up,
// lock and loss of lock at once, the hold until acknowledged, a stale acknowledge,
// the asynchronous freeze from the quiet rule alone
`timescale 1ns/1ps
module tb_dropout;

  logic clk_mon = 0, rst_n = 1'bx;
  logic reference_toggle = 0, missed_toggle = 0, core_lock = 0, acknowledge = 0;
  logic dropout, freeze, detected, lock, loss_of_lock, heartbeat;
  bit   reference_running = 1;
  int   failures = 0;

  dropout_detector dut (
    .clk_mon(clk_mon), .rst_n(rst_n), .reference_toggle(reference_toggle), .missed_toggle(missed_toggle),
    .core_lock(core_lock), .acknowledge(acknowledge), .dropout(dropout), .stopped(freeze), .detected(detected),
    .lock(lock), .loss_of_lock(loss_of_lock), .heartbeat(heartbeat)
  );

  always #5 clk_mon = !clk_mon;
  always #8.333 if (reference_running) reference_toggle = !reference_toggle;

  `include "check.svh"

  task automatic mon_cycles(input int count);
    repeat (count) @(posedge clk_mon);
    #1;
  endtask

  // The clk domain's side: acknowledge a held dropout once lock is down
  bit auto_acknowledge = 1;
  always @(posedge clk_mon) if (auto_acknowledge) acknowledge <= #3 dropout && !core_lock;

  realtime stopped;
  int      beats;
  logic    previous_beat;

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;

    // Reset leaves a quiet reference behind it, so the first dropout clears once acknowledged
    mon_cycles(30);
    check(!dropout, "dropout held after start");
    core_lock = 1;
    mon_cycles(4);
    check(lock, "no lock 4 cycles after the core's lock");

    // Heartbeat changes every four cycles
    beats = 0;
    repeat (32) begin
      previous_beat = heartbeat;
      mon_cycles(1);
      if (heartbeat != previous_beat) beats++;
    end
    check(beats == 8, $sformatf("heartbeat changed %0d times in 32 cycles", beats));

    // Reference stops: dropout within QUIET plus the synchroniser
    reference_running = 0;
    stopped = $realtime;
    wait (dropout);
    $display("quiet dropout after %0.1f ns", $realtime - stopped);
    check($realtime - stopped <= 120.0, "quiet reference not caught within 12 cycles");
    #1 check(!lock && loss_of_lock, "lock not down and loss of lock not up with the dropout");
    check(freeze, "no freeze with the quiet reference");

    // Held while the reference is away, acknowledge or not
    core_lock = 0;
    mon_cycles(200);
    check(dropout, "dropout released while the reference is away");

    // Reference back: released once acknowledged
    reference_running = 1;
    wait (!dropout);
    #1 check(!freeze, "freeze held after the release");
    mon_cycles(2);
    check(!lock, "lock up before the core locks again");
    core_lock = 1;
    mon_cycles(4);
    check(lock && !loss_of_lock, "no lock after the core locks again");

    // Missed cycles count with lock up
    missed_toggle = !missed_toggle;
    mon_cycles(4);
    check(dropout && !lock, "missed cycle with lock up not caught");
    check(!freeze, "a missed cycle raised the freeze");
    core_lock = 0;
    wait (!dropout);

    // Missed cycles are ignored with lock down
    mon_cycles(4);
    check(!lock, "lock up without the core");
    repeat (5) begin
      missed_toggle = !missed_toggle;
      mon_cycles(3);
      check(!dropout, "missed cycle caught with lock down");
    end

    // A stale acknowledge left high never releases a new dropout
    core_lock = 1;
    mon_cycles(4);
    auto_acknowledge = 0;
    acknowledge = 1;
    missed_toggle = !missed_toggle;
    mon_cycles(40);
    check(dropout, "a stale acknowledge released the dropout");
    acknowledge = 0;
    mon_cycles(4);
    check(dropout, "dropout released on the acknowledge falling");
    acknowledge = 1;
    mon_cycles(4);
    check(!dropout, "dropout not released on a fresh acknowledge");

    $display("RESULT tb_dropout %0d", failures);
    $finish;
  end

  initial begin
    #20000;
    $display("FAIL time-out");
    $display("RESULT tb_dropout 1");
    $finish;
  end

endmodule
