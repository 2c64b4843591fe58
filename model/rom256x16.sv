// =============================================================================
// rom256x16.sv  Macro model: read control with the array model
// =============================================================================

`timescale 1ns / 1ps

module rom256x16 #(
  parameter      CODE   = "tests/cases/crc16.hex",
  parameter      PARAMS = "",
  parameter real DT_NS  = 0.02
) (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        TEST,
  input  logic [7:0]  A,
  input  logic [2:0]  TRIM,
  output logic [15:0] Q
);

  logic [65:0] wlb;
  logic        pre_b, clamp_even_b, clamp_odd_b, rdenb;
  logic [3:0]  y, yb;

  rom_ctrl u_ctrl (
    .CLK      (CLK),
    .CEN      (CEN),
    .TEST     (TEST),
    .A        (A),
    .WLB      (wlb),
    .PRE_B    (pre_b),
    .CLMP_B_E (clamp_even_b),
    .CLMP_B_O (clamp_odd_b),
    .Y        (y),
    .YB       (yb),
    .RDENB    (rdenb)
  );

  rom_model #(
    .CODE   (CODE),
    .PARAMS (PARAMS),
    .DT_NS  (DT_NS)
  ) u_core (
    .CLK      (CLK),
    .WLB      (wlb),
    .PRE_B    (pre_b),
    .CLMP_B_E (clamp_even_b),
    .CLMP_B_O (clamp_odd_b),
    .Y        (y),
    .YB       (yb),
    .RDENB    (rdenb),
    .TRIM     (TRIM),
    .Q        (Q)
  );

endmodule
