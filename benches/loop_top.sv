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

  // Load the stored codes and the standby state through the back door
  // A part that stood by after lock holds its codes, its enables and STATE_STANDBY, so the run
  // starts with them in the registers instead of spending eight logic cycles on register writes
  // and two on enabling the blocks. The bias and the VC preset then start with the supply ramp.
  // The register port has its own tests in tests/logic. The forced flops keep their values once
  // released, because nothing writes the registers afterwards and the state, the standby
  // synchroniser and the enables load the same values on the next edge.
  // LINE_EN is left to its flop, which sets it on the first CLK_DIV edge. The standby retiming
  // flops leave reset with AWAKE high for one REF period, and LINE_EN low keeps the line gate
  // flop cleared through it, so the line stays shut and the preset on.
  int band_code   = 0;
  int dac_code    = 255;
  int wake_cycles = 20;

  assign {PSEL, PENABLE, PWRITE, PADDR, PWDATA} = '0;

  initial begin
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("dac=%d", dac_code));
    void'($value$plusargs("wake=%d", wake_cycles));
    $display("loop_top: band %0d, DAC %0d, wake after %0d logic cycles",
             band_code, dac_code, wake_cycles);

    force ctrl.ctrl_en     = 1'b1;
    force ctrl.ctrl_int_en = 1'b1;
    force ctrl.BAND        = 3'(band_code);
    force ctrl.BAND1       = band_code >= 1;
    force ctrl.BAND2       = band_code >= 2;
    force ctrl.BAND3       = band_code >= 3;
    force ctrl.BAND4       = band_code >= 4;
    force ctrl.DAC         = 8'(dac_code);
    force ctrl.state       = ctrl.STATE_STANDBY;
    force ctrl.sync_meta   = 7'b0000001;
    force ctrl.sync_out    = 7'b0000001;
    force ctrl.BIAS_EN     = 1'b1;
    force ctrl.PFD_EN      = 1'b1;
    force ctrl.CP_EN       = 1'b1;
    force ctrl.OUT_EN      = 1'b1;

    // Release between clock edges once reset is over
    wait (RST_N === 1'b1);
    @(negedge CLK_DIV);
    release ctrl.ctrl_en;
    release ctrl.ctrl_int_en;
    release ctrl.BAND;
    release ctrl.BAND1;
    release ctrl.BAND2;
    release ctrl.BAND3;
    release ctrl.BAND4;
    release ctrl.DAC;
    release ctrl.state;
    release ctrl.sync_meta;
    release ctrl.sync_out;
    release ctrl.BIAS_EN;
    release ctrl.PFD_EN;
    release ctrl.CP_EN;
    release ctrl.OUT_EN;
    $display("loop_top: back door released at %0.3f ns, state %0d, enables %b", $realtime,
             ctrl.state, {BIAS_EN, PFD_EN, CP_EN, OUT_EN, LINE_EN});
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
  always @(ctrl.state)
    $display("loop_top: state %0d at %0.3f ns", ctrl.state, $realtime);
  always @(ctrl.wake_count_used)
    $display("loop_top: wake count %0s at %0.3f ns", ctrl.wake_count_used ? "used" : "cleared",
             $realtime);
  always @(posedge CLK_DIV)
    if (RST_N === 1'b1 && cycles_since_reset + 1 >= wake_cycles && !LOCK)
      $display("loop_top: CLK_DIV rise at %0.3f ns", $realtime);

endmodule
