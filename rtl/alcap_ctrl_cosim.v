// ==============================================================================
// alcap_ctrl_cosim.v    alcap_ctrl on one input and one output vector
// ==============================================================================

// ngspice's d_cosim moves no output of a design without a timescale, and
// its Verilator path reorders separate ports, so the pins are two vectors.
`timescale 1ns/1ps

module alcap_ctrl_cosim #(
  parameter RST_CYCLES  = 1000,
  parameter FAST_CYCLES = 4000
) (
  input  wire [6:0] PINS_IN,    // CLK RESET_N SETTLE LOAD CODE[2:0]
  output wire [4:0] PINS_OUT    // TUNE[2:0] RST FAST
);

  alcap_ctrl #(.RST_CYCLES(RST_CYCLES), .FAST_CYCLES(FAST_CYCLES)) ctrl (
    .CLK     (PINS_IN[6]),
    .RESET_N (PINS_IN[5]),
    .SETTLE  (PINS_IN[4]),
    .LOAD    (PINS_IN[3]),
    .CODE    (PINS_IN[2:0]),
    .TUNE    (PINS_OUT[4:2]),
    .RST     (PINS_OUT[1]),
    .FAST    (PINS_OUT[0])
  );

endmodule
