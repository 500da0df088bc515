// Cold starts of oliphase_logic around the behavioural loop, and calibrations that cannot succeed
`timescale 1ps/1fs

module logic_tb;
  localparam int COLD_LIMIT = 1875;      // 6 us
  localparam int RUN_LIMIT = 4000;

  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic        ref_clk;
  logic        div_clk;
  logic [15:0] tdc_q;
  logic        tdc_lead;
  logic        tdc_sat;
  logic [9:0]  dac_code;
  logic [3:0]  band;
  logic [4:0]  div_n;
  logic        settle;
  logic        ring_rst;
  logic        div_rst;
  logic        locked;
  logic        cal_fail;

  oliphase_logic dut (.*);
  loop_environment environment (.*);

  int failures = 0;

  // Debug prints: +verbose for state changes, +trace +case=typical16 for every sample of the
  // gain trim and acquisition of one case
  bit    verbose;
  bit    trace;
  bit    tracing = 1'b0;
  string trace_case = "";
  int    cycle_count = 0;
  logic [3:0] state_last = '0;

  initial begin
    verbose = $test$plusargs("verbose");
    trace = $test$plusargs("trace");
    void'($value$plusargs("case=%s", trace_case));
  end

  always @(posedge ref_clk) begin
    cycle_count++;
    if (verbose && dut.state_number != state_last)
      $display("  %6d state %0d code %0d band %0d", cycle_count, dut.state_number, dac_code, band);
    state_last = dut.state_number;
    if (tracing && (dut.state_number >= 4'd5 && dut.state_number <= 4'd8))
      $display("    %6d %s code %4d e %3d sat %b filter %0d jumped %b", cycle_count,
               dut.sequencer.state.name(), dac_code, dut.sample_error, dut.sample_saturated,
               dut.filter.state, dut.filter.jumped);
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    value = reg_rdata;
  endtask

  // One cold start; returns the cycle of lock or of the failure, -1 on neither
  task automatic cold_start(input int n, input int limit, output int cycles);
    write_register(4'h0, 16'h0380);
    write_register(4'h1, 16'(n));
    write_register(4'h0, 16'h0781);
    cycles = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge ref_clk);
      if (locked || cal_fail) begin
        cycles = cycle;
        break;
      end
    end
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // Locked cold start with its figures
  task automatic locking_case(input string name, input int n, input real speed,
                              input real step, input real jitter, input real span = 0.3,
                              input real ratio = 0.9, input real top = 6.1e9,
                              input int carry = 0);
    int          cycles;
    logic [15:0] status;
    logic [15:0] gain_word;
    logic [15:0] band_word;
    real         true_gain;
    real         measured;
    environment.speed = speed;
    environment.tdc_step = step;
    environment.jitter = jitter;
    environment.dac_span = span;
    environment.band_ratio = ratio;
    environment.top_frequency = top;
    environment.carry_error = carry;
    tracing = trace && trace_case == $sformatf("%s%0d", name, n);
    cold_start(n, RUN_LIMIT, cycles);
    tracing = 1'b0;
    read_register(4'h2, status);
    read_register(4'h5, gain_word);
    read_register(4'h3, band_word);
    true_gain = environment.loop_gain(int'(band_word), int'(dac_code), n);
    measured = real'(gain_word) / 32768.0;
    $display("%-22s N %2d  lock %5d cycles  band %2d code %4d  g %0.4f true %0.4f (%0.1f%%)  status %h",
             name, n, cycles, band_word, dac_code, measured, true_gain,
             100.0 * (measured / true_gain - 1.0), status);
    check(locked && cycles >= 0 && cycles <= COLD_LIMIT,
          $sformatf("%s N %0d: no lock within %0d cycles", name, n, COLD_LIMIT));
    check(measured > 0.8 * true_gain && measured < 1.2 * true_gain,
          $sformatf("%s N %0d: g %0.4f against %0.4f", name, n, measured, true_gain));
  endtask

  // Lock, then the ring moves by a share of its frequency, at once or as a slow drift. The loss is
  // counted, and lock returns; relock counts the cycles from the loss.
  task automatic disturbance_case(input string name, input real change, input int expect_losses,
                                  input bit drift = 1'b0);
    int          cycles;
    int          loss;
    int          relock;
    int          steps;
    logic [15:0] status;
    logic [15:0] band_before;
    logic [15:0] band_after;
    environment.speed = 1.0;
    environment.tdc_step = 6.5;
    environment.jitter = 0.3;
    cold_start(16, RUN_LIMIT, cycles);
    repeat (300) @(posedge ref_clk);
    read_register(4'h3, band_before);
    loss = -1;
    relock = -1;
    steps = drift ? 40000 : 1;
    for (int cycle = 0; cycle < steps + RUN_LIMIT; cycle++) begin
      if (cycle < steps) environment.speed = 1.0 + change * real'(cycle + 1) / real'(steps);
      @(posedge ref_clk);
      if (loss < 0 && !locked) loss = cycle;
      if (loss >= 0 && relock < 0 && (locked || cal_fail)) relock = cycle - loss;
      if (relock >= 0 && cycle >= steps) break;
    end
    read_register(4'h2, status);
    read_register(4'h3, band_after);
    $display("%-22s relock %5d cycles  band %0d to %0d  losses %0d  status %h", name, relock,
             band_before, band_after, status[12:10], status);
    check(locked && relock >= 0 && status[12:10] == 3'(expect_losses),
          $sformatf("%s: no relock, or %0d losses", name, status[12:10]));
    environment.speed = 1.0;
  endtask

  // Dither against the samples at several lags, beside the trim's own sum
  // Each product is divided by the Kp in use, since the trim changes Kp between its windows.
  real dither_history [8];
  real lag_sums [8];
  int  lag_samples = 0;

  always @(posedge ref_clk) begin
    if (dut.trim_run) begin
      for (int lag = 0; lag < 8; lag++)
        lag_sums[lag] += dither_history[lag] * real'(dut.sample_error)
                         / (real'(dut.kp) / 1024.0);
      lag_samples++;
    end
    for (int lag = 7; lag > 0; lag--) dither_history[lag] = dither_history[lag - 1];
    dither_history[0] = real'(dut.dither);
  end

  // Small-signal gain in lock: the peak of the correlation must sit at the trim's lag, and
  // the trimmed Kp must follow the ratio
  task automatic lock_gain_case(input real jitter);
    int          cycles;
    int          peak;
    logic [15:0] ratio_word;
    logic [15:0] kp_word;
    logic [15:0] gain_word;
    real         ratio;
    real         expected_kp;
    real         reference_ratio;
    environment.speed = 1.0;
    environment.tdc_step = 6.5;
    environment.jitter = jitter;
    foreach (lag_sums[lag]) lag_sums[lag] = 0.0;
    lag_samples = 0;
    cold_start(16, RUN_LIMIT, cycles);
    repeat (3 * 16500) @(posedge ref_clk);
    read_register(4'hE, ratio_word);
    read_register(4'h6, kp_word);
    read_register(4'h5, gain_word);
    ratio = real'(ratio_word) / 4096.0;
    // the response starts at the first lag past half the largest magnitude
    peak = 0;
    foreach (lag_sums[lag]) if (lag_sums[lag] < lag_sums[peak]) peak = lag;
    for (int lag = 7; lag >= 0; lag--) if (lag_sums[lag] < 0.5 * lag_sums[peak]) peak = lag;
    // A dither of A steps gives -2 A^2 Kp G per sample for a loop gain G
    reference_ratio = -lag_sums[dut.trim.LAG - 1] / real'(lag_samples)
                      / (2.0 * real'(dut.trim.amplitude) ** 2 * real'(gain_word) / 32768.0);
    expected_kp = 0.084 / (real'(gain_word) / 32768.0 * ratio) * 1024.0;
    $display("%-22s ratio %0.3f (testbench %0.3f)  Kp %0d (0.084 / (g ratio) is %0.1f)  response from lag %0d",
             $sformatf("lock gain, %0.1f ps", jitter), ratio, reference_ratio, kp_word, expected_kp,
             peak);
    check(locked && ratio_word != 16'd4096, "lock gain: no trim");
    // the testbench's lag counts from the dither port, one edge after the trim's own register
    check(peak == dut.trim.LAG - 1, $sformatf("lock gain: response starts at lag %0d", peak));
    check(ratio > 0.85 * reference_ratio && ratio < 1.15 * reference_ratio,
          "lock gain: ratio differs from the testbench's correlation");
    check(real'(kp_word) > 0.97 * expected_kp && real'(kp_word) < 1.03 * expected_kp,
          "lock gain: Kp does not follow the ratio");
  endtask

  // Register block: reset values, read-back of every writable register
  task automatic register_case();
    logic [15:0] value;
    logic [15:0] resets [16];
    logic [15:0] written [5];
    resets = '{16'h0780, 16'd16, 16'd0, 16'd8, 16'd512, 16'd0, 16'd0, 16'd0, 16'd8, 16'd512,
               16'd3277, 16'd860, 16'd1651, 16'd0, 16'd4096, 16'd0};
    written = '{16'h0005, 16'h03A5, 16'hBEEF, 16'h2ACE, 16'hFACE};
    for (int address = 0; address < 16; address++) begin
      read_register(4'(address), value);
      check(value == resets[address],
            $sformatf("register %0d reads %h after reset, not %h", address, value, resets[address]));
    end
    for (int index = 0; index < 5; index++) begin
      write_register(4'(8 + index), written[index]);
      read_register(4'(8 + index), value);
      check(value == (written[index] & ((index == 0) ? 16'h000F : (index == 1) ? 16'h03FF
                                        : (index == 3) ? 16'h3FFF : 16'hFFFF)),
            $sformatf("register %0d reads %h after writing %h", 8 + index, value, written[index]));
    end
    // the start bit reads 0, and a write to a read-only register changes nothing
    write_register(4'h0, 16'h0382);
    read_register(4'h0, value);
    check(value == 16'h0380, $sformatf("CONTROL reads %h after a start", value));
    write_register(4'h5, 16'h1234);
    read_register(4'h5, value);
    check(value == 16'd0, "GAIN took a write");
    write_register(4'h8, 16'd8);
    write_register(4'h9, 16'd512);
    write_register(4'hA, 16'd3277);
    write_register(4'hB, 16'd860);
    write_register(4'hC, 16'd1651);
  endtask

  // Kicks of the ring after the bias step
  int kicks = 0;
  logic ring_rst_last = 1'b1;

  always @(posedge ref_clk) begin
    if (ring_rst && !ring_rst_last && dut.state_number == 4'd2) kicks++;
    ring_rst_last = ring_rst;
  end

  initial begin
    int          cycles;
    logic [15:0] status;
    logic [15:0] value;

    repeat (3) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    register_case();

    locking_case("typical", 16, 1.0, 6.5, 0.3);
    locking_case("typical", 8, 1.0, 6.5, 0.3);
    locking_case("typical", 12, 1.0, 6.5, 0.3);
    locking_case("slow", 16, 0.8, 9.1, 0.3);
    locking_case("slow", 8, 0.8, 9.1, 0.3);
    locking_case("fast", 16, 1.3, 4.7, 0.3);
    locking_case("fast", 8, 1.3, 4.7, 0.3);
    locking_case("low gain", 16, 1.0, 9.1, 0.3, 0.08, 0.97, 6.2e9);
    locking_case("high gain", 8, 1.0, 4.7, 0.3, 1.2, 0.8, 11.9e9);
    locking_case("carry +5", 16, 1.0, 6.5, 0.3, 0.3, 0.9, 6.1e9, 5);
    locking_case("carry -3", 16, 1.0, 6.5, 0.3, 0.3, 0.9, 6.1e9, -3);
    environment.carry_error = 0;
    environment.dac_span = 0.3;
    environment.band_ratio = 0.9;
    environment.top_frequency = 6.1e9;

    disturbance_case("ring 1.5% fast", 0.015, 1);
    disturbance_case("ring 2% slow", -0.02, 1);
    disturbance_case("ring 16% slow", -0.16, 1);
    disturbance_case("drift 16% slow", -0.16, 1, 1'b1);
    disturbance_case("drift 20% fast", 0.20, 1, 1'b1);

    lock_gain_case(0.3);
    lock_gain_case(1.5);

    // Overrides, as the loop bench starts: band, code 20 LSB slow of lock, and gains given
    begin
      logic [15:0] band_word;
      environment.speed = 1.0;
      environment.tdc_step = 6.5;
      write_register(4'h8, 16'd2);
      write_register(4'h9, 16'd533);
      write_register(4'hA, 16'd4669);
      write_register(4'hB, 16'd604);
      write_register(4'hC, 16'd1159);
      write_register(4'h0, 16'h0380);
      write_register(4'h1, 16'd16);
      write_register(4'h0, 16'h035D);
      cycles = -1;
      for (int cycle = 0; cycle < RUN_LIMIT; cycle++) begin
        @(posedge ref_clk);
        if (locked || cal_fail) begin
          cycles = cycle;
          break;
        end
      end
      read_register(4'h3, band_word);
      $display("%-22s lock %5d cycles  band %0d code %0d", "overrides", cycles, band_word,
               dac_code);
      check(locked && band_word == 16'd2 && cycles >= 0 && cycles < 600,
            "overrides: no lock in the given band");
    end

    // Silent ring: three kicks, then no clock
    environment.dead = 1'b1;
    environment.speed = 1.0;
    kicks = 0;
    cold_start(16, RUN_LIMIT, cycles);
    read_register(4'h2, status);
    $display("%-22s cal_fail %b cause %0d after %0d cycles and %0d kicks", "silent ring", cal_fail,
             status[4:2], cycles, kicks);
    check(cal_fail && !locked && status[4:2] == 3'd1 && kicks == 3,
          "silent ring: no clock not reported after three kicks");
    environment.dead = 1'b0;

    // No band reaches the target
    environment.speed = 0.6;
    cold_start(16, RUN_LIMIT, cycles);
    read_register(4'h2, status);
    $display("%-22s cal_fail %b cause %0d after %0d cycles", "ring far too slow", cal_fail,
             status[4:2], cycles);
    check(cal_fail && !locked && status[4:2] == 3'd2, "slow ring: no band not reported");

    // N outside 8 to 16 is refused and flagged
    environment.speed = 1.0;
    write_register(4'h0, 16'h0380);
    write_register(4'h1, 16'd12);
    write_register(4'h1, 16'd17);
    read_register(4'h2, status);
    read_register(4'h1, value);
    check(status[5] && value == 16'd12 && div_n == 5'd12, "N = 17 not refused");
    write_register(4'h1, 16'd7);
    read_register(4'h2, status);
    check(status[5] && div_n == 5'd12, "N = 7 not refused");
    write_register(4'h1, 16'd9);
    read_register(4'h2, status);
    check(!status[5] && div_n == 5'd9, "N = 9 not taken");

    $display("logic: %0d failures", failures);
    if (failures == 0)
      $display("PASS logic");
    else
      $fatal(1, "logic failed");
    $finish;
  end
endmodule
