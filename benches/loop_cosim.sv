// d_cosim wrapper of loop_filter; loop_settings.hex holds kp, ki, gain, preset, band, div_n, jump_enable
// and optionally the sigma-delta order, one hex word a line
module loop_cosim (
  input  logic [18:0] from_analog,
  output logic [18:0] to_analog
);
  logic        reference;
  logic [15:0] tdc_q;
  logic        tdc_lead;
  logic        tdc_sat;
  logic [19:0] settings [8];
  logic [13:0] kp;
  logic [17:0] ki;
  logic [15:0] gain;
  logic [9:0]  preset;
  logic [3:0]  band;
  logic [4:0]  div_n;
  logic        jump_enable;
  logic [1:0]  order;
  logic        started;
  logic [9:0]  code;
  logic        tracking;
  logic        jumped;
  logic signed [6:0] error;
  logic        saturated;
  logic        at_floor;
  logic        at_ceiling;

  // Settings
  // Every word starts out of range, so a missing line stops the run instead of reading as zero.
  // The order alone may be left out, and then the logic's default (second order) is used.
  // The process is ended from C++, because inside d_cosim a Verilog $fatal only prints.
  initial begin
    for (int index = 0; index < 8; index++) settings[index] = '1;
    $readmemh("loop_settings.hex", settings);
    if (settings[0] >= 20'h4000 || settings[1] >= 20'h40000 || settings[2] >= 20'h10000
        || settings[3] >= 20'h400 || settings[4] >= 20'h10 || settings[5] < 20'd8
        || settings[5] > 20'd16 || settings[6] > 20'd1
        || (settings[7] > 20'd3 && settings[7] != 20'hFFFFF)) begin
      $display("loop_cosim: loop_settings.hex is missing or has an out-of-range setting");
`ifdef VERILATOR
      $c("exit(1);");
`endif
      $fatal(1, "loop_settings.hex: missing or out-of-range setting");
    end
    $display({"loop_cosim: kp %0d ki %0d gain %0d preset %0d band %0d div_n %0d jump_enable %0d",
              " order %0d"}, settings[0], settings[1], settings[2], settings[3], settings[4],
             settings[5], settings[6], order);
  end

  assign kp = 14'(settings[0]);
  assign ki = 18'(settings[1]);
  assign gain = 16'(settings[2]);
  assign preset = 10'(settings[3]);
  assign band = 4'(settings[4]);
  assign div_n = 5'(settings[5]);
  assign jump_enable = settings[6][0];
  assign order = (settings[7] == 20'hFFFFF) ? 2'd2 : 2'(settings[7]);

  assign {reference, tdc_q, tdc_lead, tdc_sat} = from_analog;

  // Reset is held until the first reference edge, so the first word captured is that edge's.
  initial started = 1'b0;
  always_ff @(posedge reference) started <= 1'b1;

  filter_alone filter (
    .clk(reference), .rst_n(started), .enable(started),
    .tdc_q, .tdc_lead, .tdc_sat, .kp, .ki, .gain, .jump_enable, .preset, .order,
    .code, .tracking, .jumped, .missed(), .error, .saturated, .at_floor, .at_ceiling
  );

  // Each output passes one inverting driver cell on its way to the DAC, bank and divider.
  assign to_analog = ~{code, band, div_n};
endmodule
