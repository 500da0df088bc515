// Shared multiplier and divider for the arithmetic that is done once a calibration, one bit a cycle.
// A multiply adds the multiplicand, shifted one place further each cycle, for every set bit of the
// multiplier from its LSB, and stops as soon as no set bit is left, so a short multiplier takes few
// cycles. A divide is restoring and develops QUOTIENT quotient bits from the top; a quotient that
// does not fit, or a zero divisor, gives all ones.
module arithmetic_unit #(
  parameter int WIDTH = 36,
  parameter int MULTIPLIER = 17,
  parameter int QUOTIENT = 18
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  divide,
  input  logic [WIDTH-1:0]      a,
  input  logic [MULTIPLIER-1:0] b,
  output logic                  busy,
  output logic                  done,
  output logic [WIDTH-1:0]      result
);
  localparam int COUNT = $clog2(QUOTIENT + 2);

  logic [WIDTH-1:0]    partial;
  logic [WIDTH-1:0]    shifted;
  logic [QUOTIENT:0]   bits;
  logic [COUNT-1:0]    step;
  logic                dividing;
  logic [WIDTH:0]      total;
  logic                fits;

  // One adder serves both: the product's sum, or the remainder's trial subtraction, whose carry
  // out is set when the divisor fits
  assign total = {1'b0, partial} + {1'b0, dividing ? ~shifted : shifted} + (WIDTH + 1)'(dividing);
  assign fits = total[WIDTH];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      partial  <= '0;
      shifted  <= '0;
      bits     <= '0;
      step     <= '0;
      dividing <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        dividing <= divide;
        step     <= '0;
        if (divide) begin
          partial <= a;
          shifted <= WIDTH'(b) << QUOTIENT;
          bits    <= (b == '0) ? '1 : '0;
          busy    <= b != '0;
          done    <= b == '0;
        end else begin
          partial <= '0;
          shifted <= a;
          bits    <= (QUOTIENT + 1)'(b);
          busy    <= b != '0;
          done    <= b == '0;
        end
      end else if (busy && dividing) begin
        // The first trial is the bit above the quotient, which only an overflow sets
        if (fits) partial <= total[WIDTH-1:0];
        bits    <= {bits[QUOTIENT-1:0], fits};
        shifted <= shifted >> 1;
        step    <= step + 1'b1;
        if (step == COUNT'(QUOTIENT)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end else if (busy) begin
        if (bits[0]) partial <= total[WIDTH-1:0];
        shifted <= shifted << 1;
        bits    <= bits >> 1;
        if (bits[QUOTIENT:1] == '0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

  // Quotient, all ones on overflow or a zero divisor
  always_comb
    if (!dividing)
      result = partial;
    else if (bits[QUOTIENT])
      result = WIDTH'({QUOTIENT{1'b1}});
    else
      result = WIDTH'(bits[QUOTIENT-1:0]);
endmodule
