# Logic: the jump was skipped when the preset ramp was too fast

With the preset of the filter at the fast code of the gain trim, the typical case at N = 8 of tests/rtl/logic_tb.sv (behavioural loop, RTL in Verilator) locked after 1742 cycles and the fast case at N = 8 after 1826, against 6 us (1875 cycles). The trim had accepted a fast-side ramp of 10 steps a cycle, the filter reads no jump from a ramp that fast, and the type-II loop then pulled in from saturation at about 0.2 LSB a cycle.

The preset is now computed from the measured ramp and g, 4 steps a cycle fast of lock (code_high - (|ramp| - 4 steps) / g, with 1 / (2 g) taken from Kp). Both cases lock in about 1000 cycles, and every cold start of the bench jumps.
