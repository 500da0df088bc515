// The model divider's first edge and read point, on a ring of constant frequency
module divider_model_tb;
  import model_pkg::*;
  import model_setup::*;

  localparam real RING = 5.0e9;
  localparam real DELAY = 40e-12;
  localparam real HIGH = 0.2e-9;
  localparam int  PERIODS = 4;

  logic       tick = 1'b0;
  logic       restart = 1'b0;
  logic       rst = 1'b1;
  real        now = 0.0;
  logic [4:0] n = 5'd8;
  logic       fb;
  logic       rising;
  real        next_event;

  divider_model dut (
    .tick, .restart, .now, .rst, .n, .ring_phase(0.0), .ring_frequency(RING), .ring_updated(0.0),
    .ring_running(1'b1), .fb, .rising, .next_event
  );

  int failures = 0;
  int checked = 0;
  int edge_index [$];
  int high_errors = 0;
  int delay_errors = 0;
  real rose_at;
  int  first_values [3] = '{0, -1, 2};

  task automatic expect_equal(int got, int expected, string what);
    checked++;
    if (got != expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", what, got, expected);
    end
  endtask

  task automatic pulse();
    #1 tick = 1'b1;
    #1 tick = 1'b0;
  endtask

  // Ring edge k falls at k / RING, so the release half a cycle after edge RELEASE_EDGE leaves
  // edge RELEASE_EDGE + 1 as the first one after release.
  function automatic real ring_edge_time(real edge_number);
    return edge_number / RING;
  endfunction

  // Restart, hold rst with N_RESET, release with N_RELEASE, then change n to N_LATER at CHANGE_AT
  // (s), and collect the ring edge of every divided edge up to PERIODS + 1 of them
  task automatic run(int first, int release_edge, int n_reset, int n_release, real change_at,
                     int n_later);
    real pending_change;
    real release_at;
    real at;
    divider_first = first;
    edge_index.delete();
    restart = 1'b1;
    now = 0.0;
    pulse();
    restart = 1'b0;
    rst = 1'b1;
    n = 5'(n_reset);
    pulse();
    release_at = ring_edge_time(real'(release_edge) + 0.5);
    n = 5'(n_release);
    now = release_at;
    pulse();
    rst = 1'b0;
    pulse();
    pending_change = change_at;
    while (edge_index.size() < PERIODS + 1) begin
      #1;
      at = earliest(next_event, pending_change);
      if (at >= NEVER) begin
        $display("FAIL no event after %0d divided edges", edge_index.size());
        failures++;
        return;
      end
      if (at < now) at = now;
      now = at;
      if (pending_change <= now) begin
        n = 5'(n_later);
        pending_change = NEVER;
      end
      #1;
      if (rising) begin
        edge_index.push_back(int'($floor((now - DELAY) * RING + 0.5)));
        if (now - DELAY - ring_edge_time(real'(edge_index[$])) > 1e-15
            || ring_edge_time(real'(edge_index[$])) + DELAY - now > 1e-15)
          delay_errors++;
        rose_at = now;
      end
      if (fb && now >= rose_at + HIGH - 1e-15) begin
        pulse();
        if (fb) high_errors++;
        continue;
      end
      pulse();
    end
  endtask

  function automatic string label(int first, int n_release);
    return $sformatf("N = %0d, divider_first %0d", n_release, first);
  endfunction

  initial begin
    int release_edge;
    int first_edge;
    silent_divider = 0;
    divider_delay = DELAY;
    divider_high = HIGH;

    // First edge at N + 1 + divider_first ring edges after release, then N a period
    foreach (first_values[index]) begin
      for (int divide = 8; divide <= 16; divide++) begin
        release_edge = 5 + divide;
        run(first_values[index], release_edge, 16, divide, NEVER, 0);
        expect_equal(edge_index[0] - release_edge, divide + 1 + first_values[index],
                     {label(first_values[index], divide), ": edges to the first divided edge"});
        for (int period = 1; period <= PERIODS; period++)
          expect_equal(edge_index[period] - edge_index[period - 1], divide,
                       $sformatf("%s: period %0d", label(first_values[index], divide), period));
      end
    end

    // n changed while rst is high: the preset takes the value at release
    release_edge = 7;
    run(0, release_edge, 9, 14, NEVER, 0);
    expect_equal(edge_index[0] - release_edge, 15, "N = 14 set while rst is high: first edge");
    expect_equal(edge_index[1] - edge_index[0], 14, "N = 14 set while rst is high: first period");

    // n changed after release: the preset keeps N at release, and the first period takes the new
    // value when it comes before the load point three ring edges ahead of the first divided edge
    for (int order = 0; order < 2; order++) begin
      int old_n;
      int new_n;
      old_n = (order == 0) ? 10 : 15;
      new_n = (order == 0) ? 15 : 10;
      first_edge = release_edge + old_n + 1;
      run(0, release_edge, old_n, old_n, ring_edge_time(real'(first_edge - 3) - 0.1), new_n);
      expect_equal(edge_index[0] - release_edge, old_n + 1,
                   $sformatf("N %0d to %0d after release: first edge", old_n, new_n));
      expect_equal(edge_index[1] - edge_index[0], new_n,
                   $sformatf("N %0d to %0d 0.1 cycle ahead of the first load: first period",
                             old_n, new_n));
      run(0, release_edge, old_n, old_n, ring_edge_time(real'(first_edge - 3) + 0.1), new_n);
      expect_equal(edge_index[1] - edge_index[0], old_n,
                   $sformatf("N %0d to %0d 0.1 cycle after the first load: first period", old_n,
                             new_n));
      expect_equal(edge_index[2] - edge_index[1], new_n,
                   $sformatf("N %0d to %0d 0.1 cycle after the first load: second period", old_n,
                             new_n));
    end

    // Read point of a later period, both orders, 0.1 ring cycle either side of it
    for (int order = 0; order < 2; order++) begin
      int old_n;
      int new_n;
      int second_edge;
      old_n = (order == 0) ? 8 : 16;
      new_n = (order == 0) ? 16 : 8;
      second_edge = release_edge + old_n + 1 + old_n;
      run(0, release_edge, old_n, old_n, ring_edge_time(real'(second_edge - 3) - 0.1), new_n);
      expect_equal(edge_index[1] - edge_index[0], old_n,
                   $sformatf("N %0d to %0d ahead of the second load: period before it", old_n,
                             new_n));
      expect_equal(edge_index[2] - edge_index[1], new_n,
                   $sformatf("N %0d to %0d ahead of the second load: period it starts", old_n,
                             new_n));
      run(0, release_edge, old_n, old_n, ring_edge_time(real'(second_edge - 3) + 0.1), new_n);
      expect_equal(edge_index[2] - edge_index[1], old_n,
                   $sformatf("N %0d to %0d after the second load: period it starts", old_n,
                             new_n));
      expect_equal(edge_index[3] - edge_index[2], new_n,
                   $sformatf("N %0d to %0d after the second load: next period", old_n, new_n));
    end

    expect_equal(delay_errors, 0, "divided edges off divider_delay after their ring edge");
    expect_equal(high_errors, 0, "divided clock still high divider_high after its edge");
    if (failures == 0 && checked > 100) $display("PASS divider_model");
    else $display("FAIL %0d of %0d checks", failures, checked);
    $finish;
  end
endmodule
