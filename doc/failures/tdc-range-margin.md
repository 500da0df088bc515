# TDC: no margin on the range

The row `tdc_range` asks for 16 steps each way. With sat taken from the sixteenth sense amplifier (q15), a perfect line gives exactly 16, because code 0 is one step wide on each side of the sign change and codes 1 to 15 fill the rest. The bench of release 0.1 read 16.8 and 17.1 steps, but it took the saturation edge from the first saturated point of a 10 ps sweep, which can sit up to 10 ps (1.5 steps) beyond the edge. A scratch run with divided edges 1 ps apart around both edges (tt, schematic) found them at -103.7 and +104.7 ps (each within 1 ps), which is 16.05 steps each way at the 6.49 ps step. Any loss of a fraction of a step at another corner would have failed the row.

sat now comes from a seventeenth sense amplifier on the next tap (a19 against b19), and q0 to q15 stay the thermometer. A word with all sixteen bits set and sat clear is code 16, which the logic's decoder already reads as 16.5, the right mid-rise value for that step, so the logic needs no change. The range became 16.75 steps at tt, 16.90 at ss and 16.55 at ff (bench tdc, schematic), and the TDC bench now finds both saturation edges by probing 2.5 ps apart around them.
