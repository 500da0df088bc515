// Lock and loss-of-lock counts on the decoded TDC samples
module lock_monitor (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              sample,
  input  logic signed [6:0] error,
  input  logic              saturated,
  input  logic              at_floor,
  input  logic              at_ceiling,
  output logic              lock_seen,
  output logic              saturation_loss,
  output logic              floor_loss,
  output logic              ceiling_loss
);
  localparam int LOCK_SAMPLES = 64;
  // The code at a rail for this many cycles is a loss. With the two cycles that the sequencer
  // takes to act, lock is dropped within 16 cycles of the code reaching the rail.
  localparam int CLAMP_CYCLES = 14;

  // Within 3.5 steps is |e| <= 7 in half steps
  logic       near;
  logic [6:0] near_run;
  logic [15:0] saturation_history;
  logic [4:0] saturation_count;
  logic [4:0] floor_run;
  logic [4:0] ceiling_run;

  assign near = !saturated && error <= 7'sd7 && error >= -7'sd7;

  always_comb begin
    saturation_count = '0;
    for (int index = 0; index < 16; index++)
      saturation_count = saturation_count + 5'(saturation_history[index]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      near_run           <= '0;
      saturation_history <= '0;
      floor_run          <= '0;
      ceiling_run        <= '0;
    end else if (!run) begin
      near_run           <= '0;
      saturation_history <= '0;
      floor_run          <= '0;
      ceiling_run        <= '0;
    end else if (sample) begin
      near_run           <= !near ? '0 : (near_run == 7'(LOCK_SAMPLES)) ? near_run : near_run + 7'd1;
      saturation_history <= {saturation_history[14:0], saturated};
      floor_run          <= !at_floor ? '0 : (floor_run == 5'(CLAMP_CYCLES)) ? floor_run
                                                                           : floor_run + 5'd1;
      ceiling_run        <= !at_ceiling ? '0 : (ceiling_run == 5'(CLAMP_CYCLES)) ? ceiling_run
                                                                                : ceiling_run + 5'd1;
    end

  assign lock_seen = near_run == 7'(LOCK_SAMPLES);
  assign saturation_loss = saturation_count >= 5'd8;
  assign floor_loss = floor_run == 5'(CLAMP_CYCLES);
  assign ceiling_loss = ceiling_run == 5'(CLAMP_CYCLES);
endmodule
