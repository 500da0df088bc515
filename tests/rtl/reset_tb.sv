// Reset of loop_filter in a four-state simulator: no output may be x or z after reset
`timescale 1ps/1ps

module reset_tb;
  localparam int PERIOD = 3200;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [15:0] tdc_q = 16'h001F;
  logic        tdc_lead = 1'b1;
  logic        tdc_sat = 1'b0;
  logic [13:0] kp = 14'd538;
  logic [17:0] ki = 18'd1032;
  logic [15:0] gain = 16'd5243;
  logic        jump_enable = 1'b1;
  logic [9:0]  preset = 10'd437;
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

  int failures = 0;
  int checks = 0;

  // Outputs are tested one by one, because Icarus 13 reports $isunknown of a concatenation of
  // known variables as true.
  task automatic check(input string when, input bit in_reset);
    checks++;
    if ($isunknown(code) || $isunknown(tracking) || $isunknown(jumped)) begin
      $display("FAIL %s: code %b tracking %b jumped %b", when, code, tracking, jumped);
      failures++;
    end else if (in_reset && (code !== preset || tracking !== 1'b0 || jumped !== 1'b0)) begin
      $display("FAIL %s: code %0d tracking %b jumped %b in reset", when, code, tracking, jumped);
      failures++;
    end
  endtask

  // Samples ramp by two steps a cycle so that the jump fires
  always @(posedge clk) begin
    #1000;
    tdc_q <= {tdc_q[13:0], 2'b11};
  end

  initial begin
    #100 rst_n = 1'b0;
    #1 check("as reset is asserted, before any clock edge", 1'b1);
    repeat (3) begin
      @(negedge clk);
      check("in reset", 1'b1);
    end

    // Release together with enable, as the cosimulation wrapper does
    @(posedge clk);
    #1 rst_n = 1'b1;
    enable = 1'b1;
    repeat (12) begin
      @(negedge clk);
      check("running after reset", 1'b0);
    end
    if (!jumped || !tracking) begin
      $display("FAIL the filter did not jump and track after reset (jumped %b tracking %b)",
               jumped, tracking);
      failures++;
    end

    // Reset in the middle of a cycle, then idle, then enable
    #700 rst_n = 1'b0;
    #1 check("asynchronous reset while tracking", 1'b1);
    repeat (2) @(negedge clk);
    check("held in reset", 1'b1);
    rst_n = 1'b1;
    enable = 1'b0;
    repeat (2) begin
      @(negedge clk);
      check("idle after reset", 1'b1);
    end
    enable = 1'b1;
    repeat (6) begin
      @(negedge clk);
      check("enabled after idle", 1'b0);
    end

    $display("reset: %0d checks, %0d failures", checks, failures);
    if (failures == 0)
      $display("PASS reset");
    else
      $fatal(1, "reset failed");
    $finish;
  end
endmodule
