// saat_ctrl with one input and one output vector, for ngspice d_cosim
module saat_ctrl_cosim #(
  parameter int CONVERSION_CYCLES = 177
) (
  input  logic [10:0] din,
  output logic [55:0] dout
);

  saat_ctrl #(.CONVERSION_CYCLES(CONVERSION_CYCLES)) controller (
    .clk(din[0]),
    .rst_n(din[1]),
    .bs(din[2]),
    .trim(din[10:3]),
    .pre(dout[3:0]),
    .emp(dout[7:4]),
    .bhi(dout[11:8]),
    .blo(dout[15:12]),
    .bcm(dout[19:16]),
    .tp(dout[23:20]),
    .tn(dout[27:24]),
    .tsh(dout[28]),
    .rst1(dout[29]),
    .rst2(dout[30]),
    .smp2(dout[31]),
    .int2(dout[32]),
    .cmpclk(dout[33]),
    .cm_a(dout[34]),
    .cm_b(dout[35]),
    .ready(dout[36]),
    .err(dout[37]),
    .mode(dout[38]),
    .run(dout[39]),
    .temp(dout[55:40])
  );

  // progress for long runs, one line every eight cycles
  int cycles = 0;

  always @(posedge dout[28]) begin
    cycles <= cycles + 1;
    if (cycles % 8 == 7) $display("progress: %0d cycles", cycles + 1);
  end

endmodule
