// Real-number model of the saat front-end and modulator, driven by the controller's phases.
// Each unit discharges its sampling capacitor through its own PNP, C dV/dt = -I(V), for as long as
// its base is held low, and the transfer hands both integrators the charges that the units hold.
// Every figure comes from a parameter file that the block benches write at one corner and seed,
// with one set of parameters for each temperature point; select_point picks the die's temperature.
`timescale 1ns / 1ps

module saat_model #(
  parameter int POINTS = 8,
  parameter int GRID = 160
) (
  input  logic [3:0] pre,
  input  logic [3:0] emp,
  input  logic [3:0] bhi,
  input  logic [3:0] blo,
  input  logic [3:0] tp,
  input  logic [3:0] tn,
  input  logic       tsh,
  input  logic       rst1,
  input  logic       rst2,
  input  logic       smp2,
  input  logic       int2,
  input  logic       cmpclk,
  output logic       bs
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real HALF_PERIOD = 1.0 / 65536.0;

  // parameters, global
  real cs_nominal, cint1, cs2, cint2, cff;

  // parameters, per temperature point
  real temp_c[POINTS];
  real z_residue[POINTS];
  real ota1_offset[POINTS], ota1_gain[POINTS], ota1_ugf[POINTS], ota1_noise_v2[POINTS];
  real ota2_gain[POINTS], ota2_ugf[POINTS];
  real sum_leak[POINTS];
  real cmp_offset[POINTS];

  // parameters, per point and unit: the emitter's I(V) in the window and its capacitances
  real c_node[POINTS][4], cs[POINTS][4], precharge[POINTS][4];
  real hold_shift_s[POINTS][4], hold_shift_l[POINTS][4];
  real grid_v[POINTS][4][GRID], grid_i[POINTS][4][GRID];
  int  grid_n[POINTS][4];

  int points = 0;
  int point = 0;

  // switches of the loop's own offsets and of the noise estimate
  bit offsets_on = 1'b1;
  bit noise_on = 1'b0;
  int noise_seed = 1;

  // state
  real v_unit[4];
  real t_window[4];
  real x1 = 0.0, x2 = 0.0, x2_sample = 0.0;
  real vg1 = 0.0;
  real t_transfer = 0.0;

  function automatic real seconds();
    return $realtime * 1e-9;
  endfunction

  // Emitter voltage after a window of the given length, from the precharge level. Within each grid
  // interval the current is exponential, I = I_k exp((v - v_k)/s), so the time to fall from the top
  // of the interval to v is C s/I_k (exp(-(v - v_k)/s) - exp(-dv/s)), which is inverted here.
  function automatic real window_voltage(int p, int u, real length);
    real remaining, c, dv, slope, fall, top;
    int k;
    c = c_node[p][u];
    remaining = length;
    top = precharge[p][u];
    k = grid_n[p][u] - 2;
    // above the grid the junction carries microamperes, so the fall there takes no time
    if (top > grid_v[p][u][k + 1]) top = grid_v[p][u][k + 1];
    while (k > 0 && top <= grid_v[p][u][k]) k--;
    forever begin
      dv = top - grid_v[p][u][k];
      slope = (grid_v[p][u][k + 1] - grid_v[p][u][k]) / $ln(grid_i[p][u][k + 1] / grid_i[p][u][k]);
      fall = c * slope / grid_i[p][u][k] * (1.0 - $exp(-dv / slope));
      if (fall >= remaining || k == 0)
        return grid_v[p][u][k] - slope * $ln($exp(-dv / slope) + remaining * grid_i[p][u][k] / (c * slope));
      remaining -= fall;
      top = grid_v[p][u][k];
      k--;
    end
  endfunction

  // step of a held sample from the end of its window to the transfer, between the S and L levels
  function automatic real hold_shift(int p, int u, real level);
    real level_s, level_l;
    level_s = window_voltage(p, u, HALF_PERIOD);
    level_l = window_voltage(p, u, 32 * HALF_PERIOD);
    return hold_shift_l[p][u]
           + (hold_shift_s[p][u] - hold_shift_l[p][u]) * (level - level_l) / (level_s - level_l);
  endfunction

  // the held sample after an S or L window
  function automatic real held(int p, int u, int half_periods);
    real level;
    level = window_voltage(p, u, half_periods * HALF_PERIOD);
    return level + hold_shift(p, u, level);
  endfunction

  // VBE(t) and dVBE at a point as the transfer sees them, averaged over the units
  function automatic real vbe_t(int p);
    vbe_t = 0.0;
    for (int u = 0; u < 4; u++) vbe_t += 0.25 * held(p, u, 1);
  endfunction

  function automatic real dvbe(int p);
    dvbe = 0.0;
    for (int u = 0; u < 4; u++) dvbe += 0.25 * (held(p, u, 1) - held(p, u, 32));
  endfunction

  function automatic real gaussian(real sigma);
    return sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // front-end units
  for (genvar u = 0; u < 4; u++) begin : units
    always @(posedge pre[u]) v_unit[u] = precharge[point][u];
    always @(posedge emp[u]) v_unit[u] = z_residue[point];
    always @(posedge blo[u]) t_window[u] = seconds();
    always @(negedge blo[u]) begin
      v_unit[u] = window_voltage(point, u, seconds() - t_window[u]);
      v_unit[u] += hold_shift(point, u, v_unit[u]);
    end
  end

  // Transfer into the first integrator. The four top plates are shorted and each bottom plate moves
  // from ground to its summing node, so the differential charge is that of the held samples plus the
  // summing nodes' split vg1 on every plate. vg1 is the OTA's offset less x1/A, and the charge that
  // Cint1 receives changes x1 - vg1, which makes the finite gain an implicit equation in x1.
  always @(posedge tsh) begin
    real c_plus, c_minus, c_total, q_units, q_left, v_short, gain, offset, settle, noise, x1_old;
    c_plus = 0.0;
    c_minus = 0.0;
    q_units = 0.0;
    v_short = 0.0;
    for (int u = 0; u < 4; u++) begin
      v_short += cs[point][u] * v_unit[u];
      if (tp[u]) begin
        c_plus += cs[point][u];
        q_units += cs[point][u] * v_unit[u];
      end
      if (tn[u]) begin
        c_minus += cs[point][u];
        q_units -= cs[point][u] * v_unit[u];
      end
    end
    c_total = c_plus + c_minus;
    v_short /= c_total;
    if (!rst1) begin
      gain = ota1_gain[point];
      offset = offsets_on ? ota1_offset[point] : 0.0;

      // summing-node leakage since the last transfer, as charge drawn from sum1p less sum1n
      if (offsets_on && t_transfer > 0.0) x1 -= sum_leak[point] * (seconds() - t_transfer) / cint1;
      t_transfer = seconds();

      // share of the charge left behind when the transfer switches open, from the loop's bandwidth
      settle = $exp(-2.0 * 3.14159265358979 * ota1_ugf[point] * HALF_PERIOD * cint1 / (cint1 + c_total));

      // kT/C of four samples and the OTA's integrated noise, as an estimate
      if (noise_on && ota1_noise_v2[point] < 0.0) $fatal(1, "model: the OTA's noise was not measured");
      noise = noise_on ? gaussian($sqrt(4.0 * BOLTZMANN * (temp_c[point] + 273.15) / cs_nominal
                                        + 4.0 * ota1_noise_v2[point])) * cs_nominal : 0.0;

      // charge: q_units - v_short (c_plus - c_minus) + c_plus vg+ - c_minus vg-, with vg+ - vg- = vg1
      q_left = (q_units - v_short * (c_plus - c_minus) + noise) * (1.0 - settle);
      x1_old = x1;
      // cint1 (x1 - vg_new - x1_old + vg1) = q_left + c_total/2 vg_new, with vg_new = offset - x1/A
      x1 = (q_left + 0.5 * c_total * offset + cint1 * (x1_old - vg1 + offset))
           / (cint1 * (1.0 + 1.0 / gain) + 0.5 * c_total / gain);
      vg1 = offset - x1 / gain;
    end
  end

  always @(posedge rst1) begin
    x1 = 0.0;
    vg1 = offsets_on ? ota1_offset[point] : 0.0;
    t_transfer = 0.0;
  end

  // second integrator: Cs2 samples x1 at h0 and integrates it at h2, and Cff = Cint2 adds x1
  always @(posedge smp2) x2_sample = x1;

  always @(posedge int2) begin
    real gain;
    gain = ota2_gain[point];
    if (rst2) x2 = 0.0;
    else
      x2 = (x2 + cs2 / cint2 * x2_sample) / (1.0 + (1.0 + cs2 / cint2) / gain);
  end

  always @(posedge rst2) x2 = 0.0;

  function automatic real x2_out();
    return x2 + cff / cint2 * x1;
  endfunction

  // comparator
  always @(posedge cmpclk) bs <= x2_out() + (offsets_on ? cmp_offset[point] : 0.0) > 0.0;

  initial bs = 1'b0;

  // parameter file: "point unit name value value" a line, -1 where no point or unit applies
  task automatic load(string file);
    int fd, p, u, fields, grid_count[POINTS][4];
    int seen_global, seen_point[POINTS], seen_unit[POINTS][4];
    string line, name;
    real a, b;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open the parameter file %s", file);
    seen_global = 0;
    for (int i = 0; i < POINTS; i++) begin
      seen_point[i] = 0;
      for (int j = 0; j < 4; j++) begin
        seen_unit[i][j] = 0;
        grid_count[i][j] = 0;
      end
    end
    points = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%d %d %s %f %f", p, u, name, a, b);
      // every line carries two values, since a short line reads as -1 in some simulators
      if (fields != 5) $fatal(1, "model: unreadable parameter line: %s", line);
      if (p >= POINTS || u >= 4) $fatal(1, "model: point or unit out of range: %s", line);
      if (p < 0) begin
        case (name)
          "cs_f":    begin cs_nominal = a; seen_global |= 1; end
          "cint1_f": begin cint1 = a; seen_global |= 2; end
          "cs2_f":   begin cs2 = a; seen_global |= 4; end
          "cint2_f": begin cint2 = a; seen_global |= 8; end
          "cff_f":   begin cff = a; seen_global |= 16; end
          default: $fatal(1, "model: unknown parameter %s", name);
        endcase
      end else if (u < 0) begin
        if (p + 1 > points) points = p + 1;
        case (name)
          "temp_c":           begin temp_c[p] = a; seen_point[p] |= 1; end
          "z_residue_v":      begin z_residue[p] = a; seen_point[p] |= 2; end
          "ota1_offset_v":    begin ota1_offset[p] = a; seen_point[p] |= 4; end
          "ota1_gain":        begin ota1_gain[p] = a; seen_point[p] |= 8; end
          "ota1_ugf_hz":      begin ota1_ugf[p] = a; seen_point[p] |= 16; end
          "ota1_noise_v2":    begin ota1_noise_v2[p] = a; seen_point[p] |= 32; end
          "ota2_gain":        begin ota2_gain[p] = a; seen_point[p] |= 64; end
          "ota2_ugf_hz":      begin ota2_ugf[p] = a; seen_point[p] |= 128; end
          "sum_leak_a":       begin sum_leak[p] = a; seen_point[p] |= 256; end
          "cmp_offset_v":     begin cmp_offset[p] = a; seen_point[p] |= 512; end
          default: $fatal(1, "model: unknown parameter %s", name);
        endcase
      end else begin
        case (name)
          "c_node_f":       begin c_node[p][u] = a; seen_unit[p][u] |= 1; end
          "cs_f":           begin cs[p][u] = a; seen_unit[p][u] |= 2; end
          "precharge_v":    begin precharge[p][u] = a; seen_unit[p][u] |= 4; end
          "hold_shift_s_v": begin hold_shift_s[p][u] = a; seen_unit[p][u] |= 8; end
          "hold_shift_l_v": begin hold_shift_l[p][u] = a; seen_unit[p][u] |= 16; end
          "iv": begin
            if (grid_count[p][u] >= GRID) $fatal(1, "model: more than %0d grid points", GRID);
            grid_v[p][u][grid_count[p][u]] = a;
            grid_i[p][u][grid_count[p][u]] = b;
            grid_count[p][u]++;
          end
          default: $fatal(1, "model: unknown parameter %s", name);
        endcase
      end
    end
    $fclose(fd);

    // every parameter present, and each grid rising in voltage and current
    if (seen_global != 31) $fatal(1, "model: a capacitor is missing from %s", file);
    if (points == 0) $fatal(1, "model: %s holds no temperature point", file);
    for (int i = 0; i < points; i++) begin
      if (seen_point[i] != 1023) $fatal(1, "model: point %0d misses a parameter (mask %0d)", i, seen_point[i]);
      for (int j = 0; j < 4; j++) begin
        if (seen_unit[i][j] != 31) $fatal(1, "model: point %0d unit %0d misses a parameter", i, j);
        if (grid_count[i][j] < 2) $fatal(1, "model: point %0d unit %0d has no I(V) grid", i, j);
        grid_n[i][j] = grid_count[i][j];
        for (int k = 1; k < grid_n[i][j]; k++)
          if (!(grid_v[i][j][k] > grid_v[i][j][k - 1] && grid_i[i][j][k] > grid_i[i][j][k - 1]
                && grid_i[i][j][k - 1] > 0.0))
            $fatal(1, "model: point %0d unit %0d: the I(V) grid must rise at point %0d", i, j, k);
      end
    end
    point = 0;
  endtask

  task automatic select_point(int k);
    if (k < 0 || k >= points) $fatal(1, "model: no temperature point %0d", k);
    point = k;
  endtask

endmodule
