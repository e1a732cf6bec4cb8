`timescale 1ns / 1ps

module dwa_tb;

  localparam real PERIOD = 31.25;
  localparam real HALF = PERIOD / 2;
  localparam real INPUT_DELAY = 2.0;  // thermometer after the rising edge, as in the loop
  localparam real MARGIN = 0.25;      // sampling distance from the falling edge
  localparam int  CYCLES = 12000;
  localparam int  UNITS = 7;

  logic       rst_n;
  logic       clk = 1'b0;
  logic [6:0] therm = '0;
  logic [6:0] units;

  int seed = 1;
  int failures = 0;
  int checked_cycles = 0;
  int code_hits[8];
  int pointer_hits[UNITS];
  int wraps = 0;
  int landings_on_zero = 0;
  int model_pointer = 0;

  dwa dut (
      .in ({rst_n, clk, therm}),
      .out(units)
  );

  always #(HALF) clk = ~clk;

  // REFERENCE MODEL
  function automatic logic [6:0] selection(int start, int count);
    logic [6:0] selected = '0;
    for (int k = 0; k < count; k++) selected[(start + k) % UNITS] = 1'b1;
    return selected;
  endfunction

  // Most codes are clean thermometer codes. One in eight is a random pattern, so that
  // bubbles from a late comparator are counted by their ones as in the loop.
  function automatic logic [6:0] next_code();
    int count;
    if (($random(seed) & 7) == 0) return 7'($random(seed));
    count = $unsigned($random(seed)) % 8;
    return 7'((1 << count) - 1);
  endfunction

  task automatic report(string what, logic [6:0] got, logic [6:0] want);
    failures++;
    if (failures <= 20)
      $display("%0.3f ns: %s is %b, expected %b (code %b, model pointer %0d)", $realtime, what, got,
               want, therm, model_pointer);
  endtask

  task automatic check_units(string when);
    logic [6:0] want = selection(model_pointer, $countones(therm));
    if (units !== want) report({"units ", when}, units, want);
  endtask

  task automatic check_pointer(string when);
    if (dut.ptr !== 3'(model_pointer)) report({"pointer ", when}, 7'(dut.ptr), 7'(model_pointer));
  endtask

  // CHECKS
  always @(posedge clk) begin
    #(HALF - MARGIN);
    check_units("before the falling edge");
    @(negedge clk);
    if (!rst_n) model_pointer = 0;
    else begin
      if (model_pointer + $countones(therm) >= UNITS) wraps++;
      if (model_pointer + $countones(therm) == UNITS) landings_on_zero++;
      model_pointer = (model_pointer + $countones(therm)) % UNITS;
    end
    pointer_hits[model_pointer]++;
    #(MARGIN);
    check_pointer("after the falling edge");
    check_units("after the falling edge");
    checked_cycles++;
  end

  // RESET
  // Each mid-run reset must find the pointer away from 0, or it would prove nothing.
  task automatic assert_reset(string phase);
    if (model_pointer == 0) begin
      failures++;
      $display("%0.3f ns: reset %s found the pointer at 0", $realtime, phase);
    end
    rst_n = 1'b0;
    model_pointer = 0;
    #0.1;
    check_pointer({"at reset ", phase});
    check_units({"at reset ", phase});
  endtask

  initial begin
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(INPUT_DELAY) rst_n = 1'b1;

    repeat (4000) @(posedge clk);
    @(negedge clk);
    #3 assert_reset("with the clock low");
    repeat (2) @(posedge clk);
    #(INPUT_DELAY) rst_n = 1'b1;

    repeat (4000) @(posedge clk);
    #7 assert_reset("with the clock high");
    repeat (3) @(posedge clk);
    #(INPUT_DELAY) rst_n = 1'b1;
  end

  // STIMULUS
  initial begin
    repeat (CYCLES) begin
      @(posedge clk);
      #(INPUT_DELAY) therm = next_code();
      code_hits[$countones(therm)]++;
    end
    @(posedge clk);

    // COVERAGE
    foreach (code_hits[code]) $display("code %0d applied %0d times", code, code_hits[code]);
    foreach (pointer_hits[unit]) $display("pointer at unit %0d in %0d cycles", unit, pointer_hits[unit]);
    $display("wraps: %0d, landings on unit 0: %0d", wraps, landings_on_zero);
    foreach (code_hits[code])
      if (code_hits[code] == 0) begin
        failures++;
        $display("code %0d was never applied", code);
      end
    foreach (pointer_hits[unit])
      if (pointer_hits[unit] == 0) begin
        failures++;
        $display("pointer never reached unit %0d", unit);
      end
    if (wraps == 0 || landings_on_zero == 0) begin
      failures++;
      $display("the pointer never wrapped, or never landed on unit 0 by wrapping");
    end

    $display("failures = %0d", failures);
    $display("checked_cycles = %0d", checked_cycles);
    $finish;
  end

endmodule
