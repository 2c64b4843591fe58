// =============================================================================
// rom_ctrl_gates_tb.sv  Decode check of the synthesised read control
// =============================================================================
// The kit's Verilog models give every cell zero delay, the delay line
// included, so the outputs are checked as levels at two sample times of each
// cycle (CLK high and CLK low) and not as edges. Inputs change 0.35 ns past
// each rising edge, so a select that is not held by its flop is caught.

`timescale 1ns / 1ps

module rom_ctrl_gates_tb;

  localparam real PERIOD      = 8.0;
  localparam real HIGH        = 4.0;
  localparam real HOLD_AFTER  = 0.35;
  localparam real SAMPLE_HIGH = 2.0;
  localparam real SAMPLE_LOW  = 6.0;
  localparam real NEXT_INPUTS = 7.0;
  localparam int  MAX_OPS     = 320;
  localparam int  MAX_REPORTS = 40;
  localparam int  WLS         = 66;
  localparam int  OUTPUTS     = 7;       // checks at each sample
  localparam int  SELECTS     = WLS + 4 + 4 + 2;

  // ---------------------------------------------------------------------------
  // Netlist
  // ---------------------------------------------------------------------------

  logic        clk  = 1'b0;
  logic        cen  = 1'b1;
  logic        test = 1'b0;
  logic [7:0]  a    = 8'h00;
  wire  [65:0] wlb;
  wire         pre_b, clamp_e, clamp_o, rdenb;
  wire  [3:0]  y, yb;

  rom_ctrl dut (
    .CLK      (clk),
    .CEN      (cen),
    .TEST     (test),
    .A        (a),
    .WLB      (wlb),
    .PRE_B    (pre_b),
    .CLMP_B_E (clamp_e),
    .CLMP_B_O (clamp_o),
    .Y        (y),
    .YB       (yb),
    .RDENB    (rdenb)
  );

  // ---------------------------------------------------------------------------
  // Plan
  // ---------------------------------------------------------------------------
  // Eight blocks of 32 array reads cover all 256 addresses in a stride of 37,
  // so successive reads change many address bits. Each block adds one
  // test-row read (both rows at every column select over the eight blocks)
  // and two idle cycles with CEN high, TEST both ways.

  logic [7:0] plan_a    [MAX_OPS];
  logic       plan_cen  [MAX_OPS];
  logic       plan_test [MAX_OPS];
  int         ops, reads, idles;

  task automatic add(input logic cen_in, input logic test_in, input logic [7:0] a_in);
    if (ops == MAX_OPS)
      $fatal(1, "rom_ctrl_gates_tb: plan longer than %0d cycles", MAX_OPS);
    plan_cen[ops]  = cen_in;
    plan_test[ops] = test_in;
    plan_a[ops]    = a_in;
    ops++;
    if (cen_in)
      idles++;
    else
      reads++;
  endtask

  task automatic make_plan();
    ops   = 0;
    reads = 0;
    idles = 0;
    for (int block = 0; block < 8; block++) begin
      for (int i = 0; i < 32; i++)
        add(1'b0, 1'b0, 8'((block * 32 + i) * 37));
      add(1'b0, 1'b1, {5'(block * 11), 1'(block), 2'(block / 2)});
      add(1'b1, 1'(block), 8'(block * 29 + 3));
      add(1'b1, !1'(block), ~8'(block * 29 + 3));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Expected levels
  // ---------------------------------------------------------------------------
  // With CLK high a read drives one WLB low, one Y high with its YB low, and
  // the clamp of the parity that A[0] does not select. Precharge is off and
  // RDENB low. With CLK low, and in an idle cycle, every output is at rest.

  typedef struct packed {
    logic [65:0] wlb;
    logic [3:0]  y;
    logic [3:0]  yb;
    logic        clamp_e;
    logic        clamp_o;
    logic        pre_b;
    logic        rdenb;
  } levels_t;

  function automatic levels_t expected(input int op, input logic high);
    levels_t    want;
    int         row;
    logic [1:0] select;
    want.wlb     = '1;
    want.y       = '0;
    want.yb      = '1;
    want.clamp_e = 1'b1;
    want.clamp_o = 1'b1;
    want.pre_b   = 1'b0;
    want.rdenb   = 1'b1;
    if (!high || plan_cen[op])
      return want;
    row          = plan_test[op] ? 64 + int'(plan_a[op][2]) : int'(plan_a[op][7:2]);
    select       = plan_a[op][1:0];
    want.wlb     = ~(66'b1 << row);
    want.y       = 4'b1 << select;
    want.yb      = ~(4'b1 << select);
    want.clamp_e = !select[0];
    want.clamp_o = select[0];
    want.pre_b   = 1'b1;
    want.rdenb   = 1'b0;
    return want;
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  // A select counts as decoded once it is seen asserted in a passing check of
  // its own output; each select that never is fails one coverage check.

  int          checks_made, checks_passed, reports;
  logic [65:0] wlb_decoded;
  logic [3:0]  y_decoded, yb_decoded;
  logic        clamp_e_decoded, clamp_o_decoded;

  function automatic string describe(input int op);
    if (op < 0)
      return "coverage";
    return $sformatf("cycle %0d %s A=%02h TEST=%0d", op, plan_cen[op] ? "idle" : "read",
                     plan_a[op], plan_test[op]);
  endfunction

  task automatic check(input logic ok, input int op, input string what);
    checks_made++;
    if (ok === 1'b1) begin
      checks_passed++;
    end else begin
      if (reports < MAX_REPORTS)
        $display("FAIL %0.3f ns  %s: %s", $realtime, describe(op), what);
      reports++;
    end
  endtask

  task automatic judge(input int op, input logic high);
    levels_t want;
    string   phase;
    logic    ok;
    want  = expected(op, high);
    phase = high ? "CLK high" : "CLK low";

    ok = wlb === want.wlb;
    check(ok, op, $sformatf("%s WLB %h, expected %h", phase, wlb, want.wlb));
    if (ok)
      wlb_decoded = wlb_decoded | ~wlb;

    ok = y === want.y;
    check(ok, op, $sformatf("%s Y %b, expected %b", phase, y, want.y));
    if (ok)
      y_decoded = y_decoded | y;

    ok = yb === want.yb;
    check(ok, op, $sformatf("%s YB %b, expected %b", phase, yb, want.yb));
    if (ok)
      yb_decoded = yb_decoded | ~yb;

    ok = clamp_e === want.clamp_e;
    check(ok, op, $sformatf("%s CLMP_B_E %b, expected %b", phase, clamp_e, want.clamp_e));
    if (ok && !clamp_e)
      clamp_e_decoded = 1'b1;

    ok = clamp_o === want.clamp_o;
    check(ok, op, $sformatf("%s CLMP_B_O %b, expected %b", phase, clamp_o, want.clamp_o));
    if (ok && !clamp_o)
      clamp_o_decoded = 1'b1;

    check(pre_b === want.pre_b, op,
          $sformatf("%s PRE_B %b, expected %b", phase, pre_b, want.pre_b));
    check(rdenb === want.rdenb, op,
          $sformatf("%s RDENB %b, expected %b", phase, rdenb, want.rdenb));
  endtask

  task automatic judge_coverage();
    for (int r = 0; r < WLS; r++)
      check(wlb_decoded[r], -1, $sformatf("WLB[%0d] never decoded", r));
    for (int k = 0; k < 4; k++) begin
      check(y_decoded[k], -1, $sformatf("Y[%0d] never decoded", k));
      check(yb_decoded[k], -1, $sformatf("YB[%0d] never decoded", k));
    end
    check(clamp_e_decoded, -1, "CLMP_B_E never asserted");
    check(clamp_o_decoded, -1, "CLMP_B_O never asserted");
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  task automatic apply(input int op);
    if (op < ops)
      {cen, test, a} = {plan_cen[op], plan_test[op], plan_a[op]};
    else
      {cen, test, a} = {1'b1, 1'b0, 8'h00};
  endtask

  // One cycle from its rising edge; op < 0 is a start-up cycle with no checks.
  task automatic clock_cycle(input int op, input int next);
    clk = 1'b1;
    #(HOLD_AFTER);
    a    = ~a;
    cen  = ~cen;
    test = ~test;
    #(SAMPLE_HIGH - HOLD_AFTER);
    if (op >= 0)
      judge(op, 1'b1);
    #(HIGH - SAMPLE_HIGH);
    clk = 1'b0;
    #(SAMPLE_LOW - HIGH);
    if (op >= 0)
      judge(op, 1'b0);
    #(NEXT_INPUTS - SAMPLE_LOW);
    apply(next);
    #(PERIOD - NEXT_INPUTS);
  endtask

  initial begin
    int planned, failures;

    make_plan();
    planned = ops * 2 * OUTPUTS + SELECTS;
    $display("plan: %0d reads, %0d idle cycles, %0d checks", reads, idles, planned);
    checks_made     = 0;
    checks_passed   = 0;
    reports         = 0;
    wlb_decoded     = '0;
    y_decoded       = '0;
    yb_decoded      = '0;
    clamp_e_decoded = 1'b0;
    clamp_o_decoded = 1'b0;

    // two idle cycles give the flops a state
    apply(ops);
    #(PERIOD - NEXT_INPUTS);
    clock_cycle(-1, ops);
    clock_cycle(-1, 0);

    for (int op = 0; op < ops; op++)
      clock_cycle(op, op + 1);
    judge_coverage();

    $display("checks: %0d planned, %0d made, %0d passed", planned, checks_made, checks_passed);
    failures = planned - checks_passed;
    if (checks_made != planned && failures < 1)
      failures = 1;
    $display("checks = %0d", checks_made);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
