# Flow: div_n does not follow div_clk in time for the divider

The divider reads N about one ring cycle after each divided edge. A change 120 ps after the edge took effect at the next read and one 180 ps after it did not (scratch run of the divider cell at tt), so the SDC asks that `div_n` follow `div_clk` within 150 ps. On the restart path (`restart_edges` through the modulus multiplexer to `div_n`) the routed logic misses this at the slow corner, and the synthesised netlist alone already needed 248 ps on SLVT cells before any wire or clock tree. A flop's clock-to-output time, one multiplexer and the port buffer take more than 150 ps at the slow library, whatever the flow does, so this is open in the RTL.

A fix that leaves the timing of the restart as it is would hand N back on the falling edge of `div_clk` after the first divided edge, instead of on the second rising edge:

    logic restart_done;

    always_ff @(negedge div_clk or posedge div_rst)
      if (div_rst)
        restart_done <= 1'b0;
      else if (restart_edges == 2'd1)
        restart_done <= 1'b1;

    assign div_n = clock_check ? 5'd8 : (!div_rst && !restart_done) ? restart_modulus : divider;

`div_n` then changes about half a divided period after the first edge, after the divider has read the restart modulus for the second period and long before it reads N for the third. This holds while the divided clock stays high for more than one ring cycle and the path, so it must be checked against the divider's waveform at every corner before it is taken.
