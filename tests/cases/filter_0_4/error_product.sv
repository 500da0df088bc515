// Release 0.4's loop filter, copied from the project's history with its module names suffixed _0_4,
// the reference of tests/test_filter_0_4.py. Not part of the logic.
// K e as two addends for e = +/-(2 count + 1) and multiples = {7K, 5K, 3K, K}. The odd factor is
// split as 8 upper + (2 lower + 1) for count = 4 upper + lower, so the sample only steers two
// multiplexers. A lagging sample inverts both addends, and every sum that takes them adds 2 to
// complete the negation.
module error_product_0_4 (
  input  logic [4:0]       count,
  input  logic             lead,
  input  logic [3:0][24:0] multiples,
  output logic [31:0]      high,
  output logic [31:0]      low
);
  logic [2:0]  upper;
  logic [1:0]  lower;
  logic [31:0] high_magnitude;
  logic [31:0] low_magnitude;

  assign upper = count[4:2];
  assign lower = count[1:0];
  assign low_magnitude = 32'(multiples[lower]);
  assign high_magnitude = (upper == 3'd0) ? '0
                        : (upper == 3'd1) ? 32'(multiples[0]) << 3
                        : (upper == 3'd2) ? 32'(multiples[0]) << 4
                        : (upper == 3'd3) ? 32'(multiples[1]) << 3
                        : 32'(multiples[0]) << 5;

  assign high = lead ? high_magnitude : ~high_magnitude;
  assign low = lead ? low_magnitude : ~low_magnitude;
endmodule
