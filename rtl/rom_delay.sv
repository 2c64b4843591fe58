// =============================================================================
// rom_delay.sv  Tapped clock delay line of the read control
// =============================================================================
// The kit's Verilog models of sg13g2_dlygate4sd* have zero delay, so the
// simulation view gives each stage an explicit delay near its typical value.
// The synthesis view keeps the kit cells (keep here, dont_touch in the flow).

`timescale 1ns / 1ps

module rom_delay #(
  parameter realtime PRE_NS    = 0.25,
  parameter realtime ROW_NS    = 0.14,
  parameter realtime SENSE_NS  = 0.27,
  parameter realtime WL_OFF_NS = 0.13,
  parameter realtime PRE_ON_NS = 0.13
) (
  input  logic clk,
  output logic clk_pre,
  output logic clk_row,
  output logic clk_sense,
  output logic clk_wl_off,
  output logic clk_pre_on
);

`ifdef SYNTHESIS

  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd2_1 u_pre    (.A(clk),        .X(clk_pre));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd1_1 u_row    (.A(clk_pre),    .X(clk_row));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd2_1 u_sense  (.A(clk_row),    .X(clk_sense));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd1_1 u_wl_off (.A(clk_sense),  .X(clk_wl_off));
  (* keep, dont_touch = "true" *) sg13g2_dlygate4sd1_1 u_pre_on (.A(clk_wl_off), .X(clk_pre_on));

`else

  assign #(PRE_NS)    clk_pre    = clk;
  assign #(ROW_NS)    clk_row    = clk_pre;
  assign #(SENSE_NS)  clk_sense  = clk_row;
  assign #(WL_OFF_NS) clk_wl_off = clk_sense;
  assign #(PRE_ON_NS) clk_pre_on = clk_wl_off;

`endif

endmodule
