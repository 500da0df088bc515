// Start-up and calibration sequencer of oliphase.
//
// From enable it steps the bias with settle high, checks that the ring runs (kicking it up to three
// times), finds the band and then the top five code bits by counting divided cycles against 64
// reference cycles, and measures the loop gain g from two open-loop phase ramps in the TDC window.
// It scales Kp and KI from g, restarts the divider with the code on the fast side of lock, and
// hands over to the loop filter, whose computed jump cancels the ramp. It then watches lock,
// relocks on a loss, moves the band when the integrator sits at a clamp, and reports a calibration
// that cannot succeed through cal_fail and a cause.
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
  input  logic               filter_tracking,
  input  logic               filter_jumped,
  input  logic               filter_at_floor,
  input  logic               filter_at_ceiling,
  output logic               filter_enable,
  output logic [9:0]         filter_preset,
  output logic [13:0]        kp,
  output logic [17:0]        ki,
  output logic [15:0]        gain,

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
  // Counts and limits, in reference cycles
  localparam int BIAS_CYCLES = 96;
  localparam int KICK_CYCLES = 4;
  localparam int RING_CYCLES = 4;
  localparam int SETTLE_CYCLES = 8;
  localparam int RESTART_CYCLES = 2;
  localparam int SKIP_SAMPLES = 2;
  localparam int KICKS = 3;
  localparam int LOCK_LIMIT = 2000;
  localparam int GAIN_ATTEMPTS = 10;
  localparam int BAND_MOVES = 3;
  localparam logic [8:0] TARGET = 9'd64;

  // The preset for the jump is 6 steps a cycle fast, in Q.12 half steps, so that a ring that has
  // moved 20 LSB either way at twice the typical g still crosses the window at 2 to 10 steps a cycle.
  localparam logic signed [35:0] PRESET_RAMP = 36'sd49152;

  // Gain trim: each side aims at a ramp of 4 steps (8 half steps) a cycle. A ramp is accepted
  // once it has moved 4 steps, and a run is closed at 24 steps or 32 samples.
  localparam int SIDE_RAMP = 8;
  localparam int MINIMUM_SPAN = 8;
  localparam int RUN_SPAN = 48;
  localparam int RUN_SAMPLES = 32;
  localparam int HIGH_TIMEOUT = 60;
  localparam int LOW_TIMEOUT = 40;

  // g limits 0.02 and 1.5 in Q1.15, and 0.084 in Q4.10 times 2^15
  localparam logic [16:0] GAIN_MIN = 17'd655;
  localparam logic [16:0] GAIN_MAX = 17'd49152;
  localparam logic [31:0] KP_NUMERATOR = 32'd2818572;

  localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_CLOCK = 3'd1, CAUSE_BAND = 3'd2,
                         CAUSE_GAIN = 3'd3, CAUSE_LOCK = 3'd4;

  typedef enum logic [4:0] {
    IDLE, BIAS, KICK, RING_WAIT, CLOCK_WAIT, CLOCK_COUNT,
    BAND_SETTLE, BAND_COUNT, CODE_SETTLE, CODE_COUNT,
    GAIN_PREPARE, GAIN_RESTART, GAIN_RELEASE, GAIN_HIGH, GAIN_LOW_PREPARE, GAIN_LOW, GAIN_DIVIDE,
    SCALE, SCALE_PRESET, ACQUIRE_RESTART, ACQUIRE_RELEASE, ACQUIRE, LOCKED, TRIM_RATIO, TRIM_GAINS,
    FAILED, OPEN
  } state_t;

  state_t state;

  always_comb
    case (state)
      IDLE:                                           state_number = 4'd0;
      BIAS:                                           state_number = 4'd1;
      KICK, RING_WAIT, CLOCK_WAIT, CLOCK_COUNT:       state_number = 4'd2;
      BAND_SETTLE, BAND_COUNT:                        state_number = 4'd3;
      CODE_SETTLE, CODE_COUNT:                        state_number = 4'd4;
      GAIN_PREPARE, GAIN_RESTART, GAIN_RELEASE, GAIN_HIGH, GAIN_LOW_PREPARE, GAIN_LOW,
      GAIN_DIVIDE:                                    state_number = 4'd5;
      SCALE, SCALE_PRESET:                            state_number = 4'd6;
      ACQUIRE_RESTART, ACQUIRE_RELEASE, ACQUIRE:      state_number = 4'd7;
      LOCKED, TRIM_RATIO, TRIM_GAINS:                 state_number = 4'd8;
      FAILED:                                         state_number = 4'd9;
      OPEN:                                           state_number = 4'd10;
      default:                                        state_number = 4'd15;
    endcase

  // Reciprocals 4096 / n for n = 1 to 63, with 0 read as 1, as a constant table
  logic [12:0] reciprocals [64];

  for (genvar n = 0; n < 64; n++) begin : reciprocal_entry
    assign reciprocals[n] = (n == 0) ? 13'd4096 : 13'((8192 / n + 1) / 2);
  end

  function automatic logic [12:0] reciprocal(input logic [5:0] n);
    return reciprocals[n];
  endfunction

  // Distance of a count from the target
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

  logic [3:0]         band_bit;
  logic [3:0]         band_result;
  logic               band_zero_pass;
  logic               kept_any;
  logic               rejected_any;
  logic [8:0]         kept_count;
  logic [8:0]         rejected_count;

  logic [4:0]         code_bit;
  logic [4:0]         code_result;
  logic               code_zero_pass;
  logic [8:0]         first_count;
  logic [5:0]         slope_count;
  logic [9:0]         coarse_code;

  logic [15:0]        unit;
  logic signed [10:0] offset_high;
  logic signed [10:0] known_slow;
  logic signed [10:0] known_fast;
  logic               slow_known;
  logic               fast_known;
  logic signed [2:0]  low_scale;
  logic [3:0]         attempts;
  logic [9:0]         code_high;
  logic [9:0]         code_low;
  logic signed [20:0] ramp_high;
  logic signed [20:0] ramp_low;

  logic signed [35:0] preset_product;
  logic [16:0]        gain_measured;
  logic [13:0]        kp_ramp;
  logic [17:0]        ki_ramp;
  logic [13:0]        kp_lock;
  logic [17:0]        ki_lock;
  logic               lock_trimmed;
  logic [15:0]        gain_ratio;
  logic               ratio_known;
  logic [9:0]         anchor;
  logic               relocking;
  logic               recalibrated;
  logic [10:0]        lock_timer;
  logic               lock_timing;
  logic               lock_time_open;

  // Ramp meter
  logic              meter_clear;
  logic              meter_sample;
  logic [5:0]        meter_elapsed;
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

  // Ramp of the current run in half steps a cycle, Q.12, registered
  logic signed [20:0] run_ramp;
  logic [20:0]        run_ramp_magnitude;

  always_ff @(posedge clk)
    run_ramp <= 21'(meter_span) * signed'({8'd0, reciprocal(meter_cycles)});

  assign run_ramp_magnitude = run_ramp[20] ? 21'(-run_ramp) : 21'(run_ramp);

  // Step to the slow side: (SIDE_RAMP + |ramp|) x unit, unit in LSB per half step a cycle, Q.4
  logic [36:0] low_product;
  logic [20:0] low_step_base;
  logic [20:0] low_step;
  logic signed [11:0] code_low_next;

  always_ff @(posedge clk)
    low_product <= ((37'(SIDE_RAMP) << 12) + 37'(run_ramp_magnitude)) * 37'(unit);

  assign low_step_base = 21'(low_product >> 16);
  assign low_step = (low_scale >= 0) ? low_step_base << low_scale : low_step_base >> (-low_scale);
  assign code_low_next = (low_step > 21'(code_high)) ? 12'sd0
                       : 12'(signed'({2'b0, code_high})) - 12'(low_step);

  // Run verdicts
  logic run_long;
  logic run_falling;
  logic run_rising;

  assign run_long = meter_samples >= 6'(RUN_SAMPLES) || meter_span >= 8'(RUN_SPAN)
                    || meter_span <= -8'(RUN_SPAN);
  assign run_falling = meter_span <= -8'(MINIMUM_SPAN);
  assign run_rising = meter_span >= 8'(MINIMUM_SPAN);

  // Divider
  logic        divide_start;
  logic [31:0] dividend;
  logic [23:0] divisor;
  logic        divide_done;
  logic [16:0] quotient;

  serial_divider #(.DIVIDEND(32), .DIVISOR(24), .QUOTIENT(17)) divider (
    .clk, .rst_n, .start(divide_start), .dividend, .divisor,
    .busy(), .done(divide_done), .quotient
  );


  // Offsets for the fast side: 4 steps a cycle at a cold start, 12 at a relock, where the ring
  // may have moved either way since lock
  logic signed [10:0] offset_start;
  logic signed [10:0] relock_offset;
  logic [16:0]        relock_span;

  assign relock_span = 17'(unit) + 17'(unit >> 1);
  assign relock_offset = (relock_span < 17'd4) ? 11'sd4 : (relock_span > 17'd512) ? 11'sd512
                                                         : 11'(relock_span);
  assign offset_start = (unit >> 1 < 16'd4) ? 11'sd4 : (unit >> 1 > 16'd512) ? 11'sd512
                                                       : 11'(unit >> 1);

  function automatic logic signed [10:0] halfway(input logic signed [10:0] a,
                                                  input logic signed [10:0] b);
    return 11'((12'(a) + 12'(b)) >>> 1);
  endfunction

  logic signed [10:0] faster_offset;
  logic signed [10:0] slower_offset;

  // A ring too slow at the fast code: move up, by bisection once both ends are known
  assign faster_offset = fast_known ? halfway(offset_high, known_fast)
                       : (offset_high <= 0) ? 11'sd16
                       : (offset_high >= 11'sd256) ? 11'sd512 : offset_high <<< 1;
  // Too fast: move down
  assign slower_offset = slow_known ? halfway(offset_high, known_slow)
                       : (offset_high > 11'sd16) ? offset_high >>> 1
                       : (offset_high < -11'sd480) ? -11'sd512 : offset_high - 11'sd32;

  // Sequence
  task automatic fail(input logic [2:0] reason);
    state    <= FAILED;
    cal_fail <= 1'b1;
    cause    <= reason;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      kicks          <= '0;
      code           <= 10'd512;
      band_now       <= 4'd8;
      band_moves     <= '0;
      band_bit       <= '0;
      band_result    <= '0;
      band_zero_pass <= 1'b0;
      kept_any       <= 1'b0;
      rejected_any   <= 1'b0;
      kept_count     <= '0;
      rejected_count <= '0;
      code_bit       <= '0;
      code_result    <= '0;
      code_zero_pass <= 1'b0;
      first_count    <= '0;
      slope_count    <= '0;
      coarse_code    <= 10'd512;
      unit           <= '0;
      offset_high    <= '0;
      known_slow     <= '0;
      known_fast     <= '0;
      slow_known     <= 1'b0;
      fast_known     <= 1'b0;
      low_scale      <= '0;
      attempts       <= '0;
      code_high      <= 10'd512;
      code_low       <= 10'd512;
      ramp_high      <= '0;
      ramp_low       <= '0;
      preset_product <= '0;
      gain_measured  <= '0;
      kp_ramp        <= '0;
      ki_ramp        <= '0;
      kp_lock        <= '0;
      ki_lock        <= '0;
      lock_trimmed   <= 1'b0;
      gain_ratio     <= 16'd4096;
      ratio_known    <= 1'b0;
      anchor         <= 10'd512;
      relocking      <= 1'b0;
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
      divide_start   <= 1'b0;
      dividend       <= '0;
      divisor        <= '0;
      filter_enable  <= 1'b0;
      filter_preset  <= 10'd512;
    end else begin
      count_start  <= 1'b0;
      meter_clear  <= 1'b0;
      divide_start <= 1'b0;

      // Lock time and the bound on lock
      if (lock_time_open && lock_time != '1) lock_time <= lock_time + 16'd1;
      if (lock_timing && lock_timer != '1) lock_timer <= lock_timer + 11'd1;

      if (!enable) begin
        state         <= IDLE;
        locked        <= 1'b0;
        cal_fail      <= 1'b0;
        cause         <= CAUSE_NONE;
        filter_enable <= 1'b0;
        meter_sample  <= 1'b0;
      end else if (start) begin
        // Cold start
        state          <= BIAS;
        timer          <= 8'(BIAS_CYCLES - 1);
        kicks          <= '0;
        code           <= 10'd512;
        band_now       <= 4'd8;
        band_moves     <= '0;
        locked         <= 1'b0;
        cal_fail       <= 1'b0;
        cause          <= CAUSE_NONE;
        losses         <= '0;
        lock_time      <= '0;
        lock_time_open <= 1'b1;
        lock_timing    <= 1'b0;
        lock_trimmed   <= 1'b0;
        recalibrated   <= 1'b0;
        relocking      <= 1'b0;
        gain_ratio     <= 16'd4096;
        ratio_known    <= 1'b0;
        filter_enable  <= 1'b0;
        meter_sample   <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          // Bias step, with the ring and divider held
          BIAS:
            if (timer == 0) begin
              state <= RING_WAIT;
              timer <= 8'(RING_CYCLES - 1);
            end else begin
              timer <= timer - 8'd1;
            end

          KICK:
            if (timer == 0) begin
              state <= RING_WAIT;
              timer <= 8'(RING_CYCLES - 1);
            end else begin
              timer <= timer - 8'd1;
            end

          RING_WAIT:
            if (timer == 0) begin
              state <= CLOCK_WAIT;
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
                  state    <= OPEN;
                end else if (band_override) begin
                  band_now <= band_set;
                  start_code_search(1'b0);
                end else begin
                  state          <= BAND_SETTLE;
                  timer          <= 8'(SETTLE_CYCLES - 1);
                  band_bit       <= 4'b1000;
                  band_result    <= '0;
                  band_zero_pass <= 1'b0;
                  kept_any       <= 1'b0;
                  rejected_any   <= 1'b0;
                  band_now       <= 4'b1000;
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
          BAND_SETTLE:
            if (timer == 0) begin
              state       <= BAND_COUNT;
              count_start <= 1'b1;
            end else begin
              timer <= timer - 8'd1;
            end

          BAND_COUNT:
            if (count_done) begin
              if (band_zero_pass) begin
                // band 0 is the fastest there is, so it stands even when slow
                kept_any   <= 1'b1;
                kept_count <= count;
                choose_band(4'd0, count, rejected_count, rejected_any);
              end else begin
                logic [3:0] result;
                logic       keep;
                keep   = count >= TARGET;
                result = keep ? band_result | band_bit : band_result;
                if (keep) begin
                  kept_any   <= 1'b1;
                  kept_count <= count;
                end else begin
                  rejected_any   <= 1'b1;
                  rejected_count <= count;
                end
                band_result <= result;
                if (band_bit == 4'b0001) begin
                  if (!kept_any && !keep) begin
                    band_zero_pass <= 1'b1;
                    band_now       <= 4'd0;
                    state          <= BAND_SETTLE;
                    timer          <= 8'(SETTLE_CYCLES - 1);
                  end else begin
                    choose_band(result, keep ? count : kept_count,
                                keep ? rejected_count : count, rejected_any || !keep);
                  end
                end else begin
                  band_bit <= band_bit >> 1;
                  band_now <= result | (band_bit >> 1);
                  state    <= BAND_SETTLE;
                  timer    <= 8'(SETTLE_CYCLES - 1);
                end
              end
            end

          // Coarse code: top five bits, frequency rising with the code
          CODE_SETTLE:
            if (timer == 0) begin
              state       <= CODE_COUNT;
              count_start <= 1'b1;
            end else begin
              timer <= timer - 8'd1;
            end

          CODE_COUNT:
            if (count_done) begin
              // Count slope over the first two trials, 256 LSB apart
              if (code_bit == 5'b10000) first_count <= count;
              if (code_bit == 5'b01000)
                slope_count <= 6'((count > first_count) ? count - first_count
                                                        : first_count - count);
              if (code_zero_pass) begin
                kept_any <= 1'b1;
                finish_code_search(5'd0, count, rejected_count, rejected_any);
              end else begin
                logic [4:0] result;
                logic       keep;
                keep   = count <= TARGET;
                result = keep ? code_result | code_bit : code_result;
                if (keep) begin
                  kept_any   <= 1'b1;
                  kept_count <= count;
                end else begin
                  rejected_any   <= 1'b1;
                  rejected_count <= count;
                end
                code_result <= result;
                if (code_bit == 5'b00001) begin
                  if (!kept_any && !keep) begin
                    code_zero_pass <= 1'b1;
                    code           <= 10'd16;
                    state          <= CODE_SETTLE;
                    timer          <= 8'(SETTLE_CYCLES - 1);
                  end else begin
                    finish_code_search(result, keep ? count : kept_count,
                                       keep ? rejected_count : count, rejected_any || !keep);
                  end
                end else begin
                  code_bit <= code_bit >> 1;
                  code     <= {result | (code_bit >> 1), 5'd16};
                  state    <= CODE_SETTLE;
                  timer    <= 8'(SETTLE_CYCLES - 1);
                end
              end
            end

          // Gain: unit = 14.4 / slope_count LSB per half step a cycle (Q.4), from a count slope
          // of 0.03 g counts per LSB at a typical TDC step. It only places the codes.
          GAIN_PREPARE: begin
            relocking   <= 1'b0;
            unit        <= 16'((32'd230 * 32'(reciprocal(slope_count))) >> 12);
            state       <= GAIN_RESTART;
            attempts    <= '0;
            low_scale   <= '0;
            slow_known  <= 1'b0;
            fast_known  <= 1'b0;
            timer       <= 8'(RESTART_CYCLES);
          end

          GAIN_RESTART: begin
            // the first try takes its offset from the unit set just before
            if (timer == 8'(RESTART_CYCLES) && attempts == 0)
              offset_high <= relocking ? relock_offset : offset_start;
            code <= clamp_code(12'(signed'({2'b0, coarse_code})) + 12'(offset_high));
            code_high <= clamp_code(12'(signed'({2'b0, coarse_code})) + 12'(offset_high));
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
            logic ok, not_fast, too_fast, again;
            ok = 1'b0;
            not_fast = 1'b0;
            too_fast = 1'b0;
            again = 1'b0;
            if (meter_closed) begin
              if (meter_samples >= 6'd2 && run_falling && !meter_closed_late) ok = 1'b1;
              else if (meter_closed_late && !run_falling) not_fast = 1'b1;
              else if (meter_samples <= 6'd1 && !meter_closed_late) too_fast = 1'b1;
              else again = 1'b1;
            end else if (meter_samples != 0 && run_long) begin
              if (run_falling) ok = 1'b1;
              else not_fast = 1'b1;
            end else if (meter_elapsed >= 6'(HIGH_TIMEOUT)) begin
              if (meter_samples != 0 && run_falling) ok = 1'b1;
              else if (meter_samples == 0 && meter_seen_early) too_fast = 1'b1;
              else not_fast = 1'b1;
            end

            if (ok) begin
              // the ramp register follows the meter a cycle late
              state        <= GAIN_LOW_PREPARE;
              timer        <= 8'd2;
              meter_sample <= 1'b0;
            end else if (not_fast || too_fast || again) begin
              meter_sample <= 1'b0;
              if ((not_fast && code_high == 10'd1023) || (too_fast && code_high == 10'd0)) begin
                // the code has run out of range: the band must move
                relocking <= 1'b0;
                move_band(not_fast);
              end else if (attempts == 4'(GAIN_ATTEMPTS - 1)) begin
                if (!relocking) begin
                  fail(CAUSE_GAIN);
                end else if (recalibrated) begin
                  fail(CAUSE_LOCK);
                end else begin
                  // The ring moved too far for a relock: calibrate again from the code search.
                  // This search runs even with code_override, since CODE_SET was what failed.
                  recalibrated <= 1'b1;
                  relocking    <= 1'b0;
                  start_code_search(1'b1);
                end
              end else begin
                attempts <= attempts + 4'd1;
                if (not_fast) begin
                  known_slow  <= offset_high;
                  slow_known  <= 1'b1;
                  offset_high <= faster_offset;
                end else if (too_fast) begin
                  known_fast  <= offset_high;
                  fast_known  <= 1'b1;
                  offset_high <= slower_offset;
                end
                state <= GAIN_RESTART;
                timer <= 8'(RESTART_CYCLES);
              end
            end
          end

          GAIN_LOW_PREPARE: begin
            if (timer == 8'd2) ramp_high <= run_ramp;
            if (relocking && timer == 8'd1) begin
              // g is known: straight to the preset for the jump
              preset_product <= 36'(-(36'(ramp_high)) - PRESET_RAMP) * signed'({22'd0, kp_ramp});
              state          <= SCALE_PRESET;
            end else if (timer == 0) begin
              code         <= clamp_code(code_low_next);
              code_low     <= clamp_code(code_low_next);
              state        <= GAIN_LOW;
              meter_clear  <= 1'b1;
              timer        <= 8'(SKIP_SAMPLES);
            end else begin
              timer <= timer - 8'd1;
            end
          end

          // Slow side: the edge starts just early of the window and must rise through it
          GAIN_LOW:
            if (timer != 0) begin
              timer       <= timer - 8'd1;
              meter_clear <= 1'b1;
              if (timer == 8'd1) meter_sample <= 1'b1;
            end else begin
              logic ok, not_slow, too_slow, again;
              ok = 1'b0;
              not_slow = 1'b0;
              too_slow = 1'b0;
              again = 1'b0;
              if (meter_closed) begin
                if (meter_samples >= 6'd2 && run_rising && meter_closed_late) ok = 1'b1;
                else if (!meter_closed_late && !run_rising) not_slow = 1'b1;
                else if (meter_samples <= 6'd1 && meter_closed_late) too_slow = 1'b1;
                else again = 1'b1;
              end else if (meter_samples != 0 && run_long) begin
                if (run_rising) ok = 1'b1;
                else not_slow = 1'b1;
              end else if (meter_elapsed >= 6'(LOW_TIMEOUT)) begin
                if (meter_samples != 0 && run_rising) ok = 1'b1;
                else if (meter_samples == 0 && meter_seen_late) too_slow = 1'b1;
                else not_slow = 1'b1;
              end

              if (ok) begin
                state        <= GAIN_DIVIDE;
                timer        <= 8'd2;
                meter_sample <= 1'b0;
              end else if (not_slow || too_slow || again) begin
                meter_sample <= 1'b0;
                if (attempts == 4'(GAIN_ATTEMPTS - 1)) begin
                  fail(CAUSE_GAIN);
                end else begin
                  attempts <= attempts + 4'd1;
                  if (not_slow && low_scale != 3'sd3) low_scale <= low_scale + 3'sd1;
                  if (too_slow && low_scale != -3'sd2) low_scale <= low_scale - 3'sd1;
                  // Stuck early: the edge can come back by itself at a lower code. Anything
                  // else starts over from a restart.
                  if (not_slow && !meter_seen_late && meter_samples == 0) begin
                    state <= GAIN_LOW_PREPARE;
                    timer <= 8'd0;
                  end else begin
                    state <= GAIN_RESTART;
                    timer <= 8'(RESTART_CYCLES);
                  end
                end
              end
            end

          // g = (ramp_low - ramp_high) / (2 s) in steps; Q1.15 is 4 x the Q.12 difference / s
          GAIN_DIVIDE: begin
            if (timer == 8'd2) ramp_low <= run_ramp;
            if (timer == 8'd1) begin
              if (ramp_low - ramp_high < 21'sd32768) begin
                // less than 4 steps a cycle between the sides: widen and measure again
                if (attempts == 4'(GAIN_ATTEMPTS - 1)) begin
                  fail(CAUSE_GAIN);
                end else begin
                  attempts  <= attempts + 4'd1;
                  if (low_scale != 3'sd3) low_scale <= low_scale + 3'sd1;
                  state <= GAIN_RESTART;
                  timer <= 8'(RESTART_CYCLES);
                end
              end else begin
                dividend     <= 32'(ramp_low - ramp_high) << 2;
                divisor      <= 24'(code_high - code_low);
                divide_start <= 1'b1;
              end
            end
            if (timer != 0) begin
              timer <= timer - 8'd1;
            end else if (divide_done) begin
              gain_measured <= quotient;
              if (quotient < GAIN_MIN || quotient > GAIN_MAX) begin
                fail(CAUSE_GAIN);
              end else begin
                dividend     <= KP_NUMERATOR;
                divisor      <= 24'(quotient);
                divide_start <= 1'b1;
                state        <= SCALE;
              end
            end
          end

          // Kp = 0.084 / g, KI = 0.0075 Kp = 1.92 Kp in their formats
          SCALE:
            if (divide_done) begin
              logic [13:0] kp_new;
              kp_new  = (quotient > 17'd16383) ? 14'd16383 : 14'(quotient);
              kp_ramp <= kp_new;
              ki_ramp <= (18'(kp_new) << 1) - ((18'(kp_new) * 18'd5) >> 6);
              preset_product <= 36'(-(36'(ramp_high)) - PRESET_RAMP) * signed'({22'd0, kp_new});
              state   <= SCALE_PRESET;
            end

          // Preset 6 steps a cycle fast of lock: code_high - (|ramp_high| - 6 steps) / g, with
          // 1 / (2 g) = Kp / 172 and the ramp in Q.12 half steps, so the factor is 381 / 2^28
          SCALE_PRESET: begin
            logic signed [45:0] product;
            logic signed [11:0] shift;
            product = 46'(preset_product) * 46'sd381;
            shift = 12'(product >>> 28);
            filter_preset <= clamp_code(12'(signed'({2'b0, code_high})) - shift);
            state         <= ACQUIRE_RESTART;
            timer         <= 8'(RESTART_CYCLES - 1);
            filter_enable <= 1'b0;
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
              state          <= ACQUIRE;
              filter_enable  <= 1'b1;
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
            end else if (floor_loss || ceiling_loss) begin
              move_band(ceiling_loss);
            end else if (lock_timer >= 11'(LOCK_LIMIT)) begin
              code <= filter_code;
              fail(CAUSE_LOCK);
              filter_enable <= 1'b0;
            end else if (jump_enable && filter_tracking && !filter_jumped) begin
              // no ramp came through the window: search again from the code reached
              anchor <= filter_code;
              start_relock(filter_code);
            end
          end

          LOCKED, TRIM_RATIO, TRIM_GAINS: begin
            if (!sample_saturated) anchor <= filter_code;
            if (saturation_loss) begin
              locked      <= 1'b0;
              losses      <= (losses == '1) ? losses : losses + 3'd1;
              lock_timer  <= '0;
              lock_timing <= 1'b1;
              // lost at a clamp: the code cannot follow in this band, so do not search in it
              if (filter_at_floor || filter_at_ceiling) move_band(filter_at_ceiling);
              else start_relock(anchor);
            end else if (floor_loss || ceiling_loss) begin
              locked <= 1'b0;
              losses <= (losses == '1) ? losses : losses + 3'd1;
              move_band(ceiling_loss);
            end else begin
              case (state)
                LOCKED:
                  // The window sums 2 A Kp G half steps a sample for a loop gain G, so
                  // G / g = correlation x 2^22 / (A Kp g) with Kp and g as words, in Q4.12
                  if (trim_done && correlation > 0) begin
                    dividend     <= 32'(correlation) << 10;
                    divisor      <= 24'(((36'(dither_select) + 36'd1) * 36'(kp)
                                         * 36'(gain_measured)) >> 12);
                    divide_start <= 1'b1;
                    state        <= TRIM_RATIO;
                  end
                TRIM_RATIO:
                  if (divide_done) begin
                    logic [15:0] ratio;
                    ratio = (quotient < 17'd2048) ? 16'd2048
                          : (quotient > 17'd16383) ? 16'd16383 : 16'(quotient);
                    // the first window is taken as it is, later ones are averaged in
                    ratio = ratio_known ? 16'((17'(gain_ratio) + 17'(ratio)) >> 1) : ratio;
                    gain_ratio   <= ratio;
                    ratio_known  <= 1'b1;
                    dividend     <= 32'(kp_ramp) << 12;
                    divisor      <= 24'(ratio);
                    divide_start <= 1'b1;
                    state        <= TRIM_GAINS;
                  end
                TRIM_GAINS:
                  if (divide_done) begin
                    logic [13:0] kp_new;
                    kp_new  = (quotient > 17'd16383) ? 14'd16383 : 14'(quotient);
                    kp_lock <= kp_new;
                    ki_lock <= (18'(kp_new) << 1) - ((18'(kp_new) * 18'd5) >> 6);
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
  // The nearer of the last kept and the last rejected trial wins. The last rejected band is
  // always the kept one plus one, because a binary search only ever rejects downwards.
  task automatic choose_band(input logic [3:0] result, input logic [8:0] kept,
                             input logic [8:0] rejected, input logic rejected_valid);
    logic [3:0] chosen;
    chosen = (rejected_valid && result != 4'd15 && distance(rejected) < distance(kept))
           ? result + 4'd1 : result;
    band_now <= chosen;
    start_code_search(1'b0);
  endtask

  task automatic start_code_search(input logic search);
    if (code_override && !search) begin
      coarse_code <= code_set;
      code        <= code_set;
      slope_count <= 6'd3;
      after_code_search(code_set);
    end else begin
      state          <= CODE_SETTLE;
      timer          <= 8'(SETTLE_CYCLES - 1);
      code_bit       <= 5'b10000;
      code_result    <= '0;
      code_zero_pass <= 1'b0;
      kept_any       <= 1'b0;
      rejected_any   <= 1'b0;
      code           <= {5'b10000, 5'd16};
    end
  endtask

  task automatic finish_code_search(input logic [4:0] result, input logic [8:0] kept,
                                    input logic [8:0] rejected, input logic rejected_valid);
    logic       upper;
    logic [4:0] chosen;
    logic [8:0] chosen_count;
    upper = rejected_valid && result != 5'd31 && distance(rejected) < distance(kept);
    chosen = upper ? result + 5'd1 : result;
    chosen_count = upper ? rejected : kept;
    code        <= {chosen, 5'd16};
    coarse_code <= {chosen, 5'd16};
    // A code at either end still more than two counts off: the neighbouring band
    if (chosen == 5'd31 && chosen_count + 9'd2 < TARGET)
      move_band(1'b1);
    else if (chosen == 5'd0 && chosen_count > TARGET + 9'd2)
      move_band(1'b0);
    else
      after_code_search({chosen, 5'd16});
  endtask

  task automatic after_code_search(input logic [9:0] coarse);
    lock_timer  <= '0;
    lock_timing <= 1'b1;
    if (gain_override) begin
      gain_measured <= 17'(gain_set);
      kp_ramp       <= kp_set;
      ki_ramp       <= {2'b0, ki_set};
      filter_preset <= clamp_code(12'(signed'({2'b0, coarse}))
                                  + 12'((24'(kp_set) * 24'd143) >> 11));
      state         <= ACQUIRE_RESTART;
      timer         <= 8'(RESTART_CYCLES - 1);
      filter_enable <= 1'b0;
    end else begin
      state <= GAIN_PREPARE;
    end
  endtask

  // Relock: the fast-side search of the gain trim from the last locked code, with the unit
  // 1 / (2 g) = Kp / 172 in Q.4 taken from the trimmed g
  task automatic start_relock(input logic [9:0] from_code);
    relocking     <= 1'b1;
    coarse_code   <= from_code;
    unit          <= 16'((32'(kp_ramp) * 32'd3) >> 5);
    attempts      <= '0;
    slow_known    <= 1'b0;
    fast_known    <= 1'b0;
    filter_enable <= 1'b0;
    state         <= GAIN_RESTART;
    timer         <= 8'(RESTART_CYCLES);
  endtask

  // Faster ring (lower band) for a code stuck high, slower for a code stuck low
  task automatic move_band(input logic faster);
    filter_enable <= 1'b0;
    locked        <= 1'b0;
    if (band_moves == 2'(BAND_MOVES) || (faster && band_now == 4'd0)
        || (!faster && band_now == 4'd15)) begin
      code <= filter_enable ? filter_code : code;
      fail(CAUSE_BAND);
    end else begin
      band_moves <= band_moves + 2'd1;
      band_now   <= faster ? band_now - 4'd1 : band_now + 4'd1;
      start_code_search(1'b0);
    end
  endtask

  // Outputs
  logic filter_running;
  assign filter_running = state == ACQUIRE || state == LOCKED || state == TRIM_RATIO
                          || state == TRIM_GAINS;

  always_comb begin
    settle   = state == IDLE || state == BIAS;
    ring_rst = state == IDLE || state == BIAS || state == KICK;
    div_rst  = state == IDLE || state == BIAS || state == KICK || state == RING_WAIT
               || state == GAIN_RESTART || state == ACQUIRE_RESTART;
    clock_check = state == BIAS || state == KICK || state == RING_WAIT || state == CLOCK_WAIT
                  || state == CLOCK_COUNT;
    band     = band_now;
    dac_code = filter_running ? filter_code
             : (state == ACQUIRE_RESTART || state == ACQUIRE_RELEASE) ? filter_preset
             : (state == OPEN) ? code_set : code;
    if (state == OPEN) band = band_set;
  end

  assign monitor_run = state == ACQUIRE || filter_running;
  assign trim_run = lock_gain_enable && !gain_override
                    && (state == LOCKED || state == TRIM_RATIO || state == TRIM_GAINS);
  assign kp = gain_override ? kp_set : (lock_trimmed && locked) ? kp_lock : kp_ramp;
  assign ki = gain_override ? {2'b0, ki_set} : (lock_trimmed && locked) ? ki_lock : ki_ramp;
  assign gain = 16'(gain_measured);
  assign lock_gain = gain_ratio;
endmodule
