// ctrl_activity: the controller's kit-cell netlist from reset through its first corrected reading,
// for the switching activity of the power bench. bs comes from a first-order loop on mu = 0.36 in
// normal mode and 0.5 in calibration, and the activity file covers one whole normal conversion with
// the arithmetic that follows it.
`timescale 1ns / 1ps

module ctrl_activity;

  localparam real PERIOD = 1.0e9 / 32768.0;
  logic clk = 1'b0, rst_n = 1'b0, bs = 1'b0;
  logic [3:0] pre, emp, bhi, blo, bcm, tp, tn;
  logic tsh, rst1, rst2, smp2, int2, cmpclk, cm_a, cm_b, ready, err, mode, run;
  logic [15:0] temp;

  saat_ctrl dut (.clk, .rst_n, .trim(8'd0), .bs, .pre, .emp, .bhi, .blo, .bcm, .tp, .tn, .tsh, .rst1,
                 .rst2, .smp2, .int2, .cmpclk, .cm_a, .cm_b, .ready, .err, .temp, .mode, .run);

  always #(PERIOD / 2) clk = !clk;

  // first-order loop, stepped at each transfer
  real state = 0.0;

  always @(posedge tsh) begin
    state += (mode ? 0.5 : 0.36) - (bs ? 1.0 : 0.0);
    bs <= state > 0.0;
  end

  // One whole conversion period is recorded, from the end of the first corrected conversion to the
  // end of the next, so it holds the arithmetic after a conversion and the decimation of another.
  // The integrators are reset at the end of every conversion, and rst1 also rises from its unknown
  // level at the start, so the fourth rise ends the first corrected conversion.
  int conversions = 0;

  always @(posedge rst1) conversions++;

  initial begin
    string file;
    if (!$value$plusargs("vcd=%s", file)) $fatal(1, "ctrl_activity: no +vcd=FILE");
    #(3 * PERIOD) rst_n = 1'b1;
    wait (conversions == 4);
    $dumpfile(file);
    $dumpvars(0, dut);
    wait (conversions == 5);
    if (!ready || err) $fatal(1, "ctrl_activity: no corrected reading by the end of the recorded period");
    $display("recorded_ms = %.3f", $realtime / 1.0e6);
    $finish;
  end

endmodule
