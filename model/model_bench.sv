// Real-number model of the analog blocks closed around the logic, run case by case from a file.
// Every block gives the time of its next event, and each tick of the harness moves the whole model
// to the earliest one, so edges keep their real times without a fixed step. The logic sees its
// clocks change at those times and its outputs reach the blocks code_delay later.
module model_bench
  import model_pkg::*;
  import model_setup::*;
(
  input logic tick
);
  localparam int FIELDS = 46;
  localparam int LOCK_CYCLES = 64;
  localparam real LOCK_STEPS = 3.0;
  localparam int REPORTED = 3;
  localparam int LOSS_CYCLES = 16;

  // Case fields, in the order that oliphase/model_run.py writes them
  localparam int F_ID = 0, F_MODE = 1, F_N = 2, F_CYCLES = 3, F_START = 4, F_DRAW = 5,
                 F_SPEED = 6, F_GAIN = 7, F_GAIN_CYCLE = 8, F_NOISE = 9, F_SEED = 10,
                 F_SILENT = 11, F_RECORD = 12, F_EDGES_FROM = 13, F_STEP_CYCLE = 14,
                 F_STEP_SPEED = 15, F_STEP_PHASE = 16, F_TONES = 17, F_TONE = 18,
                 F_ORDER = 30, F_BAND = 31, F_CODE = 32, F_KP = 33, F_KI = 34, F_GAIN_WORD = 35,
                 F_JUMP = 36, F_WRITE_N = 37, F_CONTROL = 38, F_TONES_FROM = 39,
                 F_RECORD_FROM = 40, F_STEP_STATE = 41, F_RAMP_CYCLE = 42,
                 F_RAMP_LENGTH = 43, F_RAMP_CHANGE = 44, F_MARK = 45;
  localparam int MARK = 777;
  localparam int MODE_COLD = 0, MODE_PRESET = 1;

  // Files
  int    parameter_file;
  int    case_file;
  int    summary_file;
  int    trajectory_file;
  int    ring_edge_file;
  string path;

  // Case
  real  field [FIELDS];
  int   case_id;
  int   mode;
  int   divide;
  int   cycles;
  int   record;
  int   edges_from;
  int   step_cycle;
  real  base_speed;
  int   ramp_cycle;
  int   ramp_length;
  int   gain_cycle;
  int   tones;
  real  tone_frequency [4];
  real  tone_amplitude [4];
  real  tone_phase [4];

  // Parameters
  function automatic real read_number(int handle, string what);
    real value;
    int  got;
    got = $fscanf(handle, "%f", value);
    if (got != 1) begin
      $display("model: %s is missing or garbled", what);
      $fatal(1, "model: unreadable input");
    end
    return value;
  endfunction

  task automatic load_parameters();
    int draws;
    tdc_step   = read_number(parameter_file, "tdc_step");
    tdc_offset = read_number(parameter_file, "tdc_offset");
    tdc_timeout = read_number(parameter_file, "tdc_timeout");
    pfd_reset  = read_number(parameter_file, "pfd_reset");
    for (int index = 0; index < BANDS; index++) begin
      band_a[index]        = read_number(parameter_file, "band_a");
      band_b[index]        = read_number(parameter_file, "band_b");
      band_c[index]        = read_number(parameter_file, "band_c");
      band_floor[index]    = read_number(parameter_file, "band_floor");
      band_exponent[index] = read_number(parameter_file, "band_exponent");
    end
    ring_start     = read_number(parameter_file, "ring_start");
    code_delay     = read_number(parameter_file, "code_delay");
    divider_delay  = read_number(parameter_file, "divider_delay");
    divider_first  = int'(read_number(parameter_file, "divider_first"));
    divider_high   = read_number(parameter_file, "divider_high");
    bias_interval  = read_number(parameter_file, "bias_interval");
    bias_injection = read_number(parameter_file, "bias_injection");
    bias_slow      = read_number(parameter_file, "bias_slow");
    bias_drift     = read_number(parameter_file, "bias_drift");
    for (int index = 0; index < BIAS_POINTS; index++)
      bias_level[index] = read_number(parameter_file, "bias_level");
    ring_jitter_cycle = read_number(parameter_file, "ring_jitter_cycle");
    current_noise     = read_number(parameter_file, "current_noise");
    draws = int'(read_number(parameter_file, "draws"));
    if (draws < 1 || draws > DRAWS) $fatal(1, "model: %0d DAC draws", draws);
    for (int index = 0; index < draws; index++)
      for (int code = 0; code < CODES; code++)
        dac_current[index][code] = read_number(parameter_file, "dac_current");
    for (int index = draws; index < DRAWS; index++) dac_current[index] = dac_current[0];
    if (int'(read_number(parameter_file, "end mark")) != MARK)
      $fatal(1, "model: the parameter file does not end where expected");
  endtask

  function automatic logic read_case();
    int got;
    real value;
    got = $fscanf(case_file, "%f", value);
    if (got != 1) return 1'b0;
    field[0] = value;
    for (int index = 1; index < FIELDS; index++) field[index] = read_number(case_file, "case field");
    if (int'(field[F_MARK]) != MARK) $fatal(1, "model: case %0d has the wrong length", int'(field[0]));
    case_id    = int'(field[F_ID]);
    mode       = int'(field[F_MODE]);
    divide     = int'(field[F_N]);
    cycles     = int'(field[F_CYCLES]);
    draw       = int'(field[F_DRAW]);
    base_speed = field[F_SPEED];
    speed      = base_speed;
    gain_factor = field[F_GAIN];
    gain_cycle = int'(field[F_GAIN_CYCLE]);
    noise_on   = int'(field[F_NOISE]);
    seed       = longint'(field[F_SEED]) * 64'd2654435761 + 64'd1;
    silent_divider = int'(field[F_SILENT]);
    record     = int'(field[F_RECORD]);
    edges_from = int'(field[F_EDGES_FROM]);
    step_cycle = int'(field[F_STEP_CYCLE]);
    ramp_cycle = int'(field[F_RAMP_CYCLE]);
    ramp_length = int'(field[F_RAMP_LENGTH]);
    if (ramp_cycle >= 0 && ramp_length < 1)
      $fatal(1, "model: case %0d ramps over %0d cycles", case_id, ramp_length);
    tones      = int'(field[F_TONES]);
    for (int index = 0; index < 4; index++) begin
      tone_frequency[index] = field[F_TONE + 3 * index];
      tone_amplitude[index] = field[F_TONE + 3 * index + 1];
      tone_phase[index]     = field[F_TONE + 3 * index + 2];
    end
    bias_start = (mode == MODE_COLD) ? 1.0 : bias_drift;
    edge_file  = 0;
    return 1'b1;
  endfunction

  initial begin
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: +parameters= is missing");
    parameter_file = $fopen(path, "r");
    if (parameter_file == 0) $fatal(1, "model: cannot open %s", path);
    load_parameters();
    $fclose(parameter_file);
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "model: +cases= is missing");
    case_file = $fopen(path, "r");
    if (case_file == 0) $fatal(1, "model: cannot open %s", path);
    if (!$value$plusargs("summary=%s", path)) $fatal(1, "model: +summary= is missing");
    summary_file = $fopen(path, "w");
    trajectory_file = 0;
    if ($value$plusargs("trajectory=%s", path)) trajectory_file = $fopen(path, "w");
    ring_edge_file = 0;
    if ($value$plusargs("edges=%s", path)) ring_edge_file = $fopen(path, "w");
  end

  // Share of the speed ramp in effect over cycle AT, which grows by equal steps from ramp_cycle on
  // and is whole from ramp_cycle + ramp_length - 1
  function automatic real ramp_share(int at);
    if (ramp_cycle < 0 || at < ramp_cycle) return 0.0;
    if (at - ramp_cycle + 1 >= ramp_length) return 1.0;
    return real'(at - ramp_cycle + 1) / real'(ramp_length);
  endfunction

  // Reference with its phase modulation and phase step
  function automatic real reference_time(int cycle, real origin);
    real time_at;
    time_at = origin + real'(cycle) * REFERENCE_PERIOD;
    for (int index = 0; index < tones && cycle >= int'(field[F_TONES_FROM]); index++)
      time_at = time_at + tone_amplitude[index]
                * $sin(6.283185307179586 * tone_frequency[index] * real'(cycle) * REFERENCE_PERIOD
                       + tone_phase[index]);
    if (step_cycle >= 0 && cycle >= step_cycle) time_at = time_at + field[F_STEP_PHASE];
    return time_at;
  endfunction

  // Scheduler
  logic  loading = 1'b1;
  logic  restart = 1'b0;
  real   now;
  real   previous;
  real   origin;
  real   rise_at;
  real   fall_at;
  int    cycle;
  logic  ref_clk = 1'b0;
  logic  ref_rising;

  // Power-up
  // An asynchronous reset acts only at its edge in this simulator, and the logic's flops start at
  // zero with their reset already low. The first case would then leave them unreset until its
  // first reference edge, while every later case resets them at its restart. Two reference edges
  // with the logic's reset released, ahead of the first case, make every restart reset it alike.
  localparam int WAKE_TICKS = 4;
  int   wake_ticks = 0;
  logic waking;

  assign waking = wake_ticks < WAKE_TICKS;

  // Logic outputs on their way to the blocks: code, band, n, settle, ring_rst, div_rst
  logic [21:0] outputs;
  logic [21:0] seen;
  logic [21:0] pending;
  logic [21:0] held;
  logic [21:0] applied;
  logic [21:0] pending_next;
  real         apply_at;
  real         apply_next;
  logic        changed;

  // Blocks
  real         ring_phase;
  real         ring_frequency;
  real         ring_updated;
  logic        ring_running;
  real         ring_next;
  real         bias;
  logic        fb;
  logic        fb_rising;
  real         divider_next;
  logic [15:0] tdc_q;
  logic        tdc_lead;
  logic        tdc_sat;
  real         tdc_next;
  logic        force_gain;

  assign changed = outputs != seen;
  assign apply_next = changed ? previous + code_delay : apply_at;
  assign pending_next = changed ? outputs : pending;

  // Ring noise can move a predicted divided edge behind the last event, and time never runs back
  always_comb begin
    now = earliest(earliest(rise_at, fall_at), earliest(ring_next, divider_next));
    now = earliest(now, earliest(tdc_next, apply_next));
    if (now < previous) now = previous;
  end

  assign applied = (apply_next <= now) ? pending_next : held;
  assign ref_rising = rise_at <= now;

  bias_model bias_block (
    .tick, .restart, .now, .settle(applied[2]), .level(bias)
  );

  ring_model ring_block (
    .tick, .restart, .now, .code(applied[21:12]), .band(applied[11:8]), .rst(applied[1]), .bias,
    .reference_edge(ref_rising), .force_gain,
    .phase(ring_phase), .frequency(ring_frequency), .updated(ring_updated),
    .running(ring_running), .next_event(ring_next)
  );

  divider_model divider_block (
    .tick, .restart, .now, .rst(applied[0]), .n(applied[7:3]), .ring_phase, .ring_frequency,
    .ring_updated, .ring_running, .fb, .rising(fb_rising), .next_event(divider_next)
  );

  // A preset run places the reference on the second divided edge, so the TDC is held until the
  // first one has passed, which it would otherwise pair with the next reference edge.
  logic tdc_restart;
  assign tdc_restart = restart || (mode == MODE_PRESET && origin >= NEVER);

  tdc_model tdc_block (
    .tick, .restart(tdc_restart), .now, .ref_edge(ref_rising), .fb_edge(fb_rising), .q(tdc_q),
    .lead(tdc_lead), .sat(tdc_sat), .next_event(tdc_next)
  );

  // Logic under test
  logic [9:0] code;
  logic [3:0] band;
  logic [4:0] div_n;
  logic       settle;
  logic       ring_rst;
  logic       div_rst;
  logic       locked;
  logic       cal_fail;
  logic [3:0] cause;
  logic [7:0] state;
  logic [15:0] readback [16];
  logic [27:0] integrator_word;
  logic        jump_done;

`ifdef FILTER_ONLY
  // The loop filter alone, as the loop bench runs it: reset until the first reference edge
  logic started;
  logic tracking;
  logic jumped;

  always_ff @(posedge ref_clk or posedge restart)
    if (restart) started <= 1'b0;
    else started <= 1'b1;

  filter_alone filter (
    .clk(ref_clk), .rst_n(started), .enable(started), .tdc_q, .tdc_lead, .tdc_sat,
    .kp(14'(int'(field[F_KP]))), .ki(18'(int'(field[F_KI]))),
    .gain(16'(int'(field[F_GAIN_WORD]))), .jump_enable(field[F_JUMP] != 0.0),
    .preset(10'(int'(field[F_CODE]))), .order(2'(int'(field[F_ORDER]))), .code, .tracking,
    .jumped, .missed(), .error(), .saturated(), .at_floor(), .at_ceiling()
  );

  assign band = 4'(int'(field[F_BAND]));
  assign div_n = 5'(divide);
  assign settle = 1'b0;
  assign ring_rst = 1'b0;
  assign div_rst = 1'b0;
  assign locked = 1'b0;
  assign cal_fail = 1'b0;
  assign cause = '0;
  assign state = {6'd0, jumped, tracking};
  assign integrator_word = filter.filter.integrator;
  assign jump_done = jumped;
  always_comb for (int index = 0; index < 16; index++) readback[index] = '0;
`else
  // The logic top, reset for two cycles and then set up through its registers. Writes and reads
  // change at the falling edge, half a cycle ahead of the edge that takes them.
  localparam int STATUS = 2, DIVIDER = 1, CONTROL = 0;
  localparam int SETTINGS [5] = '{F_BAND, F_CODE, F_GAIN_WORD, F_KP, F_KI};
  // CONTROL bits that use each of them: the band, code and gain overrides, and the open loop
  localparam logic [15:0] SETTING_BITS [5] = '{16'h24, 16'h28, 16'h10, 16'h10, 16'h10};
  logic        rst_n;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
  logic [15:0] reg_rdata;
  logic [3:0]  reading;

  assign integrator_word = logic_top.filter.integrator;
  assign jump_done = logic_top.filter.jumped;

  oliphase_logic logic_top (
    .ref_clk, .rst_n(rst_n || waking), .div_clk(fb), .tdc_q, .tdc_lead, .tdc_sat, .reg_addr,
    .reg_wdata, .reg_write, .reg_rdata, .dac_code(code), .band, .div_n, .settle, .ring_rst,
    .div_rst, .locked, .cal_fail
  );

  function automatic logic [15:0] control_word();
    if (field[F_CONTROL] != 0.0) return 16'(int'(field[F_CONTROL]));
    return 16'h0701 | (16'(int'(field[F_ORDER])) << 6);
  endfunction

`ifdef DRIVER
  // Bus of the C driver. The harness sets a request through these DPI functions and advances the
  // model, and the falling edge puts it on the bus as the fixed schedule below does.
  logic        request_reset = 1'b1;
  logic [3:0]  request_addr = 4'(STATUS);
  logic [15:0] request_data = '0;
  logic        request_write = 1'b0;

  export "DPI-C" function driver_request;
  export "DPI-C" function driver_reset;
  export "DPI-C" function driver_data;
  export "DPI-C" function driver_cycle;
  export "DPI-C" function driver_case;
  export "DPI-C" function driver_end_case;

  function void driver_request(input int address, input int data, input int write);
    request_addr  = 4'(address);
    request_data  = 16'(data);
    request_write = write != 0;
  endfunction

  function void driver_reset(input int asserted);
    request_reset = asserted != 0;
  endfunction

  function int driver_data();
    return int'(reg_rdata);
  endfunction

  function int driver_cycle();
    return cycle;
  endfunction

  function int driver_case();
    return loading ? -1 : case_id;
  endfunction

  // The case ends at the next rising edge
  function void driver_end_case();
    cycles = cycle;
  endfunction

`endif

  always_ff @(negedge ref_clk or posedge restart) begin
    if (restart) begin
      rst_n     <= 1'b0;
      reg_addr  <= 4'(STATUS);
      reg_wdata <= '0;
      reg_write <= 1'b0;
    end else begin
`ifdef DRIVER
      rst_n     <= !request_reset;
      reg_addr  <= request_addr;
      reg_wdata <= request_data;
      reg_write <= request_write;
`else
      rst_n     <= cycle >= 2;
      reg_write <= 1'b0;
      reg_addr  <= 4'(STATUS);
      if (cycle == 4) begin
        reg_addr  <= 4'(DIVIDER);
        reg_wdata <= 16'(divide);
        reg_write <= 1'b1;
      end else if (cycle == 5 && field[F_WRITE_N] != 0.0) begin
        reg_addr  <= 4'(DIVIDER);
        reg_wdata <= 16'(int'(field[F_WRITE_N]));
        reg_write <= 1'b1;
      end else if (cycle >= 6 && cycle <= 10 && (control_word() & SETTING_BITS[cycle - 6]) != 0) begin
        // Override values: BAND_SET, CODE_SET, GAIN_SET, KP_SET, KI_SET
        reg_addr  <= 4'(cycle + 2);
        reg_wdata <= 16'(int'(field[SETTINGS[cycle - 6]]));
        reg_write <= 1'b1;
      end else if (cycle == 11) begin
        reg_addr  <= 4'(CONTROL);
        reg_wdata <= control_word();
        reg_write <= 1'b1;
      end else if (cycle >= cycles - 18 && cycle <= cycles - 3) begin
        reg_addr <= 4'(cycles - 3 - cycle);
      end
`endif
    end
  end

  // What each register read back, the address taken one cycle before the data
  always_ff @(posedge ref_clk) begin
    reading <= reg_addr;
    readback[reading] <= reg_rdata;
  end

  assign cause = 4'(readback[STATUS][4:2]);
  assign state = 8'(readback[STATUS][9:6]);
`endif

  assign outputs = {code, band, div_n, settle, ring_rst, div_rst};

  // Phase error of each reference edge against the nearest divided edge
  localparam real MISSING = 1.0;
  real  error_now;
  real  error_next;
  real  last_rise;
  real  ring_at_rise;
  int   good_run;
  int   locked_run_start;
  int   lock_start;
  int   failures;
  int   ever_failed;
  int   ring_count;
  int   outside;
  int   clamped;
  logic [3:0] last_band;
  int   divided_edges;
  real  worst_locked;
  real  tone_cos;
  real  tone_sin;
  int   tone_count;
  int   tone_missing;
  logic cal_fail_seen;
  logic stepped;

  function automatic real ring_now();
    if (!ring_running) return ring_phase;
    return ring_phase + ring_frequency * (now - ring_updated);
  endfunction

  task automatic check(logic ok, string what);
    if (!ok) begin
      failures = failures + 1;
      if (failures <= REPORTED)
        $display("model: case %0d cycle %0d: %s", case_id, cycle, what);
    end
  endtask

  task automatic close_cycle();
    real  error;
    real  angle;
    real  divided;
    logic good;
    error = error_now;
    ring_count = int'($floor(ring_now())) - int'($floor(ring_at_rise));
    good = error < MISSING && error <= LOCK_STEPS * tdc_step && error >= -LOCK_STEPS * tdc_step
           && ring_count == divide;
    good_run = good ? good_run + 1 : 0;
    if (good_run == 1) lock_start = cycle - 1;

    // Lock state
    if (locked && (locked_run_start < 0)) locked_run_start = cycle - 1;
    if (!locked) locked_run_start = -1;
    if (cal_fail) cal_fail_seen = 1'b1;
    check(!(locked && cal_fail), "locked and cal_fail together");
    check(!(locked && cal_fail_seen), "locked after a calibration failure");
    if (locked && cycle > 1) check(band == last_band, "band changed while locked");
    last_band = band;
    // Loss of lock takes up to 16 cycles to be seen, so only a longer run out of lock fails
    outside = (locked && !(error < MISSING && error <= 16.0 * tdc_step
                           && error >= -16.0 * tdc_step && ring_count == divide))
              ? outside + 1 : 0;
    check(outside <= LOSS_CYCLES, "locked with the phase out of the TDC window or a slipped cycle");
    clamped = (locked && (held[21:12] == 10'd0 || held[21:12] == 10'd1023)) ? clamped + 1 : 0;
    check(clamped <= LOSS_CYCLES, "locked with the code at a clamp");
    if (locked) begin
      worst_locked = (error < MISSING && (error > worst_locked || -error > worst_locked))
                     ? ((error > 0.0) ? error : -error) : worst_locked;
    end

    // Lock-in of the divided edges' modulation at the first tone over the record
    if (tones > 0 && cycle - 1 >= int'(field[F_RECORD_FROM])) begin
      if (error < MISSING) begin
        angle = 6.283185307179586 * tone_frequency[0] * real'(cycle - 1) * REFERENCE_PERIOD;
        divided = error + reference_time(cycle - 1, origin) - origin
                  - real'(cycle - 1) * REFERENCE_PERIOD;
        tone_cos = tone_cos + divided * $cos(angle);
        tone_sin = tone_sin + divided * $sin(angle);
        tone_count = tone_count + 1;
      end else begin
        tone_missing = tone_missing + 1;
      end
    end

    if (trajectory_file != 0 && (record & 1) != 0 && cycle - 1 >= int'(field[F_RECORD_FROM]))
      $fwrite(trajectory_file, "%0d %0d %.15e %.15e %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.9f %0d\n",
              case_id, cycle - 1, last_rise, error, int'(held[21:12]), int'(held[11:8]), locked,
              cal_fail, int'(cause), int'(state), ring_count, $countones(tdc_q), tdc_lead, tdc_sat,
              real'(integrator_word) / 262144.0, jump_done);
  endtask

  task automatic finish_case();
    $fwrite(summary_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6e %0d", case_id,
            cycle, locked, locked_run_start, (good_run >= LOCK_CYCLES) ? 1 : 0,
            (good_run >= LOCK_CYCLES) ? lock_start : -1, cal_fail, int'(cause), int'(band),
            int'(code), failures, divided_edges, worst_locked, int'(state));
    for (int index = 0; index < 16; index++) $fwrite(summary_file, " %0d", readback[index]);
    $fwrite(summary_file, " %0d %.15e %.15e %0d %0d\n", int'(div_n), tone_cos, tone_sin, tone_count,
            tone_missing);
  endtask

  always_ff @(posedge tick) begin
    if (waking) begin
      wake_ticks <= wake_ticks + 1;
      ref_clk    <= wake_ticks % 2 == 0;
    end else if (loading) begin
      if (!read_case()) begin
        $fclose(summary_file);
        if (trajectory_file != 0) $fclose(trajectory_file);
        if (ring_edge_file != 0) $fclose(ring_edge_file);
        $finish;
      end
      loading <= 1'b0;
      restart <= 1'b1;
      previous <= 0.0;
      origin <= (mode == MODE_PRESET) ? NEVER : field[F_START];
      rise_at <= (mode == MODE_PRESET) ? NEVER : field[F_START];
      fall_at <= NEVER;
      apply_at <= NEVER;
      ref_clk <= 1'b0;
      cycle <= 0;
      error_now = MISSING;
      error_next = MISSING;
      force_gain <= 1'b0;
      good_run = 0;
      outside = 0;
      clamped = 0;
      lock_start = -1;
      locked_run_start = -1;
      failures = 0;
      divided_edges = 0;
      worst_locked = 0.0;
      tone_cos = 0.0;
      tone_sin = 0.0;
      tone_count = 0;
      tone_missing = 0;
      cal_fail_seen = 1'b0;
      stepped = 1'b0;
    end else if (restart) begin
      restart <= 1'b0;
      seen <= outputs;
      held <= outputs;
      pending <= outputs;
    end else begin
      previous <= now;

      // Logic outputs
      seen <= outputs;
      held <= applied;
      if (apply_next <= now) apply_at <= NEVER;
      else if (changed) begin
        pending  <= outputs;
        apply_at <= apply_next;
      end

      // Reference
      if (fall_at <= now) begin
        ref_clk <= 1'b0;
        fall_at <= NEVER;
      end
      if (ref_rising) begin
`ifdef DRIVER
        // The driver changes N through the bus, so the checks follow the register
        divide = int'(logic_top.divider);
`endif
        if (cycle > 0) close_cycle();
        if (cycle == gain_cycle) force_gain <= 1'b1;
        else if (gain_cycle < 0 && locked && gain_factor != 1.0 && !force_gain) force_gain <= 1'b1;
        edge_file = (ring_edge_file != 0 && (record & 2) != 0 && cycle >= edges_from)
                     ? ring_edge_file : 0;
        ref_clk      <= 1'b1;
        last_rise     = now;
        ring_at_rise <= ring_now();
        fall_at      <= now + 0.5 * REFERENCE_PERIOD;
        rise_at      <= reference_time(cycle + 1, origin);
        error_now     = error_next;
        error_next    = MISSING;
        cycle        <= cycle + 1;
        // A speed step at a given cycle, or at the first cycle that the logic reports a given state
        if (step_cycle >= 0 && cycle + 1 == step_cycle)
          base_speed = base_speed * field[F_STEP_SPEED];
        if (step_cycle < 0 && field[F_STEP_STATE] >= 0.0 && !stepped
            && int'(state) == int'(field[F_STEP_STATE])) begin
          base_speed = base_speed * field[F_STEP_SPEED];
          stepped = 1'b1;
        end
        // and a linear ramp on top
        speed = base_speed * (1.0 + field[F_RAMP_CHANGE] * ramp_share(cycle + 1));
        if (cycle == cycles) begin
          finish_case();
          loading <= 1'b1;
        end
      end

      // Divided edges, paired with the nearest reference edge
      if (fb_rising) begin
        divided_edges = divided_edges + 1;
        if (mode == MODE_PRESET && origin >= NEVER) begin
          // A preset run starts the reference from the second divided edge, with the phase step
          origin  <= now + real'(divide) / ring_frequency - field[F_START];
          rise_at <= now + real'(divide) / ring_frequency - field[F_START];
        end else if ((cycle > 0 || ref_rising) && now - last_rise < 0.5 * REFERENCE_PERIOD) begin
          if (error_now >= MISSING || now - last_rise < (error_now > 0 ? error_now : -error_now))
            error_now = now - last_rise;
        end else if (rise_at < NEVER && rise_at - now < 0.5 * REFERENCE_PERIOD) begin
          if (error_next >= MISSING || rise_at - now < (error_next > 0 ? error_next : -error_next))
            error_next = now - rise_at;
        end
      end
    end
  end
endmodule
