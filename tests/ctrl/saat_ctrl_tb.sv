// Self-checking testbench of the saat_ctrl sequencer
`timescale 1ns / 1ps

module saat_ctrl_tb;

  localparam real HALF = 15258.789;
  localparam int WAIT_CYCLES = 8;
  localparam int CONVERSION_CYCLES = 177;
  localparam int L = 0, S = 1, Z = 2;

  logic clk = 1'b0, rst_n = 1'b0, bs = 1'b0;
  logic [7:0] trim = 8'd0;
  logic [3:0] pre, emp, bhi, blo, bcm, tp, tn;
  logic tsh, rst1, rst2, smp2, int2, cmpclk, cm_a, cm_b, ready, err, mode, run;
  logic [15:0] temp;

  // The synthesised netlist has the default parameters and no state to peek at.
`ifdef GATE_LEVEL
  saat_ctrl dut (.*);
`else
  saat_ctrl #(.WAIT_CYCLES(WAIT_CYCLES), .CONVERSION_CYCLES(CONVERSION_CYCLES)) dut (.*);
`endif

  always #HALF clk = ~clk;

  int failures = 0;
  int unknown_bits = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= 30) $display("FAIL at %0t ns: %s", $time, message);
  endfunction

  // calibration conversions that the bit stream leads to
  int calibrations = 1;

  // one cycle as seen at the middle of each half-period
  logic [36:0] bhi_at[4], pre_at[4], blo_at[4], emp_at[4];
  logic [3:0]  tp_at, tn_at;
  logic [36:0] high_at;
  int          state[4];
  logic [3:0] bhi_before;
  logic       bs_cycle, mode_cycle;
  int         h = -1, cycle = -1, run_cycles = 0;

  // bit stream: a first-order loop at mu = 0.35 (1/2 in calibration), a period of four (two in
  // calibration) to tempt the rotation, a stuck comparator, or one that toggles every cycle
  localparam int LOOP = 0, PERIOD = 1, STUCK0 = 2, STUCK1 = 3, TOGGLE = 4;
  real mu = 0.35, accumulator = 0.0;
  string bits = "loop";
  int pattern = LOOP, decisions = 0;

  always @(posedge cmpclk) begin
    if (pattern == STUCK0) bs <= 1'b0;
    else if (pattern == STUCK1) bs <= 1'b1;
    else if (pattern == PERIOD) bs <= mode ? decisions % 2 == 1 : decisions % 4 == 0;
    else if (pattern == TOGGLE) bs <= decisions % 2 == 1;
    else begin
      accumulator += (mode ? 0.5 : mu) - (bs ? 1.0 : 0.0);
      bs <= accumulator > 0.0;
    end
    decisions++;
  end

  // counts for the shares, per unit
  int p_count[4], l_count[4], z_count[2][4], role_count[4][4], bs_cycles[2];
  int phase_last[2], normal_phase_last;

  task automatic clear_counts();
    for (int u = 0; u < 4; u++) begin
      p_count[u] = 0;
      l_count[u] = 0;
      z_count[0][u] = 0;
      z_count[1][u] = 0;
      for (int r = 0; r < 4; r++) role_count[u][r] = 0;
    end
    bs_cycles[0] = 0;
    bs_cycles[1] = 0;
    phase_last[0] = -1;
    phase_last[1] = -1;
    normal_phase_last = -1;
  endtask

  function automatic logic [36:0] span(int first, int last);
    logic [36:0] bits = '0;
    for (int k = first; k <= last; k++) bits[k] = 1'b1;
    return bits;
  endfunction

  // checks of one finished cycle, run when h36 has been sampled
  task automatic check_cycle();
    int early[4];
    int window_phase;
    int p_units = 0;
    logic [36:0] b, p, lo, e;
    string where;

    for (int u = 0; u < 4; u++) begin
      where = $sformatf("cycle %0d unit %0d", cycle, u);
      b = bhi_at[u];
      p = pre_at[u];
      lo = blo_at[u];
      e = emp_at[u];
      b[36] = 1'b0;
      early[u] = 0;
      if (lo == span(1, 32)) begin
        state[u] = L;
        if (b != span(0, 0) || p != span(0, 0) || e != '0) fail({where, ": L pattern"});
        if (cycle > 0 && !bhi_before[u]) fail({where, ": L without bhi at the previous h36"});
      end else if (lo == span(32, 32) || lo == span(31, 31)) begin
        state[u] = S;
        early[u] = lo[31];
        if (b != span(30 - early[u], 31 - early[u]) || p != span(31 - early[u], 31 - early[u]) || e != '0)
          fail({where, ": S pattern"});
        window_phase = high_at[32 - early[u]];
      end else if (lo == '0 && (e == span(31, 31) || e == span(30, 30))) begin
        state[u] = Z;
        early[u] = e[30];
        if (b != '0 || p != '0) fail({where, ": Z pattern"});
      end else begin
        state[u] = -1;
        fail({where, ": no state matches"});
      end
      if (cycle > 0 && bhi_before[u] && state[u] != L) fail({where, ": bhi at the previous h36 without L"});
      if (early[u] && !mode_cycle) fail({where, ": early window in normal mode"});
      if (tp_at[u] == tn_at[u]) fail({where, ": transfer to both or neither side"});
      p_units += tp_at[u];
    end
    if (p_units != 2) fail($sformatf("cycle %0d: %0d units on sum1p", cycle, p_units));

    // states by role and mode
    for (int u = 0; u < 4; u++) begin
      if (!mode_cycle && tn_at[u] && state[u] != L) fail($sformatf("cycle %0d: N unit %0d not L", cycle, u));
      if (mode_cycle && state[u] == L) fail($sformatf("cycle %0d: L in calibration", cycle));
    end
    if (!mode_cycle) begin
      if (count_state(S, 1) != (bs_cycle ? 1 : 2) || count_state(Z, 1) != (bs_cycle ? 1 : 0))
        fail($sformatf("cycle %0d: P units do not match bs = %0d", cycle, bs_cycle));
    end else begin
      if (count_state(S, 1) != (bs_cycle ? 1 : 2) || count_state(S, 0) != (bs_cycle ? 2 : 1)
          || count_state(Z, 1) + count_state(Z, 0) != 1)
        fail($sformatf("cycle %0d: calibration states do not match bs = %0d", cycle, bs_cycle));
      if (early[0] != early[1] || early[1] != early[2] || early[2] != early[3])
        fail($sformatf("cycle %0d: units disagree on the window", cycle));
    end

    // clock phase of the S windows
    if (mode_cycle) begin
      if (phase_last[bs_cycle] == window_phase)
        fail($sformatf("cycle %0d: S window repeats its clock phase for bs = %0d", cycle, bs_cycle));
      phase_last[bs_cycle] = window_phase;
    end else if (run) begin
      if (normal_phase_last == window_phase) fail($sformatf("cycle %0d: S window repeats its clock phase", cycle));
      normal_phase_last = window_phase;
    end

    // shares
    if (run) begin
      bs_cycles[bs_cycle]++;
      for (int u = 0; u < 4; u++) begin
        p_count[u] += tp_at[u];
        l_count[u] += state[u] == L;
        z_count[bs_cycle][u] += state[u] == Z;
`ifndef GATE_LEVEL
        role_count[u][2'(u + dut.state.rotation)]++;
`endif
      end
    end
  endtask

  function automatic int count_state(int wanted, logic positive);
    int n = 0;
    for (int u = 0; u < 4; u++) n += state[u] == wanted && tp_at[u] == positive;
    return n;
  endfunction

  // shares at the end of a conversion
  task automatic check_shares(logic calibration);
    int cycles = bs_cycles[0] + bs_cycles[1];
    for (int u = 0; u < 4; u++) begin
      if (!calibration) begin
        if (2 * p_count[u] < cycles - 2 || 2 * p_count[u] > cycles + 2) fail($sformatf("unit %0d on sum1p in %0d of %0d cycles", u, p_count[u], cycles));
        if (2 * l_count[u] < cycles - 2 || 2 * l_count[u] > cycles + 2) fail($sformatf("unit %0d in L for %0d of %0d cycles", u, l_count[u], cycles));
`ifndef GATE_LEVEL
        for (int r = 0; r < 4; r++)
          if (4 * role_count[u][r] < cycles - 4 || 4 * role_count[u][r] > cycles + 4)
            fail($sformatf("unit %0d in role %0d for %0d of %0d cycles", u, r, role_count[u][r], cycles));
`endif
        if (4 * z_count[1][u] < bs_cycles[1] - 24 || 4 * z_count[1][u] > bs_cycles[1] + 24)
          fail($sformatf("unit %0d emptied in %0d of %0d bs = 1 cycles", u, z_count[1][u], bs_cycles[1]));
      end else begin
        for (int b = 0; b < 2; b++)
          if (4 * z_count[b][u] < bs_cycles[b] - 4 || 4 * z_count[b][u] > bs_cycles[b] + 4)
            fail($sformatf("calibration: unit %0d emptied in %0d of %0d bs = %0d cycles", u, z_count[b][u], bs_cycles[b], b));
      end
    end
    $display("conversion of %0d cycles checked (calibration %0d, bs = 1 in %0d)", cycles, calibration, bs_cycles[1]);
  endtask

  // sequence of conversions
  int conversion = -1;
  logic mode_last = 1'b0;

  task automatic sample();
    logic [55:0] outputs;
    outputs = {temp, run, mode, err, ready, cm_b, cm_a, cmpclk, int2, smp2, rst2, rst1, tsh, tn, tp, bcm, blo, bhi, emp, pre};
    for (int k = 0; k < 56; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_bits++;

    if (h < 0) begin
      if (smp2 === 1'b1) begin
        h = 0;
        cycle = 0;
      end else return;
    end else begin
      h = (h + 1) % 37;
      if (h == 0) cycle++;
    end

    // phases shared by all units
    if (smp2 !== (h == 0)) fail($sformatf("smp2 at h%0d", h));
    if (int2 !== (h == 2)) fail($sformatf("int2 at h%0d", h));
    if (cmpclk !== (h == 4)) fail($sformatf("cmpclk at h%0d", h));
    if (cm_a !== (h == 8 || h == 16)) fail($sformatf("cm_a at h%0d", h));
    if (cm_b !== (h == 10 || h == 18)) fail($sformatf("cm_b at h%0d", h));
    if (tsh !== (h == 34)) fail($sformatf("tsh at h%0d", h));
    if (h != 34 && (tp !== 4'b0 || tn !== 4'b0)) fail($sformatf("transfer at h%0d", h));
    if (bcm !== ((h == 34 || h == 35) ? 4'b0000 : 4'b1111)) fail($sformatf("bcm at h%0d", h));
    if ((bhi & blo) !== 4'b0) fail($sformatf("bhi and blo together at h%0d", h));
    if ((blo & (pre | emp)) !== 4'b0) fail($sformatf("window during pre or emp at h%0d", h));
    if (rst1 !== rst2) fail("rst1 and rst2 differ");

    // start-up wait, then normal, calibration, normal
    if (cycle < WAIT_CYCLES) begin
      if (rst1 !== 1'b1 || run !== 1'b0 || mode !== 1'b0) fail($sformatf("wait cycle %0d: rst1 %b run %b mode %b", cycle, rst1, run, mode));
    end else begin
      run_cycles = cycle - WAIT_CYCLES;
      if (run !== 1'b1) fail("run low after the wait");
      if (mode !== (run_cycles / CONVERSION_CYCLES >= 1 && run_cycles / CONVERSION_CYCLES <= calibrations))
        fail($sformatf("mode %b in conversion %0d", mode, run_cycles / CONVERSION_CYCLES));
      if (rst1 !== ((h == 35 || h == 36) && run_cycles % CONVERSION_CYCLES == CONVERSION_CYCLES - 1))
        fail($sformatf("rst1 %b at h%0d of cycle %0d", rst1, h, run_cycles));
    end

    if (h == 0) begin
      mode_cycle = mode;
      if (cycle == WAIT_CYCLES || (cycle > WAIT_CYCLES && run_cycles % CONVERSION_CYCLES == 0)) clear_counts();
    end
    if (h == 6) bs_cycle = bs;
    for (int u = 0; u < 4; u++) begin
      bhi_at[u][h] = bhi[u];
      pre_at[u][h] = pre[u];
      blo_at[u][h] = blo[u];
      emp_at[u][h] = emp[u];
    end
    if (h == 34) begin
      tp_at = tp;
      tn_at = tn;
    end
    high_at[h] = clk;
    if (h == 36) begin
      check_cycle();
      bhi_before = bhi;
      if (cycle >= WAIT_CYCLES && run_cycles % CONVERSION_CYCLES == CONVERSION_CYCLES - 1) check_shares(mode_cycle);
    end
  endtask

  always @(clk) if (rst_n) #(HALF / 2) sample();

  // readings: ready rises with the first reading after the calibration, within 40 transfers of the
  // integrators' reset, and err only after the last failed calibration
  int resets = 0, transfers = 0, readings = 0;
  logic [15:0] temp_last = 16'd0;

  always @(posedge rst1) if (run) begin
    resets++;
    transfers = 0;
  end

  always @(posedge tsh) transfers++;

  always @(temp or ready or err) if (rst_n && cycle >= 0) begin
    $display("reading after conversion %0d, %0d transfers: temp = %0d ready = %0d err = %0d", resets, transfers,
             $signed(temp), ready, err);
    if (temp !== temp_last || ready) readings++;
    temp_last = temp;
    if (ready === 1'b1 && (resets < calibrations + 2 || transfers > 40)) fail("ready out of its window");
    if (err === 1'b1 && (calibrations != 3 || resets < calibrations)) fail("err out of its window");
  end

`ifndef GATE_LEVEL
  always @(posedge clk) if (dut.handover_window && dut.job == dut.IDLE && dut.op == dut.NONE)
    $display("sum = %0d calibration = %0d", dut.sum, mode);
`endif

  initial begin
    if (!$value$plusargs("bits=%s", bits)) bits = "loop";
    if (bits == "period") pattern = PERIOD;
    else if (bits == "stuck0") pattern = STUCK0;
    else if (bits == "stuck1") pattern = STUCK1;
    else if (bits == "toggle") pattern = TOGGLE;
    else if (bits != "loop") $fatal(1, "unknown bit stream %s", bits);
    if (pattern == STUCK0 || pattern == STUCK1) calibrations = 3;
    if (!$value$plusargs("trim=%d", trim)) trim = 8'd0;
    clear_counts();
    #(5 * HALF) rst_n = 1'b1;
    // the wait, a normal conversion, the calibrations and two normal conversions
    #((WAIT_CYCLES + (calibrations + 3) * CONVERSION_CYCLES + 10) * 37 * HALF);
    if (cycle < WAIT_CYCLES + (calibrations + 3) * CONVERSION_CYCLES) fail($sformatf("only %0d cycles seen", cycle));
    if (calibrations == 3) begin
      if (err !== 1'b1 || ready !== 1'b0 || temp !== 16'd0) fail("a stuck comparator did not end in err");
    end else if (err !== 1'b0 || ready !== 1'b1) begin
      fail("no ready after the calibration");
    end
    $display("temp = %0d", $signed(temp));
    $display("failures = %0d", failures);
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
