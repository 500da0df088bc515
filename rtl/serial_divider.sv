// Restoring divider, one quotient bit a cycle; a quotient too wide for its bits saturates
module serial_divider #(
  parameter int DIVIDEND = 32,
  parameter int DIVISOR = 24,
  parameter int QUOTIENT = 17
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  input  logic [DIVIDEND-1:0] dividend,
  input  logic [DIVISOR-1:0]  divisor,
  output logic                busy,
  output logic                done,
  output logic [QUOTIENT-1:0] quotient
);
  localparam int WIDE = DIVIDEND + QUOTIENT;

  logic [WIDE-1:0]     remainder;
  logic [WIDE-1:0]     trial;
  logic [$clog2(QUOTIENT+1)-1:0] step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      trial     <= '0;
      step      <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      quotient  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= WIDE'(dividend);
        trial     <= WIDE'(divisor) << (QUOTIENT - 1);
        step      <= '0;
        quotient  <= '0;
        busy      <= 1'b1;
        // Zero divisor or an overflowing quotient: all ones at once
        if (divisor == '0 || WIDE'(dividend) >= (WIDE'(divisor) << QUOTIENT)) begin
          quotient <= '1;
          busy     <= 1'b0;
          done     <= 1'b1;
        end
      end else if (busy) begin
        if (remainder >= trial) begin
          remainder <= remainder - trial;
          quotient  <= {quotient[QUOTIENT-2:0], 1'b1};
        end else begin
          quotient <= {quotient[QUOTIENT-2:0], 1'b0};
        end
        trial <= trial >> 1;
        step  <= step + 1'b1;
        if (step == ($clog2(QUOTIENT+1))'(QUOTIENT - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
endmodule
