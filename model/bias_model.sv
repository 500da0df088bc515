// Bias: the DAC current relative to its settled value with settle held. While settle is held it
// follows the curve measured on transistors from a discharged filter. Once settle falls, the error
// moves with the filter's own time constant, after the step that the switch injects, toward the
// drift that the DAC's gate leakage through the filter's resistor leaves.
module bias_model
  import model_pkg::*;
  import model_setup::*;
(
  input  logic tick,
  input  logic restart,
  input  real  now,
  input  logic settle,
  output real  level
);
  real  held_time;
  real  updated;
  real  error;
  logic was_settling;

  function automatic real held_error(real elapsed);
    real position;
    int  index;
    position = elapsed / bias_interval;
    index = int'($floor(position));
    if (index >= BIAS_POINTS - 1) return 1.0 - bias_level[BIAS_POINTS - 1];
    return 1.0 - (bias_level[index]
                  + (position - real'(index)) * (bias_level[index + 1] - bias_level[index]));
  endfunction

  assign level = 1.0 - error;

  always_ff @(posedge tick) begin
    real elapsed;
    if (restart) begin
      held_time    <= 0.0;
      updated      <= 0.0;
      error        <= bias_start;
      was_settling <= 1'b0;
    end else begin
      elapsed = now - updated;
      updated <= now;
      if (was_settling) begin
        held_time <= held_time + elapsed;
        error     <= held_error(held_time + elapsed);
      end else begin
        error <= bias_drift + (error - bias_drift) * $exp(-elapsed / bias_slow);
      end
      if (was_settling && !settle) error <= held_error(held_time + elapsed) + bias_injection;
      was_settling <= settle;
    end
  end
endmodule
