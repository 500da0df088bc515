// Release 0.4's loop filter, copied from the project's history with its module names suffixed _0_4,
// the reference of tests/test_filter_0_4.py. Not part of the logic.
// Loop filter of oliphase with computed acquisition and a sigma-delta on its fraction bits.
//
// The TDC word is captured on the falling edge of the reference, decoded mid-rise, and run through
// the bilinear-mapped PI filter y = Kp e + i, i = i + KI (e + e_last). When enable rises the code
// is held at preset until a run of unsaturated samples gives the phase ramp, the integrator is
// jumped by ramp / g to cancel the frequency error, and only then does the type-II loop take over.
// The code is the floor of y plus an offset: one half for plain rounding, or the fed-back residual
// of a first- or second-order sigma-delta. The lock gain trim's dither joins the proportional term
// ahead of that floor.

module loop_filter_0_4 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] tdc_q,
  input  logic        tdc_lead,
  input  logic        tdc_sat,
  input  logic [13:0] kp,
  input  logic [17:0] ki,
  input  logic [15:0] gain,
  input  logic        jump_enable,
  input  logic [9:0]  preset,
  input  logic [1:0]  order,
  input  logic signed [3:0] dither,
  output logic [9:0]  code,
  output logic        tracking,
  output logic        jumped,
  output logic signed [6:0] error,
  output logic        saturated,
  output logic        at_floor,
  output logic        at_ceiling
);
  localparam int FRACTION = 18;
  localparam logic [27:0] INTEGRATOR_MAX = 28'(1023) << FRACTION;

  // While the TDC stays saturated the code is held at preset, because a frequency error sweeps
  // the phase back through the window and then gives us the ramp. A phase error outside the window
  // with little frequency error never comes back while the code is frozen, so after this many
  // samples the type-II loop takes over and the sequencer searches again. The sequencer restarts
  // the divider with the preset 6 steps a cycle on the fast side, and the edge starts at most one
  // ring period late, so a ramp of 2 steps a cycle still arrives in time.
  localparam int ACQUIRE_CYCLES = 40;

  typedef enum logic [2:0] {IDLE, ACQUIRE, DIVIDE, JUMP, TRACK} state_t;

  state_t             state;
  logic [15:0]        word_q;
  logic               word_lead;
  logic               word_sat;
  logic signed [6:0]  history [5];
  logic [4:0]         unsaturated;
  logic signed [7:0]  ramp;
  logic               ramp_found;
  logic               ramp_fast;
  logic signed [7:0]  jump_step;
  logic               give_up;
  logic [5:0]         wait_count;
  logic [27:0]        integrator;
  logic [27:0]        integrator_next;
  logic signed [31:0] ki_last_term;
  logic signed [31:0] prior_next;
  logic signed [31:0] jump_term;
  logic [3:0][24:0]   total_multiples;
  logic [9:0]         code_register;
  logic [9:0]         code_next;
  logic [18:0]        residual;
  logic               code_clamped;
  logic [18:0]        residual_last;
  logic [18:0]        residual_before;
  logic signed [31:0] offset;

  // TDC word capture
  // The word is valid from 1.0 ns after the rising edge until 0.6 ns after the falling edge.
  always_ff @(negedge clk) begin
    word_q    <= tdc_q;
    word_lead <= tdc_lead;
    word_sat  <= tdc_sat;
  end

  // Reciprocal of g
  // A restoring divider for ramp x 2^15 / gain takes 14 subtract stages, about twice the cycle at
  // the slow corner, and a sequential one would hold the code for many cycles. Since gain is a
  // setting, its reciprocal is formed every cycle instead: gain is normalised, and 2^35 / gain is
  // interpolated linearly in a 256-entry table, which is good to 1e-5.
  logic [20:0] reciprocal_base [256];
  logic [11:0] reciprocal_slope [256];
  for (genvar index = 0; index < 256; index++) begin : reciprocal_entry
    assign reciprocal_base[index] = 21'((2 ** 29 / (256 + index) + 1) / 2);
    assign reciprocal_slope[index] = 12'((2 ** 29 / (256 + index) + 1) / 2
                                         - (2 ** 29 / (257 + index) + 1) / 2);
  end

  logic [3:0]  gain_msb;
  logic [3:0]  reciprocal_shift;
  logic [14:0] gain_normalised;
  logic        gain_zero;
  logic [18:0] reciprocal_step;
  logic [11:0] reciprocal_correction;
  logic [20:0] reciprocal;

  always_comb begin
    gain_msb = '0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (gain[bit_index]) gain_msb = 4'(bit_index);
  end

  // Two register stages, so that neither is deeper than the sample path
  always_ff @(posedge clk) begin
    gain_normalised  <= 15'(gain << (4'd15 - gain_msb));
    reciprocal_shift <= gain_msb;
    gain_zero        <= gain == '0;
  end

  assign reciprocal_step = 19'(reciprocal_slope[gain_normalised[14:7]]) * 19'(gain_normalised[6:0]);
  assign reciprocal_correction = 12'((reciprocal_step + 19'd64) >> 7);

  always_ff @(posedge clk)
    reciprocal <= reciprocal_base[gain_normalised[14:7]] - 21'(reciprocal_correction);

  // Phase ramp, in quarter steps a cycle
  // Two mid-rise samples read a ramp only to within one step, which is a third of a ramp of three
  // steps a cycle. So the ramp is taken over one, two or four intervals of the unsaturated samples
  // in history, the shortest that moves the phase by eight steps or more, and over the longest one
  // that the window allowed when the phase leaves it. It is read from registers, a sample late, to
  // stay off the sample path.
  function automatic logic signed [7:0] difference(input logic signed [6:0] newer,
                                                   input logic signed [6:0] older);
    return 8'(newer) - 8'(older);
  endfunction

  function automatic logic moves_far(input logic signed [7:0] half_steps);
    return half_steps >= 8'sd16 || half_steps <= -8'sd16;
  endfunction

  logic signed [7:0] over_one;
  logic signed [7:0] over_two;
  logic signed [7:0] over_four;
  logic signed [7:0] left_one;
  logic signed [7:0] left_two;

  assign over_one = difference(history[0], history[1]);
  assign over_two = difference(history[0], history[2]);
  assign over_four = difference(history[0], history[4]);
  assign left_one = difference(history[1], history[2]);
  assign left_two = difference(history[1], history[3]);

  logic clear_four, clear_two, clear_one, left_after_three, left_after_two;

  assign clear_four = unsaturated == 5'b11111;
  assign clear_two = unsaturated[2:0] == 3'b111;
  assign clear_one = unsaturated[1:0] == 2'b11;
  assign left_after_three = unsaturated[3:0] == 4'b1110;
  assign left_after_two = unsaturated[2:0] == 3'b110;

  always_comb begin
    ramp_found = 1'b1;
    if (clear_four)
      ramp = over_four >>> 1;
    else if (clear_two && moves_far(over_two))
      ramp = over_two;
    else if (clear_one && moves_far(over_one))
      ramp = over_one <<< 1;
    else if (left_after_three)
      ramp = left_two;
    else if (left_after_two)
      ramp = left_one <<< 1;
    else begin
      ramp = '0;
      ramp_found = 1'b0;
    end
  end

  // Twelve steps a cycle or more can cross the window with a single sample: no jump then
  assign ramp_fast = ramp >= 8'sd48 || ramp <= -8'sd48;

  // Jump = ramp / g
  // The ramp is registered when it is found and the jump in the next cycle (state DIVIDE). The code
  // stays at preset two cycles more.
  logic [5:0]  jump_magnitude;
  logic [38:0] jump_wide;
  logic [27:0] jump_size;

  assign jump_magnitude = jump_step[7] ? 6'(-jump_step) : 6'(jump_step);
  assign jump_wide = ((39'(jump_magnitude) * 39'(reciprocal)) << 11) >> reciprocal_shift;
  assign jump_size = (gain_zero || jump_wide > 39'(INTEGRATOR_MAX)) ? INTEGRATOR_MAX
                                                                   : 28'(jump_wide);

  // Filter
  // Sums are in units of 2^-19 LSB, because KI times a single half-step error needs one bit below
  // the integrator's 18. KI e of the last sample is kept in ki_last_term, and in the jump cycle the
  // jump takes its place while KI for the new sample is dropped. The multiples of Kp + KI are
  // registered, so that no adder sits ahead of the sample path.
  function automatic logic [3:0][24:0] odd_multiples(input logic [22:0] coefficient);
    logic [24:0] single;
    single = 25'(coefficient);
    return {(single << 3) - single, (single << 2) + single, (single << 1) + single, single};
  endfunction

  always_ff @(posedge clk)
    total_multiples <= odd_multiples({1'b0, kp, 8'd0} + ((state == DIVIDE) ? 23'd0 : 23'(ki)));

  filter_update_0_4 update (
    .q(word_q), .lead(word_lead), .sat(word_sat),
    .integrator,
    .prior((state == JUMP) ? jump_term : ki_last_term),
    .ki_now_multiples((state == JUMP) ? '0 : odd_multiples(23'(ki))),
    .ki_multiples(odd_multiples(23'(ki))),
    .kp_multiples(odd_multiples({1'b0, kp, 8'd0})),
    .total_multiples,
    .offset,
    .error, .integrator_next, .prior_next, .code_next, .residual, .code_clamped
  );

  // Sigma-delta offset
  // With the floor as quantizer, a residual r = v - floor(v) fed back as +r gives the first-order
  // shaping (1 - z^-1), and +2 r[n-1] - r[n-2] the second-order (1 - z^-1)^2.
  localparam logic signed [31:0] HALF = 32'sd1 <<< FRACTION;

  logic signed [31:0] shaping;

  always_comb
    case (order)
      2'd0:    shaping = HALF;
      2'd1:    shaping = 32'(residual_last);
      default: shaping = (32'(residual_last) <<< 1) - 32'(residual_before);
    endcase

  // Dither of the lock gain trim
  // The dither is a number of TDC steps taken through Kp alone, as if the sample had moved. So
  // its phase kick is the same share of a TDC step at any g, it leaves the integrator alone, and
  // it meets the sigma-delta's quantizer as the loop's own signal does. A whole-LSB dither added
  // after the quantizer made the trim read the loop gain 13 to 24% high.
  logic signed [31:0] dither_term;

  assign dither_term = 32'(dither) * signed'(32'({kp, 9'd0}));

  // The offset is left combinational, because a register here would delay the feedback by a
  // cycle. It starts from the rising edge, half a cycle ahead of the sample it is added to.
  assign offset = shaping + dither_term;

  assign give_up = (ramp_found && ramp_fast) || wait_count == 6'(ACQUIRE_CYCLES - 1);

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      jumped <= 1'b0;
    end else if (!enable) begin
      state  <= IDLE;
      jumped <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (jump_enable)
            state <= ACQUIRE;
          else
            state <= TRACK;

        ACQUIRE:
          if (ramp_found && !ramp_fast)
            state <= DIVIDE;
          else if (give_up)
            state <= TRACK;

        DIVIDE:
          state <= JUMP;

        JUMP: begin
          jumped <= 1'b1;
          state  <= TRACK;
        end

        default: ;
      endcase
    end
  end

  // Datapath
  always_ff @(posedge clk) begin
    history[0]     <= error;
    for (int index = 1; index < 5; index++) history[index] <= history[index - 1];
    unsaturated    <= enable ? {unsaturated[3:0], !word_sat} : 5'b0;
    ki_last_term   <= prior_next;
    jump_step      <= ramp;
    jump_term      <= jump_step[7] ? -(32'(jump_size) << 1) : 32'(jump_size) << 1;

    if (!enable || state == IDLE) begin
      integrator    <= 28'(preset) << FRACTION;
      code_register <= preset;
      wait_count    <= '0;
    end else if (state == ACQUIRE) begin
      wait_count <= wait_count + 6'd1;
      if (give_up && !(ramp_found && !ramp_fast)) begin
        integrator    <= integrator_next;
        code_register <= code_next;
      end
    end else if (state != DIVIDE) begin
      integrator    <= integrator_next;
      code_register <= code_next;
    end
  end

  // Residuals advance only with the code, and a clamped code clears them.
  logic code_moves;

  assign code_moves = enable && (state == TRACK || state == JUMP
                                 || (state == ACQUIRE && give_up && !(ramp_found && !ramp_fast)));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      residual_last   <= '0;
      residual_before <= '0;
    end else if (!code_moves || code_clamped) begin
      residual_last   <= '0;
      residual_before <= '0;
    end else begin
      residual_last   <= residual;
      residual_before <= residual_last;
    end

  // The code follows preset while idle, so the DAC sees it from reset on.
  assign code = (state == IDLE) ? preset : code_register;
  assign tracking = (state == TRACK);
  assign saturated = word_sat;
  assign at_floor = integrator == '0;
  assign at_ceiling = integrator == INTEGRATOR_MAX;
endmodule
