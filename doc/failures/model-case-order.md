# Model: the first case of a run differs from later copies of it

Seen: the logic bench's jump case at ff, N = 8, ring 20 LSB slow at acquisition, noise off (model, model bench fits at ff, RTL in Verilator). Run as the only case of a model process it locked at cycle 1014 with `GAIN` reading 6459. Run after any other case in the same process, even one of 20 cycles, it locked at cycle 1090 with 6602, and every such copy agreed with the others. The two trajectories are identical up to cycle 108. At cycle 109, just after the ring is released, one counts 11 ring cycles in the reference period where the other counts 10, and they part from there.

A later run of the same kind of case on the committed ff parameters (model, logic bench parameters at ff, N = 8, ring 20 LSB slow from acquisition) locked at cycle 1021 with `GAIN` 7499 when first and at 1091 with 7293 when second. Its phase error first differed at cycle 114, by 0.27 ps.

## Cause

The logic's flops take an asynchronous reset (`negedge rst_n` and `negedge reset_n`), and Verilator acts on such a reset only at its edge. Every variable starts at zero, so the logic's `reset_n` starts low without ever falling. In the first case the harness's restart therefore reset nothing, and the logic's outputs stayed at zero (settle, ring_rst and div_rst low, band 0) until the first reference edge, when the flops took their reset values as if the reset were synchronous. In every later case `rst_n` fell from high at the restart, and the outputs took their reset values at once.

So in the first case the bias model saw settle rise only at the first reference edge plus the code delay (50 ps in this case, whose first edge is at time zero), and its settling curve ran that much behind. At cycle 110 its level was 0.9991842 against 0.9991592, and the ring ran 2.5e-5 faster once it was released. The ring was released for those 50 ps as well, but with no bias current yet it did not move.

## Fix

Before the first case the harness now brings the logic out of reset with two reference edges, so that the restart of every case, the first included, resets it through a falling edge of `rst_n`. The RTL needs no change, because the reset is level-sensitive on silicon.

The model bench runs its first cold start (N = 8, nominal DAC, noise on) again after all the others in the same process and prints `case_order_difference`, the number of reference cycles in which the two recorded trajectories differ, which row `model_case_order` holds at 0. It read 0 in the model bench at tt (schematic fits). Scratch runs on the committed tt, ss and ff parameters, with a 1800-cycle case in between and N = 8, 11 and 16, all gave 0, and the jump case above now locks at cycle 1091 with 7293 whether it runs first or second. The loop filter alone, as the loop bench runs it, resets on the restart itself and was not affected.
