// The saat controller sequences the front-end, both integrators and the comparator in cycles of
// 37 half-periods (h0 to h36) and rotates the four front-end units through their roles. Outputs and
// the position within the cycle are dual-edge registers, while the cycle count, the rotation choice
// and the captured bit sit in rising-edge flops. After a start-up wait come one normal conversion,
// up to three calibrations and then normal conversions, which a rising-edge datapath decimates,
// corrects for the stored offset, trims and maps to temp through one shared adder.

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
  localparam logic [7:0] LAST_COUNT = 8'(CONVERSION_CYCLES - 1);
  // The wait counts up to the same last cycle as a conversion, so the count wraps the same way.
  localparam logic [7:0] WAIT_COUNT = 8'(CONVERSION_CYCLES - 1 - WAIT_CYCLES);

  `include "saat_linear.svh"

  // half-period state: outputs and what changes within a cycle
  typedef struct packed {
    logic        started;
    logic [5:0]  h;
    logic [1:0]  stage;
    logic [1:0]  rotation;
    logic        early;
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

  // set by the datapath when a failed calibration is to be tried again
  logic retry;

  // dual-edge state: each bit is the XOR of a rising-edge and a falling-edge flop
  state_t state, next, rise_half, fall_half;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) rise_half <= '0;
    else             rise_half <= next ^ fall_half;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) fall_half <= '0;
    else             fall_half <= next ^ rise_half;

  assign state = rise_half ^ fall_half;

  // Cycle state sits in rising-edge flops. Each update happens at the one rising edge that ends
  // one of two named half-periods, and nothing reads the value while it may still change.
  logic [7:0] count;
  logic [7:0] lfsr;
  logic [3:0] used;
  logic [1:0] rotation_next;
  logic [1:0] pointer0, pointer1;
  logic       high_next0, high_next1;
  logic       bs_held;

  logic       last_cycle;
  logic [1:0] stage_after, stage_coming;

  assign last_cycle = count == LAST_COUNT;

  always_comb begin
    case (state.stage)
      WAIT:        stage_after = FIRST;
      FIRST:       stage_after = CALIBRATION;
      CALIBRATION: stage_after = retry ? CALIBRATION : NORMAL;
      default:     stage_after = NORMAL;
    endcase
    stage_coming = last_cycle ? stage_after : state.stage;
  end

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
  function automatic logic [1:0] free_rotation(input logic [3:0] used_now, input logic [1:0] k);
    logic [1:0] seen;
    free_rotation = 2'd0;
    seen = 2'd0;
    for (int r = 3; r >= 0; r--)
      if (!used_now[r]) begin
        if (seen == k) free_rotation = 2'(r);
        seen = seen + 2'd1;
      end
  endfunction

  // rotation of the coming normal cycle, a random order within each group of four
  logic [2:0] free;
  logic [1:0] pick, rotation_pick;
  logic [3:0] used_before;

  always_comb begin
    free = 3'd4 - 3'($countones(used));
    case (free)
      3'd4, 3'd0: pick = lfsr[1:0];
      3'd3:       pick = 2'(lfsr[3:0] % 4'd3);
      3'd2:       pick = {1'b0, lfsr[0]};
      default:    pick = 2'd0;
    endcase
    used_before = (free == 3'd0) ? 4'd0 : used;
    rotation_pick = free_rotation(used_before, pick);
  end

  // count at h0 or h1, bs at h4 or h5, rotations at h6 or h7
  logic count_window, bs_window, rotation_window;

  assign count_window = state.started && (state.h == 6'd0 || state.h == 6'd1);
  assign bs_window = state.started && (state.h == 6'd4 || state.h == 6'd5);
  assign rotation_window = state.started && (state.h == 6'd6 || state.h == 6'd7);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      count <= WAIT_COUNT;
      lfsr <= SEED;
      used <= '0;
      rotation_next <= '0;
      pointer0 <= '0;
      pointer1 <= '0;
      high_next0 <= 1'b0;
      high_next1 <= 1'b0;
      bs_held <= 1'b0;
    end else begin
      if (count_window) count <= last_cycle ? 8'd0 : count + 8'd1;
      if (bs_window) bs_held <= bs;
      if (rotation_window) begin
        // the calibration's pointers start afresh with every conversion
        if (last_cycle || state.stage != CALIBRATION) begin
          pointer0 <= '0;
          pointer1 <= '0;
          high_next0 <= 1'b1;
          high_next1 <= 1'b1;
        end else if (bs_held) begin
          pointer1 <= pointer1 + 2'd1;
          high_next1 <= ~high_next1;
        end else begin
          pointer0 <= pointer0 + 2'd1;
          high_next0 <= ~high_next0;
        end
        if (stage_coming != CALIBRATION) begin
          rotation_next <= rotation_pick;
          used <= used_before | (4'd1 << rotation_pick);
          lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        end
      end
    end

  logic [5:0]  h;
  logic        calibration;
  logic [1:0]  role, unit_now, unit_coming;
  logic [3:0]  bhi_next, pre_next, blo_next, emp_next, tp_next, tn_next;

  always_comb begin
    next = state;

    if (!state.started) begin
      next = '0;
      next.started = 1'b1;
    end else begin
      h = (state.h == 6'd36) ? 6'd0 : state.h + 6'd1;
      next.h = h;

      // new cycle
      if (h == 6'd0) begin
        next.early = 1'b0;
        next.rotation = rotation_next;
        if (last_cycle) next.stage = stage_after;
      end

      // Each bs value has its own rotation pointer in calibration. h6 and h32 share a clock phase,
      // and the early window at h31 takes the other one.
      if (h == 6'd6 && state.stage == CALIBRATION) begin
        next.rotation = bs ? pointer1 : pointer0;
        next.early = ~high != (bs ? high_next1 : high_next0);
      end
    end

    // phases of the coming half-period
    h = next.h;
    calibration = next.stage == CALIBRATION;
    for (int u = 0; u < 4; u++) begin
      role = 2'(u) + next.rotation;
      unit_now = unit_state(role, calibration, bs_held);
      unit_coming = unit_state(2'(u) + rotation_next, stage_coming == CALIBRATION, 1'b0);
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
    next.rst_n = !(next.stage == WAIT || ((h == 6'd35 || h == 6'd36) && last_cycle));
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

  // datapath constants
  localparam int WEIGHTS = CONVERSION_CYCLES * (CONVERSION_CYCLES - 1) / 2;
  localparam int SUM_BITS = $clog2(WEIGHTS + 1);
  localparam int QW = 20;
  localparam int RW = 24;
  localparam int VW = 22;
  localparam int OFFSET_BITS = 12;
  localparam logic [QW-1:0] QUOTIENT_MAX = '1;
  localparam logic [RW+QW-1:0] K_FIXED = (RW + QW)'(longint'((LINEAR_A + LINEAR_B * LINEAR_T0) * 2.0 ** 26));
  localparam logic [RW-1:0] B_FIXED = RW'(longint'(LINEAR_B * 2.0 ** 16));
  localparam logic [RW-1:0] T0_ROUNDING = RW'(longint'(LINEAR_T0 * 2.0 ** 10) - 2);
  localparam logic [RW-1:0] Y_DIVIDEND = RW'(8 * WEIGHTS);
  localparam logic [RW-1:0] OFFSET_LIMIT = RW'(WEIGHTS / 4);

  // The datapath samples the dual-edge state on rising edges only. Two consecutive half-periods
  // always hold exactly one rising edge, so each window below is seen once a cycle.
  logic capture_window, handover_window;

  assign capture_window = state.started && state.stage != WAIT && (state.h == 6'd6 || state.h == 6'd7);
  assign handover_window = state.started && state.stage != WAIT && (state.h == 6'd8 || state.h == 6'd9)
                           && count == 8'(CONVERSION_CYCLES - 2);

  // CoI decimator: the last cycle's weight is zero, so the sum is complete one cycle early
  logic [SUM_BITS-1:0] sum;
  logic                sum_enable, sum_clk;

  // The sum changes at most once a cycle, so its flops get a gated clock to save their clock power.
  assign sum_enable = handover_window || (capture_window && bs_held);

  saat_clock_gate sum_gate (.clk, .enable(sum_enable), .gated_clk(sum_clk));

  always_ff @(posedge sum_clk or negedge rst_sync_n)
    if (!rst_sync_n) sum <= '0;
    else if (handover_window) sum <= '0;
    else if (capture_window && bs_held)
      sum <= sum + SUM_BITS'(LAST_COUNT - count);

  // steps after a conversion
  typedef enum logic [3:0] {
    IDLE, CHECK_OFFSET, CHECK_SIGN, CHECK_NEGATE, CHECK_DONE, SCALE_OFFSET, CORRECT, SUBTRACT,
    INVERT, ADD_B, ADD_TRIM, LINEARISE, DIVIDE_K, CELSIUS, ROUND, STORE
  } job_t;

  typedef enum logic [1:0] {NONE, MUL, DIV} op_t;

  job_t                   job;
  op_t                    op;
  logic [4:0]             step;
  logic [RW-1:0]          acc, operand;
  logic [QW-1:0]          quotient;
  logic [QW-1:0]          y0;
  logic [OFFSET_BITS-1:0] offset;
  logic                   offset_negative;
  logic [VW-1:0]          vbe_cal, vbe_prev;
  logic                   calibrated, first;
  logic [1:0]             attempts;
  logic                   ready_q, err_q;
  logic [15:0]            temp_q;

  // the shared adder
  logic [RW+1:0] adder_a, adder_b, adder;
  logic          subtract;

  always_comb begin
    adder_a = {2'b00, acc};
    adder_b = {2'b00, operand};
    subtract = 1'b0;
    case (op)
      MUL: if (!quotient[0]) adder_b = '0;
      DIV: begin
        adder_a = {1'b0, acc, quotient[QW-1]};
        subtract = 1'b1;
      end
      default:
        case (job)
          CHECK_OFFSET, CHECK_NEGATE, ROUND: subtract = 1'b1;
          SUBTRACT: subtract = !offset_negative;
          default: subtract = 1'b0;
        endcase
    endcase
    adder = adder_a + (subtract ? ~adder_b : adder_b) + (RW + 2)'(subtract);
  end

  // temp from the rounded difference, saturated to 16 bits
  logic signed [RW-1:0] celsius;
  logic [15:0]          celsius_saturated;

  always_comb begin
    celsius = $signed(adder[RW-1:0]) >>> 2;
    if (celsius > 24'sd32767) celsius_saturated = 16'h7fff;
    else if (celsius < -24'sd32768) celsius_saturated = 16'h8000;
    else celsius_saturated = celsius[15:0];
  end

  // The arithmetic only runs for a few hundred clocks after a conversion, and only a handover
  // starts it, so its registers are clocked through a gate that is open while a job or an operation
  // is in progress.
  logic job_enable, job_clk;

  assign job_enable = handover_window || job != IDLE || op != NONE;

  saat_clock_gate job_gate (.clk, .enable(job_enable), .gated_clk(job_clk));

  always_ff @(posedge job_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      job <= IDLE;
      op <= NONE;
      step <= '0;
      acc <= '0;
      operand <= '0;
      quotient <= '0;
      y0 <= '0;
      offset <= '0;
      offset_negative <= 1'b0;
      vbe_cal <= '0;
      vbe_prev <= '0;
      calibrated <= 1'b0;
      first <= 1'b0;
      attempts <= '0;
      retry <= 1'b0;
      ready_q <= 1'b0;
      err_q <= 1'b0;
      temp_q <= '0;
    end else if (op != NONE) begin
      // one bit of a shift-add multiply or a restoring divide
      if (op == MUL) begin
        acc <= adder[RW:1];
        quotient <= {adder[0], quotient[QW-1:1]};
      end else if (adder[RW+1]) begin
        acc <= {acc[RW-2:0], quotient[QW-1]};
        quotient <= {quotient[QW-2:0], 1'b0};
      end else begin
        acc <= adder[RW-1:0];
        quotient <= {quotient[QW-2:0], 1'b1};
      end
      step <= step + 5'd1;
      if (step == 5'(QW - 1)) begin
        op <= NONE;
        step <= '0;
      end
    end else begin
      case (job)
        IDLE:
          if (handover_window) begin
            if (state.stage == CALIBRATION) begin
              acc <= RW'({sum, 1'b0});
              operand <= RW'(WEIGHTS);
              job <= CHECK_OFFSET;
            end else if (state.stage == NORMAL && calibrated && !err_q) begin
              y0 <= QW'(sum);
              acc <= '0;
              operand <= RW'(vbe_cal);
              quotient <= QW'({offset, 6'd0});
              op <= MUL;
              job <= SCALE_OFFSET;
            end
          end

        // calibration: D = 2C - W, failed when 4|D| > W
        CHECK_OFFSET: begin
          acc <= adder[RW-1:0];
          job <= CHECK_SIGN;
        end
        CHECK_SIGN: begin
          offset_negative <= acc[RW-1];
          if (acc[RW-1]) begin
            operand <= acc;
            acc <= '0;
            job <= CHECK_NEGATE;
          end else begin
            job <= CHECK_DONE;
          end
        end
        CHECK_NEGATE: begin
          acc <= adder[RW-1:0];
          job <= CHECK_DONE;
        end
        CHECK_DONE: begin
          if (acc <= OFFSET_LIMIT) begin
            offset <= OFFSET_BITS'(acc);
            calibrated <= 1'b1;
            first <= 1'b1;
            vbe_cal <= VW'(1);
            vbe_prev <= VW'(1);
            retry <= 1'b0;
          end else if (attempts == 2'd2) begin
            err_q <= 1'b1;
            retry <= 1'b0;
          end else begin
            attempts <= attempts + 2'd1;
            retry <= 1'b1;
          end
          job <= IDLE;
        end

        // offset times VBE at calibration over VBE now, a ratio of 1 until the first reading
        SCALE_OFFSET: begin
          operand <= RW'(vbe_prev);
          if (acc >= RW'(vbe_prev)) quotient <= QUOTIENT_MAX;
          else op <= DIV;
          job <= CORRECT;
        end

        // mu W 64 less the offset, then 2 / mu
        CORRECT: begin
          acc <= RW'({y0, 6'd0});
          operand <= RW'(quotient);
          job <= SUBTRACT;
        end
        SUBTRACT: begin
          acc <= adder[RW-1:0];
          job <= INVERT;
        end
        INVERT: begin
          if (acc[RW-1] || acc == '0 || acc <= Y_DIVIDEND) begin
            quotient <= QUOTIENT_MAX;
          end else begin
            operand <= acc;
            acc <= Y_DIVIDEND;
            quotient <= '0;
            op <= DIV;
          end
          job <= ADD_B;
        end

        // y + B with the trim, then T + T0 = (A + B T0) / (y + B)
        ADD_B: begin
          y0 <= quotient;
          acc <= RW'(quotient);
          operand <= B_FIXED;
          job <= ADD_TRIM;
        end
        ADD_TRIM: begin
          acc <= adder[RW-1:0];
          operand <= RW'({{(RW - 14){trim[7]}}, trim, 6'd0});
          job <= LINEARISE;
        end
        LINEARISE: begin
          acc <= adder[RW-1:0];
          job <= DIVIDE_K;
        end
        DIVIDE_K: begin
          operand <= acc;
          if (K_FIXED[RW+QW-1:QW] >= acc) begin
            quotient <= QUOTIENT_MAX;
          end else begin
            acc <= K_FIXED[RW+QW-1:QW];
            quotient <= K_FIXED[QW-1:0];
            op <= DIV;
          end
          job <= CELSIUS;
        end

        // temp rounded to 1/256 C, then V = (T + T0) y0 for the next reading
        CELSIUS: begin
          acc <= RW'(quotient);
          operand <= T0_ROUNDING;
          job <= ROUND;
        end
        ROUND: begin
          temp_q <= celsius_saturated;
          ready_q <= 1'b1;
          acc <= '0;
          operand <= RW'(y0);
          op <= MUL;
          job <= STORE;
        end
        STORE: begin
          vbe_prev <= VW'({acc, quotient} >> 18);
          if (first) vbe_cal <= VW'({acc, quotient} >> 18);
          first <= 1'b0;
          job <= IDLE;
        end
      endcase
    end

  assign ready = ready_q;
  assign err = err_q;
  assign temp = temp_q;

endmodule

// Clock gate: the enable is latched while the clock is low and ANDed with it, so the gated clock
// never glitches. Synthesis uses the kit's integrated gate, which CTS and STA recognise as one.
module saat_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
