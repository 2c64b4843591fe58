// =============================================================================
// rom_ctrl.sv  Read control of the 256 x 16 ROM
// =============================================================================

`timescale 1ns / 1ps

module rom_ctrl (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        TEST,
  input  logic [7:0]  A,
  output logic [65:0] WLB,
  output logic        PRE_B,
  output logic        CLMP_B_E,
  output logic        CLMP_B_O,
  output logic [3:0]  Y,
  output logic [3:0]  YB,
  output logic        RDENB
);

  // ---------------------------------------------------------------------------
  // Predecode and input flops
  // ---------------------------------------------------------------------------
  // The address is decoded ahead of the flops, so every select that meets the
  // enable gates below settles one clock-to-Q after the rising edge.

  logic       read;
  logic [9:0] row_hi_d;
  logic [7:0] row_lo_d;
  logic [3:0] col_d;
  logic [1:0] parity_d;

  // named for the SPICE probes and the flow constraints
  (* keep *) logic [9:0] row_hi;
  (* keep *) logic [7:0] row_lo;
  (* keep *) logic [3:0] col;
  (* keep *) logic [1:0] parity;
  (* keep *) logic       rd;

  assign read = !CEN;

  always_comb begin
    for (int i = 0; i < 8; i++)
      row_hi_d[i] = read && !TEST && (A[7:5] == 3'(i));
    row_hi_d[8] = read && TEST && !A[2];
    row_hi_d[9] = read && TEST && A[2];
    for (int j = 0; j < 8; j++)
      row_lo_d[j] = (A[4:2] == 3'(j));
    for (int k = 0; k < 4; k++)
      col_d[k] = read && (A[1:0] == 2'(k));
    parity_d[0] = read && !A[0];
    parity_d[1] = read && A[0];
  end

  always_ff @(posedge CLK) begin
    row_hi <= row_hi_d;
    row_lo <= row_lo_d;
    col    <= col_d;
    parity <= parity_d;
    rd     <= read;
  end

  // ---------------------------------------------------------------------------
  // Clock taps and enables
  // ---------------------------------------------------------------------------
  // Each enable is the OR of an early tap, which opens it once the flops have
  // settled, and a late tap, which holds it past the falling edge. Both taps
  // are low at the rising edge, so the selects change under a closed enable
  // and no output can glitch.

  (* keep *) logic       clk_pre, clk_row, clk_sense, clk_wl_off, clk_pre_on;
  (* keep *) logic [9:0] row_en;

  rom_delay u_delay (
    .clk        (CLK),
    .clk_pre    (clk_pre),
    .clk_row    (clk_row),
    .clk_sense  (clk_sense),
    .clk_wl_off (clk_wl_off),
    .clk_pre_on (clk_pre_on)
  );

  // one enable per eight rows, the test rows and the column select
  for (genvar g = 0; g < 10; g++) begin : g_row_en
    rom_ctrl_or2 u_en (.a(clk_row), .b(clk_wl_off), .y(row_en[g]));
  end

  // ---------------------------------------------------------------------------
  // Word lines
  // ---------------------------------------------------------------------------

  for (genvar r = 0; r < 64; r++) begin : g_row
    rom_ctrl_nand3 u_wlb (.a(row_hi[r / 8]), .b(row_lo[r % 8]), .c(row_en[r / 8]), .y(WLB[r]));
  end

  for (genvar t = 0; t < 2; t++) begin : g_test_row
    rom_ctrl_nand2 u_wlb (.a(row_hi[8 + t]), .b(row_en[8]), .y(WLB[64 + t]));
  end

  // ---------------------------------------------------------------------------
  // Column select
  // ---------------------------------------------------------------------------

  for (genvar k = 0; k < 4; k++) begin : g_col
    rom_ctrl_and2  #(.DRIVE(2)) u_y  (.a(col[k]), .b(row_en[9]), .y(Y[k]));
    rom_ctrl_nand2 #(.DRIVE(2)) u_yb (.a(col[k]), .b(row_en[9]), .y(YB[k]));
  end

  // ---------------------------------------------------------------------------
  // Precharge and clamps
  // ---------------------------------------------------------------------------
  // A clamp is asserted on the parity that A[0] does not select.

  logic pre_en_b, clamp_even_b, clamp_odd_b;

  rom_ctrl_o21ai u_pre_en    (.a1(clk_pre), .a2(clk_pre_on), .b1(rd),        .y(pre_en_b));
  rom_ctrl_o21ai u_clamp_e   (.a1(clk_pre), .a2(clk_pre_on), .b1(parity[1]), .y(clamp_even_b));
  rom_ctrl_o21ai u_clamp_o   (.a1(clk_pre), .a2(clk_pre_on), .b1(parity[0]), .y(clamp_odd_b));

  rom_ctrl_inv #(.DRIVE(8))  u_pre_drv     (.a(pre_en_b),     .y(PRE_B));
  rom_ctrl_buf #(.DRIVE(16)) u_clamp_e_drv (.a(clamp_even_b), .y(CLMP_B_E));
  rom_ctrl_buf #(.DRIVE(16)) u_clamp_o_drv (.a(clamp_odd_b),  .y(CLMP_B_O));

  // ---------------------------------------------------------------------------
  // Sense enable
  // ---------------------------------------------------------------------------

  rom_ctrl_nand2 #(.DRIVE(2)) u_rdenb (.a(rd), .b(clk_sense), .y(RDENB));

endmodule

// =============================================================================
// Enable gates
// =============================================================================
// The gates that combine selects with the clock taps are kit cells in the
// synthesis view. Logic optimisation may not restructure them, since a
// rebuilt gate need not hold its output while the enable is low.

module rom_ctrl_or2 (
  input  logic a,
  input  logic b,
  output logic y
);
`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *) sg13g2_or2_2 u_cell (.A(a), .B(b), .X(y));
`else
  assign y = a | b;
`endif
endmodule

module rom_ctrl_and2 #(
  parameter int DRIVE = 1
) (
  input  logic a,
  input  logic b,
  output logic y
);
`ifdef SYNTHESIS
  if (DRIVE == 2) begin : g_2
    (* keep, dont_touch = "true" *) sg13g2_and2_2 u_cell (.A(a), .B(b), .X(y));
  end else begin : g_1
    (* keep, dont_touch = "true" *) sg13g2_and2_1 u_cell (.A(a), .B(b), .X(y));
  end
`else
  assign y = a & b;
`endif
endmodule

module rom_ctrl_nand2 #(
  parameter int DRIVE = 1
) (
  input  logic a,
  input  logic b,
  output logic y
);
`ifdef SYNTHESIS
  if (DRIVE == 2) begin : g_2
    (* keep, dont_touch = "true" *) sg13g2_nand2_2 u_cell (.A(a), .B(b), .Y(y));
  end else begin : g_1
    (* keep, dont_touch = "true" *) sg13g2_nand2_1 u_cell (.A(a), .B(b), .Y(y));
  end
`else
  assign y = !(a & b);
`endif
endmodule

module rom_ctrl_nand3 (
  input  logic a,
  input  logic b,
  input  logic c,
  output logic y
);
`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *) sg13g2_nand3_1 u_cell (.A(a), .B(b), .C(c), .Y(y));
`else
  assign y = !(a & b & c);
`endif
endmodule

module rom_ctrl_o21ai (
  input  logic a1,
  input  logic a2,
  input  logic b1,
  output logic y
);
`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *) sg13g2_o21ai_1 u_cell (.A1(a1), .A2(a2), .B1(b1), .Y(y));
`else
  assign y = !((a1 | a2) & b1);
`endif
endmodule

module rom_ctrl_inv #(
  parameter int DRIVE = 1
) (
  input  logic a,
  output logic y
);
`ifdef SYNTHESIS
  if (DRIVE == 16) begin : g_16
    (* keep, dont_touch = "true" *) sg13g2_inv_16 u_cell (.A(a), .Y(y));
  end else if (DRIVE == 8) begin : g_8
    (* keep, dont_touch = "true" *) sg13g2_inv_8 u_cell (.A(a), .Y(y));
  end else if (DRIVE == 4) begin : g_4
    (* keep, dont_touch = "true" *) sg13g2_inv_4 u_cell (.A(a), .Y(y));
  end else begin : g_1
    (* keep, dont_touch = "true" *) sg13g2_inv_1 u_cell (.A(a), .Y(y));
  end
`else
  assign y = !a;
`endif
endmodule

module rom_ctrl_buf #(
  parameter int DRIVE = 1
) (
  input  logic a,
  output logic y
);
`ifdef SYNTHESIS
  if (DRIVE == 16) begin : g_16
    (* keep, dont_touch = "true" *) sg13g2_buf_16 u_cell (.A(a), .X(y));
  end else if (DRIVE == 8) begin : g_8
    (* keep, dont_touch = "true" *) sg13g2_buf_8 u_cell (.A(a), .X(y));
  end else if (DRIVE == 4) begin : g_4
    (* keep, dont_touch = "true" *) sg13g2_buf_4 u_cell (.A(a), .X(y));
  end else begin : g_1
    (* keep, dont_touch = "true" *) sg13g2_buf_1 u_cell (.A(a), .X(y));
  end
`else
  assign y = a;
`endif
endmodule
