// Start-up, calibration and loop logic of oliphase, clocked by the reference
module oliphase_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_clk,
  input  logic [15:0] tdc_q,
  input  logic        tdc_lead,
  input  logic        tdc_sat,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic [9:0]  dac_code,
  output logic [3:0]  band,
  output logic [4:0]  div_n,
  output logic        settle,
  output logic        ring_rst,
  output logic        div_rst,
  output logic        locked,
  output logic        cal_fail
);
  // Reset, released on the reference
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // Registers
  logic        enable;
  logic        start;
  logic        band_override;
  logic        code_override;
  logic        gain_override;
  logic        open_loop;
  logic [1:0]  order;
  logic        lock_gain_enable;
  logic        jump_enable;
  logic [1:0]  dither_select;
  logic        divider_changed;
  logic [3:0]  band_set;
  logic [9:0]  code_set;
  logic [15:0] gain_set;
  logic [13:0] kp_set;
  logic [15:0] ki_set;
  logic [2:0]  cause;
  logic [3:0]  state_number;
  logic [2:0]  losses;
  logic [15:0] gain;
  logic [13:0] kp;
  logic [17:0] ki;
  logic [15:0] lock_time;
  logic [15:0] lock_gain;
  logic [8:0]  count;
  logic [4:0]  divider;
  logic [3:0]  band_next;
  logic        clock_check_next;
  logic        clock_check;
  logic        settle_next;
  logic        ring_rst_next;
  logic        div_rst_next;

  logic_registers registers (
    .clk(ref_clk), .rst_n(reset_n),
    .addr(reg_addr), .wdata(reg_wdata), .write(reg_write), .rdata(reg_rdata),
    .locked, .cal_fail, .cause, .state(state_number), .losses, .band, .code(dac_code), .gain, .kp,
    .ki(ki[15:0]), .lock_time, .lock_gain, .count,
    .enable, .start, .band_override, .code_override, .gain_override, .open_loop, .order,
    .lock_gain_enable, .jump_enable, .dither_select, .divider, .divider_changed,
    .band_set, .code_set, .gain_set, .kp_set, .ki_set
  );

  // Frequency count
  logic count_start;
  logic count_done;

  frequency_counter counter (
    .ref_clk, .rst_n(reset_n), .div_clk, .start(count_start), .busy(), .done(count_done), .count
  );

  // Loop filter and its samples
  logic               filter_enable;
  logic [9:0]         filter_preset;
  logic [9:0]         filter_code;
  logic               filter_tracking;
  logic               filter_jumped;
  logic signed [3:0]  dither;
  logic signed [6:0]  filter_error;
  logic               filter_saturated;
  logic               at_floor;
  logic               at_ceiling;
  logic signed [6:0]  sample_error;
  logic               sample_saturated;

  loop_filter filter (
    .clk(ref_clk), .rst_n(reset_n), .enable(filter_enable),
    .tdc_q, .tdc_lead, .tdc_sat, .kp, .ki, .gain, .jump_enable, .preset(filter_preset), .order,
    .dither, .code(filter_code), .tracking(filter_tracking), .jumped(filter_jumped),
    .error(filter_error),
    .saturated(filter_saturated), .at_floor, .at_ceiling
  );

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      sample_error     <= '0;
      sample_saturated <= 1'b1;
    end else begin
      sample_error     <= filter_error;
      sample_saturated <= filter_saturated;
    end

  // Lock
  logic monitor_run;
  logic lock_seen;
  logic saturation_loss;
  logic floor_loss;
  logic ceiling_loss;

  // A preset clamped to 0 or 1023 sits at the clamp while the filter holds it, which is no loss
  lock_monitor monitor (
    .clk(ref_clk), .rst_n(reset_n), .run(monitor_run), .sample(1'b1), .error(sample_error),
    .saturated(sample_saturated), .at_floor(at_floor && filter_tracking),
    .at_ceiling(at_ceiling && filter_tracking),
    .lock_seen, .saturation_loss, .floor_loss, .ceiling_loss
  );

  logic               trim_run;
  logic               trim_done;
  logic signed [20:0] correlation;

  lock_gain_trim trim (
    .clk(ref_clk), .rst_n(reset_n), .run(trim_run), .amplitude_select(dither_select),
    .error(sample_error), .dither, .window_done(trim_done), .correlation
  );

  // Sequencer
  startup_sequencer sequencer (
    .clk(ref_clk), .rst_n(reset_n),
    .enable, .start(start || (divider_changed && enable)), .band_override, .code_override,
    .gain_override, .open_loop, .lock_gain_enable, .jump_enable, .dither_select, .band_set, .code_set,
    .gain_set, .kp_set, .ki_set,
    .count_start, .count_done, .count,
    .sample_error, .sample_saturated,
    .filter_code, .filter_tracking, .filter_jumped,
    .filter_at_floor(at_floor), .filter_at_ceiling(at_ceiling), .filter_enable, .filter_preset, .kp, .ki, .gain,
    .monitor_run, .lock_seen, .saturation_loss, .floor_loss, .ceiling_loss,
    .trim_run, .trim_done, .correlation,
    .dac_code, .band(band_next), .settle(settle_next), .ring_rst(ring_rst_next),
    .div_rst(div_rst_next),
    .clock_check(clock_check_next), .locked, .cal_fail, .cause, .state_number, .losses, .lock_time,
    .lock_gain
  );

  // The resets and the band leave through flops, so that no decode glitch reaches them. The code
  // does not, because a flop there would add a cycle to the loop.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      band     <= 4'd8;
      settle   <= 1'b1;
      ring_rst <= 1'b1;
      div_rst  <= 1'b1;
      clock_check <= 1'b0;
    end else begin
      band     <= band_next;
      settle   <= settle_next;
      ring_rst <= ring_rst_next;
      div_rst  <= div_rst_next;
      clock_check <= clock_check_next;
    end

  // The clock check divides by 8, so that 32 edges in 64 cycles pass any running ring at any N.
  assign div_n = clock_check ? 5'd8 : divider;
endmodule
