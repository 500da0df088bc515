// Today's loop filter against release 0.4's in tracking, on the same TDC words and dither
`timescale 1ps/1ps

module filter_0_4_tb;
  localparam int PERIOD = 3200;
  localparam int DEPTH = 8192;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [15:0] tdc_q = '0;
  logic        tdc_lead = 1'b0;
  logic        tdc_sat = 1'b0;
  logic [13:0] kp;
  logic [17:0] ki;
  logic [9:0]  preset;
  logic [1:0]  order;
  logic signed [3:0] dither = '0;
  logic [9:0]  code_now;
  logic [9:0]  code_then;

  loop_filter today (
    .clk, .rst_n, .enable, .tdc_q, .tdc_lead, .tdc_sat, .kp, .ki, .jump_enable(1'b0),
    .placed(1'b0), .preset, .order, .dither, .multiply_start(), .multiplier(),
    .multiply_done(1'b0), .product('0), .code(code_now), .tracking(), .jumped(), .missed(),
    .missed_late(), .error(), .saturated(), .at_floor(), .at_ceiling()
  );

  loop_filter_0_4 then (
    .clk, .rst_n, .enable, .tdc_q, .tdc_lead, .tdc_sat, .kp, .ki, .gain(16'd5243),
    .jump_enable(1'b0), .preset, .order, .dither, .code(code_then), .tracking(), .jumped(),
    .error(), .saturated(), .at_floor(), .at_ceiling()
  );

  always #(PERIOD / 2) clk = ~clk;

  logic [31:0] settings [5];
  logic [17:0] words [DEPTH];
  string       settings_file;
  string       words_file;
  int          samples;
  int          failures = 0;
  logic [14:0] lfsr = 15'h1;

  initial begin
    if (!$value$plusargs("settings=%s", settings_file) || !$value$plusargs("words=%s", words_file))
      $fatal(1, "filter_0_4: +settings and +words are required");
    for (int index = 0; index < 5; index++) settings[index] = 'x;
    $readmemh(settings_file, settings);
    $readmemh(words_file, words);
    if ($isunknown(settings[3]) || settings[3] == 0 || settings[3] > DEPTH || $isunknown(settings[4]))
      $fatal(1, "filter_0_4: bad settings file %s", settings_file);
    kp = 14'(settings[0]);
    ki = 18'(settings[1]);
    preset = 10'(settings[2]);
    samples = int'(settings[3]);
    order = 2'(settings[4]);

    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // Sample n is presented 1.0 ns after its rising edge, with the trim's dither of +/-2 steps
    // taken from a 15-bit LFSR at the edge before, and both codes are compared after the next edge.
    #100 enable = 1'b1;
    #900;
    for (int sample = 0; sample < samples; sample++) begin
      if ($isunknown(words[sample])) $fatal(1, "filter_0_4: sample %0d missing", sample);
      {tdc_sat, tdc_lead, tdc_q} = words[sample];
      @(posedge clk);
      #1;
      lfsr = {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      dither = lfsr[0] ? 4'sd2 : -4'sd2;
      #499;
      if (code_now !== code_then || today.integrator !== then.integrator) begin
        failures++;
        if (failures <= 20)
          $display("FAIL sample %0d: code %0d integrator %h against release 0.4's %0d %h", sample,
                   code_now, today.integrator, code_then, then.integrator);
      end
      #500;
    end

    $display("filter_0_4: %0d samples, %0d mismatches", samples, failures);
    if (failures == 0)
      $display("PASS filter_0_4");
    else
      $fatal(1, "filter_0_4 failed");
    $finish;
  end
endmodule
