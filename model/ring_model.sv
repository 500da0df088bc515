// DAC, ring and bank. The ring is a phase in cycles, advanced at every event at the frequency that
// the applied band and code give through the DAC's own code steps. A ring held in reset keeps its
// phase, and after release its first edge comes ring_start later.
module ring_model
  import model_pkg::*;
  import model_setup::*;
(
  input  logic       tick,
  input  logic       restart,
  input  real        now,
  input  logic [9:0] code,
  input  logic [3:0] band,
  input  logic       rst,
  input  real        bias,
  input  logic       reference_edge,
  input  logic       force_gain,
  output real        phase,
  output real        frequency,
  output real        updated,
  output logic       running,
  output real        next_event
);
  real              start_at;
  logic             starting;
  real              deviation;
  real              pivot;
  real              gain;
  longint unsigned  noise_state [2];
  logic             held;
  logic             forced;

  function automatic real band_frequency(int index, real current);
    real offset;
    if (current <= 0.0) return 0.0;
    if (current < band_floor[index]) begin
      offset = band_floor[index] - 1.0;
      return (band_a[index] + band_b[index] * offset + band_c[index] * offset * offset)
             * $pow(current / band_floor[index], band_exponent[index]);
    end
    offset = current - 1.0;
    return band_a[index] + band_b[index] * offset + band_c[index] * offset * offset;
  endfunction

  function automatic real target_frequency();
    real current;
    real base;
    current = bias * (pivot + gain * (dac_current[draw][code] - pivot));
    base = band_frequency(int'(band), current) * speed;
    return base * (1.0 + deviation);
  endfunction

  // A released ring that has not started asks for a tick at once, to schedule its first edge
  always_comb begin
    if (starting) next_event = start_at;
    else if (!held && !running) next_event = updated;
    else next_event = NEVER;
  end

  always_ff @(posedge tick) begin
    real elapsed;
    real cycles;
    real advanced;
    logic will_run;
    if (restart) begin
      phase          <= 0.0;
      frequency      <= 0.0;
      updated        <= 0.0;
      running        <= 1'b0;
      starting       <= 1'b0;
      start_at       <= NEVER;
      deviation      <= 0.0;
      pivot          <= 1.0;
      gain           <= 1.0;
      held           <= 1'b0;
      forced         <= 1'b0;
      for (int index = 0; index < 2; index++)
        noise_state[index] <= next_state(seed ^ (64'h5851f42d4c957f2d * longint'(index + 1)));
    end else begin
      // Phase up to now
      advanced = phase;
      if (running) begin
        elapsed = now - updated;
        cycles = frequency * elapsed;
        advanced = phase + cycles;
        if (noise_on != 0 && cycles > 0.0) begin
          advanced = advanced + ring_jitter_cycle * $sqrt(cycles)
                     * gaussian(noise_state[0], next_state(noise_state[0]));
          noise_state[0] <= next_state(next_state(noise_state[0]));
        end
        if (edge_file != 0) begin
          for (int edge_index = int'($floor(phase)) + 1; real'(edge_index) <= advanced;
               edge_index++)
            $fwrite(edge_file, "%.15e\n",
                    updated + elapsed * (real'(edge_index) - phase) / (advanced - phase));
        end
      end
      updated <= now;
      held <= rst;

      // Reset and start
      will_run = running;
      if (rst) begin
        will_run = 1'b0;
        running  <= 1'b0;
        starting <= 1'b0;
      end else if (!running && !starting) begin
        starting <= 1'b1;
        start_at <= now + ring_start;
      end else if (starting && now >= start_at) begin
        starting <= 1'b0;
        running  <= 1'b1;
        will_run = 1'b1;
        advanced = $ceil(advanced);
      end
      phase <= advanced;

      // Current noise, renewed once a reference cycle
      if (reference_edge && noise_on != 0) begin
        deviation      <= current_noise * gaussian(noise_state[1], next_state(noise_state[1]));
        noise_state[1] <= next_state(next_state(noise_state[1]));
      end

      // The loop gain is forced once, about the code in use, so the frequency does not jump
      if (force_gain && !forced) begin
        pivot  <= dac_current[draw][code];
        gain   <= gain_factor;
        forced <= 1'b1;
      end

      frequency <= will_run ? target_frequency() : 0.0;
    end
  end
endmodule
