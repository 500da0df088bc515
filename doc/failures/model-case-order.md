# Model: the first case of a run differs from later copies of it

Seen: the logic bench's jump case at ff, N = 8, ring 20 LSB slow at acquisition, noise off (model, model bench fits at ff, RTL in Verilator). Run as the only case of a model process it locked at cycle 1014 with `GAIN` reading 6459. Run after any other case in the same process, even one of 20 cycles, it locked at cycle 1090 with 6602, and every such copy agreed with the others. The two trajectories are identical up to cycle 108. At cycle 109, just after the ring is released, one counts 11 ring cycles in the reference period where the other counts 10, and they part from there.

Cause: not found. Some state of the harness or of a block model is not set back by the restart between cases, or is set differently before the first one. Each case is still a valid run of the loop, and a bench that runs the same cases in the same order gets the same figures, but a figure can move when cases are added ahead of it.

Open. The model bench and the logic bench keep their case order fixed.
