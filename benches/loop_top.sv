// Loop bench logic top
`timescale 1ns/1ps

// d_cosim maps its first node to the most significant bit of each vector,
// so the node lists in a deck follow the concatenations below from the left.
module loop_top (
  input  logic [7:0]  in_vec,
  output logic [18:0] out_vec);

  logic        CLK_DIV, RST_N, LATE, EARLY, LATE_W, EARLY_W, ABOVE, BELOW;
  logic [2:0]  BAND;
  logic        BAND1, BAND2, BAND3, BAND4;
  logic [7:0]  DAC;
  logic        PFD_EN, CP_EN, LINE_EN, BIAS_EN, OUT_EN, LOCK;
  logic        PSEL, PENABLE, PWRITE;
  logic [3:0]  PADDR;
  logic [15:0] PWDATA, PRDATA;
  logic        PREADY;
  logic        STBY_REQ;

  assign {CLK_DIV, RST_N, LATE, EARLY, LATE_W, EARLY_W, ABOVE, BELOW} = in_vec;
  assign out_vec = {BAND1, BAND2, BAND3, BAND4, DAC, PFD_EN, CP_EN, LINE_EN,
                    BIAS_EN, OUT_EN, LOCK, STBY_REQ};

  kielo_ctrl ctrl (
    .CLK_DIV, .RST_N, .LATE, .EARLY, .LATE_W, .EARLY_W, .ABOVE, .BELOW,
    .STBY(STBY_REQ),
    .BAND, .BAND1, .BAND2, .BAND3, .BAND4, .DAC,
    .PFD_EN, .CP_EN, .LINE_EN, .BIAS_EN, .OUT_EN, .LOCK,
    .PSEL, .PENABLE, .PWRITE, .PADDR, .PWDATA, .PRDATA, .PREADY);

  // Read the run settings
  int band_code   = 0;
  int dac_code    = 255;
  int wake_cycles = 20;

  initial begin
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("dac=%d", dac_code));
    void'($value$plusargs("wake=%d", wake_cycles));
    $display("loop_top: band %0d, DAC %0d, wake after %0d logic cycles",
             band_code, dac_code, wake_cycles);
  end

  // Program the codes over APB
  localparam logic [2:0]  WRITES      = 3'd4;
  localparam logic [15:0] CTRL_EN     = 16'h0001;
  localparam logic [15:0] CTRL_INT_EN = 16'h0008;
  localparam logic [15:0] CTRL_FORCE  = 16'h0010;

  logic [2:0] write_index;
  logic       access_phase;

  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N) begin
      write_index  <= '0;
      access_phase <= 1'b0;
    end else if (write_index < WRITES) begin
      access_phase <= !access_phase;
      if (access_phase)
        write_index <= write_index + 3'd1;
    end

  always_comb begin
    PSEL   = 1'b1;
    PADDR  = 4'h0;
    PWDATA = 16'h0000;
    case (write_index)
      3'd0: PWDATA = CTRL_EN | CTRL_FORCE;
      3'd1: {PADDR, PWDATA} = {4'h2, 16'(band_code)};
      3'd2: {PADDR, PWDATA} = {4'h3, 16'(dac_code)};
      3'd3: PWDATA = CTRL_EN | CTRL_INT_EN;
      default: PSEL = 1'b0;
    endcase
    PENABLE = PSEL && access_phase;
    PWRITE  = PSEL;
  end

  // Request standby until the wake cycle
  int cycles_since_reset;

  always_ff @(posedge CLK_DIV or negedge RST_N)
    if (!RST_N) begin
      cycles_since_reset <= 0;
      STBY_REQ           <= 1'b1;
    end else begin
      if (cycles_since_reset < wake_cycles)
        cycles_since_reset <= cycles_since_reset + 1;
      STBY_REQ <= (cycles_since_reset + 1 < wake_cycles);
    end

  // Log the loop events
  always @(posedge LOCK)
    $display("loop_top: LOCK at %0.3f ns", $realtime);
  always @(negedge STBY_REQ)
    if (RST_N === 1'b1)
      $display("loop_top: STBY_REQ released at %0.3f ns", $realtime);
  always @(DAC)
    if (RST_N === 1'b1)
      $display("loop_top: DAC %0d at %0.3f ns", DAC, $realtime);

endmodule
