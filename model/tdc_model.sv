// PFD and flash TDC. Each flop is set by its own edge and ignores further edges until the delayed
// reset that follows the later one, so a frequency error slips cycles with the right sign. The
// word is taken when the later edge arrives, or at the sample clock's timeout when it does not, and
// it holds until the next measurement, as the sense amplifiers do. Sixteen comparators give the
// count and a seventeenth, one step further, gives sat.
module tdc_model
  import model_pkg::*;
  import model_setup::*;
(
  input  logic        tick,
  input  logic        restart,
  input  real         now,
  input  logic        ref_edge,
  input  logic        fb_edge,
  output logic [15:0] q,
  output logic        lead,
  output logic        sat,
  output real         next_event
);
  localparam real SAT_STEPS = 17.0;

  // The offset is applied by delaying one input inside the TDC
  real  ref_at;
  real  fb_at;
  logic ref_set;
  logic fb_set;
  logic ref_first;
  real  first_at;
  logic measured;
  real  line_end;
  real  reset_at;

  always_comb begin
    next_event = earliest(earliest(ref_at, fb_at), reset_at);
    if (ref_set != fb_set && !measured) next_event = earliest(next_event, line_end);
  end

  function automatic logic [15:0] thermometer(int count);
    return 16'((17'd1 << count) - 17'd1);
  endfunction

  always_ff @(posedge tick) begin
    logic ref_now;
    logic fb_now;
    int   count;
    real  interval;
    if (restart) begin
      ref_at   <= NEVER;
      fb_at    <= NEVER;
      ref_set  <= 1'b0;
      fb_set   <= 1'b0;
      measured <= 1'b0;
      reset_at <= NEVER;
      line_end <= NEVER;
      q        <= '0;
      lead     <= 1'b0;
      sat      <= 1'b0;
    end else begin
      // Edges at the sampling point
      ref_now = ref_at <= now;
      fb_now = fb_at <= now;
      if (ref_now) ref_at <= NEVER;
      if (fb_now) fb_at <= NEVER;
      if (ref_edge) begin
        if (tdc_offset > 0.0) ref_at <= now + tdc_offset;
        else ref_now = 1'b1;
      end
      if (fb_edge) begin
        if (tdc_offset < 0.0) fb_at <= now - tdc_offset;
        else fb_now = 1'b1;
      end

      if (reset_at <= now) begin
        ref_set  <= 1'b0;
        fb_set   <= 1'b0;
        measured <= 1'b0;
        reset_at <= NEVER;
      end else if (reset_at >= NEVER) begin
        if (!ref_set && !fb_set) begin
          // First edge starts the line
          if (ref_now || fb_now) begin
            ref_set   <= ref_now;
            fb_set    <= fb_now;
            ref_first <= ref_now;
            first_at  <= now;
            line_end  <= now + tdc_timeout * tdc_step;
            if (ref_now && fb_now) begin
              q        <= '0;
              lead     <= 1'b1;
              sat      <= 1'b0;
              measured <= 1'b1;
              reset_at <= now + pfd_reset;
            end
          end
        end else if ((ref_set && fb_now) || (fb_set && ref_now)) begin
          // Later edge fires the sense amplifiers, unless the line ran out first
          ref_set  <= 1'b1;
          fb_set   <= 1'b1;
          reset_at <= now + pfd_reset;
          if (!measured) begin
            interval = now - first_at;
            count = int'($floor(interval / tdc_step));
            if (count < 0) count = 0;
            if (count > 16) count = 16;
            q        <= thermometer(count);
            lead     <= ref_first;
            sat      <= interval >= SAT_STEPS * tdc_step;
            measured <= 1'b1;
          end
        end else if (!measured && line_end <= now) begin
          q        <= '1;
          lead     <= ref_first;
          sat      <= 1'b1;
          measured <= 1'b1;
        end
      end
    end
  end
endmodule
