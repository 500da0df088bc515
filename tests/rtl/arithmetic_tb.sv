// Replays a TDC word sequence into loop_filter and compares code and integrator with expected words
`timescale 1ps/1ps

module arithmetic_tb;
  localparam int PERIOD = 3200;
  localparam int DEPTH = 4096;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [15:0] tdc_q = '0;
  logic        tdc_lead = 1'b0;
  logic        tdc_sat = 1'b0;
  logic [13:0] kp;
  logic [17:0] ki;
  logic [15:0] gain;
  logic        jump_enable;
  logic [9:0]  preset;
  logic [9:0]  code;
  logic        tracking;
  logic        jumped;
  logic        missed;
  logic [1:0]  order;
  logic signed [3:0] dither = '0;
  logic signed [6:0] error;
  logic        saturated;
  logic        at_floor;
  logic        at_ceiling;

  filter_alone dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  logic [31:0] settings [7];
  logic [17:0] words [DEPTH];
  logic [37:0] expected [DEPTH];
  string       settings_file;
  string       words_file;
  string       expected_file;
  int          samples;
  int          failures = 0;

  initial begin
    if (!$value$plusargs("settings=%s", settings_file) || !$value$plusargs("words=%s", words_file)
        || !$value$plusargs("expected=%s", expected_file))
      $fatal(1, "arithmetic: +settings, +words and +expected are required");
    for (int index = 0; index < 7; index++) settings[index] = 'x;
    $readmemh(settings_file, settings);
    $readmemh(words_file, words);
    $readmemh(expected_file, expected);
    if ($isunknown(settings[5]) || settings[5] == 0 || settings[5] > DEPTH
        || $isunknown(settings[6]) || settings[6] > 3)
      $fatal(1, "arithmetic: bad settings file %s", settings_file);
    {kp, ki, gain, preset, jump_enable} = {14'(settings[0]), 18'(settings[1]), 16'(settings[2]),
                                           10'(settings[3]), settings[4][0]};
    samples = int'(settings[5]);
    order = 2'(settings[6]);

    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // Sample n is presented 1.0 ns after its rising edge and its code is read after the next one.
    #100 enable = 1'b1;
    #900;
    for (int sample = 0; sample < samples; sample++) begin
      if ($isunknown(words[sample]) || $isunknown(expected[sample]))
        $fatal(1, "arithmetic: sample %0d missing from the input files", sample);
      {tdc_sat, tdc_lead, tdc_q} = words[sample];
      @(posedge clk);
      #500;
      if ({code, dut.filter.integrator} !== expected[sample]) begin
        failures++;
        if (failures <= 20)
          $display("FAIL sample %0d: code %0d integrator %h, expected code %0d integrator %h",
                   sample, code, dut.filter.integrator, expected[sample][37:28], expected[sample][27:0]);
      end
      #500;
    end

    $display("arithmetic: %0d samples, %0d mismatches, tracking %0d, jumped %0d",
             samples, failures, tracking, jumped);
    if (failures == 0)
      $display("PASS arithmetic");
    else
      $fatal(1, "arithmetic failed");
    $finish;
  end
endmodule
