// Failed-check counter of the testbenches. The including module declares int failures.
task automatic check(input bit condition, input string message);
  if (!condition) begin
    $display("FAIL %s", message);
    failures++;
  end
endtask
