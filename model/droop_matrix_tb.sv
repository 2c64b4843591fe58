// =============================================================================
// droop_matrix_tb.sv  Victim droop over victim and aggressor loads
// =============================================================================
// Every bit holds the same pattern: the k = 0 line is the victim with its
// 1-cell on row READ_ROW, k = 1 and k = 3 are the aggressors, and k = 2 holds
// 66 0-cells. One read is made for each victim count (0 to 65, the 1-cell
// aside), aggressor count (0 to 66; from 1 on, one of them is on READ_ROW)
// and clamp setting, with the edges of the model bench's transistor read
// (+rom_edges=, one "name ns-after-rise" pair a line). Each read prints
// "droop clamps victims aggressors millivolts" for bit 8.

`timescale 1ns / 1ps

module droop_matrix_tb #(
  parameter      PARAMS = "",
  parameter real DT_NS  = 0.01
);

  localparam int  READ_ROW = 4;
  localparam int  ROWS     = 66;
  localparam int  BIT      = 8;
  localparam real PERIOD   = 8.0;

  logic        clk    = 1'b0;
  logic [65:0] wlb    = '1;
  logic        pre_b  = 1'b0;
  logic        clmp_e = 1'b1;
  logic        clmp_o = 1'b1;
  logic [3:0]  y      = '0;
  logic [3:0]  yb     = '1;
  logic        rdenb  = 1'b1;
  logic [15:0] q;

  rom_model #(.CODE("tests/cases/all0.hex"), .PARAMS(PARAMS), .DT_NS(DT_NS)) u_core (
    .CLK (clk), .WLB (wlb), .PRE_B (pre_b), .CLMP_B_E (clmp_e), .CLMP_B_O (clmp_o),
    .Y (y), .YB (yb), .RDENB (rdenb), .TRIM (3'd3), .Q (q)
  );

  // ---------------------------------------------------------------------------
  // Read edges
  // ---------------------------------------------------------------------------

  localparam int EDGES = 13;

  string edge_name [EDGES] = '{"clk_fall", "pre_off", "pre_on", "clamp_on", "clamp_off",
                               "sense_on", "sense_off", "wl_on", "wl_off", "y_on", "y_off",
                               "yb_on", "yb_off"};
  real   edge_at   [EDGES];
  logic  edge_seen [EDGES];

  function automatic real at(input string name);
    for (int n = 0; n < EDGES; n++)
      if (edge_name[n] == name)
        return edge_at[n];
    $fatal(1, "droop_matrix_tb: no edge %s", name);
    return 0.0;
  endfunction

  task automatic read_edges();
    int    fd, count;
    string path, name;
    real   value;
    logic  known;
    if (!$value$plusargs("rom_edges=%s", path))
      $fatal(1, "droop_matrix_tb: +rom_edges= names no edge file");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "droop_matrix_tb: cannot open %s", path);
    for (int n = 0; n < EDGES; n++)
      edge_seen[n] = 1'b0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 0 || count == -1)
        continue;
      if (count != 2)
        $fatal(1, "droop_matrix_tb: unreadable line in %s", path);
      known = 1'b0;
      for (int n = 0; n < EDGES; n++)
        if (edge_name[n] == name) begin
          edge_at[n]   = value;
          edge_seen[n] = 1'b1;
          known        = 1'b1;
        end
      if (!known)
        $fatal(1, "droop_matrix_tb: unknown edge %s", name);
    end
    $fclose(fd);
    for (int n = 0; n < EDGES; n++)
      if (!edge_seen[n])
        $fatal(1, "droop_matrix_tb: %s gives no %s", path, edge_name[n]);
  endtask

  // ---------------------------------------------------------------------------
  // Pattern
  // ---------------------------------------------------------------------------
  // Counts fill the rows after READ_ROW first, wrapping round, so the count
  // and not the rows chosen sets the load.

  task automatic fill(input int column, input int count, input logic keep_read_row);
    int row;
    for (int n = 0; n < ROWS; n++)
      u_core.set_cell(n, column, 1'b0);
    if (keep_read_row) begin
      for (int n = 0; n < count; n++) begin
        row = (READ_ROW + 1 + n) % ROWS;
        u_core.set_cell(row, column, 1'b1);
      end
    end else begin
      for (int n = 0; n < count; n++) begin
        row = (READ_ROW + n) % ROWS;
        u_core.set_cell(row, column, 1'b1);
      end
    end
  endtask

  task automatic pattern(input int victims, input int aggressors);
    for (int b = 0; b < 16; b++) begin
      fill(4 * b,     victims,    1'b1);
      fill(4 * b + 1, aggressors, 1'b0);
      fill(4 * b + 2, ROWS,       1'b0);
      fill(4 * b + 3, aggressors, 1'b0);
    end
  endtask

  // ---------------------------------------------------------------------------
  // One read of READ_ROW at k = 0
  // ---------------------------------------------------------------------------

  real droop;

  task automatic read(input logic clamps);
    fork
      begin #(PERIOD); end
      begin clk = 1'b1; #(at("clk_fall")); clk = 1'b0; end
      begin #(at("pre_off")); pre_b = 1'b1; #(at("pre_on") - at("pre_off")); pre_b = 1'b0; end
      begin #(at("clamp_on")); clmp_o = !clamps; #(at("clamp_off") - at("clamp_on")); clmp_o = 1'b1; end
      begin #(at("sense_on")); rdenb = 1'b0; #(at("sense_off") - at("sense_on")); rdenb = 1'b1; end
      begin #(at("wl_on")); wlb[READ_ROW] = 1'b0; #(at("wl_off") - at("wl_on")); wlb[READ_ROW] = 1'b1; end
      begin #(at("y_on")); y[0] = 1'b1; #(at("y_off") - at("y_on")); y[0] = 1'b0; end
      begin #(at("yb_on")); yb[0] = 1'b0; #(at("yb_off") - at("yb_on")); yb[0] = 1'b1; end
      begin @(posedge u_core.se); droop = u_core.vdd - u_core.bl[4 * BIT]; end
    join
  endtask

  initial begin
    read_edges();
    #20;
    for (int clamps = 1; clamps >= 0; clamps--)
      for (int victims = 0; victims < ROWS; victims++)
        for (int aggressors = 0; aggressors <= ROWS; aggressors++) begin
          pattern(victims, aggressors);
          #(PERIOD);
          read(clamps[0]);
          $display("droop %0d %0d %0d %0.3f", clamps, victims, aggressors, droop * 1.0e3);
        end
    $display("done");
    $finish;
  end

endmodule
