# Loop: transistor run stopped on a vanishing time step at ff

At ff (loop bench, schematic) the transistor run stopped 16.58 ns into its 32.7 ns, 86 ps after its sixth reference edge, with "Timestep too small; time = 1.65784e-08, timestep = 5e-24: cause unrecorded". The settling run, the probes and the TDC fit had all finished, and the same bench ran through at tt and ss with its 4 ps step. The step of 5e-24 s points at two event breakpoints of the filter's bridges that fell next to each other, as in the earlier abort at the first reference edge, though here nothing in the waveform marks one edge as the cause.

Copies of the deck showed that the largest step of 3 ps runs through at ff (6.1 CPU minutes against about 5 at 4 ps) and that the Gear method does not help (it stopped at 3.8 ns). The bench now repeats a transistor run that stops this way once at 3 ps and says so in its log, so the other corners keep the faster step.
