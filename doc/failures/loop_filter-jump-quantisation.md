# Loop filter: the jump missed its quarter bar at half the typical g

The jump bench (tests/rtl/jump_tb.sv, behavioural ring and TDC, phase starting at zero) requires the frequency left after the jump to be at most a quarter of the error before it. With the ramp read from two consecutive samples, as first planned, the ring 20 LSB off left 0.063 to 0.094 of the error at g = 0.16 and 0.32, but 0.375 (slow ring) and 0.2502 (fast ring) at g = 0.08. At g = 0.08 the ramp is 1.6 steps a cycle, and two mid-rise samples give it as 1 or 2 steps, so no pair can do better than 0.4 step, a quarter of the ramp.

The fix reads the ramp over one, two or four intervals of unsaturated samples: the shortest that moves the phase by eight steps or more, or four, or, when the phase leaves the window, the longest run before it. Two quantisations then cost at most a quarter step a cycle on a slow ramp and an eighth of the ramp on a fast one. The decision uses registered samples, one sample late, so it stays off the half-cycle path. The same bench now leaves at most 0.094 of the error in every case and at every starting phase within a step, and every case locks (19 to 114 cycles).
