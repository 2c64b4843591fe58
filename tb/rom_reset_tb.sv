// =============================================================================
// rom_reset_tb.sv  Unknown outputs after the first read, Icarus
// =============================================================================
// The macro has no reset pin. Power comes up with every input defined and the
// first clock edge starts a read. "After the first clock" is the period that
// follows that rising edge. The control outputs are sampled twice in it: 2 ns
// after the edge, while every enable is open and each output follows the
// flops, and one period after the edge. Q is sampled at the second point
// only, because the SR latch of the SA has no power-up state and Q is set by
// the first sense enable, at the falling edge. A bit that is x or z at either
// sample counts once.

`timescale 1ns / 1ps

module rom_reset_tb #(
  parameter      CODE  = "tests/cases/crc16.hex",
  parameter real DT_NS = 0.02
);

  localparam real PERIOD = 8.0;
  localparam real HIGH   = 4.4;
  localparam real OPEN   = 2.0;          // enables open, SE not yet fired

  logic        clk  = 1'b0;
  logic        cen  = 1'b0;
  logic        test = 1'b0;
  logic [7:0]  a    = 8'h35;
  logic [2:0]  trim = 3'd3;
  logic [15:0] q;

  rom256x16 #(
    .CODE  (CODE),
    .DT_NS (DT_NS)
  ) dut (
    .CLK  (clk),
    .CEN  (cen),
    .TEST (test),
    .A    (a),
    .TRIM (trim),
    .Q    (q)
  );

  // ---------------------------------------------------------------------------
  // Unknown bits
  // ---------------------------------------------------------------------------

  localparam int BITS = 94;

  function automatic logic [BITS-1:0] unknown_now();
    logic [BITS-1:0] value, mask;
    value = {q, dut.u_ctrl.RDENB, dut.u_ctrl.YB, dut.u_ctrl.Y, dut.u_ctrl.CLMP_B_O,
             dut.u_ctrl.CLMP_B_E, dut.u_ctrl.PRE_B, dut.u_ctrl.WLB};
    for (int i = 0; i < BITS; i++)
      mask[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
    return mask;
  endfunction

  task automatic report(input string name, input int count, input int width);
    if (count > 0)
      $display("%s: %0d unknown bits of %0d", name, count, width);
  endtask

  // ---------------------------------------------------------------------------
  // Power-up and first read
  // ---------------------------------------------------------------------------

  initial begin
    logic [BITS-1:0] unknown;
    #(PERIOD);
    clk = 1'b1;
    #(OPEN);
    unknown = unknown_now();
    unknown[93:78] = '0;
    #(HIGH - OPEN);
    clk = 1'b0;
    #(PERIOD - HIGH);
    unknown |= unknown_now();

    report("WLB",      $countones(unknown[65:0]),  66);
    report("PRE_B",    $countones(unknown[66]),    1);
    report("CLMP_B_E", $countones(unknown[67]),    1);
    report("CLMP_B_O", $countones(unknown[68]),    1);
    report("Y",        $countones(unknown[72:69]), 4);
    report("YB",       $countones(unknown[76:73]), 4);
    report("RDENB",    $countones(unknown[77]),    1);
    report("Q",        $countones(unknown[93:78]), 16);
    $display("Q = %h after reading A = %h", q, a);
    $display("unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
