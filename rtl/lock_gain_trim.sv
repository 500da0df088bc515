// Small-signal loop gain in lock, from a pseudo-random dither correlated with the TDC samples
module lock_gain_trim #(
  parameter int WINDOW_BITS = 14,
  parameter int LAG = 3
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic [1:0]         amplitude_select,
  input  logic signed [6:0]  error,
  output logic signed [3:0]  dither,
  output logic               window_done,
  output logic signed [20:0] correlation
);
  // Dither of +/-A TDC steps from a 15-bit maximal LFSR
  logic [14:0] lfsr;
  logic [2:0]  amplitude;
  logic [LAG:0] sign_history;

  assign amplitude = 3'(amplitude_select) + 3'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lfsr         <= 15'h1;
      dither       <= '0;
      sign_history <= '0;
    end else begin
      lfsr         <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      dither       <= !run ? '0 : lfsr[0] ? 4'(signed'({1'b0, amplitude}))
                                          : -4'(signed'({1'b0, amplitude}));
      sign_history <= {sign_history[LAG-1:0], lfsr[0]};
    end

  // Correlation over one window
  // A dither value taken at one edge is in the code at the next, moves the ring's phase over the
  // cycle after that, and its TDC word is registered as a sample one edge later, LAG edges after
  // the dither in all. A higher code makes the ring faster and the error smaller, so the sum
  // counts the sample against the dither's sign.
  logic [WINDOW_BITS:0] samples;
  logic signed [20:0]   sum;
  logic                 settled;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      samples     <= '0;
      sum         <= '0;
      settled     <= 1'b0;
      window_done <= 1'b0;
      correlation <= '0;
    end else begin
      window_done <= 1'b0;
      if (!run) begin
        samples <= '0;
        sum     <= '0;
        settled <= 1'b0;
      end else if (!settled) begin
        // wait until the first dither value has reached the samples
        samples <= samples + 1'b1;
        if (samples == (WINDOW_BITS + 1)'(LAG + 2)) begin
          settled <= 1'b1;
          samples <= '0;
        end
      end else begin
        sum     <= sign_history[LAG] ? sum - 21'(error) : sum + 21'(error);
        samples <= samples + 1'b1;
        if (samples == (WINDOW_BITS + 1)'((1 << WINDOW_BITS) - 1)) begin
          window_done <= 1'b1;
          correlation <= sign_history[LAG] ? sum - 21'(error) : sum + 21'(error);
          sum         <= '0;
          samples     <= '0;
        end
      end
    end
endmodule
