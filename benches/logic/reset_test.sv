// ==============================================================================
// reset_test.sv    alcap_ctrl outputs after reset with unknown inputs
// ==============================================================================

`timescale 1ns/1ps

module reset_test;

  localparam int HALF   = 2500;   // ns, 200 kHz CLK
  localparam int TRIALS = 40;
  localparam int CYCLES = 40;

  logic       CLK;
  logic       RESET_N;
  logic       SETTLE;
  logic       LOAD;
  logic [2:0] CODE;
  logic [2:0] TUNE;
  logic       RST;
  logic       FAST;

  integer seed      = 9;
  integer unknowns  = 0;
  integer samples   = 0;

  alcap_ctrl dut (.*);

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  function automatic integer draw(input integer limit);
    draw = {$random(seed)} % limit;
  endfunction

  task automatic sample();
    logic [4:0] outputs;
    outputs = {TUNE, RST, FAST};
    samples = samples + 1;
    for (int index = 0; index < 5; index++) begin
      if ($isunknown(outputs[index])) unknowns = unknowns + 1;
    end
  endtask

  task automatic unknown_inputs();
    SETTLE = 1'bx;
    LOAD   = 1'bx;
    CODE   = 3'bxxx;
  endtask

  task automatic random_inputs();
    SETTLE = draw(8) == 0;
    LOAD   = draw(8) == 0;
    CODE   = draw(8);
  endtask

  // one CLK cycle, low phase first, with RESET_N released part-way through
  // the low phase when asked
  task automatic cycle(input bit releasing);
    integer offset;
    offset = 1 + draw(HALF - 2);
    CLK = 1'b0;
    if (releasing) begin
      #(offset) RESET_N = 1'b1;
      #(HALF - offset);
    end else begin
      #(HALF);
    end
    sample();
    CLK = 1'b1;
    #(HALF) sample();
  endtask

  // ----------------------------------------------------------------------------
  // Trials
  // ----------------------------------------------------------------------------

  // The first trial is the power-up, with every input unknown. The later
  // ones assert RESET_N at a random point of a running sequence, with the
  // other inputs made unknown and CLK unknown or stopped for a while.
  initial begin
    CLK     = 1'bx;
    RESET_N = 1'bx;
    unknown_inputs();
    #(HALF);

    for (int trial = 0; trial < TRIALS; trial++) begin
      if (trial > 0) begin
        for (int index = draw(CYCLES); index > 0; index--) begin
          random_inputs();
          cycle(1'b0);
        end
        #(1 + draw(HALF - 2));
      end

      // assert
      RESET_N = 1'b0;
      unknown_inputs();
      #1 sample();
      if (draw(2) == 0) CLK = 1'bx;
      #(HALF) sample();

      // clocked in reset with unknown data
      for (int index = draw(4); index > 0; index--) cycle(1'b0);

      // release, with the data still unknown over the synchroniser edges
      cycle(1'b1);
      cycle(1'b0);

      // run with random data
      for (int index = 0; index < CYCLES; index++) begin
        random_inputs();
        cycle(1'b0);
      end
    end

    $display("reset trials %0d, samples %0d, unknown output bits %0d", TRIALS, samples, unknowns);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
