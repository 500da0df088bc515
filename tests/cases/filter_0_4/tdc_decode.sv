// Release 0.4's loop filter, copied from the project's history with its module names suffixed _0_4,
// the reference of tests/test_filter_0_4.py. Not part of the logic.
// Mid-rise decode of the TDC word
module tdc_decode_0_4 (
  input  logic [15:0]       q,
  input  logic              lead,
  input  logic              sat,
  output logic [4:0]        count,
  output logic signed [6:0] error
);
  // Ones are counted rather than the edge located, so a bubble costs one step at most.
  always_comb begin
    count = '0;
    for (int tap = 0; tap < 16; tap++) count = count + 5'(q[tap]);
    if (sat) count = 5'd16;
  end

  // Error in half steps, +/-(2 count + 1), so it is odd and never zero
  assign error = lead ? signed'({1'b0, count, 1'b1}) : -signed'({1'b0, count, 1'b1});
endmodule
