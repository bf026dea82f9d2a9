// saat_ctrl around the real-number model, run from a script of steps (+params=FILE +script=FILE)
`timescale 1ns / 1ps

module ctrl_bench;

  localparam real PERIOD = 1.0e9 / 32768.0;
  localparam int CYCLES = 177;
  localparam int MODEL = 0, STUCK0 = 1, STUCK1 = 2, TOGGLE = 3;

  logic clk = 1'b0, rst_n = 1'b1;
  logic [7:0] trim = 8'd0;
  logic bs, bs_model;
  logic [3:0] pre, emp, bhi, blo, bcm, tp, tn;
  logic tsh, rst1, rst2, smp2, int2, cmpclk, cm_a, cm_b, ready, err, mode, run;
  logic [15:0] temp;

  saat_ctrl controller (.*);

  saat_model analog (.pre, .emp, .bhi, .blo, .tp, .tn, .tsh, .rst1, .rst2, .smp2, .int2, .cmpclk,
                     .bs(bs_model));

  always #(PERIOD / 2) clk = ~clk;

  // comparator output, from the model or overridden
  int source = MODEL;
  logic toggle = 1'b0;

  always @(posedge cmpclk) toggle <= ~toggle;

  assign bs = source == STUCK0 ? 1'b0 : source == STUCK1 ? 1'b1 : source == TOGGLE ? toggle : bs_model;

  // unknown output bits, a quarter period after every edge once reset has been applied
  int unknown_bits = 0;
  bit reset_seen = 0;

  always @(clk) if (reset_seen) #(PERIOD / 4) begin
    logic [55:0] outputs;
    outputs = {temp, run, mode, err, ready, cm_b, cm_a, cmpclk, int2, smp2, rst2, rst1, tsh, tn, tp, bcm, blo,
               bhi, emp, pre};
    for (int k = 0; k < 56; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_bits++;
  end

  // CoI sum of each conversion from the bit that each transfer used, and the outputs at its end
  int index = -1, coi = 0, ones = 0, conversions = 0;

  always @(negedge rst1) begin
    index = 0;
    coi = 0;
    ones = 0;
  end

  always @(posedge tsh) if (!rst1 && index >= 0) begin
    if (bs !== 1'b0 && bs !== 1'b1) unknown_bits++;
    if (bs === 1'b1) begin
      coi += CYCLES - 1 - index;
      ones++;
    end
    index++;
  end

  always @(posedge rst1) begin
    if (index >= 0)
      $display("conversion cycles=%0d mode=%0d sum=%0d ones=%0d temp=%0d ready=%0d err=%0d", index, mode, coi,
               ones, $signed(temp), ready, err);
    index = -1;
    conversions++;
  end

  // Waits are counted in transfers, and a conversion that never ends stops the run.
  task automatic wait_conversions(int count);
    int target, transfers;
    target = conversions + count;
    transfers = 0;
    while (conversions < target) begin
      @(posedge tsh or posedge rst1);
      transfers++;
      if (transfers > 2 * CYCLES * count + 16) $fatal(1, "ctrl_bench: no conversion ended in %0d transfers", transfers);
    end
  endtask

  bit finished = 0;

  initial begin
    string script, parameters, line, step;
    int fd, fields, value;
    real number;
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "ctrl_bench: no +params=FILE");
    if (!$value$plusargs("script=%s", script)) $fatal(1, "ctrl_bench: no +script=FILE");
    analog.load(parameters);
    fd = $fopen(script, "r");
    if (fd == 0) $fatal(1, "ctrl_bench: cannot open %s", script);
    while (!finished && $fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %f", step, number);
      if (fields != 2) $fatal(1, "ctrl_bench: unreadable step: %s", line);
      value = int'(number);
      case (step)
        "point":   analog.select_point(value);
        "offsets": analog.offsets_on = value != 0;
        "source":  source = value;
        "trim":    trim = 8'(value);
        "reset": begin
          // asserted away from a clock edge, and held for three periods
          #(PERIOD / 8);
          rst_n = 1'b0;
          reset_seen = 1;
          #(PERIOD);
          $display("reset temp=%0d ready=%0d err=%0d", $signed(temp), ready, err);
          #(2 * PERIOD);
          rst_n = 1'b1;
        end
        "cycles":  repeat (value) @(posedge tsh);
        "conversions": wait_conversions(value);
        "end": finished = 1;
        default: $fatal(1, "ctrl_bench: unknown step %s", step);
      endcase
    end
    if (!finished) $fatal(1, "ctrl_bench: the script ended without 'end'");
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
