// Runs of unsaturated TDC samples: where a run began, where it stands, and how it ended
module ramp_meter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              sample,
  input  logic signed [6:0] error,
  input  logic              saturated,
  output logic [6:0]        elapsed,
  output logic [5:0]        samples,
  output logic signed [7:0] span,
  output logic [5:0]        cycles,
  output logic              closed,
  output logic              closed_late,
  output logic              seen_early,
  output logic              seen_late
);
  logic signed [6:0] first_error;
  logic [6:0]        first_cycle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      elapsed     <= '0;
      samples     <= '0;
      span        <= '0;
      cycles      <= '0;
      closed      <= 1'b0;
      closed_late <= 1'b0;
      seen_early  <= 1'b0;
      seen_late   <= 1'b0;
      first_error <= '0;
      first_cycle <= '0;
    end else if (clear) begin
      elapsed     <= '0;
      samples     <= '0;
      span        <= '0;
      cycles      <= '0;
      closed      <= 1'b0;
      closed_late <= 1'b0;
      seen_early  <= 1'b0;
      seen_late   <= 1'b0;
    end else if (sample) begin
      if (elapsed != '1) elapsed <= elapsed + 7'd1;

      if (saturated) begin
        if (error > 0) seen_late <= 1'b1;
        else seen_early <= 1'b1;
        if (samples != 0 && !closed) begin
          closed      <= 1'b1;
          closed_late <= error > 0;
        end
      end else if (samples == 0 || closed) begin
        // a new run
        first_error <= error;
        first_cycle <= elapsed;
        samples     <= 6'd1;
        span        <= '0;
        cycles      <= '0;
        closed      <= 1'b0;
      end else if (samples != '1) begin
        samples <= samples + 6'd1;
        span    <= 8'(error) - 8'(first_error);
        cycles  <= 6'(elapsed - first_cycle);
      end
    end
endmodule
