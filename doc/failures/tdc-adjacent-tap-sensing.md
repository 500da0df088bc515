# TDC: a one-sided dead zone from sensing adjacent taps of one line

The first TDC ran the first PFD edge down a single inverter line and let each sense amplifier compare two adjacent taps of it. In the loop's settling run at tt (behavioural oscillator and divider, this TDC on transistors) the loop locked but settled 2.9 steps (16 ps) early, and a fit deck showed why: with the divided edge early by up to 15 ps the word still read count 0 with lead set, the same as a small late error, and some counts moved by one with the previous cycle's word. Two adjacent taps of one line cross each other partway along a rising and a falling edge, whose slopes differ, so the odd and even thresholds sit at different points, and the long lead-in of the single line added its own offset to one side.

The fix runs the first edge into a true and a complement line of equal inverters, split by a pass gate that matches one inverter delay, and each sense amplifier compares tap k of one line with tap k of the other. Their crossing is the midpoint of that tap's transition whatever its direction. The TDC bench of release 0.1 (schematic, tt) then gave a step of 6.50 ps, an offset of 1 ps at the sign change, an INL of 0.47 LSB, 16.9 steps of range on average (16.8 on the late side) and no wrong lead bit in the sweep. That range came from the first saturated point of a 10 ps grid and overstated the margin, as the note "TDC: no margin on the range" explains.

A first version of that bench ran with a fixed largest step of 5 ps and read a step of 6.81 ps and 16.2 steps of range. The kit's OSDI transistors give the truncation-error control almost nothing to act on at the default charge tolerance, so 5 ps steps went straight through 6 ps inverter transitions. With the charge tolerance at 1e-16 the step follows the edges, the bench runs in about half the time, and its step agrees with the loop bench's own TDC fit (6.52 ps).
