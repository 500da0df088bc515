// Mid-rise TDC decode on a phase ramp across the whole window, both signs, into saturation
module decode_tb;
  logic [15:0]       q;
  logic              lead;
  logic              sat;
  logic [4:0]        count;
  logic signed [6:0] error;

  tdc_decode dut (.q, .lead, .sat, .count, .error);

  // Word of a phase in TDC steps, positive when the divided clock is late
  task automatic present(input real phase);
    real magnitude;
    int  steps;
    magnitude = (phase < 0.0) ? -phase : phase;
    steps = int'($floor(magnitude));
    sat = magnitude >= 16.0;
    lead = phase >= 0.0;
    q = sat ? 16'hFFFF : 16'((17'd1 << steps) - 17'd1);
    #1;
  endtask

  // Expected value in half steps
  function automatic int expected(input real phase);
    real magnitude;
    int  value;
    magnitude = (phase < 0.0) ? -phase : phase;
    value = (magnitude >= 16.0) ? 33 : 2 * int'($floor(magnitude)) + 1;
    return (phase >= 0.0) ? value : -value;
  endfunction

  int   failures = 0;
  int   checked = 0;
  int   previous;
  int   mirrored;
  real  phase;

  initial begin
    // Ramp from -20 to +20 steps in eighth steps, off the step boundaries by 1/16
    previous = -100;
    for (int index = 0; index < 320; index++) begin
      phase = -20.0 + 0.125 * index + 0.0625;
      present(phase);
      checked++;

      if (int'(error) != expected(phase)) begin
        $display("FAIL phase %0.4f: error %0d half steps, expected %0d", phase, error,
                 expected(phase));
        failures++;
      end
      if (error == 0) begin
        $display("FAIL phase %0.4f: zero output (dead zone)", phase);
        failures++;
      end
      if (previous != -100 && (int'(error) < previous || int'(error) - previous > 2)) begin
        $display("FAIL phase %0.4f: step from %0d to %0d", phase, previous, error);
        failures++;
      end
      previous = int'(error);

      // Symmetry about zero
      mirrored = int'(error);
      present(-phase);
      if (int'(error) != -mirrored) begin
        $display("FAIL phase %0.4f: %0d against %0d at the mirrored phase", phase, mirrored, error);
        failures++;
      end
    end

    // Both sides of zero are one step apart
    present(-0.01);
    previous = int'(error);
    present(0.01);
    if (previous != -1 || int'(error) != 1) begin
      $display("FAIL at zero: %0d then %0d, expected -1 then +1", previous, error);
      failures++;
    end

    // Saturation wins over the thermometer, with the sign of lead
    q = 16'h0003;
    sat = 1'b1;
    for (int sign = 0; sign < 2; sign++) begin
      lead = sign[0];
      #1;
      if (int'(error) != (lead ? 33 : -33) || count != 5'd16) begin
        $display("FAIL saturated word with lead %0d: error %0d, count %0d", lead, error, count);
        failures++;
      end
    end

    $display("decode: %0d phases checked, %0d failures", checked, failures);
    if (failures == 0)
      $display("PASS decode");
    else
      $fatal(1, "decode failed");
    $finish;
  end
endmodule
