# Logic: the jump waited too briefly for a slow ramp

With the divider restart mended, the logic bench's new cases with the ring's DAC gain forced to twice its own (scratch model parameters, tt) still missed the jump at N = 8 with the ring 20 LSB slow: 7.5 LSB before and 7.2 after. The preset was 4 steps a cycle fast of lock, and the 20 LSB step took 3.6 of them back, so the edge came back from 39 steps late at 0.7 steps a cycle and the filter's hold of 32 samples ran out first.

A restart places the edge anywhere up to one ring period late, which is about 70 TDC steps at N = 8 at tt, so the preset's ramp has to stay clear of zero for any drift that the jump is meant to absorb. The preset is now 6 steps a cycle fast, the filter reads ramps up to 12 steps a cycle (2 unsaturated samples still cross a window of 33 steps at that rate), and it holds for at most 40 samples. A ring 20 LSB off at twice the typical g then crosses at 2 to 10 steps a cycle. If the filter still gives up without a jump, the sequencer starts its fast-side search at once instead of after 96 cycles of saturated tracking. Every jump case of the bench now passes, with at most 0.15 of the error left (ring 20 LSB fast at half the gain, N = 8).
