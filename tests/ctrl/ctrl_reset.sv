// Reset test of saat_ctrl in Icarus: the clock runs on unknown state, then reset is applied
`timescale 1ns / 1ps

module ctrl_reset;

  localparam real PERIOD = 1.0e9 / 32768.0;

  logic clk = 1'b0, rst_n = 1'b1, bs = 1'b0;
  logic [7:0] trim = 8'h80;
  logic [3:0] pre, emp, bhi, blo, bcm, tp, tn;
  logic tsh, rst1, rst2, smp2, int2, cmpclk, cm_a, cm_b, ready, err, mode, run;
  logic [15:0] temp;

  saat_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge cmpclk) bs <= ~bs;

  // The driver reads every signal of the controller from the dump at each check.
  task automatic check(string name);
    $display("check %s %0t", name, $time);
  endtask

  initial begin
    string dump;
    if (!$value$plusargs("dump=%s", dump)) $fatal(1, "ctrl_reset: no +dump=FILE");
    $timeformat(-12, 0, "", 0);
    $dumpfile(dump);
    $dumpvars(0, dut);

    // unknown state for a few periods, then reset between clock edges
    #(3.3 * PERIOD);
    rst_n = 1'b0;
    #(0.1 * PERIOD);
    check("asserted");
    #(2 * PERIOD);
    check("held");
    rst_n = 1'b1;

    // after the release, in the start-up wait, and across the edge where a new cycle begins
    #(2 * PERIOD);
    check("released");
    #(40 * PERIOD);
    check("running");
    #(PERIOD);
    $finish;
  end

endmodule
