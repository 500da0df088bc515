# Logic: a restarted divider read a whole period late

In the cold starts of tests/rtl/logic_tb.sv (RTL in Verilator around the behavioural ring, divider and PFD of tests/rtl/loop_environment.sv, typical case, N = 16), the first gain ramp after a divider restart stayed saturated late for 61 samples at a code whose ramp was 8 steps a cycle, and the trim spent 360 cycles where 60 were planned. The acquisition after it saw no ramp either, gave up its jump and pulled in from saturation for 1000 cycles.

The cause is the PFD, which has no reset. While the divider is held, the first reference edge sets the up flop and it stays set. With a first period of N ring cycles, a fast ring puts the first divided edge just before the next reference edge, which the set flop ignores. That divided edge ends the stale interval, the next reference edge starts a new one, and from then on each divided edge is paired with the reference edge before it and reads nearly a period late until the ramp has moved it a whole period.

The fix stretches the first divided period after every restart to N + 1 (div_n is N + 1 until a flop on div_clk sees the first divided edge). The first divided edge then always comes after the next reference edge, and the edge starts late by the divider's delay plus up to one ring period. The same cold start now spends 59 cycles in the trim, and the filter jumps 12 cycles after its own restart. The model must take the modulus of a period after the edge that starts it, as the 2/3 chain does.

That fix assumed a first period of N after release. The transistor divider counts 8 ring cycles to its first edge at any N, so the restart now divides the second period by a restart modulus instead (see the note on the divider's first period).
