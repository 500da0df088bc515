// Loop filter of oliphase with computed acquisition and a sigma-delta on its fraction bits.
//
// The TDC word is decoded and captured on the falling edge of the reference and run through the
// bilinear-mapped PI filter y = Kp e + i, i = i + KI (e + e_last). When enable rises the code is
// held at preset until two or more unsaturated samples give the phase ramp. The shared arithmetic
// unit then forms ramp / g from the reciprocal of g while the type-II loop already runs, and the
// integrator is jumped by it in the cycle that the product arrives; KI rests from the ramp's reading
// until the proportional path has pulled the edge back in. An acquisition that cannot read
// a ramp gives up at once and says on which side the edge went, so that the sequencer can step the
// code and restart the divider. The code is the floor of y plus an offset: one half for plain
// rounding, or the fed-back residual of a first- or second-order sigma-delta.

module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic [15:0]        tdc_q,
  input  logic               tdc_lead,
  input  logic               tdc_sat,
  input  logic [13:0]        kp,
  input  logic [17:0]        ki,
  input  logic               jump_enable,
  input  logic               placed,
  input  logic [9:0]         preset,
  input  logic [1:0]         order,
  input  logic signed [3:0]  dither,
  output logic               multiply_start,
  output logic [5:0]         multiplier,
  input  logic               multiply_done,
  input  logic [35:0]        product,
  output logic [9:0]         code,
  output logic               tracking,
  output logic               jumped,
  output logic               missed,
  output logic               missed_late,
  output logic signed [6:0]  error,
  output logic               saturated,
  output logic               at_floor,
  output logic               at_ceiling
);
  localparam int FRACTION = 18;
  localparam logic [27:0] INTEGRATOR_MAX = 28'(1023) << FRACTION;

  // A restart places the edge up to one ring period late of the window, and the sequencer's preset
  // brings it in at a few steps a cycle. Past this many samples it is not coming.
  localparam int ARRIVE_CYCLES = 40;

  typedef enum logic [2:0] {IDLE, ACQUIRE, WAIT, TRACK} state_t;

  state_t state;

  // TDC word, decoded ahead of the falling-edge capture
  // The word is valid from 1.0 ns after the rising edge until 0.6 ns after the falling edge. The
  // two products' factors are formed ahead of the capture too, from the decoded count and terms
  // that rising-edge flops hold for the whole cycle (the dither, the last sample and the jump), so
  // that the half period after the capture carries only the products and the sums. Each factor and
  // the error have flops of their own, to keep the fanout off the sample path.
  logic [4:0] count_now;

  tdc_decode decode (.q(tdc_q), .lead(tdc_lead), .sat(tdc_sat), .count(count_now), .error());

  logic [4:0]        count_error;
  logic              lead_error;
  logic              word_sat;
  logic signed [7:0] kp_factor;
  logic signed [7:0] ki_factor;
  logic signed [7:0] kp_factor_now;
  logic signed [7:0] ki_factor_now;

  always_ff @(negedge clk) begin
    count_error <= count_now;
    lead_error  <= tdc_lead;
    word_sat    <= tdc_sat;
    kp_factor   <= kp_factor_now;
    ki_factor   <= ki_factor_now;
  end

  assign error = lead_error ? signed'({1'b0, count_error, 1'b1}) : -signed'({1'b0, count_error, 1'b1});
  assign saturated = word_sat;

  logic signed [6:0] history [5];
  logic [4:0]        unsaturated;
  logic [5:0]        wait_count;
  logic              integral_held;
  logic [4:0]        held_count;

  // Products of the sample
  // Sums are in units of 2^-19 LSB, because KI times a single half-step error needs one bit below
  // the integrator's 18. Each product is four radix-4 Booth partial products of an 8-bit factor in
  // half steps: e plus twice the dither for Kp, so that the trim's dither meets the quantizer as
  // the loop's own signal does, and e + e_last for KI, which needs no register of KI e_last. A
  // negative partial product is inverted, and its +1 joins the sum's constant.
  function automatic logic [3:0][2:0] booth_digits(input logic [7:0] factor);
    logic [8:0] bits;
    bits = {factor, 1'b0};
    for (int digit = 0; digit < 4; digit++)
      case (bits[2 * digit +: 3])
        3'b001, 3'b010: booth_digits[digit] = 3'b001;
        3'b011:         booth_digits[digit] = 3'b010;
        3'b100:         booth_digits[digit] = 3'b110;
        3'b101, 3'b110: booth_digits[digit] = 3'b101;
        default:        booth_digits[digit] = 3'b000;
      endcase
  endfunction

  // Digit {negative, twice, once} of the factor times the multiplicand, at 4^digit
  function automatic logic [31:0] partial(input logic [2:0] digit, input logic [29:0] multiplicand,
                                          input int position);
    logic [31:0] magnitude;
    magnitude = digit[1] ? 32'(multiplicand) << (2 * position + 1)
              : digit[0] ? 32'(multiplicand) << (2 * position) : '0;
    return digit[2] ? ~magnitude : magnitude;
  endfunction

  function automatic logic [2:0] negatives(input logic [3:0][2:0] digits);
    return 3'(digits[0][2]) + 3'(digits[1][2]) + 3'(digits[2][2]) + 3'(digits[3][2]);
  endfunction

  logic [3:0][2:0]   kp_digits;
  logic [3:0][2:0]   ki_digits;
  logic [31:0]       kp_product;
  logic [31:0]       ki_product;
  logic              jump_now;

  // -(2 count + 1) is the complement of 2 count, so the sign costs no adder
  logic [7:0] sample_now;

  assign sample_now = tdc_lead ? {2'b00, count_now, 1'b1} : {2'b11, ~count_now, 1'b1};
  assign kp_factor_now = sample_now + {{3{dither[3]}}, dither, 1'b0};
  assign ki_factor_now = integral_held ? 8'd0 : sample_now + (jump_now ? 8'd0 : 8'(history[0]));
  assign kp_digits = booth_digits(kp_factor);
  assign ki_digits = booth_digits(ki_factor);

  assign kp_product = partial(kp_digits[0], 30'({kp, 8'd0}), 0) + partial(kp_digits[1], 30'({kp, 8'd0}), 1)
                    + partial(kp_digits[2], 30'({kp, 8'd0}), 2) + partial(kp_digits[3], 30'({kp, 8'd0}), 3)
                    + 32'(negatives(kp_digits));
  assign ki_product = partial(ki_digits[0], 30'(ki), 0) + partial(ki_digits[1], 30'(ki), 1)
                    + partial(ki_digits[2], 30'(ki), 2) + partial(ki_digits[3], 30'(ki), 3)
                    + 32'(negatives(ki_digits));

  // Sigma-delta offset
  // With the floor as quantizer, a residual r = v - floor(v) fed back as +r gives the first-order
  // shaping (1 - z^-1), and +2 r[n-1] - r[n-2] the second-order (1 - z^-1)^2.
  localparam logic signed [31:0] HALF = 32'sd1 <<< FRACTION;

  logic [18:0]        residual_last;
  logic [18:0]        residual_before;
  logic signed [20:0] shaping;

  always_comb
    case (order)
      2'd0:    shaping = 21'(HALF);
      2'd1:    shaping = 21'(residual_last);
      default: shaping = 21'({residual_last, 1'b0}) - 21'(residual_before);
    endcase

  // Jump in the cycle that the product arrives, in place of KI e of the last sample
  logic [27:0]  integrator;
  logic [9:0]   code_register;
  logic         jump_down;
  logic [27:0]  jump_size;
  logic [31:0]  jump_term;

  assign jump_now = state == WAIT && multiply_done;
  // The product is |ramp| in quarter steps times 2^12 / g, a sixteenth of the jump
  assign jump_size = (product > 36'(INTEGRATOR_MAX >> 4)) ? INTEGRATOR_MAX : 28'(product << 4);
  assign jump_term = !jump_now ? '0 : jump_down ? ~(32'(jump_size) << 1) : 32'(jump_size) << 1;

  // Integrator and code
  // The integrator sum is clamped to the DAC's range. The code adds the proportional term and the
  // sigma-delta's offset to the same sum unclamped and is clamped itself, which differs from a sum
  // of the clamped integrator only while the integrator sits at a rail.
  localparam logic [31:0] CEILING = 32'(INTEGRATOR_MAX) << 1;

  logic signed [31:0] integral_sum;
  logic signed [31:0] code_sum;
  logic               integral_low;
  logic               integral_high;
  logic [27:0]        integrator_next;
  logic signed [12:0] whole;
  logic               code_clamped;
  logic [9:0]         code_next;

  assign integral_sum = (32'(integrator) << 1) + ki_product + jump_term + 32'(jump_now && jump_down);
  assign code_sum = integral_sum + kp_product + 32'(shaping);

  assign integral_low = integral_sum < 0;
  assign integral_high = integral_sum > signed'(CEILING);
  assign integrator_next = integral_low ? '0 : integral_high ? INTEGRATOR_MAX
                         : 28'(integral_sum >>> 1);

  assign whole = 13'(code_sum >>> (FRACTION + 1));
  assign code_clamped = whole < 0 || whole > 13'sd1023;
  assign code_next = (whole < 0) ? '0 : (whole > 13'sd1023) ? 10'd1023 : 10'(whole);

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

  logic signed [7:0] over_one, over_two, over_four, left_one, left_two;
  logic signed [7:0] ramp;
  logic              ramp_found;
  logic              ramp_fast;

  assign over_one = difference(history[0], history[1]);
  assign over_two = difference(history[0], history[2]);
  assign over_four = difference(history[0], history[4]);
  assign left_one = difference(history[1], history[2]);
  assign left_two = difference(history[1], history[3]);

  always_comb begin
    ramp_found = 1'b1;
    if (unsaturated == 5'b11111)
      ramp = over_four >>> 1;
    else if (unsaturated[2:0] == 3'b111 && moves_far(over_two))
      ramp = over_two;
    else if (unsaturated[1:0] == 2'b11 && moves_far(over_one))
      ramp = over_one <<< 1;
    else if (unsaturated[3:0] == 4'b1110)
      ramp = left_two;
    else if (unsaturated[2:0] == 3'b110)
      ramp = left_one <<< 1;
    else begin
      ramp = '0;
      ramp_found = 1'b0;
    end
  end

  // Twelve steps a cycle or more can cross the window with a single sample: no jump then
  assign ramp_fast = ramp >= 8'sd48 || ramp <= -8'sd48;

  // Acquisition gives up
  // when the ramp is too fast, when the edge leaves the window after a single sample, when it
  // crosses the whole window between two samples, when an edge that no restart placed starts
  // outside the window, and when a placed edge has not arrived in time. The first word after
  // enable may pair a stale edge, so an unplaced edge is judged outside on its first two samples.
  // missed_late asks for a faster ring.
  logic newest_late, newest_early, crossed, left_alone, outside, timed_out, give_up, give_up_late;

  assign newest_late = !unsaturated[0] && history[0] > 0;
  assign newest_early = !unsaturated[0] && history[0] < 0;
  assign crossed = newest_early && !unsaturated[1] && history[1] > 0 && wait_count != 0;
  assign left_alone = unsaturated[1:0] == 2'b10 && !unsaturated[2];
  assign outside = !placed && wait_count == 1 && unsaturated[1:0] == 2'b00;
  assign timed_out = wait_count == 6'(ARRIVE_CYCLES - 1);

  assign give_up = (ramp_found && ramp_fast) || (!ramp_found && (left_alone || crossed || outside
                                                                 || timed_out));
  assign give_up_late = ramp_found ? !ramp[7] : newest_late || (timed_out && !newest_early);

  // Pull-in after the jump
  // From the cycle that reads the ramp until the phase is back within PULLED_IN steps, KI takes no
  // samples and the proportional path alone pulls the edge in. Otherwise the integrator would wind
  // up by 2 KI times the errors of the wait and the pull-in (about 0.1 LSB a step of phase), which
  // the loop gives back as a phase tail with the time constant Kp / 2 KI, about 67 cycles. A jump
  // that leaves a frequency error holds the phase off by that error over Kp g, so the integrator
  // takes samples again after HELD_CYCLES in any case.
  localparam logic [4:0] PULLED_IN = 5'd2;
  localparam int HELD_CYCLES = 24;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integral_held <= 1'b0;
      held_count    <= '0;
    end else if (!enable) begin
      integral_held <= 1'b0;
      held_count    <= '0;
    end else if (multiply_start) begin
      integral_held <= 1'b1;
      held_count    <= '0;
    end else if (integral_held && state == TRACK) begin
      held_count <= held_count + 5'd1;
      if ((!word_sat && count_error <= PULLED_IN) || held_count == 5'(HELD_CYCLES - 1))
        integral_held <= 1'b0;
    end

  // Sequence
  logic code_moves;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      jumped      <= 1'b0;
      missed      <= 1'b0;
      missed_late <= 1'b0;
      jump_down   <= 1'b0;
      wait_count  <= '0;
    end else if (!enable) begin
      state       <= IDLE;
      jumped      <= 1'b0;
      missed      <= 1'b0;
      missed_late <= 1'b0;
      wait_count  <= '0;
    end else begin
      case (state)
        IDLE:
          if (jump_enable) state <= ACQUIRE;
          else state <= TRACK;

        ACQUIRE: begin
          wait_count <= wait_count + 6'd1;
          if (give_up) begin
            state       <= TRACK;
            missed      <= 1'b1;
            missed_late <= give_up_late;
          end else if (ramp_found) begin
            state     <= WAIT;
            jump_down <= ramp[7];
          end
        end

        WAIT:
          if (multiply_done) begin
            state  <= TRACK;
            jumped <= 1'b1;
          end

        default: ;
      endcase
    end

  assign multiply_start = enable && state == ACQUIRE && ramp_found && !give_up;
  assign multiplier = ramp[7] ? 6'(-ramp) : 6'(ramp);

  // Datapath
  assign code_moves = enable && (state == TRACK || state == WAIT || (state == ACQUIRE && give_up));

  always_ff @(posedge clk) begin
    history[0]   <= error;
    for (int index = 1; index < 5; index++) history[index] <= history[index - 1];
    unsaturated  <= enable ? {unsaturated[3:0], !word_sat} : 5'b0;

    if (!enable || state == IDLE) begin
      integrator    <= 28'(preset) << FRACTION;
      code_register <= preset;
    end else if (code_moves) begin
      integrator    <= integrator_next;
      code_register <= code_next;
    end
  end

  // Residuals advance only with the code, and a clamped code clears them.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      residual_last   <= '0;
      residual_before <= '0;
    end else if (!code_moves || code_clamped) begin
      residual_last   <= '0;
      residual_before <= '0;
    end else begin
      residual_last   <= code_sum[FRACTION:0];
      residual_before <= residual_last;
    end

  // The code follows preset while idle, so the DAC sees it from reset on.
  assign code = (state == IDLE) ? preset : code_register;
  assign tracking = state == TRACK || state == WAIT;
  assign at_floor = code_register == '0;
  assign at_ceiling = code_register == 10'd1023;
endmodule
