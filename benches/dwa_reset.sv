`timescale 1ns / 1ps

module dwa_reset;

  localparam real PERIOD = 31.25;
  localparam real HALF = PERIOD / 2;
  localparam real INPUT_DELAY = 2.0;
  localparam int  CYCLES = 64;

  // No initial values, so the logic starts unknown
  logic       rst_n;
  logic       clk;
  logic [6:0] therm;
  logic [6:0] units;

  int seed = 2;
  int start_unknown = 0;
  int unknown_outputs = 0;
  int samples = 0;

  dwa dut (
      .in ({rst_n, clk, therm}),
      .out(units)
  );

  function automatic int unknown_bits(logic [6:0] value);
    int count = 0;
    for (int i = 0; i < 7; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample();
    unknown_outputs += unknown_bits(units);
    samples++;
  endtask

  initial begin
    // START
    #1;
    start_unknown = unknown_bits(units) + ($isunknown(dut.ptr) ? 1 : 0);

    // RESET WITH DEFINED INPUTS
    #4 rst_n = 1'b0;
    #1 therm = '0;
    clk = 1'b0;
    #1 sample();

    // RANDOM CODES, RELEASED IN THE THIRD CYCLE
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      clk = 1'b1;
      #(INPUT_DELAY);
      therm = 7'((1 << ($unsigned($random(seed)) % 8)) - 1);
      if (cycle == 2) rst_n = 1'b1;
      #1 sample();
      #(HALF - INPUT_DELAY - 1.25) sample();
      #0.25 clk = 1'b0;
      #0.25 sample();
      #(HALF - 0.25);
    end

    $display("start_unknown = %0d", start_unknown);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
