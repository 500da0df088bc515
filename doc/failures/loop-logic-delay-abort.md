# Loop: transistor run aborted at its first reference edge at ff

At ff (schematic) the transistor run stopped 0.59 ns after its start with "run simulation(s) aborted" and no other message, right where the first reference edge reaches the TDC and the filter's input bridges. The same deck ran through with the filter replaced by static codes, with a largest step of 3 ps or less instead of 4 ps, or started with `uic`. It also ran through at 4 ps once the input bridges and `d_cosim` delayed by 10 ps instead of 1 ps: with 1 ps the breakpoints that they set fell within one time step of each other. The bench now uses 10 ps for both. That is still far inside the filter's timing, which captures the TDC word on the falling reference edge, 1.6 ns later.

On the way we saw that the TDC, solved as an operating point, sat with its sense amplifiers at their balance point and its outputs at half the supply. That was not the cause, but the transistor run now starts its TDC from the idle state at the end of the TDC fit instead.
