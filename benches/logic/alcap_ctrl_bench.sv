// ==============================================================================
// alcap_ctrl_bench.sv    alcap_ctrl lanes of the Verilator testbench
// ==============================================================================

module alcap_ctrl_bench #(
  localparam int LANES = 4
) (
  input  logic                   CLK,
  input  logic [LANES-1:0]       RESET_N,
  input  logic [LANES-1:0]       SETTLE,
  input  logic [LANES-1:0]       LOAD,
  input  logic [LANES-1:0][2:0]  CODE,
  output logic [LANES-1:0][2:0]  TUNE,
  output logic [LANES-1:0]       RST,
  output logic [LANES-1:0]       FAST,
  output logic [LANES-1:0][31:0] RST_CYCLES,
  output logic [LANES-1:0][31:0] FAST_CYCLES
);

  // ----------------------------------------------------------------------------
  // Lanes
  // ----------------------------------------------------------------------------

  // Lane 0 keeps the design's own parameters. The others run short
  // sequences, down to a single RST edge and no FAST edge.
  alcap_ctrl lane_default (
    .CLK, .RESET_N(RESET_N[0]), .SETTLE(SETTLE[0]), .LOAD(LOAD[0]), .CODE(CODE[0]),
    .TUNE(TUNE[0]), .RST(RST[0]), .FAST(FAST[0])
  );

  alcap_ctrl #(.RST_CYCLES(5), .FAST_CYCLES(12)) lane_short (
    .CLK, .RESET_N(RESET_N[1]), .SETTLE(SETTLE[1]), .LOAD(LOAD[1]), .CODE(CODE[1]),
    .TUNE(TUNE[1]), .RST(RST[1]), .FAST(FAST[1])
  );

  alcap_ctrl #(.RST_CYCLES(2), .FAST_CYCLES(1)) lane_two (
    .CLK, .RESET_N(RESET_N[2]), .SETTLE(SETTLE[2]), .LOAD(LOAD[2]), .CODE(CODE[2]),
    .TUNE(TUNE[2]), .RST(RST[2]), .FAST(FAST[2])
  );

  alcap_ctrl #(.RST_CYCLES(1), .FAST_CYCLES(0)) lane_one (
    .CLK, .RESET_N(RESET_N[3]), .SETTLE(SETTLE[3]), .LOAD(LOAD[3]), .CODE(CODE[3]),
    .TUNE(TUNE[3]), .RST(RST[3]), .FAST(FAST[3])
  );

  // ----------------------------------------------------------------------------
  // Parameters seen by the reference
  // ----------------------------------------------------------------------------

  assign RST_CYCLES[0]  = lane_default.RST_CYCLES;
  assign RST_CYCLES[1]  = lane_short.RST_CYCLES;
  assign RST_CYCLES[2]  = lane_two.RST_CYCLES;
  assign RST_CYCLES[3]  = lane_one.RST_CYCLES;
  assign FAST_CYCLES[0] = lane_default.FAST_CYCLES;
  assign FAST_CYCLES[1] = lane_short.FAST_CYCLES;
  assign FAST_CYCLES[2] = lane_two.FAST_CYCLES;
  assign FAST_CYCLES[3] = lane_one.FAST_CYCLES;

endmodule
