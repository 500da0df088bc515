# Loop: the transistor run started off its line

The first full loop bench at tt locked in the settling run (73.6 ns, 3.9 ps rms) but failed its transistor run. Started at the settled code of 781 and two TDC steps late, the phase error grew from 1.0 to 2.8 steps over the ten cycles while the code rose to 783. Ring edges of that run showed the cause: from the rest point the ring ran at 5.003 GHz in its first 2 ns, and its frequency fell to about 4.997 GHz by 4 ns as its top node settled. The ring fit had taken its points from 1.5 ns to 3 ns, so at code 781 the transistor ring was about 2 MHz (2 LSB) slower than the fitted line, and a proportional answer of about one LSB for a one-step error could not hold the phase. Ring points now run 6 ns and take the last 2 ns, and the transistor run releases the divider at 6 ns.

The same run showed that the check of the correction read the code one cycle too early. The filter leaves reset at the first reference edge and idle at the second, so the first code that answers a word is the one sampled in cycle 2, and it answers the word of cycle 1. The check now compares that code's move with the sign of that error. The phase coming back within the ten cycles is no longer part of it, because the integrator takes about a hundred cycles to absorb any difference left between the fitted line and the ring.
