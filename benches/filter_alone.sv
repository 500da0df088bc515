// The loop filter with an arithmetic unit of its own, as the loop bench and the model's filter runs
// use it without the sequencer. The reciprocal of g is formed here as the sequencer's divide forms
// it, 2^27 / g rounded down, all ones for g = 0.
module filter_alone (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic [15:0]        tdc_q,
  input  logic               tdc_lead,
  input  logic               tdc_sat,
  input  logic [13:0]        kp,
  input  logic [17:0]        ki,
  input  logic [15:0]        gain,
  input  logic               jump_enable,
  input  logic [9:0]         preset,
  input  logic [1:0]         order,
  output logic [9:0]         code,
  output logic               tracking,
  output logic               jumped,
  output logic               missed,
  output logic signed [6:0]  error,
  output logic               saturated,
  output logic               at_floor,
  output logic               at_ceiling
);
  logic [17:0] reciprocal;
  logic        multiply_start;
  logic [5:0]  multiplier;
  logic        done;
  logic [35:0] product;

  assign reciprocal = (gain == '0 || (32'd1 << 27) / 32'(gain) > 32'h3FFFF) ? 18'h3FFFF
                    : 18'((32'd1 << 27) / 32'(gain));

  arithmetic_unit unit (
    .clk, .rst_n, .start(multiply_start), .divide(1'b0), .a(36'(reciprocal)),
    .b(17'(multiplier)), .busy(), .done, .result(product)
  );

  loop_filter filter (
    .clk, .rst_n, .enable, .tdc_q, .tdc_lead, .tdc_sat, .kp, .ki, .jump_enable, .placed(1'b0),
    .preset, .order, .dither(4'sd0), .multiply_start, .multiplier, .multiply_done(done), .product,
    .code, .tracking, .jumped, .missed, .missed_late(), .error, .saturated, .at_floor, .at_ceiling
  );
endmodule
