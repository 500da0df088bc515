# Loop filter: the jump divider did not fit the cycle

The first filter computed the jump ramp / g with a 14-stage restoring divider in one cycle. Synthesised with Yosys 0.69 (`synth -booth`, Kogge-Stone adders, the ORFS `abc_speed` script) on the ASAP7 SS RVT libraries and timed with OpenSTA at 3.2 ns, its path took 6.1 ns, about twice the cycle. A sequential divider would have held the code for 14 or more cycles while the phase ran off. Because g is a setting, the fix forms 2^35 / gain every cycle in two register stages (normalise, then a 256-entry table with linear interpolation, good to 7e-6) and the jump is one small product in a cycle of its own (state DIVIDE). A first version with a plain 256-entry table was good to only 0.2%, which moved the fast-ring case at g = 0.16 of the jump bench from 0.24997 to 0.2507 of the error, across the quarter bar, so the interpolation was added.
