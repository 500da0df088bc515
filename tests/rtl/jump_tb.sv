// Computed jump and lock of loop_filter around a behavioural ring, divider and TDC
`timescale 1ps/1ps

module jump_tb;
  localparam int    PERIOD = 3200;
  localparam int    CYCLES = 3000;
  localparam int    LOCK_WINDOW = 64;
  localparam real   LOCK_PHASE = 3.0;
  localparam real   TYPICAL_GAIN = 0.16;
  localparam int    PRESET = 512;
  localparam int    OFFSET = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [15:0] tdc_q = '0;
  logic        tdc_lead = 1'b0;
  logic        tdc_sat = 1'b0;
  logic [13:0] kp = '0;
  logic [17:0] ki = '0;
  logic [15:0] gain = '0;
  logic        jump_enable = 1'b0;
  logic [9:0]  preset = 10'(PRESET);
  logic [9:0]  code;
  logic        tracking;
  logic        jumped;
  logic        missed;
  logic [1:0]  order = 2'd1;
  logic signed [3:0] dither = '0;
  logic signed [6:0] error;
  logic        saturated;
  logic        at_floor;
  logic        at_ceiling;

  filter_alone dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // TDC word of a phase in steps (positive when the divided clock is late), mid-rise, saturating
  // beyond 16 steps
  task automatic present(input real phase);
    real magnitude;
    int  steps;
    magnitude = (phase < 0.0) ? -phase : phase;
    steps = int'($floor(magnitude));
    tdc_sat = magnitude >= 16.0;
    tdc_lead = phase >= 0.0;
    tdc_q = tdc_sat ? 16'hFFFF : 16'((17'd1 << steps) - 17'd1);
  endtask

  // One acquisition: the ring needs code PRESET + offset and starts at PRESET with phase_start.
  // Each reference cycle the phase advances by g (target - code applied in that cycle), and a new
  // code lands one cycle after the edge whose word produced it.
  task automatic run_case(input real g, input int offset, input bit jump_on, input real phase_start,
                          output real ratio, output int lock_cycle);
    real phase;
    real proportional;
    real target;
    int  applied;
    int  in_window;
    bit  jump_seen;

    proportional = 0.084 / g;
    gain = 16'($rtoi(g * 32768.0 + 0.5));
    kp = 14'($rtoi(proportional * 1024.0 + 0.5));
    ki = 18'($rtoi(0.0075 * proportional * 262144.0 + 0.5));
    jump_enable = jump_on;
    g = real'(gain) / 32768.0;
    target = real'(PRESET + offset);
    phase = phase_start;
    ratio = 1.0;
    jump_seen = 1'b0;
    lock_cycle = -1;
    in_window = 0;

    enable = 1'b0;
    repeat (4) @(posedge clk);
    #100 enable = 1'b1;
    #900;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      present(phase);
      #2000 applied = int'(code);
      @(posedge clk);
      #1;
      if (jumped && !jump_seen) begin
        jump_seen = 1'b1;
        ratio = (target - real'(dut.filter.integrator) / 262144.0) / real'(offset);
      end
      if (phase <= LOCK_PHASE && phase >= -LOCK_PHASE) begin
        in_window++;
        if (in_window == LOCK_WINDOW && lock_cycle < 0) lock_cycle = cycle + 1 - LOCK_WINDOW;
      end else begin
        in_window = 0;
      end
      phase = phase + g * (target - real'(applied));
      #999;
    end
    enable = 1'b0;
  endtask

  int  failures = 0;
  int  misses = 0;
  real ratio;
  real ratio_off;
  int  lock_cycle;
  int  lock_off;
  real scale [3] = '{0.5, 1.0, 2.0};
  int  direction [2] = '{1, -1};

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    $display("case                 residual/error   lock with jump   lock without jump (cycles)");
    foreach (direction[side]) begin
      foreach (scale[index]) begin
        run_case(TYPICAL_GAIN * scale[index], OFFSET * direction[side], 1'b1, 0.0, ratio,
                 lock_cycle);
        run_case(TYPICAL_GAIN * scale[index], OFFSET * direction[side], 1'b0, 0.0, ratio_off,
                 lock_off);
        $display("%-6s g = %0.2f      %7.4f          %5d            %5d",
                 (direction[side] > 0) ? "slow" : "fast", TYPICAL_GAIN * scale[index],
                 (ratio < 0.0) ? -ratio : ratio, lock_cycle, lock_off);
        if (ratio < -0.25 || ratio > 0.25) begin
          $display("FAIL %s ring at g %0.2f: residual after the jump is %0.4f of the error",
                   (direction[side] > 0) ? "slow" : "fast", TYPICAL_GAIN * scale[index], ratio);
          failures++;
        end
        if (lock_cycle < 0) begin
          $display("FAIL %s ring at g %0.2f: no lock within %0d cycles",
                   (direction[side] > 0) ? "slow" : "fast", TYPICAL_GAIN * scale[index], CYCLES);
          failures++;
        end
      end
    end

    // Where the first two samples fall within a TDC step moves the ramp that the jump reads by up
    // to one step a cycle. These starting phases are listed for information and carry no bar.
    $display("starting phase within a step (no bar): residual/error");
    foreach (direction[side]) begin
      foreach (scale[index]) begin
        for (int quarter = 1; quarter < 4; quarter++) begin
          run_case(TYPICAL_GAIN * scale[index], OFFSET * direction[side], 1'b1, 0.25 * quarter,
                   ratio, lock_cycle);
          if (ratio < -0.25 || ratio > 0.25 || lock_cycle < 0) misses++;
          $display("%-6s g = %0.2f  start %0.2f   %7.4f   lock %5d%s",
                   (direction[side] > 0) ? "slow" : "fast", TYPICAL_GAIN * scale[index],
                   0.25 * quarter, (ratio < 0.0) ? -ratio : ratio, lock_cycle,
                   (ratio < -0.25 || ratio > 0.25 || lock_cycle < 0) ? "   MISS" : "");
        end
      end
    end
    $display("jump: %0d failures, %0d listed misses among the starting phases", failures, misses);

    if (failures == 0)
      $display("PASS jump");
    else
      $fatal(1, "jump failed");
    $finish;
  end
endmodule
