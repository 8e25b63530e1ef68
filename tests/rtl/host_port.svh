// Host register port tasks for the testbenches of sscg_digital. The including
// module declares pclk, addr, wdata, write and rdata.
task automatic host_write(input logic [5:0] address, input logic [15:0] data);
  @(negedge pclk);
  addr  = address;
  wdata = data;
  write = 1'b1;
  @(negedge pclk);
  write = 1'b0;
endtask

task automatic host_read(input logic [5:0] address, output logic [15:0] data);
  @(negedge pclk);
  addr = address;
  #1 data = rdata;
endtask
