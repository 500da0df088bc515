# Loop filter: the sigma-delta fed its residual back a cycle late

The first sigma-delta registered its offset (the fed-back residual plus the dither) at the rising edge. The known-answer test of tests/test_arithmetic.py (Python recursion against the RTL in Verilator, first order, 400 random words) disagreed from the third sample by one LSB. The offset added to a code was the residual of the code before the previous one, so the error was shaped by 1 - z^-2, which has a second null at half the reference rate and a peak at a quarter.

The offset is now combinational from the residual registers. It launches at the rising edge, half a cycle ahead of the falling-edge sample that it is added to, so it stays off the half-cycle path. The arithmetic test passes in all 14 cases, and tests/rtl/sigma_delta_tb.sv finds 0.17% of the first order's error power below fs/32 on a slow ramp (6.25% for white error, 99% for rounding).
