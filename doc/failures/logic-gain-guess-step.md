# Logic: cold lock at ff slowed with a smaller TDC step

After the TDC line went to three fins at 30 nm, the model bench's worst cold start at ff rose from 3.65 to 4.37 us (N = 14, starting phase 1600 ps, schematic fits). The median case was unchanged at about 1029 cycles, but the worst case spent 390 cycles in the gain trim against 51 for a typical one, bouncing between codes as divided edges jumped the TDC window.

The trim's first guess of g takes the count slope of the coarse search and a typical TDC step, and places its two codes about 4 steps a cycle either side of lock. The constant still held the old typical step of 6.5 ps. At ff the step is now 4.1 ps, so the ramps came out 1.6 times faster than aimed, and some starts needed several retries. The constant now holds the new typical step of 5.6 ps (unit = 14.4 / slope_count in place of 16.7). The worst cold start at ff went back to 3.65 us (model bench, ff, schematic), and the logic bench passed all 457 checks with the new parameters.
