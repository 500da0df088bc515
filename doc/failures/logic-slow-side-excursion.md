# Logic: the gain trim's slow side timed out after the fast run's multiply

With the logic on one arithmetic unit, the slow side of the gain trim is placed by a multiply that starts when the fast run ends. In the logic bench (model at the fits of tests/cases/model_tt.json, RTL in Verilator), a cold start at N = 8 with the reference starting at 2800 ps ended in cal_fail with cause 3, and a ring slowed until band 0's top sat 3% above the target at N = 16 did the same. The fast run's edge fell away at 7 to 10 steps a cycle for the ten cycles of the multiply, so it stood 100 to 135 steps early when the slow code came. The slow side's ramp was only 1.8 steps a cycle, because the count slope's first guess of g was high near the band's top, and the edge came back after 65 to 70 samples, past the 40 that the slow side waited.

Two changes fixed it. The slow side now waits 100 samples (the ramp meter counts 7 bits), and the step uses |span| / 2^k with k = floor(log2 cycles) in place of the exact ramp, so the multiply starts at once and only makes the slow ramp steeper. The exact ramps come afterwards from the unit, for g. Both cases lock, and the logic bench passes every check at the three corners.
