# Logic: a clamped preset read as a clamp loss under the overrides

With band, code and gain overrides set (band 2, `CODE_SET` 1000, gains from the true g, scratch model parameters at tt, N = 16), the logic ended in `cal_fail` with cause 2 after moving the band from 2 to 1 and then to 0. The lock code of band 2 is near 690. The preset, `CODE_SET` plus 4 steps a cycle, was clamped to 1023, and the filter held its integrator there while it waited for a ramp. The lock monitor counted those 16 held cycles as the integrator sitting at its ceiling.

A clamp loss is now counted only while the filter tracks. The same case searches again from the held code and locks in band 2 at code 694.

The question whether the code should end at `CODE_SET` or where the loop locks was settled by the register map. `code_override` gives the coarse code, where acquisition starts, and only `open_loop` holds the code at `CODE_SET`. The logic bench now checks that the overrides lock in `BAND_SET` from a code 20 LSB slow and from code 1000, with `GAIN`, `KP` and `KI` reading the set values, and that the open loop holds band and code exactly.
