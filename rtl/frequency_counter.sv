// Divided cycles counted over 64 reference cycles
module frequency_counter (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       start,
  output logic       busy,
  output logic       done,
  output logic [8:0] count
);
  // Divided-clock domain
  // A Gray code changes one bit an edge, so the reference domain can sample it at any time and
  // read the old or the new value, never a mix.
  logic [5:0] div_binary;
  logic [5:0] div_gray;
  logic [5:0] div_binary_next;

  assign div_binary_next = div_binary + 6'd1;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary_next;
      div_gray   <= div_binary_next ^ (div_binary_next >> 1);
    end

  // Two-flop synchronizer
  logic [5:0] gray_meta;
  logic [5:0] gray_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end

  // Edges since the last reference cycle
  logic [5:0] sampled;
  logic [5:0] sampled_last;
  logic [5:0] increment;

  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : gray_to_binary
    assign sampled[bit_index] = ^gray_sync[5:bit_index];
  end

  assign increment = sampled - sampled_last;

  // Window
  logic [5:0] cycles_left;
  logic [8:0] total;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      sampled_last <= '0;
      cycles_left  <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      total        <= '0;
      count        <= '0;
    end else begin
      sampled_last <= sampled;
      done         <= 1'b0;
      if (start) begin
        busy        <= 1'b1;
        cycles_left <= 6'd63;
        total       <= '0;
      end else if (busy) begin
        total <= (total + 9'(increment) < total) ? '1 : total + 9'(increment);
        if (cycles_left == 0) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= (total + 9'(increment) < total) ? '1 : total + 9'(increment);
        end else begin
          cycles_left <= cycles_left - 6'd1;
        end
      end
    end
endmodule
