// Lock and loss-of-lock counts of lock_monitor on scripted samples
`timescale 1ps/1ps

module lock_monitor_tb;
  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              run = 1'b0;
  logic              sample = 1'b1;
  logic signed [6:0] error = '0;
  logic              saturated = 1'b0;
  logic              at_floor = 1'b0;
  logic              at_ceiling = 1'b0;
  logic              lock_seen;
  logic              saturation_loss;
  logic              floor_loss;
  logic              ceiling_loss;

  lock_monitor dut (.*);

  always #1600 clk = ~clk;

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // One sample, applied ahead of the edge and judged after it
  task automatic step(input int value, input bit sat, input bit floor_now, input bit ceiling_now);
    @(negedge clk);
    error = 7'(value);
    saturated = sat;
    at_floor = floor_now;
    at_ceiling = ceiling_now;
    @(posedge clk);
    #1;
  endtask

  // The sample left on the inputs is far and unclamped, so the cycle that enables counts nothing
  task automatic restart();
    @(negedge clk);
    run = 1'b0;
    error = 7'sd41;
    saturated = 1'b0;
    at_floor = 1'b0;
    at_ceiling = 1'b0;
    @(posedge clk);
    @(negedge clk);
    run = 1'b1;
  endtask

  initial begin
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // 63 samples within 3.5 steps, then one outside: no lock
    restart();
    for (int index = 0; index < 63; index++) step((index % 2 == 1) ? 7 : -7, 1'b0, 1'b0, 1'b0);
    check(!lock_seen, "lock after 63 samples");
    step(9, 1'b0, 1'b0, 1'b0);
    check(!lock_seen, "lock with a sample at 4.5 steps");

    // 64 in a row: lock at the 64th exactly
    for (int index = 0; index < 63; index++) step((index % 3 == 0) ? -1 : 5, 1'b0, 1'b0, 1'b0);
    check(!lock_seen, "lock after 63 samples again");
    step(3, 1'b0, 1'b0, 1'b0);
    check(lock_seen, "no lock after 64 samples within 3.5 steps");

    // A small error with sat set is not near
    restart();
    for (int index = 0; index < 70; index++) step(1, index == 40, 1'b0, 1'b0);
    check(!lock_seen, "lock through a saturated sample");

    // 7 saturated samples within 16: no loss; an eighth: loss
    restart();
    for (int index = 0; index < 14; index++) step(33, index % 2 == 0, 1'b0, 1'b0);
    check(!saturation_loss, "loss at 7 saturated samples in 16");
    step(33, 1'b1, 1'b0, 1'b0);
    check(saturation_loss, "no loss at 8 saturated samples in 16");
    // and they age out of the window
    for (int index = 0; index < 16; index++) step(1, 1'b0, 1'b0, 1'b0);
    check(!saturation_loss, "saturated samples did not age out");

    // 13 cycles at a clamp: no loss; 14: loss, each clamp on its own
    restart();
    for (int index = 0; index < 13; index++) step(1, 1'b0, 1'b0, 1'b1);
    check(!ceiling_loss && !floor_loss, "clamp loss after 13 cycles");
    step(1, 1'b0, 1'b0, 1'b1);
    check(ceiling_loss && !floor_loss, "no ceiling loss after 14 cycles");
    restart();
    for (int index = 0; index < 13; index++) step(1, 1'b0, 1'b1, 1'b0);
    step(1, 1'b0, 1'b0, 1'b0);
    check(!floor_loss, "floor loss through a break in the clamp");
    for (int index = 0; index < 14; index++) step(1, 1'b0, 1'b1, 1'b0);
    check(floor_loss && !ceiling_loss, "no floor loss after 14 cycles");

    // Nothing counts while not running
    @(negedge clk);
    run = 1'b0;
    for (int index = 0; index < 70; index++) step(1, 1'b0, 1'b0, 1'b0);
    check(!lock_seen && !floor_loss, "counts while not running");

    $display("lock monitor: %0d failures", failures);
    if (failures == 0)
      $display("PASS lock monitor");
    else
      $fatal(1, "lock monitor failed");
    $finish;
  end
endmodule
