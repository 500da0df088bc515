// Sigma-delta of loop_filter: mean of the code on held inputs, and the shape of its error spectrum
`timescale 1ps/1ps

module sigma_delta_tb;
  localparam int PERIOD = 3200;
  localparam int LENGTH = 2048;
  localparam int LOW_BINS = LENGTH / 32;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [15:0] tdc_q = '0;
  logic        tdc_lead = 1'b1;
  logic        tdc_sat = 1'b0;
  logic [13:0] kp = '0;
  logic [17:0] ki = '0;
  logic [15:0] gain = 16'd5243;
  logic        jump_enable = 1'b0;
  logic [9:0]  preset = 10'd500;
  logic [1:0]  order = 2'd0;
  logic signed [3:0] dither = '0;
  logic [9:0]  code;
  logic        tracking;
  logic        jumped;
  logic        missed;
  logic signed [6:0] error;
  logic        saturated;
  logic        at_floor;
  logic        at_ceiling;

  filter_alone dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int  failures = 0;
  real errors [LENGTH];

  // Runs the filter from preset with KI on for prime cycles (e = +0.5 step), then for LENGTH
  // cycles with KI at slope, and keeps code - y of each cycle
  task automatic run(input logic [1:0] run_order, input int prime, input logic [17:0] prime_ki,
                     input logic [17:0] slope, output real mean_error, output real low_share);
    real total;
    real low;
    enable = 1'b0;
    order = run_order;
    ki = prime_ki;
    repeat (3) @(posedge clk);
    #100 enable = 1'b1;
    repeat (prime) @(posedge clk);
    ki = slope;
    repeat (4) @(posedge clk);
    mean_error = 0.0;
    for (int index = 0; index < LENGTH; index++) begin
      @(posedge clk);
      #1;
      errors[index] = real'(code) - real'(dut.filter.integrator) / 262144.0;
      mean_error += errors[index] / real'(LENGTH);
    end

    // Share of the error power below fs/32, a sixteenth of the band, from a plain DFT
    total = 0.0;
    low = 0.0;
    for (int bin = 1; bin <= LENGTH / 2; bin++) begin
      real re;
      real im;
      re = 0.0;
      im = 0.0;
      for (int index = 0; index < LENGTH; index++) begin
        re += (errors[index] - mean_error) * $cos(6.283185307 * bin * index / LENGTH);
        im += (errors[index] - mean_error) * $sin(6.283185307 * bin * index / LENGTH);
      end
      total += re * re + im * im;
      if (bin <= LOW_BINS) low += re * re + im * im;
    end
    low_share = low / total;
  endtask

  initial begin
    real   mean_error;
    real   low_share;
    real   held_share [3];
    string names [3];

    names = '{"rounding", "first order", "second order"};

    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // Held input with a fraction near 0.37: the mean must match for both modulators
    foreach (names[index]) begin
      run(2'(index), 97, 18'd1000, 18'd0, mean_error, low_share);
      $display("%-13s held input  y fraction %0.4f  mean code - y %9.6f", names[index],
               real'(dut.filter.integrator % 262144) / 262144.0, mean_error);
      if (index > 0 && (mean_error > 3.0 / LENGTH || mean_error < -3.0 / LENGTH)) begin
        $display("FAIL %s: mean error %0.6f on a held input", names[index], mean_error);
        failures++;
      end
    end

    // Slow ramp of y through every fraction: error power below fs/32 against the whole band
    foreach (names[index]) begin
      run(2'(index), 4, 18'd0, 18'd23, mean_error, low_share);
      held_share[index] = low_share;
      $display("%-13s slow ramp   mean code - y %9.6f  power below fs/32 %0.5f of all (white 0.0625)",
               names[index], mean_error, low_share);
    end
    if (held_share[0] < 0.1) begin
      $display("FAIL rounding: its error should sit at low frequency, share %0.5f", held_share[0]);
      failures++;
    end
    if (held_share[1] > 0.005) begin
      $display("FAIL first order: error not shaped, share %0.5f", held_share[1]);
      failures++;
    end
    if (held_share[2] > held_share[1] || held_share[2] > 0.002) begin
      $display("FAIL second order: error not shaped beyond first order, share %0.5f",
               held_share[2]);
      failures++;
    end

    if (failures == 0)
      $display("PASS sigma-delta");
    else
      $fatal(1, "sigma-delta failed");
    $finish;
  end
endmodule
