// The saat controller sequences the front-end, both integrators and the comparator in cycles of
// 37 half-periods (h0 to h36), rotating the four front-end units through the roles AP, AN, BP, BN.
// Every state bit and output is a dual-edge register, so the sequencer steps on both clock edges.
// After reset it holds the integrators in reset for a start-up wait, then runs one normal conversion,
// one calibration conversion and normal conversions from then on.
// The decimator, offset store, trim and temperature are not built yet, and temp, ready and err are held at 0.

module saat_ctrl #(
  parameter int WAIT_CYCLES = 8,
  parameter int CONVERSION_CYCLES = 177
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  trim,
  input  logic        bs,
  output logic [3:0]  pre,
  output logic [3:0]  emp,
  output logic [3:0]  bhi,
  output logic [3:0]  blo,
  output logic [3:0]  bcm,
  output logic [3:0]  tp,
  output logic [3:0]  tn,
  output logic        tsh,
  output logic        rst1,
  output logic        rst2,
  output logic        smp2,
  output logic        int2,
  output logic        cmpclk,
  output logic        cm_a,
  output logic        cm_b,
  output logic        ready,
  output logic        err,
  output logic [15:0] temp,
  output logic        mode,
  output logic        run
);

  localparam logic [1:0] WAIT = 2'd0, FIRST = 2'd1, CALIBRATION = 2'd2, NORMAL = 2'd3;
  localparam logic [1:0] L = 2'd0, S = 2'd1, Z = 2'd2;
  localparam logic [7:0] SEED = 8'he1;

  typedef struct packed {
    logic        started;
    logic [5:0]  h;
    logic [7:0]  count;
    logic [1:0]  stage;
    logic [1:0]  rotation;
    logic [1:0]  rotation_next;
    logic        early;
    logic        bs_held;
    logic [7:0]  lfsr;
    logic [3:0]  used;
    logic [1:0]  pointer0;
    logic [1:0]  pointer1;
    logic        high_next0;
    logic        high_next1;
    logic [3:0]  pre;
    logic [3:0]  emp;
    logic [3:0]  bhi;
    logic [3:0]  blo;
    logic        bcm;
    logic [3:0]  tp;
    logic [3:0]  tn;
    logic        tsh;
    logic        rst_n;
    logic        smp2;
    logic        int2;
    logic        cmpclk;
    logic        cm_a;
    logic        cm_b;
    logic        mode;
    logic        run;
  } state_t;

  // reset synchroniser
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // clock phase of the current half-period
  logic toggle_rise, toggle_fall, high;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) toggle_rise <= 1'b0;
    else             toggle_rise <= ~toggle_rise;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) toggle_fall <= 1'b0;
    else             toggle_fall <= toggle_rise;

  assign high = toggle_rise ^ toggle_fall;

  // dual-edge state: each bit is the XOR of a rising-edge and a falling-edge flop
  state_t state, next, rise_half, fall_half;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) rise_half <= '0;
    else             rise_half <= next ^ fall_half;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) fall_half <= '0;
    else             fall_half <= next ^ rise_half;

  assign state = rise_half ^ fall_half;

  // role of a unit: 0 AP, 1 AN, 2 BP, 3 BN
  function automatic logic [1:0] unit_state(input logic [1:0] role, input logic calibration,
                                            input logic bit_stream);
    case (role)
      2'd0: return S;
      2'd1: return calibration ? S : L;
      2'd2: return bit_stream ? Z : S;
      default: return calibration ? (bit_stream ? S : Z) : L;
    endcase
  endfunction

  // k-th rotation not yet used in the current group of four
  function automatic logic [1:0] free_rotation(input logic [3:0] used, input logic [1:0] k);
    logic [1:0] seen;
    free_rotation = 2'd0;
    seen = 2'd0;
    for (int r = 3; r >= 0; r--)
      if (!used[r]) begin
        if (seen == k) free_rotation = 2'(r);
        seen = seen + 2'd1;
      end
  endfunction

  logic [5:0]  h;
  logic [7:0]  last_count;
  logic        last_cycle;
  logic [1:0]  stage_after;
  logic [1:0]  stage_coming;
  logic [7:0]  lfsr;
  logic [2:0]  free;
  logic [1:0]  pick;
  logic        calibration;
  logic [1:0]  role, unit_now, unit_coming;
  logic [3:0]  bhi_next, pre_next, blo_next, emp_next, tp_next, tn_next;

  always_comb begin
    next = state;
    lfsr = state.lfsr ^ SEED;
    last_count = (state.stage == WAIT) ? 8'(WAIT_CYCLES - 1) : 8'(CONVERSION_CYCLES - 1);
    last_cycle = state.count == last_count;
    case (state.stage)
      WAIT:        stage_after = FIRST;
      FIRST:       stage_after = CALIBRATION;
      default:     stage_after = NORMAL;
    endcase
    stage_coming = last_cycle ? stage_after : state.stage;
    free = 3'd4 - 3'($countones(state.used));
    pick = 2'd0;

    if (!state.started) begin
      next = '0;
      next.started = 1'b1;
    end else begin
      h = (state.h == 6'd36) ? 6'd0 : state.h + 6'd1;
      next.h = h;

      // new cycle
      if (h == 6'd0) begin
        next.early = 1'b0;
        next.rotation = state.rotation_next;
        if (last_cycle) begin
          next.count = 8'd0;
          next.stage = stage_after;
          if (stage_after == CALIBRATION) begin
            next.pointer0 = 2'd0;
            next.pointer1 = 2'd0;
            next.high_next0 = 1'b1;
            next.high_next1 = 1'b1;
          end
        end else begin
          next.count = state.count + 8'd1;
        end
      end

      // bs capture, rotation and S-window phase of a calibration cycle
      if (h == 6'd6) begin
        next.bs_held = bs;
        if (state.stage == CALIBRATION) begin
          // h6 and h32 share a clock phase, and the early window at h31 takes the other one
          if (bs) begin
            next.rotation = state.pointer1;
            next.pointer1 = state.pointer1 + 2'd1;
            next.early = ~high != state.high_next1;
            next.high_next1 = ~state.high_next1;
          end else begin
            next.rotation = state.pointer0;
            next.pointer0 = state.pointer0 + 2'd1;
            next.early = ~high != state.high_next0;
            next.high_next0 = ~state.high_next0;
          end
        end
      end

      // rotation of the coming normal cycle, a random order within each group of four
      if (h == 6'd7 && stage_coming != CALIBRATION) begin
        case (free)
          3'd4, 3'd0: pick = lfsr[1:0];
          3'd3:       pick = 2'(lfsr[3:0] % 4'd3);
          3'd2:       pick = {1'b0, lfsr[0]};
          default:    pick = 2'd0;
        endcase
        next.rotation_next = free_rotation((free == 3'd0) ? 4'd0 : state.used, pick);
        next.used = ((free == 3'd0) ? 4'd0 : state.used) | (4'd1 << next.rotation_next);
        lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        next.lfsr = lfsr ^ SEED;
      end
    end

    // phases of the coming half-period
    h = next.h;
    calibration = next.stage == CALIBRATION;
    for (int u = 0; u < 4; u++) begin
      role = 2'(u) + next.rotation;
      unit_now = unit_state(role, calibration, next.bs_held);
      unit_coming = unit_state(2'(u) + next.rotation_next, stage_coming == CALIBRATION, 1'b0);
      bhi_next[u] = (h == 6'd36 && unit_coming == L) || (h == 6'd0 && unit_now == L)
                    || (unit_now == S && (next.early ? (h == 6'd29 || h == 6'd30)
                                                     : (h == 6'd30 || h == 6'd31)));
      pre_next[u] = (h == 6'd0 && unit_now == L)
                    || (unit_now == S && h == (next.early ? 6'd30 : 6'd31));
      blo_next[u] = (unit_now == L && h >= 6'd1 && h <= 6'd32)
                    || (unit_now == S && h == (next.early ? 6'd31 : 6'd32));
      emp_next[u] = unit_now == Z && h == (next.early ? 6'd30 : 6'd31);
      tp_next[u] = h == 6'd34 && !role[0];
      tn_next[u] = h == 6'd34 && role[0];
    end
    next.bhi = bhi_next;
    next.pre = pre_next;
    next.blo = blo_next;
    next.emp = emp_next;
    next.tp = tp_next;
    next.tn = tn_next;
    next.bcm = h != 6'd34 && h != 6'd35;
    next.tsh = h == 6'd34;
    next.smp2 = h == 6'd0;
    next.int2 = h == 6'd2;
    next.cmpclk = h == 6'd4;
    next.cm_a = h == 6'd8 || h == 6'd16;
    next.cm_b = h == 6'd10 || h == 6'd18;
    next.rst_n = !(next.stage == WAIT || ((h == 6'd35 || h == 6'd36) && next.count == last_count));
    next.mode = calibration;
    next.run = next.stage != WAIT;
  end

  assign pre = state.pre;
  assign emp = state.emp;
  assign bhi = state.bhi;
  assign blo = state.blo;
  assign bcm = {4{state.bcm}};
  assign tp = state.tp;
  assign tn = state.tn;
  assign tsh = state.tsh;
  assign rst1 = ~state.rst_n;
  assign rst2 = ~state.rst_n;
  assign smp2 = state.smp2;
  assign int2 = state.int2;
  assign cmpclk = state.cmpclk;
  assign cm_a = state.cm_a;
  assign cm_b = state.cm_b;
  assign mode = state.mode;
  assign run = state.run;
  assign ready = 1'b0;
  assign err = 1'b0;
  assign temp = 16'd0;

  logic unused;
  assign unused = ^trim;

endmodule
