// ==============================================================================
// alcap_ctrl.sv    tune register and reset sequencer
// ==============================================================================

module alcap_ctrl #(
  parameter int RST_CYCLES  = 1000,
  parameter int FAST_CYCLES = 4000
) (
  input  logic       CLK,
  input  logic       RESET_N,
  input  logic       SETTLE,
  input  logic       LOAD,
  input  logic [2:0] CODE,
  output logic [2:0] TUNE,
  output logic       RST,
  output logic       FAST
);

  localparam int         TOTAL    = RST_CYCLES + FAST_CYCLES;
  localparam int         WIDTH    = $clog2(TOTAL + 1);
  localparam logic [2:0] MID_CODE = 3'b100;

  if (RST_CYCLES < 1 || FAST_CYCLES < 0) begin : bad_cycles
    $error("alcap_ctrl: RST_CYCLES must be at least 1 and FAST_CYCLES at least 0");
  end

  // ----------------------------------------------------------------------------
  // Reset synchroniser
  // ----------------------------------------------------------------------------

  // RESET_N comes from the array without a relation to CLK. It asserts at
  // once and is released on the second CLK edge, which starts the sequence.
  logic [1:0] release_stage;
  logic       reset_n_sync;

  always_ff @(posedge CLK or negedge RESET_N) begin
    if (!RESET_N) release_stage <= 2'b00;
    else          release_stage <= {release_stage[0], 1'b1};
  end

  assign reset_n_sync = release_stage[1];

  // ----------------------------------------------------------------------------
  // Sequence counter
  // ----------------------------------------------------------------------------

  // edges left until FAST falls, with RST high while more than FAST_CYCLES remain
  logic [WIDTH-1:0] remaining;
  logic [WIDTH-1:0] remaining_next;

  always_comb begin
    if (SETTLE || LOAD)      remaining_next = WIDTH'(TOTAL);
    else if (remaining != 0) remaining_next = remaining - 1'b1;
    else                     remaining_next = remaining;
  end

  always_ff @(posedge CLK or negedge reset_n_sync) begin
    if (!reset_n_sync) begin
      remaining <= WIDTH'(TOTAL);
      RST       <= 1'b1;
      FAST      <= 1'b1;
    end else begin
      remaining <= remaining_next;
      RST       <= remaining_next > WIDTH'(FAST_CYCLES);
      FAST      <= remaining_next != 0;
    end
  end

  // ----------------------------------------------------------------------------
  // Tune register
  // ----------------------------------------------------------------------------

  always_ff @(posedge CLK or negedge reset_n_sync) begin
    if (!reset_n_sync) TUNE <= MID_CODE;
    else if (LOAD)     TUNE <= CODE;
  end

endmodule
