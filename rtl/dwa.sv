// Data-weighted averaging selector for the seven main DAC units.
module dwa (
    input  logic [8:0] in,  // {rst_n, clk, therm[6:0]}
    output logic [6:0] out  // one bit per unit
);

  logic       rst_n;
  logic       clk;
  logic [6:0] therm;
  logic [2:0] count;
  logic [2:0] ptr;
  logic [2:0] ptr_next;
  logic [3:0] sum;
  logic [6:0] run;
  logic [13:0] rotated;

  assign {rst_n, clk, therm} = in;

  // ONES COUNT
  always_comb begin
    count = 3'd0;
    for (int i = 0; i < 7; i++)
      count = count + {2'b00, therm[i]};
  end

  // UNIT SELECT
  // A run of count ones starting at unit ptr, wrapped from unit 6 back to unit 0.
  assign run     = ~(7'h7f << count);
  assign rotated = {7'd0, run} << ptr;
  assign out     = rotated[6:0] | rotated[13:7];

  // POINTER
  assign sum      = {1'b0, ptr} + {1'b0, count};
  assign ptr_next = (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];

  // The pointer moves on the falling edge, when the retimes take this cycle's units.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) ptr <= 3'd0;
    else        ptr <= ptr_next;

endmodule
