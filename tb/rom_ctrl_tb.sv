// =============================================================================
// rom_ctrl_tb.sv  Self-checking bench of the read control
// =============================================================================
// Q is checked at the next rising edge, not at rise + 5 ns, because the
// model is near typical and the 5 ns access time is a slow-corner figure.
//
// EVERY_ADDRESS = 1 reads all 256 words at each CLK high time. Icarus takes
// about 0.4 s a cycle, so its run sets 0 and reads each row once instead,
// rotating the column select.

`timescale 1ns / 1ps

module rom_ctrl_tb #(
  parameter      CODE          = "tests/cases/crc16.hex",
  parameter real DT_NS         = 0.02,
  parameter bit  EVERY_ADDRESS = 1
);

  localparam real PERIOD      = 8.0;
  localparam real HOLD_AFTER  = 0.35;    // 50 ps past the hold time
  localparam real NEXT_INPUTS = 7.0;     // 1 ns setup to the next edge
  localparam int  READ_CHECKS = 11;
  localparam int  IDLE_CHECKS = 4;
  localparam int  MAX_OPS     = 600;
  localparam int  MAX_REPORTS = 40;
  localparam int  WLS         = 66;

  // ---------------------------------------------------------------------------
  // Macro
  // ---------------------------------------------------------------------------

  logic        clk  = 1'b0;
  logic        cen  = 1'b1;
  logic        test = 1'b0;
  logic [7:0]  a    = 8'h00;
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

  // rom_ctrl outputs
  wire [65:0] wlb     = dut.u_ctrl.WLB;
  wire        pre_b   = dut.u_ctrl.PRE_B;
  wire        clamp_e = dut.u_ctrl.CLMP_B_E;
  wire        clamp_o = dut.u_ctrl.CLMP_B_O;
  wire [3:0]  y       = dut.u_ctrl.Y;
  wire [3:0]  yb      = dut.u_ctrl.YB;
  wire        rdenb   = dut.u_ctrl.RDENB;

  // ---------------------------------------------------------------------------
  // Expected words
  // ---------------------------------------------------------------------------
  // Read here from the code file, not taken from the model, so a model that
  // misreads the file is caught.

  logic [15:0] words [256];

  task automatic read_code();
    int          fd, count, index;
    string       line;
    logic [15:0] word;
    fd = $fopen(CODE, "r");
    if (fd == 0)
      $fatal(1, "rom_ctrl_tb: cannot open %s", CODE);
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
      $fatal(1, "rom_ctrl_tb: %s holds %0d words, not 256", CODE, index);
  endtask

  function automatic int row_of(input logic test_read, input logic [7:0] address);
    return test_read ? 64 + int'(address[2]) : int'(address[7:2]);
  endfunction

  // T0 holds 1-cells at k = 0 and T1 at k = 1
  function automatic logic [15:0] word_of(input logic test_read, input logic [7:0] address);
    if (test_read)
      return (address[1:0] == {1'b0, address[2]}) ? 16'hFFFF : 16'h0000;
    return words[address];
  endfunction

  // ---------------------------------------------------------------------------
  // Plan
  // ---------------------------------------------------------------------------
  // Each high time gets eight blocks of array reads, each block followed by
  // one test-row read (both test rows at every column select) and every
  // second block by one idle cycle (CEN high). A stride of 37 scrambles the
  // order, so successive reads change many address bits.

  logic [7:0] plan_a    [MAX_OPS];
  logic       plan_cen  [MAX_OPS];
  logic       plan_test [MAX_OPS];
  real        plan_high [MAX_OPS];
  int         ops, reads, idles;

  task automatic add(input logic cen_in, input logic test_in, input logic [7:0] a_in,
                     input real high);
    if (ops == MAX_OPS)
      $fatal(1, "rom_ctrl_tb: plan longer than %0d cycles", MAX_OPS);
    plan_cen[ops]  = cen_in;
    plan_test[ops] = test_in;
    plan_a[ops]    = a_in;
    plan_high[ops] = high;
    ops++;
    if (cen_in)
      idles++;
    else
      reads++;
  endtask

  task automatic add_pass(input real high, input int shift);
    int         block_reads, n;
    logic [5:0] row;
    block_reads = EVERY_ADDRESS ? 32 : 8;
    for (int block = 0; block < 8; block++) begin
      for (int i = 0; i < block_reads; i++) begin
        n = block * block_reads + i;
        if (EVERY_ADDRESS) begin
          add(1'b0, 1'b0, 8'(n * 37 + shift), high);
        end else begin
          row = 6'(n * 37 + shift);
          add(1'b0, 1'b0, {row, 2'(n + shift)}, high);
        end
      end
      add(1'b0, 1'b1, {5'(block * 11 + shift), 1'(block), 2'(block / 2)}, high);
      if (block % 2 == 1)
        add(1'b1, 1'(block / 2), 8'(block * 29 + shift), high);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  // What each cycle showed, from one rising edge to the next. Times are -1
  // until the edge is seen; "seen" vectors start from the state at the edge.

  logic [65:0] wlb_seen, wl_seen, wl_at_se;
  logic [3:0]  y_seen, yb_seen;
  logic        clamp_e_seen, clamp_o_seen, clamp_e_at_se, clamp_o_at_se;
  logic        pre_off_seen, rdenb_low_seen;
  int          pre_rises, pre_falls, se_rises, se_falls, q_changes;
  real         t_rise, t_wlb_on, t_wlb_off, t_wl_on, t_wl_off;
  real         t_pre_off, t_pre_on, t_se_on, t_se_off, t_q;

  function automatic logic [65:0] model_wl();
    logic [65:0] lines;
    for (int r = 0; r < WLS; r++)
      lines[r] = dut.u_core.wl[r];
    return lines;
  endfunction

  task automatic start_cycle();
    t_rise         = $realtime;
    wlb_seen       = ~wlb;
    wl_seen        = model_wl();
    wl_at_se       = '0;
    y_seen         = y;
    yb_seen        = ~yb;
    clamp_e_seen   = !clamp_e;
    clamp_o_seen   = !clamp_o;
    clamp_e_at_se  = 1'b0;
    clamp_o_at_se  = 1'b0;
    pre_off_seen   = pre_b;
    rdenb_low_seen = !rdenb;
    pre_rises      = 0;
    pre_falls      = 0;
    se_rises       = 0;
    se_falls       = 0;
    q_changes      = 0;
    t_wlb_on       = -1.0;
    t_wlb_off      = -1.0;
    t_wl_on        = -1.0;
    t_wl_off       = -1.0;
    t_pre_off      = -1.0;
    t_pre_on       = -1.0;
    t_se_on        = -1.0;
    t_se_off       = -1.0;
    t_q            = -1.0;
  endtask

  always @(wlb) begin
    wlb_seen = wlb_seen | ~wlb;
    if (wlb !== '1 && t_wlb_on < 0.0)
      t_wlb_on = $realtime;
    if (wlb === '1 && t_wlb_on >= 0.0)
      t_wlb_off = $realtime;
  end

  for (genvar r = 0; r < WLS; r++) begin : g_wl
    always @(dut.u_core.wl[r]) begin
      if (dut.u_core.wl[r] !== 1'b0) begin
        wl_seen[r] = 1'b1;
        if (t_wl_on < 0.0)
          t_wl_on = $realtime;
      end else begin
        t_wl_off = $realtime;
      end
    end
  end

  always @(pre_b) begin
    pre_off_seen = pre_off_seen | (pre_b !== 1'b0);
    if (pre_b === 1'b1) begin
      pre_rises++;
      t_pre_off = $realtime;
    end else begin
      pre_falls++;
      t_pre_on = $realtime;
    end
  end

  always @(y or yb or clamp_e or clamp_o or rdenb) begin
    y_seen         = y_seen | y;
    yb_seen        = yb_seen | ~yb;
    clamp_e_seen   = clamp_e_seen | (clamp_e !== 1'b1);
    clamp_o_seen   = clamp_o_seen | (clamp_o !== 1'b1);
    rdenb_low_seen = rdenb_low_seen | (rdenb !== 1'b1);
  end

  always @(dut.u_core.se) begin
    if (dut.u_core.se === 1'b1) begin
      se_rises++;
      t_se_on       = $realtime;
      wl_at_se      = model_wl();
      clamp_e_at_se = !clamp_e;
      clamp_o_at_se = !clamp_o;
    end else begin
      se_falls++;
      t_se_off = $realtime;
    end
  end

  always @(q) begin
    q_changes++;
    t_q = $realtime;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int  checks_made, checks_passed, reports;
  real q_latest [2];

  task automatic check(input logic ok, input int op, input string what);
    checks_made++;
    if (ok === 1'b1) begin
      checks_passed++;
    end else begin
      if (reports < MAX_REPORTS)
        $display("FAIL %0.3f ns  cycle %0d  %s A=%02h TEST=%0d high %0.1f ns: %s",
                 $realtime, op, plan_cen[op] ? "idle" : "read", plan_a[op], plan_test[op],
                 plan_high[op], what);
      reports++;
    end
  endtask

  // Called at the rising edge after cycle op, before the edge is applied.
  task automatic judge(input int op, input logic [15:0] q_before);
    logic [65:0] one_line;
    logic [15:0] word;
    logic [3:0]  column;
    logic        odd;
    int          slot;

    if (plan_cen[op]) begin
      check(wlb_seen === '0 && wl_seen === '0, op, "word line on while CEN is high");
      check(se_rises == 0 && dut.u_core.se === 1'b0, op, "SE fired while CEN is high");
      check(q_changes == 0 && q === q_before, op, "Q did not hold while CEN is high");
      check(!pre_off_seen && y_seen === '0 && yb_seen === '0 && !clamp_e_seen
            && !clamp_o_seen && !rdenb_low_seen, op,
            "control outputs moved while CEN is high");
      return;
    end

    one_line = 66'b1 << row_of(plan_test[op], plan_a[op]);
    word     = word_of(plan_test[op], plan_a[op]);
    column   = 4'b1 << plan_a[op][1:0];
    odd      = plan_a[op][0];

    // decode
    check(wlb_seen === one_line, op, $sformatf("WLB lines seen low %h", wlb_seen));
    check(wl_seen === one_line, op, $sformatf("model word lines seen on %h", wl_seen));
    check(y_seen === column && yb_seen === column, op,
          $sformatf("column select Y seen %b, YB seen low %b", y_seen, yb_seen));

    // clamps
    check(odd ? clamp_e_at_se : clamp_o_at_se, op, "other parity not clamped at SE");
    check(odd ? !clamp_o_seen : !clamp_e_seen, op, "selected parity clamped");

    // precharge
    check(pre_rises == 1 && t_pre_off >= 0.0 && t_wlb_on >= 0.0 && t_pre_off < t_wlb_on, op,
          $sformatf("precharge off at %0.3f ns, word line on at %0.3f ns",
                    t_pre_off - t_rise, t_wlb_on - t_rise));
    check(pre_falls == 1 && t_wlb_off >= 0.0 && t_pre_on > t_wlb_off, op,
          $sformatf("precharge on at %0.3f ns, word line off at %0.3f ns",
                    t_pre_on - t_rise, t_wlb_off - t_rise));

    // sense enable against the model's word line
    check(se_rises == 1 && se_falls == 1 && t_se_off > t_se_on, op,
          $sformatf("SE rose %0d and fell %0d times", se_rises, se_falls));
    check(wl_at_se === one_line && t_wl_on >= 0.0 && t_wl_on < t_se_on, op,
          $sformatf("SE rose at %0.3f ns with word lines %h", t_se_on - t_rise, wl_at_se));
    check(t_se_off >= 0.0 && t_wl_off > t_se_off, op,
          $sformatf("word line off at %0.3f ns, SE off at %0.3f ns",
                    t_wl_off - t_rise, t_se_off - t_rise));

    // data
    check(q === word, op, $sformatf("Q = %h, expected %h", q, word));

    slot = plan_high[op] < 4.0 ? 0 : 1;
    if (t_q >= 0.0 && t_q - t_rise > q_latest[slot])
      q_latest[slot] = t_q - t_rise;
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Inputs change to the next cycle's values 1 ns before its edge, and in
  // between to other values 0.35 ns after the edge (address inverted, CEN and
  // TEST toggled), which must not reach the read in progress.

  // the cycle's inputs, idle past the end of the plan
  task automatic apply(input int op);
    if (op < ops)
      {cen, test, a} = {plan_cen[op], plan_test[op], plan_a[op]};
    else
      {cen, test, a} = {1'b1, 1'b0, 8'h00};
  endtask

  task automatic clock_cycle(input real high, input int next);
    clk = 1'b1;
    #(HOLD_AFTER);
    a    = ~a;
    cen  = ~cen;
    test = ~test;
    #(high - HOLD_AFTER);
    clk = 1'b0;
    #(NEXT_INPUTS - high);
    apply(next);
    #(PERIOD - NEXT_INPUTS);
  endtask

  initial begin
    int          expected, failures;
    logic [15:0] q_before;

    read_code();
    ops         = 0;
    reads       = 0;
    idles       = 0;
    q_latest[0] = 0.0;
    q_latest[1] = 0.0;
    add_pass(4.4, 0);
    add_pass(3.6, 2);
    expected = reads * READ_CHECKS + idles * IDLE_CHECKS;
    $display("plan: %0d reads, %0d idle cycles, %0d checks, DT_NS %0.3f", reads, idles,
             expected, DT_NS);

    // two idle cycles give the flops a state
    apply(ops);
    #(PERIOD - NEXT_INPUTS);
    clock_cycle(4.0, ops);
    clock_cycle(4.0, 0);

    for (int op = 0; op < ops; op++) begin
      if (op > 0)
        judge(op - 1, q_before);
      start_cycle();
      q_before = q;
      clock_cycle(plan_high[op], op + 1);
    end
    judge(ops - 1, q_before);

    $display("latest Q change: rise + %0.3f ns at 4.4 ns high, rise + %0.3f ns at 3.6 ns high",
             q_latest[1], q_latest[0]);
    $display("checks: %0d planned, %0d made, %0d passed", expected, checks_made, checks_passed);
    failures = expected - checks_passed;
    if (checks_made != expected && failures < 1)
      failures = 1;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
