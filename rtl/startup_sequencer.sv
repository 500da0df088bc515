// Start-up and calibration sequencer of oliphase.
//
// From enable it steps the bias with settle high, checks that the ring runs (kicking it up to three
// times), finds the band and then the top five code bits by counting divided cycles against 64
// reference cycles, and measures the loop gain g from two open-loop phase ramps in the TDC window.
// Every product and quotient of the calibration goes through the shared arithmetic unit, one at a
// time. It then checks that the lock code leaves headroom in the band, restarts the divider with the
// code on the fast side of lock, and hands over to the loop filter, whose computed jump cancels the
// ramp. It watches lock, trims the gain in lock, relocks on a loss, moves the band when the
// integrator sits at a clamp, and reports a calibration that cannot succeed through cal_fail and a
// cause.
module startup_sequencer (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               enable,
  input  logic               start,
  input  logic               band_override,
  input  logic               code_override,
  input  logic               gain_override,
  input  logic               open_loop,
  input  logic               lock_gain_enable,
  input  logic               jump_enable,
  input  logic [1:0]         dither_select,
  input  logic [3:0]         band_set,
  input  logic [9:0]         code_set,
  input  logic [15:0]        gain_set,
  input  logic [13:0]        kp_set,
  input  logic [15:0]        ki_set,

  output logic               count_start,
  input  logic               count_done,
  input  logic [8:0]         count,

  input  logic signed [6:0]  sample_error,
  input  logic               sample_saturated,

  input  logic [9:0]         filter_code,
  input  logic               filter_missed,
  input  logic               filter_missed_late,
  input  logic               filter_at_floor,
  input  logic               filter_at_ceiling,
  output logic               filter_enable,
  output logic [9:0]         filter_preset,
  output logic [13:0]        kp,
  output logic [17:0]        ki,
  output logic [15:0]        gain,
  output logic [17:0]        reciprocal,
  output logic               filter_owns_unit,

  output logic               unit_start,
  output logic               unit_divide,
  output logic [35:0]        unit_a,
  output logic [16:0]        unit_b,
  input  logic               unit_done,
  input  logic [35:0]        unit_result,

  output logic               monitor_run,
  input  logic               lock_seen,
  input  logic               saturation_loss,
  input  logic               floor_loss,
  input  logic               ceiling_loss,

  output logic               trim_run,
  input  logic               trim_done,
  input  logic signed [20:0] correlation,

  output logic [9:0]         dac_code,
  output logic [3:0]         band,
  output logic               settle,
  output logic               ring_rst,
  output logic               div_rst,
  output logic               clock_check,
  output logic               locked,
  output logic               cal_fail,
  output logic [2:0]         cause,
  output logic [3:0]         state_number,
  output logic [2:0]         losses,
  output logic [15:0]        lock_time,
  output logic [15:0]        lock_gain
);
  localparam int WIDE = 36;

  // Counts and limits, in reference cycles
  localparam int BIAS_CYCLES = 96;
  localparam int KICK_CYCLES = 4;
  localparam int RING_CYCLES = 4;
  localparam int SETTLE_CYCLES = 8;
  localparam int RESTART_CYCLES = 2;
  localparam int SKIP_SAMPLES = 2;
  localparam int KICKS = 3;
  localparam int LOCK_LIMIT = 2000;
  localparam int ATTEMPTS = 10;
  localparam int BAND_MOVES = 3;
  localparam logic [8:0] TARGET = 9'd64;

  // Gain trim: each side aims at a ramp of 4 steps (8 half steps) a cycle. A ramp is accepted
  // once it has moved 4 steps, and a run is closed at 24 steps or 32 samples. Ramps are in half
  // steps a cycle with 8 fraction bits.
  localparam int SIDE_RAMP = 8;
  localparam int MINIMUM_SPAN = 8;
  localparam int RUN_SPAN = 48;
  localparam int RUN_SAMPLES = 32;
  // The slow side's code is placed by a multiply that starts when the fast run ends, while the
  // edge keeps falling away by up to 150 steps. It may then take 75 samples to come back at 2 steps
  // a cycle, where the first guess of g was high by half.
  localparam int HIGH_TIMEOUT = 60;
  localparam int LOW_TIMEOUT = 100;
  localparam logic [14:0] RAMP_SPREAD = 15'd2048;    // 4 steps a cycle between the two sides

  // g limits 0.02 and 1.5 in Q1.15, 0.084 in Q4.10 times 2^15, and 2^27 for the reciprocal, which
  // is then 2^12 / g
  localparam logic [16:0] GAIN_MIN = 17'd655;
  localparam logic [16:0] GAIN_MAX = 17'd49152;
  localparam logic [WIDE-1:0] KP_NUMERATOR = WIDE'(2818572);
  localparam logic [WIDE-1:0] RECIPROCAL_NUMERATOR = WIDE'(1) << 27;

  // The bias relaxes for about 20 us after settle falls, by up to 0.8% of the ring's frequency
  // (bias bench fits), which is about 30 LSB of a DAC whose span is 26 to 30% of frequency. So a
  // band is kept only when its lock code lies this far inside both rails.
  localparam logic [9:0] HEADROOM = 10'd32;

  localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_CLOCK = 3'd1, CAUSE_BAND = 3'd2,
                         CAUSE_GAIN = 3'd3, CAUSE_LOCK = 3'd4;

  typedef enum logic [5:0] {
    IDLE, BIAS, KICK, RING_WAIT, CLOCK_WAIT, CLOCK_COUNT,
    BAND_SETTLE, BAND_COUNT, BAND_FINISH, BAND_MOVE, CODE_START, CODE_SETTLE, CODE_COUNT,
    CODE_FINISH, GAIN_START, GAIN_UNIT, GAIN_RESTART, GAIN_RELEASE, GAIN_HIGH, RAMP_HIGH, LOW_STEP, GAIN_LOW, RAMP_LOW,
    GAIN_DIVIDE,
    SCALE_RECIPROCAL, SCALE_KP, SCALE_KI, SCALE_STEP, SCALE_LOCK_CODE,
    ACQUIRE_RESTART, ACQUIRE_RELEASE, ACQUIRE,
    LOCKED, TRIM_PRODUCT, TRIM_DIVISOR, TRIM_RATIO, TRIM_GAINS, TRIM_KI,
    FAILED, OPEN
  } state_t;

  state_t state;

  always_comb
    case (state)
      IDLE:                                                   state_number = 4'd0;
      BIAS:                                                   state_number = 4'd1;
      KICK, RING_WAIT, CLOCK_WAIT, CLOCK_COUNT:               state_number = 4'd2;
      BAND_SETTLE, BAND_COUNT, BAND_FINISH, BAND_MOVE:        state_number = 4'd3;
      CODE_START, CODE_SETTLE, CODE_COUNT, CODE_FINISH:       state_number = 4'd4;
      GAIN_START, GAIN_UNIT, GAIN_RESTART, GAIN_RELEASE, GAIN_HIGH, RAMP_HIGH, LOW_STEP, GAIN_LOW, RAMP_LOW,
      GAIN_DIVIDE:                                            state_number = 4'd5;
      SCALE_RECIPROCAL, SCALE_KP, SCALE_KI, SCALE_STEP,
      SCALE_LOCK_CODE:                                        state_number = 4'd6;
      ACQUIRE_RESTART, ACQUIRE_RELEASE, ACQUIRE:              state_number = 4'd7;
      LOCKED, TRIM_PRODUCT, TRIM_DIVISOR, TRIM_RATIO, TRIM_GAINS,
      TRIM_KI:                                                state_number = 4'd8;
      FAILED:                                                 state_number = 4'd9;
      OPEN:                                                   state_number = 4'd10;
      default:                                                state_number = 4'd15;
    endcase

  function automatic logic [8:0] distance(input logic [8:0] value);
    return (value > TARGET) ? value - TARGET : TARGET - value;
  endfunction

  function automatic logic [9:0] clamp_code(input logic signed [11:0] value);
    return (value < 0) ? '0 : (value > 12'sd1023) ? 10'd1023 : 10'(value);
  endfunction

  // Registers
  logic [7:0]         timer;
  logic [1:0]         kicks;
  logic [9:0]         code;
  logic [3:0]         band_now;
  logic [1:0]         band_moves;
  logic               band_moved;
  logic               moved_faster;
  logic               move_faster;
  logic               forced_search;

  // Band and code search share their trial bit, result and the counts of the last two trials.
  logic [4:0]         search_bit;
  logic [4:0]         search_result;
  logic               zero_pass;
  logic               kept_any;
  logic               rejected_any;
  logic [8:0]         kept_count;
  logic [8:0]         rejected_count;
  logic [8:0]         first_count;
  logic [5:0]         slope_count;

  logic [7:0]         unit;
  logic signed [10:0] offset;
  logic signed [10:0] known_slow;
  logic signed [10:0] known_fast;
  logic               slow_known;
  logic               fast_known;
  logic signed [2:0]  low_scale;
  logic [3:0]         attempts;
  logic signed [14:0] ramp_high;
  logic [9:0]         code_high;

  logic [16:0]        gain_measured;
  logic [13:0]        kp_ramp;
  logic [17:0]        ki_ramp;
  logic [13:0]        kp_lock;
  logic [17:0]        ki_lock;
  logic               lock_trimmed;
  logic [15:0]        gain_ratio;
  logic               ratio_known;
  logic [9:0]         step_offset;
  logic [9:0]         anchor;
  logic               recalibrated;
  logic [10:0]        lock_timer;
  logic               lock_timing;
  logic               lock_time_open;
  logic               issued;

  // Ramp meter
  logic              meter_clear;
  logic              meter_sample;
  logic [6:0]        meter_elapsed;
  logic [5:0]        meter_samples;
  logic signed [7:0] meter_span;
  logic [5:0]        meter_cycles;
  logic              meter_closed;
  logic              meter_closed_late;
  logic              meter_seen_early;
  logic              meter_seen_late;

  ramp_meter meter (
    .clk, .rst_n, .clear(meter_clear), .sample(meter_sample),
    .error(sample_error), .saturated(sample_saturated),
    .elapsed(meter_elapsed), .samples(meter_samples), .span(meter_span), .cycles(meter_cycles),
    .closed(meter_closed), .closed_late(meter_closed_late),
    .seen_early(meter_seen_early), .seen_late(meter_seen_late)
  );

  // Run verdicts
  logic run_long;
  logic run_falling;
  logic run_rising;

  assign run_long = meter_samples >= 6'(RUN_SAMPLES) || meter_span >= 8'(RUN_SPAN)
                    || meter_span <= -8'(RUN_SPAN);
  assign run_falling = meter_span <= -8'(MINIMUM_SPAN);
  assign run_rising = meter_span >= 8'(MINIMUM_SPAN);

  // Verdicts on a run of the gain trim. On the fast side (falling) the edge must fall through the
  // window and leave it early; on the slow side (rising) the reverse. not_fast means that the code
  // must move faster on the fast side and further down on the slow side, too_fast the opposite.
  logic rising_side;
  logic run_right;
  logic closed_right;
  logic seen_wrong;
  logic ok, not_fast, too_fast, again;
  logic search_faster;

  assign rising_side = state == GAIN_LOW;
  assign run_right = rising_side ? run_rising : run_falling;
  assign closed_right = rising_side ? meter_closed_late : !meter_closed_late;
  assign seen_wrong = rising_side ? meter_seen_late : meter_seen_early;

  always_comb begin
    ok = 1'b0;
    not_fast = 1'b0;
    too_fast = 1'b0;
    again = 1'b0;
    if (meter_closed) begin
      if (meter_samples >= 6'd2 && run_right && closed_right) ok = 1'b1;
      else if (!closed_right && !run_right) not_fast = 1'b1;
      else if (meter_samples <= 6'd1 && closed_right) too_fast = 1'b1;
      else again = 1'b1;
    end else if (meter_samples != 0 && run_long) begin
      if (run_right) ok = 1'b1;
      else not_fast = 1'b1;
    end else if (meter_elapsed >= 7'(rising_side ? LOW_TIMEOUT : HIGH_TIMEOUT)) begin
      if (meter_samples != 0 && run_right) ok = 1'b1;
      else if (meter_samples == 0 && seen_wrong) too_fast = 1'b1;
      else not_fast = 1'b1;
    end
  end

  assign search_faster = (state == ACQUIRE) ? filter_missed_late : not_fast;

  // A quotient has 18 bits, all ones when it does not fit
  logic [17:0] quotient;

  assign quotient = unit_result[17:0];

  // Arithmetic
  // Each arithmetic state starts one operation on entry and leaves when it is done; the operands
  // are picked by state. A quotient or product is read from the unit's result.
  logic operating;
  logic finished;
  logic [14:0] ramp_high_magnitude;
  logic [14:0] span_to_slow;

  assign ramp_high_magnitude = ramp_high[14] ? 15'(-ramp_high) : 15'(ramp_high);

  // The slow side is placed at once when the fast run ends, before the exact ramp is known, so
  // that the edge has not gone far from the window. The step (SIDE_RAMP + |ramp|) x unit uses
  // |span| / 2^k for the ramp, k = floor(log2(cycles)), which reads high by at most 2 and so only
  // makes the slow side's ramp steeper. The multiplier is (SIDE_RAMP << k) + |span| and the
  // product is scaled back by 2^-(7 + k), with 2^(3 + low_scale) in the multiplicand.
  logic [7:0] span_high;
  logic [5:0] cycles_high;
  logic [2:0] cycles_log;

  always_comb begin
    cycles_log = '0;
    for (int bit_index = 1; bit_index < 6; bit_index++)
      if (cycles_high[bit_index]) cycles_log = 3'(bit_index);
  end

  assign span_to_slow = 15'(SIDE_RAMP << cycles_log) + 15'(span_high);

  always_comb begin
    operating = 1'b1;
    unit_divide = 1'b1;
    unit_a = '0;
    unit_b = '0;
    case (state)
      // unit = 14.4 / slope LSB per half step a cycle (Q.4), the first guess of 1 / (2 g)
      GAIN_UNIT: begin
        unit_a = WIDE'(230);
        unit_b = 17'(slope_count);
      end
      RAMP_HIGH: begin
        unit_a = WIDE'(span_high) << 8;
        unit_b = 17'(cycles_high);
      end
      RAMP_LOW: begin
        unit_a = WIDE'(meter_span[7] ? 8'(-meter_span) : 8'(meter_span)) << 8;
        unit_b = 17'(meter_cycles);
      end
      LOW_STEP: begin
        unit_divide = 1'b0;
        unit_a = WIDE'({unit, 6'b0} >> (3'd3 - 3'(low_scale)));
        unit_b = 17'(span_to_slow);
      end
      // g = (ramp_low - ramp_high) / (2 (c_high - c_low)) steps, as Q1.15 64 x the Q.8 difference.
      // The slow side's ramp, which rises, still stands in the result, and the code is c_low.
      GAIN_DIVIDE: begin
        unit_a = WIDE'(19'(quotient) + 19'(ramp_high_magnitude)) << 6;
        unit_b = 17'(code_high - code);
      end
      SCALE_RECIPROCAL: begin
        unit_a = RECIPROCAL_NUMERATOR;
        unit_b = gain_measured;
      end
      SCALE_KP: begin
        unit_a = KP_NUMERATOR;
        unit_b = gain_measured;
      end
      // KI = 0.0075 Kp = 123 / 64 in their formats
      // The quotient of Kp still stands in the result, and below the saturation of its word
      SCALE_KI: begin
        unit_divide = 1'b0;
        unit_a = WIDE'(quotient);
        unit_b = 17'd123;
      end
      // 6 steps / g = 3 x 2^-11 of the reciprocal, which still stands in the result
      SCALE_STEP: begin
        unit_divide = 1'b0;
        unit_a = WIDE'(quotient);
        unit_b = 17'd3;
      end
      // |ramp| / (2 g) with the ramp in Q.8 half steps is 2^-21 of the reciprocal's product
      SCALE_LOCK_CODE: begin
        unit_divide = 1'b0;
        unit_a = WIDE'(reciprocal);
        unit_b = 17'(ramp_high_magnitude);
      end
      // Trim: G / g = correlation x 2^22 / (A Kp g) with Kp and g as words, in Q4.12
      TRIM_PRODUCT: begin
        unit_divide = 1'b0;
        unit_a = WIDE'(kp);
        unit_b = gain_measured;
      end
      TRIM_DIVISOR: begin
        unit_divide = 1'b0;
        unit_a = unit_result >> 12;
        unit_b = 17'(dither_select) + 17'd1;
      end
      TRIM_RATIO: begin
        unit_a = WIDE'(correlation[19:0]) << 10;
        unit_b = 17'(unit_result);
      end
      TRIM_GAINS: begin
        unit_a = WIDE'(kp_ramp) << 12;
        unit_b = 17'(gain_ratio);
      end
      TRIM_KI: begin
        unit_divide = 1'b0;
        unit_a = WIDE'(quotient);
        unit_b = 17'd123;
      end
      default: operating = 1'b0;
    endcase
  end

  assign unit_start = operating && !issued;
  assign finished = operating && issued && unit_done;

  // Offsets of the fast side. The gain trim starts 4 steps a cycle fast by the first guess.
  logic signed [10:0] offset_start;

  assign offset_start = (unit >> 1 < 8'd4) ? 11'sd4 : 11'(unit >> 1);

  // The search moves the offset faster when the ring was too slow at it and slower when it was
  // too fast: by doubling or halving until both ends are known, then by bisection.
  logic signed [10:0] search_bound;
  logic               bound_known;
  logic signed [10:0] bisected;
  logic signed [10:0] searched_offset;

  assign search_bound = search_faster ? known_fast : known_slow;
  assign bound_known = search_faster ? fast_known : slow_known;
  assign bisected = 11'((12'(offset) + 12'(search_bound)) >>> 1);

  always_comb
    if (bound_known)
      searched_offset = bisected;
    else if (search_faster)
      searched_offset = (offset <= 0) ? 11'sd16 : (offset >= 11'sd256) ? 11'sd512 : offset <<< 1;
    else
      searched_offset = (offset > 11'sd16) ? offset >>> 1
                      : (offset < -11'sd480) ? -11'sd512 : offset - 11'sd32;

  // Codes below the fast side: the slow side of the gain trim, and the lock code where the fast
  // side's ramp reaches zero (2^-21 of the reciprocal times |ramp| in Q.8 half steps)
  logic [WIDE-1:0]    below_wide;
  logic [10:0]        below_step;
  logic signed [11:0] below_high;

  assign below_wide = (state == SCALE_LOCK_CODE) ? unit_result >> 21
                    : unit_result >> (4'd7 + 4'(cycles_log));
  assign below_step = (below_wide[WIDE-1:10] != '0) ? 11'h7FF : 11'(below_wide);
  // The fast side's code c_high is the preset of the gain trim's search
  assign code_high = filter_preset;
  assign below_high = (below_step > 11'(code_high)) ? -12'sd1
                    : 12'(signed'({2'b0, code_high})) - 12'(below_step);

  // The filter's preset: the anchor (a lock code) moved by the offset of the acquisition search.
  // Through the restart and the first divided period the ring runs 12 steps a cycle slow of the
  // anchor instead, so that the first divided edge cannot come ahead of its reference edge even
  // when the ring has drifted from the anchor by 2%, and only then on the fast side at the preset.
  logic [9:0] restart_code;

  assign filter_preset = clamp_code(12'(signed'({2'b0, anchor})) + 12'(offset));
  assign restart_code = clamp_code(12'(signed'({2'b0, anchor})) - 12'({step_offset, 1'b0}));

  // Sequence
  task automatic fail(input logic [2:0] reason);
    state          <= FAILED;
    cal_fail       <= 1'b1;
    cause          <= reason;
    lock_time_open <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      kicks          <= '0;
      code           <= 10'd512;
      band_now       <= 4'd8;
      band_moves     <= '0;
      band_moved     <= 1'b0;
      moved_faster   <= 1'b0;
      move_faster    <= 1'b0;
      forced_search  <= 1'b0;
      search_bit     <= '0;
      search_result  <= '0;
      zero_pass      <= 1'b0;
      kept_any       <= 1'b0;
      rejected_any   <= 1'b0;
      kept_count     <= '0;
      rejected_count <= '0;
      first_count    <= '0;
      slope_count    <= '0;
      unit           <= '0;
      offset         <= '0;
      known_slow     <= '0;
      known_fast     <= '0;
      slow_known     <= 1'b0;
      fast_known     <= 1'b0;
      low_scale      <= '0;
      attempts       <= '0;
      ramp_high      <= '0;
      span_high      <= '0;
      cycles_high    <= '0;
      gain_measured  <= '0;
      reciprocal     <= '0;
      kp_ramp        <= '0;
      ki_ramp        <= '0;
      kp_lock        <= '0;
      ki_lock        <= '0;
      lock_trimmed   <= 1'b0;
      gain_ratio     <= 16'd4096;
      ratio_known    <= 1'b0;
      step_offset    <= '0;
      anchor         <= 10'd512;
      recalibrated   <= 1'b0;
      lock_timer     <= '0;
      lock_timing    <= 1'b0;
      lock_time_open <= 1'b0;
      lock_time      <= '0;
      locked         <= 1'b0;
      cal_fail       <= 1'b0;
      cause          <= CAUSE_NONE;
      losses         <= '0;
      count_start    <= 1'b0;
      meter_clear    <= 1'b0;
      meter_sample   <= 1'b0;
      filter_enable  <= 1'b0;
      issued         <= 1'b0;
    end else begin
      count_start <= 1'b0;
      meter_clear <= 1'b0;
      if (unit_start) issued <= 1'b1;
      if (finished) issued <= 1'b0;

      // Lock time, held at the first lock or failure, and the bound on lock
      if (lock_time_open && lock_time != '1) lock_time <= lock_time + 16'd1;
      if (lock_timing && lock_timer != '1) lock_timer <= lock_timer + 11'd1;

      if (!enable) begin
        state          <= IDLE;
        locked         <= 1'b0;
        cal_fail       <= 1'b0;
        cause          <= CAUSE_NONE;
        filter_enable  <= 1'b0;
        meter_sample   <= 1'b0;
        lock_time_open <= 1'b0;
        issued         <= 1'b0;
      end else if (start) begin
        // Cold start
        state          <= BIAS;
        timer          <= 8'(BIAS_CYCLES - 1);
        kicks          <= '0;
        code           <= 10'd512;
        band_now       <= 4'd8;
        band_moves     <= '0;
        band_moved     <= 1'b0;
        locked         <= 1'b0;
        cal_fail       <= 1'b0;
        cause          <= CAUSE_NONE;
        losses         <= '0;
        lock_time      <= '0;
        lock_time_open <= 1'b1;
        lock_timing    <= 1'b0;
        lock_trimmed   <= 1'b0;
        recalibrated   <= 1'b0;
        gain_ratio     <= 16'd4096;
        ratio_known    <= 1'b0;
        filter_enable  <= 1'b0;
        meter_sample   <= 1'b0;
        issued         <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          // Bias step, with the ring and divider held
          BIAS, KICK, RING_WAIT:
            if (timer == 0) begin
              if (state == RING_WAIT) state <= CLOCK_WAIT;
              else state <= RING_WAIT;
              timer <= 8'(RING_CYCLES - 1);
            end else begin
              timer <= timer - 8'd1;
            end

          CLOCK_WAIT:
            if (timer == 0) begin
              state       <= CLOCK_COUNT;
              count_start <= 1'b1;
            end else begin
              timer <= timer - 8'd1;
            end

          // At least 32 divided edges in 64 cycles
          CLOCK_COUNT:
            if (count_done) begin
              if (count >= 9'd32) begin
                if (open_loop) begin
                  state <= OPEN;
                end else if (band_override) begin
                  band_now <= band_set;
                  start_code_search(1'b0);
                end else begin
                  state         <= BAND_SETTLE;
                  timer         <= 8'(SETTLE_CYCLES - 1);
                  search_bit    <= 5'b01000;
                  search_result <= '0;
                  zero_pass     <= 1'b0;
                  kept_any      <= 1'b0;
                  rejected_any  <= 1'b0;
                  band_now      <= 4'b1000;
                end
              end else if (kicks == 2'(KICKS)) begin
                fail(CAUSE_CLOCK);
              end else begin
                kicks <= kicks + 2'd1;
                state <= KICK;
                timer <= 8'(KICK_CYCLES - 1);
              end
            end

          // Band search at code 512, frequency falling with the band
          BAND_SETTLE, CODE_SETTLE:
            if (timer == 0) begin
              if (state == BAND_SETTLE) state <= BAND_COUNT;
              else state <= CODE_COUNT;
              count_start <= 1'b1;
            end else begin
              timer <= timer - 8'd1;
            end

          BAND_COUNT:
            if (count_done) begin
              if (zero_pass) begin
                // band 0 is the fastest there is, so it stands even when slow
                kept_count    <= count;
                search_result <= '0;
                state         <= BAND_FINISH;
              end else begin
                logic [3:0] result;
                logic       keep;
                keep   = count >= TARGET;
                result = keep ? search_result[3:0] | search_bit[3:0] : search_result[3:0];
                note_trial(keep);
                search_result <= 5'(result);
                if (search_bit == 5'b00001) begin
                  if (!kept_any && !keep) begin
                    zero_pass <= 1'b1;
                    band_now  <= 4'd0;
                    state     <= BAND_SETTLE;
                    timer     <= 8'(SETTLE_CYCLES - 1);
                  end else begin
                    state <= BAND_FINISH;
                  end
                end else begin
                  search_bit <= search_bit >> 1;
                  band_now   <= result | (search_bit[3:0] >> 1);
                  state      <= BAND_SETTLE;
                  timer      <= 8'(SETTLE_CYCLES - 1);
                end
              end
            end

          // Coarse code: top five bits, frequency rising with the code
          CODE_COUNT:
            if (count_done) begin
              // Count slope over the first two trials, 256 LSB apart
              if (search_bit == 5'b10000) first_count <= count;
              if (search_bit == 5'b01000)
                slope_count <= 6'((count > first_count) ? count - first_count
                                                        : first_count - count);
              if (zero_pass) begin
                kept_count    <= count;
                search_result <= '0;
                state         <= CODE_FINISH;
              end else begin
                logic [4:0] result;
                logic       keep;
                keep   = count <= TARGET;
                result = keep ? search_result | search_bit : search_result;
                note_trial(keep);
                search_result <= result;
                if (search_bit == 5'b00001) begin
                  if (!kept_any && !keep) begin
                    zero_pass <= 1'b1;
                    code      <= 10'd16;
                    state     <= CODE_SETTLE;
                    timer     <= 8'(SETTLE_CYCLES - 1);
                  end else begin
                    state <= CODE_FINISH;
                  end
                end else begin
                  search_bit <= search_bit >> 1;
                  code       <= {result | (search_bit >> 1), 5'd16};
                  state      <= CODE_SETTLE;
                  timer      <= 8'(SETTLE_CYCLES - 1);
                end
              end
            end

          // The nearer of the last kept and the last rejected trial wins. The last rejected band is
          // always the kept one plus one, because a binary search only ever rejects downwards.
          BAND_FINISH: begin
            band_now <= (rejected_any && search_result[3:0] != 4'd15
                         && distance(rejected_count) < distance(kept_count))
                      ? search_result[3:0] + 4'd1 : search_result[3:0];
            start_code_search(1'b0);
          end

          // Faster ring (lower band) for a code stuck high, slower for a code stuck low. Moving
          // back the way a calibration has already moved means that no band holds the target with
          // its headroom.
          BAND_MOVE:
            if (band_moves == 2'(BAND_MOVES) || (move_faster && band_now == 4'd0)
                || (!move_faster && band_now == 4'd15) || (band_moved && moved_faster != move_faster))
            begin
              fail(CAUSE_BAND);
            end else begin
              band_moves   <= band_moves + 2'd1;
              band_moved   <= 1'b1;
              moved_faster <= move_faster;
              band_now     <= move_faster ? band_now - 4'd1 : band_now + 4'd1;
              start_code_search(1'b0);
            end

          CODE_START:
            if (code_override && !forced_search) begin
              anchor      <= code_set;
              code        <= code_set;
              slope_count <= 6'd3;
              state       <= GAIN_START;
            end else begin
              state         <= CODE_SETTLE;
              timer         <= 8'(SETTLE_CYCLES - 1);
              search_bit    <= 5'b10000;
              search_result <= '0;
              zero_pass     <= 1'b0;
              kept_any      <= 1'b0;
              rejected_any  <= 1'b0;
              code          <= {5'b10000, 5'd16};
            end

          // A code at either end still more than two counts off: the neighbouring band
          CODE_FINISH: begin
            logic       upper;
            logic [4:0] chosen;
            logic [8:0] chosen_count;
            upper = rejected_any && search_result != 5'd31
                    && distance(rejected_count) < distance(kept_count);
            chosen = upper ? search_result + 5'd1 : search_result;
            chosen_count = upper ? rejected_count : kept_count;
            code        <= {chosen, 5'd16};
            anchor      <= {chosen, 5'd16};
            if (chosen == 5'd31 && chosen_count + 9'd2 < TARGET)
              move_band(1'b1);
            else if (chosen == 5'd0 && chosen_count > TARGET + 9'd2)
              move_band(1'b0);
            else
              state <= GAIN_START;
          end

          GAIN_START: begin
            lock_timer  <= '0;
            lock_timing <= 1'b1;
            if (gain_override) begin
              gain_measured <= 17'(gain_set);
              kp_ramp       <= kp_set;
              ki_ramp       <= {2'b0, ki_set};
              state         <= SCALE_RECIPROCAL;
            end else begin
              state <= GAIN_UNIT;
            end
          end

          // Gain: the first guess only places the codes
          GAIN_UNIT:
            if (finished) begin
              unit       <= (quotient > 18'd230) ? 8'd230 : 8'(quotient);
              state      <= GAIN_RESTART;
              attempts   <= '0;
              low_scale  <= '0;
              slow_known <= 1'b0;
              fast_known <= 1'b0;
              timer      <= 8'(RESTART_CYCLES);
            end

          GAIN_RESTART: begin
            // the first try takes its offset from the unit set just before
            if (timer == 8'(RESTART_CYCLES) && attempts == 0) offset <= offset_start;
            code      <= filter_preset;
            if (timer == 0) begin
              state       <= GAIN_RELEASE;
              timer       <= 8'(SKIP_SAMPLES);
              meter_clear <= 1'b1;
            end else begin
              timer <= timer - 8'd1;
            end
          end

          GAIN_RELEASE:
            if (timer == 0) begin
              state        <= GAIN_HIGH;
              meter_sample <= 1'b1;
            end else begin
              timer       <= timer - 8'd1;
              meter_clear <= 1'b1;
            end

          // Fast side: the edge starts late and must fall through the window
          GAIN_HIGH: begin
            if (ok) begin
              state        <= LOW_STEP;
              meter_sample <= 1'b0;
              span_high    <= meter_span[7] ? 8'(-meter_span) : 8'(meter_span);
              cycles_high  <= meter_cycles;
            end else if (not_fast || too_fast || again) begin
              meter_sample <= 1'b0;
              if ((not_fast && code_high == 10'd1023) || (too_fast && code_high == 10'd0)) begin
                // the code has run out of range: the band must move
                move_band(not_fast);
              end else if (attempts == 4'(ATTEMPTS - 1)) begin
                fail(CAUSE_GAIN);
              end else begin
                attempts <= attempts + 4'd1;
                if (not_fast || too_fast) step_offset_search();
                state <= GAIN_RESTART;
                timer <= 8'(RESTART_CYCLES);
              end
            end
          end

          // The fast side's ramp falls
          RAMP_HIGH:
            if (finished) begin
              ramp_high <= -15'(quotient);
              state     <= RAMP_LOW;
            end

          // Slow side: the edge starts just early of the window and must rise through it
          LOW_STEP:
            if (finished) begin
              code        <= clamp_code(below_high);
              state       <= GAIN_LOW;
              meter_clear <= 1'b1;
              timer       <= 8'(SKIP_SAMPLES);
            end

          GAIN_LOW:
            if (timer != 0) begin
              timer       <= timer - 8'd1;
              meter_clear <= 1'b1;
              if (timer == 8'd1) meter_sample <= 1'b1;
            end else begin
              if (ok) begin
                state        <= RAMP_HIGH;
                meter_sample <= 1'b0;
              end else if (not_fast || too_fast || again) begin
                meter_sample <= 1'b0;
                if (not_fast && code == 10'd0) begin
                  // the slow side has run out of range: the band must move
                  move_band(1'b0);
                end else if (attempts == 4'(ATTEMPTS - 1)) begin
                  fail(CAUSE_GAIN);
                end else begin
                  attempts <= attempts + 4'd1;
                  if (not_fast && low_scale != 3'sd3) low_scale <= low_scale + 3'sd1;
                  if (too_fast && low_scale != -3'sd2) low_scale <= low_scale - 3'sd1;
                  // Stuck early: the edge can come back by itself at a lower code. Anything
                  // else starts over from a restart.
                  if (not_fast && !meter_seen_late && meter_samples == 0) begin
                    state <= LOW_STEP;
                  end else begin
                    state <= GAIN_RESTART;
                    timer <= 8'(RESTART_CYCLES);
                  end
                end
              end
            end

          RAMP_LOW:
            if (finished) begin
              if (19'(quotient) + 19'(ramp_high_magnitude) < 19'(RAMP_SPREAD)) begin
                // less than 4 steps a cycle between the sides: widen and measure again
                if (attempts == 4'(ATTEMPTS - 1)) begin
                  fail(CAUSE_GAIN);
                end else begin
                  attempts <= attempts + 4'd1;
                  if (low_scale != 3'sd3) low_scale <= low_scale + 3'sd1;
                  state <= GAIN_RESTART;
                  timer <= 8'(RESTART_CYCLES);
                end
              end else begin
                state <= GAIN_DIVIDE;
              end
            end

          // Kp = 0.084 / g and KI = 0.0075 Kp, then 1 / g, the lock code and the preset
          GAIN_DIVIDE:
            if (finished) begin
              gain_measured <= quotient[17] ? 17'h1FFFF : quotient[16:0];
              if (quotient < 18'(GAIN_MIN) || quotient > 18'(GAIN_MAX)) fail(CAUSE_GAIN);
              else state <= SCALE_KP;
            end

          SCALE_KP:
            if (finished) begin
              kp_ramp <= (quotient > 18'd16383) ? 14'd16383 : 14'(quotient);
              state   <= SCALE_KI;
            end

          SCALE_KI:
            if (finished) begin
              ki_ramp <= 18'(unit_result >> 6);
              state   <= SCALE_RECIPROCAL;
            end

          // A zero g gives all ones, which the filter's jump saturates
          SCALE_RECIPROCAL:
            if (finished) begin
              reciprocal <= quotient;
              state      <= SCALE_STEP;
            end

          SCALE_STEP:
            if (finished) begin
              step_offset <= (unit_result[35:11] > 25'd512) ? 10'd512 : 10'(unit_result[20:11]);
              if (gain_override) begin
                offset <= 11'((unit_result[35:11] > 25'd512) ? 10'd512 : 10'(unit_result[20:11]));
                start_acquire();
              end else begin
                state <= SCALE_LOCK_CODE;
              end
            end

          // The code where the fast side's ramp reaches zero, which must leave the headroom
          SCALE_LOCK_CODE:
            if (finished) begin
              if (below_high > 12'(signed'({2'b0, 10'd1023 - HEADROOM}))) begin
                move_band(1'b1);
              end else if (below_high < 12'(signed'({2'b0, HEADROOM}))) begin
                move_band(1'b0);
              end else begin
                anchor <= 10'(below_high);
                offset <= 11'(step_offset);
                start_acquire();
              end
            end

          // Divider restarted with the code on the fast side, so the edge falls into the window
          ACQUIRE_RESTART:
            if (timer == 0) begin
              state <= ACQUIRE_RELEASE;
              timer <= 8'(SKIP_SAMPLES - 1);
            end else begin
              timer <= timer - 8'd1;
            end

          ACQUIRE_RELEASE:
            if (timer == 0) begin
              state         <= ACQUIRE;
              filter_enable <= 1'b1;
            end else begin
              timer <= timer - 8'd1;
            end

          ACQUIRE: begin
            if (lock_seen) begin
              state          <= LOCKED;
              locked         <= 1'b1;
              lock_timing    <= 1'b0;
              lock_time_open <= 1'b0;
              anchor         <= filter_code;
              band_moves     <= '0;
              band_moved     <= 1'b0;
              recalibrated   <= 1'b0;
            end else if (floor_loss || ceiling_loss) begin
              move_band(ceiling_loss);
            end else if (lock_timer >= 11'(LOCK_LIMIT)) begin
              code <= filter_code;
              fail(CAUSE_LOCK);
              filter_enable <= 1'b0;
            end else if (jump_enable && filter_missed) begin
              // The edge went by without a ramp: step the preset toward the side that brings it
              // into the window and restart the divider
              if ((filter_missed_late && filter_preset == 10'd1023)
                  || (!filter_missed_late && filter_preset == 10'd0)) begin
                move_band(filter_missed_late);
              end else if (attempts == 4'(ATTEMPTS - 1)) begin
                recalibrate();
              end else begin
                attempts <= attempts + 4'd1;
                step_offset_search();
                restart_acquire();
              end
            end
          end

          LOCKED, TRIM_PRODUCT, TRIM_DIVISOR, TRIM_RATIO, TRIM_GAINS, TRIM_KI: begin
            if (!sample_saturated) anchor <= filter_code;
            if (saturation_loss) begin
              locked      <= 1'b0;
              losses      <= (losses == '1) ? losses : losses + 3'd1;
              lock_timer  <= '0;
              lock_timing <= 1'b1;
              issued      <= 1'b0;
              // lost at a clamp: the code cannot follow in this band, so do not search in it
              if (filter_at_floor || filter_at_ceiling) begin
                move_band(filter_at_ceiling);
              end else begin
                // relock from the last locked code, first 12 steps a cycle fast
                offset   <= 11'(step_offset) <<< 1;
                attempts <= '0;
                slow_known <= 1'b0;
                fast_known <= 1'b0;
                restart_acquire();
              end
            end else if (floor_loss || ceiling_loss) begin
              locked <= 1'b0;
              losses <= (losses == '1) ? losses : losses + 3'd1;
              issued <= 1'b0;
              move_band(ceiling_loss);
            end else begin
              case (state)
                LOCKED:
                  if (trim_done && correlation > 0) state <= TRIM_PRODUCT;
                TRIM_PRODUCT:
                  if (finished) state <= TRIM_DIVISOR;
                TRIM_DIVISOR:
                  if (finished) state <= TRIM_RATIO;
                TRIM_RATIO:
                  if (finished) begin
                    logic [15:0] ratio;
                    ratio = (quotient < 18'd2048) ? 16'd2048
                          : (quotient > 18'd16383) ? 16'd16383 : 16'(quotient);
                    // the first window is taken as it is, later ones are averaged in
                    gain_ratio  <= ratio_known ? 16'((17'(gain_ratio) + 17'(ratio)) >> 1) : ratio;
                    ratio_known <= 1'b1;
                    state       <= TRIM_GAINS;
                  end
                TRIM_GAINS:
                  if (finished) begin
                    kp_lock <= (quotient > 18'd16383) ? 14'd16383 : 14'(quotient);
                    state   <= TRIM_KI;
                  end
                TRIM_KI:
                  if (finished) begin
                    ki_lock      <= 18'(unit_result >> 6);
                    lock_trimmed <= 1'b1;
                    state        <= LOCKED;
                  end
                default: ;
              endcase
            end
          end

          FAILED: ;

          OPEN: ;

          default: state <= IDLE;
        endcase
      end
    end

  // Search helpers
  task automatic note_trial(input logic keep);
    if (keep) begin
      kept_any   <= 1'b1;
      kept_count <= count;
    end else begin
      rejected_any   <= 1'b1;
      rejected_count <= count;
    end
  endtask

  task automatic start_code_search(input logic search);
    forced_search <= search;
    state         <= CODE_START;
  endtask

  task automatic step_offset_search();
    if (search_faster) begin
      known_slow <= offset;
      slow_known <= 1'b1;
    end else begin
      known_fast <= offset;
      fast_known <= 1'b1;
    end
    offset <= searched_offset;
  endtask

  task automatic start_acquire();
    attempts   <= '0;
    slow_known <= 1'b0;
    fast_known <= 1'b0;
    restart_acquire();
  endtask

  task automatic restart_acquire();
    filter_enable <= 1'b0;
    state         <= ACQUIRE_RESTART;
    timer         <= 8'(RESTART_CYCLES - 1);
  endtask

  // The ring moved too far for a relock: calibrate again from the code search, once. This search
  // runs even with code_override, since CODE_SET was what failed.
  task automatic recalibrate();
    if (recalibrated) begin
      code <= filter_code;
      filter_enable <= 1'b0;
      fail(CAUSE_LOCK);
    end else begin
      recalibrated  <= 1'b1;
      filter_enable <= 1'b0;
      start_code_search(1'b1);
    end
  endtask

  task automatic move_band(input logic faster);
    filter_enable <= 1'b0;
    locked        <= 1'b0;
    if (filter_enable) code <= filter_code;
    move_faster   <= faster;
    state         <= BAND_MOVE;
  endtask

  // Outputs
  logic filter_running;
  assign filter_running = state == ACQUIRE || state == LOCKED || state == TRIM_PRODUCT
                          || state == TRIM_DIVISOR || state == TRIM_RATIO || state == TRIM_GAINS
                          || state == TRIM_KI;

  always_comb begin
    settle   = state == IDLE || state == BIAS;
    ring_rst = state == IDLE || state == BIAS || state == KICK;
    div_rst  = state == IDLE || state == BIAS || state == KICK || state == RING_WAIT
               || state == GAIN_RESTART || state == ACQUIRE_RESTART;
    clock_check = state == BIAS || state == KICK || state == RING_WAIT || state == CLOCK_WAIT
                  || state == CLOCK_COUNT;
    band     = band_now;
    dac_code = filter_running ? filter_code
             : (state == ACQUIRE_RESTART || state == ACQUIRE_RELEASE) ? restart_code
             : (state == OPEN) ? code_set : code;
    if (state == OPEN) band = band_set;
  end

  assign filter_owns_unit = state == ACQUIRE;
  assign monitor_run = state == ACQUIRE || filter_running;
  assign trim_run = lock_gain_enable && !gain_override && filter_running && state != ACQUIRE;
  assign kp = gain_override ? kp_set : (lock_trimmed && locked) ? kp_lock : kp_ramp;
  assign ki = gain_override ? {2'b0, ki_set} : (lock_trimmed && locked) ? ki_lock : ki_ramp;
  assign gain = 16'(gain_measured);
  assign lock_gain = gain_ratio;
endmodule
