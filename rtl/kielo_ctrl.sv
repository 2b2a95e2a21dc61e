// KIELO control logic
`timescale 1ns/1ps

module kielo_ctrl (
  input  logic        CLK_DIV, RST_N,
  input  logic        LATE, EARLY, LATE_W, EARLY_W, ABOVE, BELOW, STBY,
  output logic [2:0]  BAND,
  output logic        BAND1, BAND2, BAND3, BAND4,
  output logic [7:0]  DAC,
  output logic        PFD_EN, CP_EN, LINE_EN, BIAS_EN, OUT_EN, LOCK,
  input  logic        PSEL, PENABLE, PWRITE,
  input  logic [3:0]  PADDR,
  input  logic [15:0] PWDATA,
  output logic [15:0] PRDATA,
  output logic        PREADY);

  // Register map
  localparam logic [3:0] ADDR_CTRL    = 4'h0;
  localparam logic [3:0] ADDR_STATUS  = 4'h1;
  localparam logic [3:0] ADDR_BAND    = 4'h2;
  localparam logic [3:0] ADDR_DAC     = 4'h3;
  localparam logic [3:0] ADDR_LOCKCFG = 4'h4;

  // Controller states
  localparam logic [3:0] STATE_OFF     = 4'd0;
  localparam logic [3:0] STATE_RUN     = 4'd1;
  localparam logic [3:0] STATE_STANDBY = 4'd2;

  // Code limits and timing
  localparam logic [2:0] BAND_MAX       = 3'd4;
  localparam logic [7:0] DAC_MAX        = 8'd255;
  localparam logic [2:0] STEP_HOLD      = 3'd7;
  localparam logic [4:0] STEP_HOLDOFF   = 5'd16;
  localparam logic [7:0] WAKE_COUNT     = 8'd4;
  localparam logic [7:0] LOCK_COUNT_RST = 8'd32;
  localparam logic [7:0] LOL_COUNT_RST  = 8'd16;

  // Synchronise the asynchronous inputs
  logic [6:0] async_in, sync_meta, sync_out;
  logic       late_s, early_s, late_w_s, early_w_s, above_s, below_s, stby_s;

  assign async_in = {LATE, EARLY, LATE_W, EARLY_W, ABOVE, BELOW, STBY};

  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N) begin
      sync_meta <= '0;
      sync_out  <= '0;
    end else begin
      sync_meta <= async_in;
      sync_out  <= sync_meta;
    end

  assign {late_s, early_s, late_w_s, early_w_s, above_s, below_s, stby_s} = sync_out;

  // Decode the register port
  logic apb_write;
  logic write_ctrl, write_status, write_band, write_dac, write_lockcfg;

  assign apb_write     = PSEL && PENABLE && PWRITE;
  assign write_ctrl    = apb_write && (PADDR == ADDR_CTRL);
  assign write_status  = apb_write && (PADDR == ADDR_STATUS);
  assign write_band    = apb_write && (PADDR == ADDR_BAND);
  assign write_dac     = apb_write && (PADDR == ADDR_DAC);
  assign write_lockcfg = apb_write && (PADDR == ADDR_LOCKCFG);

  // Hold the configuration registers
  logic       ctrl_force, ctrl_int_en, ctrl_auto_relock, ctrl_stby, ctrl_en;
  logic [7:0] lock_count, lol_count;

  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N) begin
      {ctrl_force, ctrl_int_en, ctrl_auto_relock, ctrl_stby, ctrl_en} <= '0;
      lock_count <= LOCK_COUNT_RST;
      lol_count  <= LOL_COUNT_RST;
    end else begin
      if (write_ctrl)
        {ctrl_force, ctrl_int_en, ctrl_auto_relock, ctrl_stby, ctrl_en} <= PWDATA[4:0];
      if (write_lockcfg) begin
        lol_count  <= PWDATA[15:8];
        lock_count <= PWDATA[7:0];
      end
    end

  // Combine the two standby requests
  logic standby;

  assign standby = ctrl_stby || stby_s;

  // Step the controller state
  logic [3:0] state, state_next;
  logic       waking;

  always_comb begin
    state_next = state;
    if (!ctrl_en)
      state_next = STATE_OFF;
    else
      case (state)
        STATE_OFF:     state_next = standby ? STATE_STANDBY : STATE_RUN;
        STATE_RUN:     if (standby) state_next = STATE_STANDBY;
        STATE_STANDBY: if (!standby) state_next = STATE_RUN;
        default:       state_next = STATE_OFF;
      endcase
  end

  assign waking = (state == STATE_STANDBY) && (state_next == STATE_RUN);

  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N)
      state <= STATE_OFF;
    else
      state <= state_next;

  // Drive the block enables
  // LINE_EN follows PFD_EN by one cycle because the false-lock guard needs
  // the PFD armed before the first edge enters the line.
  logic running;

  assign running = (state != STATE_OFF);

  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N) begin
      {BIAS_EN, PFD_EN, CP_EN, OUT_EN, LINE_EN} <= '0;
    end else begin
      BIAS_EN <= running;
      PFD_EN  <= running;
      CP_EN   <= running;
      OUT_EN  <= running;
      LINE_EN <= running && PFD_EN;
    end

  // Detect lock and loss of lock
  logic       detecting, window_error, range_end, lock_bad;
  logic       quiet_done, bad_done, lock_set, lock_lost;
  logic       wake_count_used, lol_sticky;
  logic [7:0] quiet_cycles, bad_cycles, lock_target;

  assign detecting    = (state == STATE_RUN) && !standby;
  assign window_error = late_w_s || early_w_s;
  assign range_end    = (above_s && DAC == DAC_MAX) || (below_s && DAC == 8'd0);
  assign lock_bad     = window_error || range_end;
  assign lock_target  = wake_count_used ? WAKE_COUNT : lock_count;
  assign quiet_done   = {1'b0, quiet_cycles} + 9'd1 >= {1'b0, lock_target};
  assign bad_done     = {1'b0, bad_cycles} + 9'd1 >= {1'b0, lol_count};
  assign lock_set     = detecting && !LOCK && !window_error && quiet_done;
  assign lock_lost    = detecting && LOCK && lock_bad && bad_done;

  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N) begin
      LOCK         <= 1'b0;
      quiet_cycles <= '0;
      bad_cycles   <= '0;
    end else begin
      if (lock_set)
        LOCK <= 1'b1;
      else if (lock_lost || !detecting)
        LOCK <= 1'b0;

      if (!detecting || LOCK || window_error || lock_set)
        quiet_cycles <= '0;
      else
        quiet_cycles <= quiet_cycles + 8'd1;

      if (!detecting || !LOCK || !lock_bad || lock_lost)
        bad_cycles <= '0;
      else
        bad_cycles <= bad_cycles + 8'd1;
    end

  // Use the short count after a wake
  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N)
      wake_count_used <= 1'b0;
    else if (waking)
      wake_count_used <= 1'b1;
    else if (lock_set || state_next == STATE_OFF)
      wake_count_used <= 1'b0;

  // Latch loss of lock until written back
  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N)
      lol_sticky <= 1'b0;
    else if (lock_lost)
      lol_sticky <= 1'b1;
    else if (write_status && PWDATA[1])
      lol_sticky <= 1'b0;

  // Run the integral path
  logic       integrating, step_up, step_down;
  logic [2:0] above_cycles, below_cycles;
  logic [4:0] holdoff;

  assign integrating = ctrl_int_en && !ctrl_force && !standby && LOCK &&
                       (state == STATE_RUN);
  assign step_up     = integrating && holdoff == '0 && above_s && !below_s &&
                       above_cycles == STEP_HOLD && DAC != DAC_MAX;
  assign step_down   = integrating && holdoff == '0 && below_s && !above_s &&
                       below_cycles == STEP_HOLD && DAC != 8'd0;

  // The hold counts keep running through the hold-off, so a comparator that
  // stays set steps once every 17 cycles rather than every 25.
  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N) begin
      above_cycles <= '0;
      below_cycles <= '0;
      holdoff      <= '0;
    end else if (!integrating) begin
      above_cycles <= '0;
      below_cycles <= '0;
      holdoff      <= '0;
    end else if (step_up || step_down) begin
      above_cycles <= '0;
      below_cycles <= '0;
      holdoff      <= STEP_HOLDOFF;
    end else begin
      above_cycles <= !above_s ? 3'd0 : (above_cycles == STEP_HOLD) ? STEP_HOLD : above_cycles + 3'd1;
      below_cycles <= !below_s ? 3'd0 : (below_cycles == STEP_HOLD) ? STEP_HOLD : below_cycles + 3'd1;
      if (holdoff != '0)
        holdoff <= holdoff - 5'd1;
    end

  // Update the band and DAC codes
  // Band writes above 4 are clipped because only five bands exist.
  logic [2:0] band_written;

  assign band_written = (PWDATA[2:0] > BAND_MAX) ? BAND_MAX : PWDATA[2:0];

  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N) begin
      BAND <= 3'd0;
      {BAND4, BAND3, BAND2, BAND1} <= 4'b0000;
      DAC  <= DAC_MAX;
    end else begin
      if (write_band && ctrl_force) begin
        BAND  <= band_written;
        BAND1 <= band_written >= 3'd1;
        BAND2 <= band_written >= 3'd2;
        BAND3 <= band_written >= 3'd3;
        BAND4 <= band_written >= 3'd4;
      end

      if (write_dac && ctrl_force)
        DAC <= PWDATA[7:0];
      else if (step_up)
        DAC <= DAC + 8'd1;
      else if (step_down)
        DAC <= DAC - 8'd1;
    end

  // Read the registers back
  logic range_error;

  // The band search is not present yet, so no range error can occur.
  assign range_error = 1'b0;
  assign PREADY      = 1'b1;

  always_comb begin
    PRDATA = '0;
    if (PSEL && !PWRITE)
      case (PADDR)
        ADDR_CTRL:    PRDATA[4:0]  = {ctrl_force, ctrl_int_en, ctrl_auto_relock, ctrl_stby, ctrl_en};
        ADDR_STATUS:  PRDATA[7:0]  = {state, 1'b0, range_error, lol_sticky, LOCK};
        ADDR_BAND:    PRDATA[2:0]  = BAND;
        ADDR_DAC:     PRDATA[7:0]  = DAC;
        ADDR_LOCKCFG: PRDATA[15:0] = {lol_count, lock_count};
        default:      PRDATA       = '0;
      endcase
  end

endmodule
