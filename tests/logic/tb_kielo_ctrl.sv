// Control logic testbench
`timescale 1ns/1ps

module tb_kielo_ctrl;

  localparam logic [3:0] ADDR_CTRL    = 4'h0;
  localparam logic [3:0] ADDR_STATUS  = 4'h1;
  localparam logic [3:0] ADDR_BAND    = 4'h2;
  localparam logic [3:0] ADDR_DAC     = 4'h3;
  localparam logic [3:0] ADDR_LOCKCFG = 4'h4;

  localparam logic [15:0] CTRL_EN          = 16'h01;
  localparam logic [15:0] CTRL_STBY        = 16'h02;
  localparam logic [15:0] CTRL_AUTO_RELOCK = 16'h04;
  localparam logic [15:0] CTRL_INT_EN      = 16'h08;
  localparam logic [15:0] CTRL_FORCE       = 16'h10;

  localparam logic [3:0] STATE_OFF     = 4'd0;
  localparam logic [3:0] STATE_RUN     = 4'd1;
  localparam logic [3:0] STATE_STANDBY = 4'd2;

  // Two synchroniser flops sit between a pin and the logic.
  localparam int SYNC_DELAY = 2;

  logic        CLK_DIV = 1'b0, RST_N;
  logic        LATE = 1'b0, EARLY = 1'b0, LATE_W = 1'b0, EARLY_W = 1'b0;
  logic        ABOVE = 1'b0, BELOW = 1'b0, STBY = 1'b0;
  logic [2:0]  BAND;
  logic        BAND1, BAND2, BAND3, BAND4;
  logic [7:0]  DAC;
  logic        PFD_EN, CP_EN, LINE_EN, BIAS_EN, OUT_EN, LOCK;
  logic        PSEL = 1'b0, PENABLE = 1'b0, PWRITE = 1'b0;
  logic [3:0]  PADDR = 4'h0;
  logic [15:0] PWDATA = 16'h0000;
  logic [15:0] PRDATA;
  logic        PREADY;

  int passed = 0;
  int failed = 0;

  kielo_ctrl dut (.*);

  // Run the logic clock at 150 MHz
  always #3.333 CLK_DIV = ~CLK_DIV;

  // Gather every output
  wire [37:0] outputs = {BAND, BAND1, BAND2, BAND3, BAND4, DAC, PFD_EN, CP_EN,
                         LINE_EN, BIAS_EN, OUT_EN, LOCK, PRDATA, PREADY};

  // Watch for unknown outputs and a line opened without the PFD
  int unknown_cycles = 0;
  int early_line_cycles = 0;
  bit watching = 1'b0;

  always @(posedge CLK_DIV) begin
    #0.1;
    if (watching && $isunknown(outputs))
      unknown_cycles++;
    if (watching && LINE_EN && !PFD_EN)
      early_line_cycles++;
  end

  // Record a result
  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL %s (at %0t ps)", name, $time);
    end
  endtask

  task automatic check_value(input int actual, input int expected, input string name);
    if (actual == expected) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL %s: got %0d (0x%0h), expected %0d (0x%0h)", name,
               actual, actual, expected, expected);
    end
  endtask

  // Wait for clock edges and sample just after the last one
  task automatic cycles(input int count);
    repeat (count) @(posedge CLK_DIV);
    #0.2;
  endtask

  // Change inputs away from the sampling edge
  task automatic at_negedge;
    @(negedge CLK_DIV);
  endtask

  // Drive one register transfer
  task automatic apb_write(input logic [3:0] addr, input logic [15:0] data);
    at_negedge();
    PSEL = 1'b1; PENABLE = 1'b0; PWRITE = 1'b1; PADDR = addr; PWDATA = data;
    at_negedge();
    PENABLE = 1'b1;
    at_negedge();
    PSEL = 1'b0; PENABLE = 1'b0; PWRITE = 1'b0; PWDATA = 16'h0000;
  endtask

  task automatic apb_read(input logic [3:0] addr, output logic [15:0] data);
    at_negedge();
    PSEL = 1'b1; PENABLE = 1'b0; PWRITE = 1'b0; PADDR = addr;
    at_negedge();
    PENABLE = 1'b1;
    #1;
    data = PRDATA;
    at_negedge();
    PSEL = 1'b0; PENABLE = 1'b0;
  endtask

  task automatic check_register(input logic [3:0] addr, input logic [15:0] expected,
                                input string name);
    logic [15:0] data;
    apb_read(addr, data);
    check_value(data, expected, name);
  endtask

  task automatic check_state(input logic [3:0] expected, input string name);
    logic [15:0] data;
    apb_read(ADDR_STATUS, data);
    check_value(data[7:4], expected, name);
  endtask

  // Count edges until LOCK reaches a level
  task automatic edges_until_lock(input logic level, input int limit, output int count);
    count = 0;
    while (LOCK !== level && count < limit) begin
      cycles(1);
      count++;
    end
    if (LOCK !== level)
      count = -1;
  endtask

  // Start the loop with forced codes and wait for lock
  task automatic start_locked(input logic [2:0] band, input logic [7:0] dac,
                              input logic [15:0] ctrl_after);
    int count;
    apb_write(ADDR_CTRL, 16'h0000);
    apb_write(ADDR_CTRL, CTRL_FORCE);
    apb_write(ADDR_BAND, band);
    apb_write(ADDR_DAC, dac);
    apb_write(ADDR_CTRL, CTRL_EN | CTRL_FORCE);
    edges_until_lock(1'b1, 200, count);
    apb_write(ADDR_CTRL, ctrl_after);
  endtask

  // Hold a comparator output for a number of edges and log the DAC steps
  task automatic hold_comparator(input bit up, input int edges, output int steps,
                                 output int first_step, output int min_spacing);
    int previous_dac, last_step;
    at_negedge();
    if (up) ABOVE = 1'b1; else BELOW = 1'b1;
    previous_dac = DAC;
    steps = 0;
    first_step = -1;
    last_step = -1;
    min_spacing = 1000;
    for (int edge_index = 1; edge_index <= edges; edge_index++) begin
      cycles(1);
      if (DAC != previous_dac) begin
        steps++;
        if (first_step < 0)
          first_step = edge_index;
        else if (edge_index - last_step < min_spacing)
          min_spacing = edge_index - last_step;
        last_step = edge_index;
        previous_dac = DAC;
      end
    end
    at_negedge();
    ABOVE = 1'b0;
    BELOW = 1'b0;
  endtask

  initial begin
    logic [15:0] data;
    int count, steps, first_step, min_spacing;
    int pfd_edge, line_edge;

    // Check outputs in reset
    // RST_N starts unknown and falls, as at power-up, so the flops see an edge.
    $display("[reset] outputs during and after reset");
    #0.1;
    RST_N = 1'b0;
    #1;
    check(!$isunknown(outputs), "no X or Z during reset");
    check_value(DAC, 255, "reset DAC code");
    check_value(BAND, 0, "reset band code");
    check_value({BAND4, BAND3, BAND2, BAND1}, 0, "reset thermometer");
    check_value({PFD_EN, CP_EN, LINE_EN, BIAS_EN, OUT_EN, LOCK}, 0, "reset enables and LOCK");
    check(PREADY === 1'b1, "PREADY high");
    for (int addr = 0; addr < 16; addr++) begin
      PSEL = 1'b1; PADDR = addr[3:0];
      #1;
      check(!$isunknown(PRDATA), $sformatf("no X on PRDATA at 0x%0h in reset", addr));
    end
    PSEL = 1'b0; PADDR = 4'h0;

    #20;
    at_negedge();
    RST_N = 1'b1;
    for (int cycle = 0; cycle < 5; cycle++) begin
      cycles(1);
      check(!$isunknown(outputs), $sformatf("no X or Z %0d cycles after reset", cycle + 1));
    end
    watching = 1'b1;

    // Read the reset values
    $display("[registers] reset values");
    check_register(ADDR_CTRL, 16'h0000, "CTRL reset");
    check_register(ADDR_STATUS, 16'h0000, "STATUS reset");
    check_register(ADDR_BAND, 16'h0000, "BAND reset");
    check_register(ADDR_DAC, 16'h00ff, "DAC reset");
    check_register(ADDR_LOCKCFG, 16'h1020, "LOCKCFG reset (LOL_COUNT 16, LOCK_COUNT 32)");
    check_register(4'h7, 16'h0000, "unmapped address reads zero");

    // Write and read every register
    $display("[registers] write and read back");
    apb_write(ADDR_CTRL, 16'hfffe);
    check_register(ADDR_CTRL, 16'h001e, "CTRL keeps bits 4:0 only");
    check_state(STATE_OFF, "STATE is OFF with EN clear");
    apb_write(ADDR_CTRL, CTRL_AUTO_RELOCK);
    check_register(ADDR_CTRL, CTRL_AUTO_RELOCK, "CTRL AUTO_RELOCK");
    apb_write(ADDR_CTRL, 16'h0000);
    apb_write(ADDR_LOCKCFG, 16'ha55a);
    check_register(ADDR_LOCKCFG, 16'ha55a, "LOCKCFG read back");
    apb_write(ADDR_LOCKCFG, 16'h1020);
    apb_write(ADDR_STATUS, 16'hffff);
    check_register(ADDR_STATUS, 16'h0000, "STATUS is read-only");
    check(PREADY === 1'b1, "PREADY stays high");

    // Gate code writes with FORCE
    $display("[registers] FORCE gating of BAND and DAC");
    apb_write(ADDR_BAND, 16'h0003);
    apb_write(ADDR_DAC, 16'h0040);
    check_register(ADDR_BAND, 16'h0000, "BAND ignored without FORCE");
    check_register(ADDR_DAC, 16'h00ff, "DAC ignored without FORCE");
    check_value(DAC, 255, "DAC pins unchanged without FORCE");
    apb_write(ADDR_CTRL, CTRL_FORCE);
    apb_write(ADDR_DAC, 16'hff40);
    check_register(ADDR_DAC, 16'h0040, "DAC written with FORCE");
    check_value(DAC, 8'h40, "DAC pins follow the register");

    // Decode the band thermometer
    $display("[band] thermometer BAND1 to BAND4");
    for (int band = 0; band < 8; band++) begin
      int expected_band;
      expected_band = (band > 4) ? 4 : band;
      apb_write(ADDR_BAND, band[15:0]);
      check_register(ADDR_BAND, expected_band[15:0], $sformatf("BAND write %0d", band));
      check_value(BAND, expected_band, $sformatf("BAND pins for write %0d", band));
      check_value({BAND4, BAND3, BAND2, BAND1}, (1 << expected_band) - 1,
                  $sformatf("thermometer for band %0d", expected_band));
    end
    apb_write(ADDR_BAND, 16'h0000);
    apb_write(ADDR_DAC, 16'h00ff);

    // Check the enable order
    $display("[enables] order on EN and release on EN clear");
    check_value({PFD_EN, CP_EN, LINE_EN, BIAS_EN, OUT_EN}, 0, "enables low with EN clear");
    LATE_W = 1'b1;
    apb_write(ADDR_CTRL, CTRL_EN | CTRL_FORCE);
    pfd_edge = -1;
    line_edge = -1;
    for (int edge_index = 0; edge_index < 10; edge_index++) begin
      if (PFD_EN && pfd_edge < 0) pfd_edge = edge_index;
      if (LINE_EN && line_edge < 0) line_edge = edge_index;
      cycles(1);
    end
    check(pfd_edge >= 0 && line_edge >= 0, "PFD_EN and LINE_EN asserted");
    check(line_edge >= pfd_edge + 1, "LINE_EN at least one cycle after PFD_EN");
    check_value({BIAS_EN, CP_EN, OUT_EN}, 3'b111, "BIAS_EN, CP_EN and OUT_EN asserted");
    check_state(STATE_RUN, "STATE is RUN with EN set");
    apb_write(ADDR_CTRL, CTRL_FORCE);
    cycles(2);
    check_value({PFD_EN, CP_EN, LINE_EN, BIAS_EN, OUT_EN}, 0, "enables cleared with EN");
    check_state(STATE_OFF, "STATE back to OFF");

    // Lock with the programmed count
    $display("[lock] normal count of 32");
    apb_write(ADDR_CTRL, CTRL_EN | CTRL_FORCE);
    cycles(50);
    check(LOCK === 1'b0, "no LOCK while LATE_W is set");
    at_negedge();
    LATE_W = 1'b0;
    edges_until_lock(1'b1, 200, count);
    check_value(count, 32 + SYNC_DELAY, "edges from LATE_W clear to LOCK");
    check_register(ADDR_STATUS, {8'h00, STATE_RUN, 4'b0001}, "STATUS shows RUN and LOCK");

    $display("[lock] programmed count of 10 and a restart by EARLY_W");
    apb_write(ADDR_CTRL, CTRL_FORCE);
    apb_write(ADDR_LOCKCFG, 16'h100a);
    at_negedge();
    EARLY_W = 1'b1;
    apb_write(ADDR_CTRL, CTRL_EN | CTRL_FORCE);
    cycles(5);
    at_negedge();
    EARLY_W = 1'b0;
    cycles(6);
    at_negedge();
    EARLY_W = 1'b1;
    at_negedge();
    EARLY_W = 1'b0;
    check(LOCK === 1'b0, "no LOCK before the count is complete");
    edges_until_lock(1'b1, 200, count);
    check_value(count, 10 + SYNC_DELAY, "edges from a one-cycle EARLY_W to LOCK");
    apb_write(ADDR_LOCKCFG, 16'h1020);

    // Lose lock on the window flags
    $display("[loss of lock] window flags");
    at_negedge();
    EARLY_W = 1'b1;
    cycles(15);
    at_negedge();
    EARLY_W = 1'b0;
    cycles(5);
    check(LOCK === 1'b1, "15 cycles of EARLY_W keep LOCK");
    check_register(ADDR_STATUS, {8'h00, STATE_RUN, 4'b0001}, "LOL clear after a short excursion");
    at_negedge();
    LATE_W = 1'b1;
    edges_until_lock(1'b0, 200, count);
    check_value(count, 16 + SYNC_DELAY, "edges from LATE_W to loss of lock");
    check_register(ADDR_STATUS, {8'h00, STATE_RUN, 4'b0010}, "LOL set and LOCK clear");
    at_negedge();
    LATE_W = 1'b0;
    edges_until_lock(1'b1, 200, count);
    check_value(count, 32 + SYNC_DELAY, "relock after loss of lock uses the normal count");
    check_register(ADDR_STATUS, {8'h00, STATE_RUN, 4'b0011}, "LOL stays set after relock");
    apb_write(ADDR_STATUS, 16'h0001);
    check_register(ADDR_STATUS, {8'h00, STATE_RUN, 4'b0011}, "writing 0 to LOL keeps it");
    apb_write(ADDR_STATUS, 16'h0002);
    check_register(ADDR_STATUS, {8'h00, STATE_RUN, 4'b0001}, "writing 1 to LOL clears it");

    $display("[loss of lock] comparator at a DAC end");
    at_negedge();
    BELOW = 1'b1;
    cycles(40);
    check(LOCK === 1'b1, "BELOW at DAC 255 keeps LOCK");
    at_negedge();
    BELOW = 1'b0;
    ABOVE = 1'b1;
    edges_until_lock(1'b0, 200, count);
    check_value(count, 16 + SYNC_DELAY, "edges from ABOVE at DAC 255 to loss of lock");
    check_register(ADDR_STATUS, {8'h00, STATE_RUN, 4'b0010}, "LOL set by the range end");
    at_negedge();
    ABOVE = 1'b0;
    apb_write(ADDR_STATUS, 16'h0002);
    apb_write(ADDR_DAC, 16'h0000);
    edges_until_lock(1'b1, 200, count);
    at_negedge();
    BELOW = 1'b1;
    edges_until_lock(1'b0, 200, count);
    check_value(count, 16 + SYNC_DELAY, "edges from BELOW at DAC 0 to loss of lock");
    at_negedge();
    BELOW = 1'b0;
    apb_write(ADDR_STATUS, 16'h0002);
    apb_write(ADDR_DAC, 16'h00ff);

    // Enter and leave standby
    $display("[standby] LOCK cleared on entry, short count on wake");
    edges_until_lock(1'b1, 200, count);
    check(LOCK === 1'b1, "locked before standby");
    at_negedge();
    STBY = 1'b1;
    edges_until_lock(1'b0, 20, count);
    check_value(count, SYNC_DELAY + 1, "edges from STBY to LOCK clear");
    check_state(STATE_STANDBY, "STATE is STANDBY");
    cycles(60);
    check(LOCK === 1'b0, "LOCK stays low in standby");
    check_value({PFD_EN, CP_EN, LINE_EN, BIAS_EN, OUT_EN}, 5'b11111, "enables held in standby");
    apb_write(ADDR_BAND, 16'h0002);
    apb_write(ADDR_DAC, 16'h0080);
    check_value({BAND, DAC}, {3'd2, 8'h80}, "forced writes land in standby");
    at_negedge();
    STBY = 1'b0;
    edges_until_lock(1'b1, 200, count);
    check_value(count, 4 + SYNC_DELAY + 1, "edges from STBY clear to LOCK");
    check_value({BAND, DAC}, {3'd2, 8'h80}, "codes held through standby");

    $display("[standby] CTRL.STBY and a wake with LATE_W set");
    apb_write(ADDR_CTRL, CTRL_EN | CTRL_FORCE | CTRL_STBY);
    cycles(1);
    check(LOCK === 1'b0, "CTRL.STBY clears LOCK");
    check_state(STATE_STANDBY, "STATE is STANDBY from CTRL.STBY");
    at_negedge();
    LATE_W = 1'b1;
    apb_write(ADDR_CTRL, CTRL_EN | CTRL_FORCE);
    cycles(20);
    check(LOCK === 1'b0, "no LOCK after wake while LATE_W is set");
    at_negedge();
    LATE_W = 1'b0;
    edges_until_lock(1'b1, 200, count);
    check_value(count, 4 + SYNC_DELAY, "short count still used after a late wake");
    at_negedge();
    LATE_W = 1'b1;
    edges_until_lock(1'b0, 200, count);
    at_negedge();
    LATE_W = 1'b0;
    edges_until_lock(1'b1, 200, count);
    check_value(count, 32 + SYNC_DELAY, "normal count again after the wake lock");
    apb_write(ADDR_STATUS, 16'h0002);

    $display("[standby] cold start in standby, as the loop bench runs");
    at_negedge();
    STBY = 1'b1;
    apb_write(ADDR_CTRL, 16'h0000);
    apb_write(ADDR_CTRL, CTRL_EN | CTRL_FORCE);
    cycles(5);
    check_state(STATE_STANDBY, "EN with STBY goes to STANDBY");
    check(PFD_EN && LINE_EN, "PFD and line enabled for the analog standby");
    at_negedge();
    STBY = 1'b0;
    edges_until_lock(1'b1, 200, count);
    check_value(count, 4 + SYNC_DELAY + 1, "first wake uses the short count");

    // Step the DAC from the comparators
    $display("[integral] hold of 8 cycles");
    start_locked(3'd1, 8'd100, CTRL_EN | CTRL_INT_EN);
    check(LOCK === 1'b1, "locked with INT_EN and FORCE clear");
    at_negedge();
    ABOVE = 1'b1;
    cycles(7);
    at_negedge();
    ABOVE = 1'b0;
    cycles(30);
    check_value(DAC, 100, "7 cycles of ABOVE give no step");
    at_negedge();
    ABOVE = 1'b1;
    cycles(8);
    at_negedge();
    ABOVE = 1'b0;
    cycles(30);
    check_value(DAC, 101, "8 cycles of ABOVE give one step up");
    at_negedge();
    BELOW = 1'b1;
    cycles(8);
    at_negedge();
    BELOW = 1'b0;
    cycles(30);
    check_value(DAC, 100, "8 cycles of BELOW give one step down");

    $display("[integral] one step per hold-off");
    hold_comparator(1'b1, 100, steps, first_step, min_spacing);
    check_value(first_step, 8 + SYNC_DELAY, "first step 8 cycles after ABOVE is synchronised");
    check_value(min_spacing, 17, "16 cycles with no step between steps");
    check_value(steps, 6, "steps in 100 cycles of ABOVE");
    check_value(DAC, 106, "DAC after the up steps");
    cycles(30);
    hold_comparator(1'b0, 100, steps, first_step, min_spacing);
    check_value(min_spacing, 17, "16 cycles with no step between down steps");
    check_value(DAC, 100, "DAC after the down steps");
    check(LOCK === 1'b1, "LOCK kept while stepping");

    $display("[integral] saturation");
    start_locked(3'd1, 8'd253, CTRL_EN | CTRL_INT_EN);
    hold_comparator(1'b1, 120, steps, first_step, min_spacing);
    check_value(DAC, 255, "DAC saturates at 255");
    check_value(steps, 2, "two steps from 253");
    check(LOCK === 1'b0, "ABOVE at 255 ends in loss of lock");
    apb_write(ADDR_STATUS, 16'h0002);
    start_locked(3'd1, 8'd2, CTRL_EN | CTRL_INT_EN);
    hold_comparator(1'b0, 120, steps, first_step, min_spacing);
    check_value(DAC, 0, "DAC saturates at 0");
    check_value(steps, 2, "two steps from 2");
    apb_write(ADDR_STATUS, 16'h0002);

    $display("[integral] frozen without LOCK, with FORCE, INT_EN clear and in standby");
    at_negedge();
    LATE_W = 1'b1;
    start_locked(3'd1, 8'd100, CTRL_EN | CTRL_INT_EN);
    hold_comparator(1'b1, 100, steps, first_step, min_spacing);
    check(LOCK === 1'b0, "LOCK low while LATE_W is set");
    check_value(steps, 0, "no step without LOCK");
    at_negedge();
    LATE_W = 1'b0;
    start_locked(3'd1, 8'd100, CTRL_EN | CTRL_INT_EN | CTRL_FORCE);
    hold_comparator(1'b1, 100, steps, first_step, min_spacing);
    check_value(steps, 0, "no step with FORCE set");
    start_locked(3'd1, 8'd100, CTRL_EN);
    hold_comparator(1'b1, 100, steps, first_step, min_spacing);
    check_value(steps, 0, "no step with INT_EN clear");
    start_locked(3'd1, 8'd100, CTRL_EN | CTRL_INT_EN);
    at_negedge();
    STBY = 1'b1;
    cycles(4);
    hold_comparator(1'b1, 100, steps, first_step, min_spacing);
    check_value(steps, 0, "no step in standby");
    at_negedge();
    STBY = 1'b0;
    edges_until_lock(1'b1, 200, count);
    hold_comparator(1'b1, 12, steps, first_step, min_spacing);
    check_value(steps, 1, "integral path resumes after the wake lock");

    // Wake with VC settled outside its window
    // LOCK must not wait for the window, because only the integral path, which waits for LOCK,
    // can bring VC back.
    $display("[integral] wake with VC outside the window");
    start_locked(3'd2, 8'd120, CTRL_EN | CTRL_INT_EN);
    at_negedge();
    STBY = 1'b1;
    cycles(6);
    check(LOCK === 1'b0, "LOCK low in standby");
    at_negedge();
    ABOVE = 1'b1;
    STBY = 1'b0;
    edges_until_lock(1'b1, 40, count);
    check(LOCK === 1'b1, "LOCK asserts with ABOVE held after wake");
    cycles(12);
    check_value(DAC, 121, "integral path steps once towards the window after lock");
    at_negedge();
    ABOVE = 1'b0;
    cycles(4);

    // Reset asynchronously
    $display("[reset] asynchronous reset while running");
    at_negedge();
    #1;
    RST_N = 1'b0;
    #0.5;
    check_value({BAND, DAC, PFD_EN, CP_EN, LINE_EN, BIAS_EN, OUT_EN, LOCK},
                {3'd0, 8'd255, 6'd0}, "outputs return to reset values without a clock edge");
    check(!$isunknown(outputs), "no X or Z in the second reset");
    watching = 1'b0;

    // Summarise
    check_value(unknown_cycles, 0, "cycles with an unknown output");
    check_value(early_line_cycles, 0, "cycles with LINE_EN set and PFD_EN clear");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "control logic testbench failed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #2ms;
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "control logic testbench timed out");
  end

endmodule
