// Release 0.4's loop filter, copied from the project's history with its module names suffixed _0_4,
// the reference of tests/test_filter_0_4.py. Not part of the logic.
// Everything between the falling-edge capture and the next rising edge, which has half a cycle.
// Its other inputs come from registers, or from the gain settings through one adder, so that this
// sample path is the deepest logic in the filter and synthesis maps it for speed. The three
// outcomes of the integrator clamp are summed side by side and picked ahead of the rounding, which
// keeps the path to one adder. The sigma-delta and the dither reach it as one addend, offset,
// which comes from registers of the rising edge, and the fraction bits leave as residual.
module filter_update_0_4 (
  input  logic [15:0]        q,
  input  logic               lead,
  input  logic               sat,
  input  logic [27:0]        integrator,
  input  logic signed [31:0] prior,
  input  logic signed [31:0] offset,
  input  logic [3:0][24:0]   ki_now_multiples,
  input  logic [3:0][24:0]   ki_multiples,
  input  logic [3:0][24:0]   kp_multiples,
  input  logic [3:0][24:0]   total_multiples,
  output logic signed [6:0]  error,
  output logic [27:0]        integrator_next,
  output logic signed [31:0] prior_next,
  output logic [9:0]         code_next,
  output logic [18:0]        residual,
  output logic               code_clamped
);
  localparam int FRACTION = 18;
  localparam logic [27:0] INTEGRATOR_MAX = 28'(1023) << FRACTION;
  localparam logic [31:0] CEILING = 32'(INTEGRATOR_MAX) << 1;

  logic [4:0] count;

  tdc_decode_0_4 decode (.q, .lead, .sat, .count, .error);

  // Products of the sample
  logic [31:0] ki_now_high, ki_now_low;
  logic [31:0] ki_high, ki_low;
  logic [31:0] kp_high, kp_low;
  logic [31:0] total_high, total_low;
  logic [31:0] negation;

  error_product_0_4 ki_now_product (.count, .lead, .multiples(ki_now_multiples),
                                .high(ki_now_high), .low(ki_now_low));
  error_product_0_4 ki_product (.count, .lead, .multiples(ki_multiples), .high(ki_high), .low(ki_low));
  error_product_0_4 kp_product (.count, .lead, .multiples(kp_multiples), .high(kp_high), .low(kp_low));
  error_product_0_4 total_product (.count, .lead, .multiples(total_multiples),
                               .high(total_high), .low(total_low));

  assign negation = lead ? 32'd0 : 32'd2;

  // Sums in units of 2^-19 LSB
  logic [31:0] held;
  logic [31:0] now;
  logic signed [31:0] integral_sum;
  logic signed [31:0] over_sum;
  logic signed [31:0] open_sum;
  logic signed [31:0] floor_sum;
  logic signed [31:0] ceiling_sum;

  assign held = 32'(integrator) << 1;
  assign now = 32'(prior);
  assign integral_sum = held + now + ki_now_high + ki_now_low + negation;
  assign over_sum = held + now + ki_now_high + ki_now_low + negation - CEILING - 32'd1;
  assign open_sum = held + now + total_high + total_low + negation + offset;
  assign floor_sum = kp_high + kp_low + negation + offset;
  assign ceiling_sum = kp_high + kp_low + negation + CEILING + offset;
  assign prior_next = ki_high + ki_low + negation;

  // Clamps, then the code as the floor of the chosen sum
  logic integral_low;
  logic integral_high;
  logic signed [31:0] code_sum;
  logic signed [12:0] whole;

  assign integral_low = integral_sum < 0;
  assign integral_high = over_sum >= 0;
  assign integrator_next = integral_low ? '0
                         : integral_high ? INTEGRATOR_MAX
                         : 28'(integral_sum >>> 1);
  assign code_sum = integral_low ? floor_sum : integral_high ? ceiling_sum : open_sum;
  assign whole = 13'(code_sum >>> (FRACTION + 1));
  assign code_clamped = whole < 0 || whole > 13'sd1023;
  assign code_next = (whole < 0) ? '0 : (whole > 13'sd1023) ? 10'd1023 : 10'(whole);
  assign residual = code_sum[FRACTION:0];
endmodule
