// Divider: a 2/3 chain restarted by rst. Every divided edge leaves divider_delay after its ring
// edge. The chain is preset at release so that the first divided edge comes on ring edge
// N + 1 + divider_first after release, N being n at release. A program register takes n at the
// ring edge three edges ahead of each divided edge (the rise of m2), and the period that this
// divided edge starts divides by it.
module divider_model
  import model_pkg::*;
  import model_setup::*;
(
  input  logic       tick,
  input  logic       restart,
  input  real        now,
  input  logic       rst,
  input  logic [4:0] n,
  input  real        ring_phase,
  input  real        ring_frequency,
  input  real        ring_updated,
  input  logic       ring_running,
  output logic       fb,
  output logic       rising,
  output real        next_event
);
  localparam real LOAD_LEAD = 3.0;

  logic counting;
  logic loaded;
  real  modulus;
  real  target;
  real  load_at;
  real  fall_at;
  real  rise_at;
  real  updated;
  logic held;

  // Ring edge at target, extrapolated at the present frequency, and the ring edge that loads n
  always_comb begin
    rise_at = NEVER;
    load_at = NEVER;
    if (counting && silent_divider == 0 && ring_running && ring_frequency > 0.0) begin
      rise_at = ring_updated + (target - ring_phase) / ring_frequency + divider_delay;
      if (!loaded) load_at = ring_updated + (target - LOAD_LEAD - ring_phase) / ring_frequency;
    end
    next_event = earliest(earliest(fb ? fall_at : NEVER, rise_at), load_at);
    if (!held && !counting) next_event = updated;
  end

  assign rising = !fb && rise_at <= now;

  always_ff @(posedge tick) begin
    if (restart) begin
      counting <= 1'b0;
      loaded   <= 1'b0;
      modulus  <= 0.0;
      fb       <= 1'b0;
      target   <= 0.0;
      fall_at  <= NEVER;
      updated  <= 0.0;
      held     <= 1'b0;
    end else if (rst) begin
      updated  <= now;
      held     <= 1'b1;
      counting <= 1'b0;
      loaded   <= 1'b0;
      fb       <= 1'b0;
    end else begin
      updated <= now;
      held    <= 1'b0;
      if (!counting) begin
        counting <= 1'b1;
        target   <= $floor(ring_phase + ring_frequency * (now - ring_updated))
                    + real'(n) + 1.0 + real'(divider_first);
      end else if (rising) begin
        // A load point that the same tick passed over takes n here
        fb      <= 1'b1;
        fall_at <= now + divider_high;
        target  <= target + (loaded ? modulus : real'(n));
        loaded  <= 1'b0;
      end else if (!loaded && load_at <= now) begin
        modulus <= real'(n);
        loaded  <= 1'b1;
      end
      if (fb && now >= fall_at) fb <= 1'b0;
    end
  end
endmodule
