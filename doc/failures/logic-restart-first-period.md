# Logic: a restarted divider put the divided edge up to two ring periods late

In the logic bench on the scratch model parameters (model at tt, RTL in Verilator), acquisition with the ring 20 LSB slow at N = 8 never jumped. After the restart at the preset the divided edge came 15.7 steps late, then 75.5 steps late, so the first sample that paired properly was a whole ring period later than planned. At the preset's ramp of 1.8 steps a cycle it took 33 samples to reach the window, one more than the filter waited, and the integrator was still 23 LSB off after acquisition.

The logic stretched the first divided period to N + 1 and dropped back to N when a flop on `div_clk` saw the first edge. That assumed a divider whose first period after release is N and which reads N later in each period. Neither holds. The model's divider read N at the divided edge, before the drop had reached it, so the first two periods were stretched. A scratch run of the divider cell alone (schematic, tt, 5 GHz clock) shows the transistor behaviour: with N + 1 held it counts 8, 17, 17, 17 at N = 16 and 8, 9, 9, 9 at N = 8, and N changed 60 or 120 ps after the first divided edge takes effect in the second period, while a change 180 ps or more after it waits for the third. So the first period after release is 8 ring cycles at any N, which the divider bench also reports as `first_edge_clk`, and each later period takes N about one ring cycle after its starting edge. At N = 16 the old scheme would have placed every divided edge half a period off.

The model's divider now counts 8 ring cycles (plus the fitted `divider_first`) to its first edge and reads N at the first ring edge after each divided edge. The logic divides the second period by a restart modulus, N - 7 at N of 15 and 16 and 2N - 7 below, and a two-edge count on `div_clk` hands N back at the second edge. The second divided edge then lands just after a reference edge, late by the delays plus at most one ring period, as the restart was meant to do. The same case now jumps from +35.4 to -0.5 LSB, and the logic bench passes all 457 checks (scratch parameters, tt copied to every corner).
