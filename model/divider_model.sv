// Divider: N ring cycles a divided period, restarted by rst. Every divided edge leaves
// divider_delay after its ring edge. As in the 2/3 chain, the first divided edge after release
// comes FIRST_COUNT + divider_first ring edges later whatever N is, and each later period takes the
// N present at the first ring edge after the divided edge that starts it.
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
  localparam real FIRST_COUNT = 8.0;

  logic counting;
  logic reading;
  real  read_at;
  real  target;
  real  fall_at;
  real  rise_at;
  real  updated;
  logic held;

  // Ring edge at target, extrapolated at the present frequency, and the ring edge that reads N
  always_comb begin
    rise_at = NEVER;
    read_at = NEVER;
    if (counting && silent_divider == 0 && ring_running && ring_frequency > 0.0) begin
      if (reading)
        read_at = ring_updated + (target + 1.0 - ring_phase) / ring_frequency;
      else
        rise_at = ring_updated + (target - ring_phase) / ring_frequency + divider_delay;
    end
    next_event = earliest(earliest(fb ? fall_at : NEVER, rise_at), read_at);
    if (!held && !counting) next_event = updated;
  end

  assign rising = !fb && rise_at <= now;

  always_ff @(posedge tick) begin
    if (restart) begin
      counting <= 1'b0;
      reading  <= 1'b0;
      fb       <= 1'b0;
      target   <= 0.0;
      fall_at  <= NEVER;
      updated  <= 0.0;
      held     <= 1'b0;
    end else if (rst) begin
      updated  <= now;
      held     <= 1'b1;
      counting <= 1'b0;
      reading  <= 1'b0;
      fb       <= 1'b0;
    end else begin
      updated <= now;
      held    <= 1'b0;
      if (!counting) begin
        counting <= 1'b1;
        target   <= $floor(ring_phase + ring_frequency * (now - ring_updated))
                    + FIRST_COUNT + real'(divider_first);
      end else if (rising) begin
        fb      <= 1'b1;
        fall_at <= now + divider_high;
        reading <= 1'b1;
      end else if (reading && read_at <= now) begin
        reading <= 1'b0;
        target  <= target + real'(n);
      end
      if (fb && now >= fall_at) fb <= 1'b0;
    end
  end
endmodule
