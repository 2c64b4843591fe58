// =============================================================================
// rom_model_tb.sv  Drives rom_model from an event file
// =============================================================================
// Each line of EVENTS is "time_ns net value"; nets are CLK, PRE_B, CLMP_B_E,
// CLMP_B_O, RDENB, TRIM, WLB<row>, Y<k> and YB<k>. At every SE rise the bench
// prints the time and every bit line and DL.

`timescale 1ns / 1ps

module rom_model_tb #(
  parameter      CODE   = "tests/cases/loadcases.hex",
  parameter      PARAMS = "",
  parameter      EVENTS = "events.txt",
  parameter real DT_NS  = 0.01,
  parameter real STOP   = 20.0
);

  logic        clk    = 1'b0;
  logic [65:0] wlb    = '1;
  logic        pre_b  = 1'b0;
  logic        clmp_e = 1'b1;
  logic        clmp_o = 1'b1;
  logic [3:0]  y      = '0;
  logic [3:0]  yb     = '1;
  logic        rdenb  = 1'b1;
  logic [2:0]  trim   = 3'd3;
  logic [15:0] q;

  rom_model #(.CODE(CODE), .PARAMS(PARAMS), .DT_NS(DT_NS)) u_core (
    .CLK (clk), .WLB (wlb), .PRE_B (pre_b), .CLMP_B_E (clmp_e), .CLMP_B_O (clmp_o),
    .Y (y), .YB (yb), .RDENB (rdenb), .TRIM (trim), .Q (q)
  );

  // ---------------------------------------------------------------------------
  // Events
  // ---------------------------------------------------------------------------

  initial begin : drive
    int    fd, count, index, value;
    real   at;
    string net;
    fd = $fopen(EVENTS, "r");
    if (fd == 0)
      $fatal(1, "rom_model_tb: cannot open %s", EVENTS);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%f %s %d\n", at, net, value);
      if (count != 3) begin
        if (count > 0)
          $fatal(1, "rom_model_tb: unreadable line in %s", EVENTS);
        continue;
      end
      if (at > $realtime)
        #(at - $realtime);
      if (net == "CLK")           clk    = value[0];
      else if (net == "PRE_B")    pre_b  = value[0];
      else if (net == "CLMP_B_E") clmp_e = value[0];
      else if (net == "CLMP_B_O") clmp_o = value[0];
      else if (net == "RDENB")    rdenb  = value[0];
      else if (net == "TRIM")     trim   = value[2:0];
      else if ($sscanf(net, "WLB%d", index) == 1) wlb[index] = value[0];
      else if ($sscanf(net, "YB%d", index) == 1)  yb[index]  = value[0];
      else if ($sscanf(net, "Y%d", index) == 1)   y[index]   = value[0];
      else $fatal(1, "rom_model_tb: unknown net %s", net);
    end
    $fclose(fd);
  end

  initial begin
    #(STOP);
    $display("done %0.4f", $realtime);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Levels at SE
  // ---------------------------------------------------------------------------

  always @(posedge u_core.se) begin
    $write("se %0.4f", $realtime);
    for (int c = 0; c < 64; c++)
      $write(" %0.6f", u_core.bl[c]);
    for (int b = 0; b < 16; b++)
      $write(" %0.6f", u_core.dl[b]);
    $write("\n");
  end

  always @(q)
    $display("q %0.4f %h", $realtime, q);

endmodule
