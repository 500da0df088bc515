// Behavioural reference, ring with bands, divider and PFD with TDC around oliphase_logic
`timescale 1ps/1fs

module loop_environment (
  output logic        ref_clk,
  output logic        div_clk,
  output logic [15:0] tdc_q,
  output logic        tdc_lead,
  output logic        tdc_sat,
  input  logic [9:0]  dac_code,
  input  logic [3:0]  band,
  input  logic [4:0]  div_n,
  input  logic        ring_rst,
  input  logic        div_rst
);
  localparam real PERIOD = 3200.0;

  // Settings, changed by the testbench between runs
  real    top_frequency = 6.1e9;     // band 0 at code 512
  real    band_ratio = 0.9;          // each band slower by this
  real    dac_span = 0.3;            // frequency share over the whole code range
  real    speed = 1.0;               // corner and temperature
  real    tdc_step = 6.5;            // ps
  real    divider_delay = 30.0;      // ps
  real    jitter = 0.0;              // ps rms a reference cycle
  bit     dead = 1'b0;               // ring never starts
  int     carry_error = 0;           // extra LSB at the 511 to 512 step
  int     seed = 1;

  // Ring frequency in Hz at a band and code
  function automatic real frequency(input int band_code, input int code);
    real offset;
    offset = real'(code) - 512.0 + ((code >= 512) ? real'(carry_error) : 0.0);
    return top_frequency * speed * (band_ratio ** band_code)
           * (1.0 + dac_span * offset / 1024.0);
  endfunction

  // Loop gain at a band and code in TDC steps a cycle per LSB
  function automatic real loop_gain(input int band_code, input int code, input int n);
    real slope;
    slope = top_frequency * speed * (band_ratio ** band_code) * dac_span / 1024.0;
    return slope / (real'(n) * 312.5e6 * 312.5e6 * tdc_step * 1.0e-12);
  endfunction

  // Gaussian from a seeded generator
  function automatic real gaussian();
    real u1, u2;
    seed = seed * 1103515245 + 12345;
    u1 = (real'((seed >>> 8) & 32'hFFFFFF) + 1.0) / 16777217.0;
    seed = seed * 1103515245 + 12345;
    u2 = real'((seed >>> 8) & 32'hFFFFFF) / 16777216.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
  endfunction

  // Ring phase in cycles, and the divider's next output edge in ring cycles
  real phase;
  real next_edge_phase;
  bit  divider_running;
  bit  loaded;
  bit  ring_running;

  // PFD: 0 idle, 1 reference first, 2 divided first
  int  pfd_state;
  real pfd_start;

  task automatic set_word(input real interval, input bit reference_first);
    int steps;
    steps = int'($floor(interval / tdc_step));
    tdc_lead = reference_first;
    tdc_sat = steps >= 16;
    tdc_q = tdc_sat ? 16'hFFFF : 16'((17'd1 << steps) - 17'd1);
  endtask

  task automatic reference_edge(input real now);
    if (pfd_state == 0) begin
      pfd_state = 1;
      pfd_start = now;
    end else if (pfd_state == 2) begin
      set_word(now - pfd_start, 1'b0);
      pfd_state = 0;
    end
  endtask

  task automatic divided_edge(input real now);
    if (pfd_state == 0) begin
      pfd_state = 2;
      pfd_start = now;
    end else if (pfd_state == 1) begin
      set_word(now - pfd_start, 1'b1);
      pfd_state = 0;
    end
  endtask

  // Reference cycles, each walked in time order
  initial begin
    real cycle_start;
    real f;
    real edge_time;
    real fall_time;
    bit  fall_pending;
    int  n;
    int  modulus;

    ref_clk = 1'b0;
    div_clk = 1'b0;
    tdc_q = '0;
    tdc_lead = 1'b1;
    tdc_sat = 1'b1;
    phase = 0.0;
    next_edge_phase = 0.0;
    divider_running = 1'b0;
    ring_running = 1'b0;
    pfd_state = 0;
    pfd_start = 0.0;
    fall_pending = 1'b0;
    fall_time = 0.0;
    #(PERIOD);

    forever begin
      cycle_start = $realtime;
      ref_clk = 1'b1;
      reference_edge(cycle_start);
      // the logic's outputs settle after the edge
      #1;
      n = int'(div_n);
      ring_running = !ring_rst && !dead;
      f = ring_running ? frequency(int'(band), int'(dac_code)) : 0.0;
      if (ring_running && jitter > 0.0) phase = phase + f * jitter * gaussian() * 1.0e-12;
      // The PFD has no reset of its own, so it keeps whatever state the divider left it in.
      if (div_rst) begin
        divider_running = 1'b0;
      end else if (!divider_running) begin
        // as in the preset 2/3 chain, the first divided edge comes N + 1 ring edges after release
        divider_running = 1'b1;
        next_edge_phase = $floor(phase) + real'(n) + 1.0;
        modulus = n;
        loaded = 1'b0;
      end

      // Rest of the cycle: divided edges, the falling edge, the end of the TDC window
      begin
        real now;
        real load;
        real end_time;
        real window_end;
        bit  falling_done;
        now = cycle_start + 1.0;
        end_time = cycle_start + PERIOD;
        falling_done = 1'b0;
        while (now < end_time) begin
          real next;
          real divided;
          divided = (divider_running && f > 0.0)
                  ? now + (next_edge_phase - phase) / f * 1.0e12 + divider_delay : 1.0e30;
          load = (divider_running && !loaded && f > 0.0)
               ? now + (next_edge_phase - 3.0 - phase) / f * 1.0e12 : 1.0e30;
          next = end_time;
          if (divided < next) next = divided;
          if (load < next) next = load;
          if (fall_pending && fall_time < next) next = fall_time;
          if (!falling_done && cycle_start + PERIOD / 2.0 < next) next = cycle_start + PERIOD / 2.0;
          window_end = pfd_start + 16.0 * tdc_step;
          if (pfd_state != 0 && window_end > now && window_end < next) next = window_end;
          if (next < now) next = now;
          if (f > 0.0) phase = phase + (next - now) * 1.0e-12 * f;
          // verilator lint_off ZERODLY
          if (next > now) #(next - now);
          // verilator lint_on ZERODLY
          now = next;
          if (!loaded && load <= now) begin
            // the program register takes N three ring edges ahead of the divided edge
            loaded = 1'b1;
            modulus = int'(div_n);
          end else if (divided <= now) begin
            div_clk = 1'b1;
            fall_pending = 1'b1;
            fall_time = now + 0.5 * real'(modulus) / f * 1.0e12;
            divided_edge(now);
            next_edge_phase = next_edge_phase + real'(modulus);
            loaded = 1'b0;
          end else if (fall_pending && now >= fall_time) begin
            div_clk = 1'b0;
            fall_pending = 1'b0;
          end else if (!falling_done && now >= cycle_start + PERIOD / 2.0) begin
            ref_clk = 1'b0;
            falling_done = 1'b1;
          end else if (pfd_state != 0 && now >= window_end) begin
            // the line ran out before the second edge
            tdc_sat = 1'b1;
            tdc_lead = pfd_state == 1;
            tdc_q = 16'hFFFF;
          end
        end
      end
    end
  end
endmodule
