// =============================================================================
// rom_model.sv  Real-number model of the array, VREF and sensing
// =============================================================================
// Stands in for everything below rom_ctrl: word-line drivers, array, clamps,
// column mux, rom_vref, rom_sedrv and the sense amplifiers. Bit lines and DL
// are real nets stepped every DT_NS by charge balance, so a line's change
// includes what its neighbours' changes couple into it.

`timescale 1ns / 1ps

module rom_model #(
  parameter        CODE   = "tests/cases/crc16.hex",
  parameter        PARAMS = "",
  parameter real   DT_NS  = 0.02,
  parameter int    SWEEPS = 3
) (
  input  logic        CLK,
  input  logic [65:0] WLB,
  input  logic        PRE_B,
  input  logic        CLMP_B_E,
  input  logic        CLMP_B_O,
  input  logic [3:0]  Y,
  input  logic [3:0]  YB,
  input  logic        RDENB,
  input  logic [2:0]  TRIM,
  output logic [15:0] Q
);

  localparam int ROWS  = 64;
  localparam int LINES = 64;
  localparam int BITS  = 16;
  localparam int MUX   = 4;
  localparam int WLS   = ROWS + 2;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // Defaults are the typical corner; the model bench overwrites them from its
  // block simulations through PARAMS (one "name value" pair a line, SI units).

  real vdd          = 1.20;
  real i_cell_sat   = 50.0e-6;    // 0-cell current at VDS = VDD
  real cell_lambda  = 0.25;       // 1/V, drain-voltage slope in saturation
  real cell_vdsat   = 0.30;       // linear region below this VDS
  real i_leak       = 20.0e-12;   // one off 0-cell at VDS = VDD
  real g_clamp      = 1.0e-3;     // clamp PMOS, linear region
  real i_clamp_sat  = 400.0e-6;
  real g_pre        = 0.3e-3;     // precharge PMOS, linear region
  real i_pre_sat    = 150.0e-6;
  real g_dl_pre     = 0.3e-3;     // DL precharge in the mux
  real i_dl_pre_sat = 150.0e-6;
  real r_mux        = 3.0e3;      // transmission gate, near VDD
  real c_line       = 40.0e-15;   // bit line to ground, couplings and 0-cells excluded
  real c_cell0      = 0.3e-15;    // drain of one 0-cell
  real c_adjacent   = 19.8e-15;   // to each neighbour line
  real c_next       = 0.9e-15;    // to each next-but-one line
  real c_dl         = 45.0e-15;   // DL to ground
  real vref_ratio0  = 0.625;      // VREF / VDD at code 0
  real vref_step    = 0.025;      // VREF / VDD per code
  real t_wl         = 0.15e-9;    // WLB fall to far-end WL
  real t_se         = 0.15e-9;    // CLK fall to SE
  real t_se_q       = 0.30e-9;    // SE to Q at 100 mV input
  real tau_sa       = 40.0e-12;   // regeneration time constant
  real v_kick       = 0.05;       // DL dip beyond that of VREF while the SA decides
  real offset [BITS];             // SA input offsets, DL referred

  // ---------------------------------------------------------------------------
  // Code and cell map
  // ---------------------------------------------------------------------------
  // Cell (row, 4b + k) holds bit b of word 4 row + k; T0 holds 1-cells at
  // k = 0 and T1 at k = 1, 0-cells elsewhere.

  logic [15:0] words [256];
  logic        zero  [WLS][LINES];
  int          zeros [LINES];

  string code_path, params_path;

  // +rom_code= and +rom_params= override the parameters at run time
  initial begin
    for (int b = 0; b < BITS; b++)
      offset[b] = 0.0;
    code_path   = CODE;
    params_path = PARAMS;
    void'($value$plusargs("rom_code=%s", code_path));
    void'($value$plusargs("rom_params=%s", params_path));
    read_code();
    for (int c = 0; c < LINES; c++) begin
      zeros[c] = 0;
      for (int r = 0; r < WLS; r++) begin
        if (r < ROWS)
          zero[r][c] = !words[MUX * r + c % MUX][c / MUX];
        else
          zero[r][c] = (c % MUX) != (r - ROWS);
        if (zero[r][c] === 1'bx)
          $fatal(1, "rom_model: %s has no word for row %0d", code_path, r);
        zeros[c] += zero[r][c];
      end
    end
    if (params_path != "")
      read_params();
  end

  // code file as rom_gen reads it: one hex word a line, # starts a comment
  task automatic read_code();
    int          fd, count, index;
    string       line;
    logic [15:0] word;
    fd = $fopen(code_path, "r");
    if (fd == 0)
      $fatal(1, "rom_model: cannot open %s", code_path);
    index = 0;
    while (!$feof(fd)) begin
      line  = "";
      count = $fgets(line, fd);
      if (count > 0 && $sscanf(line, "%h", word) == 1) begin
        if (index < 256)
          words[index] = word;
        index++;
      end
    end
    $fclose(fd);
    if (index != 256)
      $fatal(1, "rom_model: %s holds %0d words, not 256", code_path, index);
  endtask

  task automatic read_params();
    int    fd, count;
    string name;
    real   value;
    fd = $fopen(params_path, "r");
    if (fd == 0)
      $fatal(1, "rom_model: cannot open %s", params_path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2)
        set_param(name, value);
      else if (count > 0)
        $fatal(1, "rom_model: unreadable line in %s", params_path);
    end
    $fclose(fd);
  endtask

  // one cell rewritten, for sweeps over patterns that no code file holds
  task automatic set_cell(input int row, input int column, input logic is_zero);
    zeros[column] += int'(is_zero) - int'(zero[row][column]);
    zero[row][column] = is_zero;
  endtask

  task automatic set_param(input string name, input real value);
    // an if chain, because Icarus compares a string wrongly in a case item
    if      (name == "vdd"         ) vdd          = value;
    else if (name == "i_cell_sat"  ) i_cell_sat   = value;
    else if (name == "cell_lambda" ) cell_lambda  = value;
    else if (name == "cell_vdsat"  ) cell_vdsat   = value;
    else if (name == "i_leak"      ) i_leak       = value;
    else if (name == "g_clamp"     ) g_clamp      = value;
    else if (name == "i_clamp_sat" ) i_clamp_sat  = value;
    else if (name == "g_pre"       ) g_pre        = value;
    else if (name == "i_pre_sat"   ) i_pre_sat    = value;
    else if (name == "g_dl_pre"    ) g_dl_pre     = value;
    else if (name == "i_dl_pre_sat") i_dl_pre_sat = value;
    else if (name == "r_mux"       ) r_mux        = value;
    else if (name == "c_line"      ) c_line       = value;
    else if (name == "c_cell0"     ) c_cell0      = value;
    else if (name == "c_adjacent"  ) c_adjacent   = value;
    else if (name == "c_next"      ) c_next       = value;
    else if (name == "c_dl"        ) c_dl         = value;
    else if (name == "vref_ratio0" ) vref_ratio0  = value;
    else if (name == "vref_step"   ) vref_step    = value;
    else if (name == "t_wl"        ) t_wl         = value;
    else if (name == "t_se"        ) t_se         = value;
    else if (name == "t_se_q"      ) t_se_q       = value;
    else if (name == "tau_sa"      ) tau_sa       = value;
    else if (name == "v_kick"      ) v_kick       = value;
    else $fatal(1, "rom_model: unknown parameter %s", name);
  endtask

  // ---------------------------------------------------------------------------
  // Device equations
  // ---------------------------------------------------------------------------

  // 0-cell: saturation with a drain slope, square-law linear region below
  function automatic real cell_current(input real v);
    real i_sat, x;
    if (v <= 0.0)
      return 0.0;
    i_sat = i_cell_sat * (1.0 + cell_lambda * (v - vdd));
    if (v >= cell_vdsat)
      return i_sat;
    x = v / cell_vdsat;
    return i_sat * x * (2.0 - x);
  endfunction

  function automatic real cell_conductance(input real v);
    real dv = 1.0e-3;
    return (cell_current(v + dv) - cell_current(v - dv)) / (2.0 * dv);
  endfunction

  // PMOS pull-up: linear near VDD, limited by its saturation current
  function automatic real pullup_current(input real v, input real g, input real i_sat);
    real i = g * (vdd - v);
    return i > i_sat ? i_sat : i;
  endfunction

  function automatic real pullup_conductance(input real v, input real g, input real i_sat);
    return g * (vdd - v) > i_sat ? 0.0 : g;
  endfunction

  // ---------------------------------------------------------------------------
  // Word lines, SE and VREF
  // ---------------------------------------------------------------------------
  // A word line follows WLB after the driver and poly delay; SE is the NOR of
  // CLK and RDENB after the rom_sedrv delay.

  real  wlb_change [WLS];
  logic wlb_last   [WLS];
  logic wl         [WLS];
  real  se_change;
  logic se_want, se;
  real  vref;
  int   rows_on [4];
  int   rows_on_count;
  real  settle;

  initial begin
    for (int r = 0; r < WLS; r++) begin
      wlb_change[r] = 0.0;
      wlb_last[r]   = 1'b1;
      wl[r]         = 1'b0;
    end
    se_change = 0.0;
    se_want   = 1'b0;
    se        = 1'b0;
    settle    = 1.0;
    rows_on_count = 0;
  end

  // ---------------------------------------------------------------------------
  // Bit lines and DL
  // ---------------------------------------------------------------------------
  // Each step solves C dV - sum(Cc dV_neighbour) = (I - G dV) dt by Jacobi
  // sweeps, with every device current linearised about the present voltage.

  real bl      [LINES];
  real dl      [BITS];
  real dv_bl   [LINES];
  real dv_dl   [BITS];
  real i_bl    [LINES];
  real g_bl    [LINES];
  real i_dl    [BITS];
  real g_dl    [BITS];

  initial begin
    #0;
    for (int c = 0; c < LINES; c++)
      bl[c] = vdd;
    for (int b = 0; b < BITS; b++)
      dl[b] = vdd;
  end

  function automatic logic clamped(input int c);
    return (c % 2 == 0) ? !CLMP_B_E : !CLMP_B_O;
  endfunction

  // Stepping stops while every line and DL sits at VDD under precharge with
  // no word line on, and resumes on the next change of an input.
  initial begin : run
    #0;
    forever begin
      if (quiet())
        @(WLB or PRE_B or CLMP_B_E or CLMP_B_O or Y or YB or CLK or RDENB or TRIM);
      else
        #(DT_NS);
      step();
    end
  end

  function automatic logic quiet();
    if (PRE_B || rows_on_count != 0 || settle > 1.0e-6 || se !== se_want)
      return 1'b0;
    for (int r = 0; r < WLS; r++)
      if (WLB[r] !== wlb_last[r] || wl[r] != !wlb_last[r])
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic step();
    real now, dt, i, g, rhs, c_self, g_mux, v;
    int  k_on;
    // divided, because Verilator rounds $realtime to whole units when it
    // is multiplied
    now = $realtime / 1.0e9;
    dt  = DT_NS * 1.0e-9;

    // word lines and SE
    rows_on_count = 0;
    for (int r = 0; r < WLS; r++) begin
      if (WLB[r] !== wlb_last[r]) begin
        wlb_last[r]   = WLB[r];
        wlb_change[r] = now;
      end
      if (now - wlb_change[r] >= t_wl)
        wl[r] = !wlb_last[r];
      if (wl[r] && rows_on_count < 4) begin
        rows_on[rows_on_count] = r;
        rows_on_count++;
      end
    end
    if ((!(CLK | RDENB)) !== se_want) begin
      se_want   = !(CLK | RDENB);
      se_change = now;
    end
    if (now - se_change >= t_se && se !== se_want)
      set_se(se_want, now);
    vref = vdd * (vref_ratio0 + vref_step * TRIM);

    // device currents into each line and DL
    for (int c = 0; c < LINES; c++) begin
      v = bl[c];
      g = i_leak * zeros[c] / vdd;
      i = -g * v;
      for (int n = 0; n < rows_on_count; n++)
        if (zero[rows_on[n]][c]) begin
          i -= cell_current(v);
          g += cell_conductance(v);
        end
      if (!PRE_B) begin
        i += pullup_current(v, g_pre, i_pre_sat);
        g += pullup_conductance(v, g_pre, i_pre_sat);
      end
      if (clamped(c)) begin
        i += pullup_current(v, g_clamp, i_clamp_sat);
        g += pullup_conductance(v, g_clamp, i_clamp_sat);
      end
      i_bl[c] = i;
      g_bl[c] = g;
    end
    for (int b = 0; b < BITS; b++) begin
      i_dl[b] = 0.0;
      g_dl[b] = 0.0;
      if (!PRE_B) begin
        i_dl[b] = pullup_current(dl[b], g_dl_pre, i_dl_pre_sat);
        g_dl[b] = pullup_conductance(dl[b], g_dl_pre, i_dl_pre_sat);
      end
    end

    // mux: the selected line and DL through r_mux
    k_on = -1;
    for (int k = 0; k < MUX; k++)
      if (Y[k] && !YB[k])
        k_on = k;
    g_mux = 1.0 / r_mux;
    if (k_on >= 0)
      for (int b = 0; b < BITS; b++) begin
        i = (bl[MUX * b + k_on] - dl[b]) * g_mux;
        i_bl[MUX * b + k_on] -= i;
        i_dl[b]              += i;
      end

    // charge balance
    for (int c = 0; c < LINES; c++)
      dv_bl[c] = 0.0;
    for (int b = 0; b < BITS; b++)
      dv_dl[b] = 0.0;
    for (int sweep = 0; sweep < SWEEPS; sweep++) begin
      for (int c = 0; c < LINES; c++) begin
        rhs    = i_bl[c] * dt;
        c_self = c_line + zeros[c] * c_cell0 + g_bl[c] * dt;
        if (c >= 1) begin
          rhs    += c_adjacent * dv_bl[c - 1];
          c_self += c_adjacent;
        end
        if (c >= 2) begin
          rhs    += c_next * dv_bl[c - 2];
          c_self += c_next;
        end
        if (c + 1 < LINES) begin
          rhs    += c_adjacent * dv_bl[c + 1];
          c_self += c_adjacent;
        end
        if (c + 2 < LINES) begin
          rhs    += c_next * dv_bl[c + 2];
          c_self += c_next;
        end
        if (c % MUX == k_on) begin
          rhs    += g_mux * dt * dv_dl[c / MUX];
          c_self += g_mux * dt;
        end
        dv_bl[c] = rhs / c_self;
      end
      for (int b = 0; b < BITS; b++) begin
        rhs    = i_dl[b] * dt;
        c_self = c_dl + g_dl[b] * dt;
        if (k_on >= 0) begin
          rhs    += g_mux * dt * dv_bl[MUX * b + k_on];
          c_self += g_mux * dt;
        end
        dv_dl[b] = rhs / c_self;
      end
    end

    settle = 0.0;
    for (int c = 0; c < LINES; c++) begin
      bl[c] += dv_bl[c];
      settle = settle + (vdd - bl[c] > 0.0 ? vdd - bl[c] : bl[c] - vdd);
    end
    for (int b = 0; b < BITS; b++) begin
      dl[b] += dv_dl[b];
      settle = settle + (vdd - dl[b] > 0.0 ? vdd - dl[b] : dl[b] - vdd);
    end
    update_q(now);
  endtask

  // ---------------------------------------------------------------------------
  // Sense amplifiers and Q
  // ---------------------------------------------------------------------------
  // At SE each SA compares DL, less the dip that its input pair's charge
  // puts on DL beyond the dip of the shared VREF, with VREF and its own
  // offset. Q follows after the SE-to-Q delay, longer by the regeneration
  // time for a small input. Q holds until the next decision and is unknown
  // before the first.

  real  decided [BITS];
  real  q_time  [BITS];
  logic q_next  [BITS];

  initial begin
    Q = 'x;
    for (int b = 0; b < BITS; b++)
      q_time[b] = -1.0;
  end

  task automatic set_se(input logic value, input real now);
    real input_v, regen;
    se = value;
    if (value !== 1'b1) begin
      if (value !== 1'b0) begin
        Q = 'x;
        for (int b = 0; b < BITS; b++)
          q_time[b] = -1.0;
      end
      return;
    end
    for (int b = 0; b < BITS; b++) begin
      input_v   = dl[b] - v_kick - vref - offset[b];
      decided[b] = input_v;
      q_next[b] = input_v > 0.0;
      regen     = input_v > 0.0 ? input_v : -input_v;
      if (regen < 1.0e-6)
        regen = 1.0e-6;
      q_time[b] = now + t_se_q + tau_sa * $ln(0.1 / regen);
      if (q_time[b] < now)
        q_time[b] = now;
    end
  endtask

  task automatic update_q(input real now);
    for (int b = 0; b < BITS; b++)
      if (q_time[b] >= 0.0 && now >= q_time[b]) begin
        Q[b]      = q_next[b];
        q_time[b] = -1.0;
      end
  endtask

endmodule
