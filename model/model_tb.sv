// The controller around the real-number model, run from a script of tester steps (+script=FILE)
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 1.0e9 / 32768.0;

  logic clk = 1'b0, rst_n = 1'b0;
  logic [7:0] trim = 8'd0;
  logic bs;
  logic [3:0] pre, emp, bhi, blo, bcm, tp, tn;
  logic tsh, rst1, rst2, smp2, int2, cmpclk, cm_a, cm_b, ready, err, mode, run;
  logic [15:0] temp;

  saat_ctrl controller (.*);

  saat_model analog (.pre, .emp, .bhi, .blo, .tp, .tn, .tsh, .rst1, .rst2, .smp2, .int2, .cmpclk, .bs);

  // clock with its duty
  real duty = 0.5;

  initial forever begin
    clk = 1'b1;
    #(duty * PERIOD);
    clk = 1'b0;
    #((1.0 - duty) * PERIOD);
  end

  // conversion boundaries: the integrators are reset after the last cycle of every conversion
  int conversions = 0;
  logic mode_ended;

  always @(posedge rst1) begin
    conversions++;
    mode_ended = mode;
  end

  task automatic wait_transfers(int count);
    repeat (count) @(posedge tsh);
  endtask

  // A reading is taken once the arithmetic after a conversion is done, a fixed number of cycles
  // after the integrators' reset.
  int latency_cycles = 40;

  task automatic read_conversion(string label);
    int seen;
    seen = conversions;
    while (conversions == seen) @(posedge tsh or posedge rst1);
    wait_transfers(latency_cycles);
    $display("reading %s temp=%0d ready=%0d err=%0d calibration=%0d", label, $signed(temp), ready, err,
             mode_ended);
  endtask

  // power-up: wait for the first corrected reading, or for err
  task automatic wait_ready(int limit_cycles);
    int cycles;
    cycles = 0;
    while (!ready && !err) begin
      @(posedge tsh);
      cycles++;
      if (cycles > limit_cycles) $fatal(1, "model_tb: no ready and no err after %0d cycles", cycles);
    end
    $display("ready after %0d cycles, err=%0d", cycles, err);
  endtask

  // A tester's one-point trim: bisect the trim word for the reading nearest the known temperature.
  // The reading falls as the word rises, and each word is read twice so that the previous reading,
  // which the offset rescaling uses, was taken with the same word.
  task automatic reading_with(int word, output real reading);
    trim = 8'(word);
    read_conversion("trim");
    read_conversion("trim");
    reading = $signed(temp) / 256.0;
  endtask

  task automatic trim_search(real target);
    int low, high, middle;
    real reading, reading_low, reading_high;
    low = -128;
    high = 127;
    while (high - low > 1) begin
      middle = (low + high) >>> 1;
      reading_with(middle, reading);
      if (reading > target) low = middle;
      else high = middle;
    end
    reading_with(low, reading_low);
    reading_with(high, reading_high);
    if ((reading_low - target) ** 2 <= (reading_high - target) ** 2) trim = 8'(low);
    else trim = 8'(high);
    $display("trim = %0d", $signed(trim));
  endtask

  // bits of the first conversion after the release, and the integrators after its last transfer
  task automatic decode(int cycles);
    string bits;
    bits = "";
    @(negedge rst1);
    repeat (cycles) begin
      @(posedge tsh);
      bits = {bits, bs ? "1" : "0"};
    end
    // read just after the last transfer, since a conversion's end resets both integrators at h35
    #1;
    $display("bits = %s", bits);
    $display("x1 = %.9e", analog.x1);
    $display("x2_state = %.9e", analog.x2);
    $display("vbe_t = %.9e", analog.vbe_t(analog.point));
    $display("dvbe = %.9e", analog.dvbe(analog.point));
  endtask

  // mode and bs of each of the next cycles, one character pair a cycle
  task automatic trace(int cycles);
    string line;
    line = "";
    repeat (cycles) begin
      @(posedge tsh);
      line = {line, mode ? "c" : "n", bs ? "1" : "0"};
    end
    $display("trace = %s", line);
  endtask

  // script: one step and its number a line
  bit finished = 1'b0;

  initial begin
    string script, parameters, line, step;
    int fd, fields, value;
    real number;
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "model_tb: no +params=FILE");
    if (!$value$plusargs("script=%s", script)) $fatal(1, "model_tb: no +script=FILE");
    analog.load(parameters);
    fd = $fopen(script, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", script);
    while (!finished && $fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %f", step, number);
      if (fields != 2) $fatal(1, "model_tb: unreadable step: %s", line);
      value = int'(number);
      case (step)
        "point":   analog.select_point(value);
        "duty":    duty = number;
        "offsets": analog.offsets_on = value != 0;
        "noise": begin
          analog.noise_on = value != 0;
          analog.noise_seed = value;
        end
        "trim":    trim = 8'(value);
        "latency": latency_cycles = value;
        "reset": begin
          rst_n = 1'b0;
          #(3 * PERIOD);
          rst_n = 1'b1;
        end
        "cycles":  wait_transfers(value);
        "ready":   wait_ready(value);
        "trim_search": trim_search(number);
        "decode":  decode(value);
        "trace":   trace(value);
        "read":    read_conversion($sformatf("%0d", value));
        "end": begin
          finished = 1'b1;
          break;
        end
        default:   $fatal(1, "model_tb: unknown step %s", step);
      endcase
    end
    if (!finished) $fatal(1, "model_tb: the script ended without 'end'");
    $finish;
  end

endmodule
