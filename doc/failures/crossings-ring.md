# Ring bench: the sweep gives up on band 15 at ff, -40 C with passives x1.2

At the crossing of fast transistors with high passives (ff models, 0.735 V, -40 C, res_scale and cap_scale 1.2) the ring bench stopped with "after 3 runs: band 15 code 0: 1 whole cycles between 3.7e-10 s and 1.585e-09 s, 2 needed" (bench ring through `make crossings`, schematic). The ring was running. Its ph0 edges in the third run were about 1.0 ns apart, so band 15 at code 0 sits near 1.0 GHz there.

The sweep in `oliphase/ringsweep.py` plans its first window from a guess of 1.5 GHz that may be off by a factor of 1.35, which holds only one whole cycle of a 1.0 GHz ring. The first two runs stopped with a time step too small, and such a repeat shortens the step but keeps the guesses. The third run then read the same 1.2 ns window, missed, and used up the sweep's three attempts before any guess could move. At the slow and cold crossing the first run missed band 15 in the same way, but no run had stopped on its step, so the second run read it with a moved guess (0.975 GHz).

A scratch copy of the bench with a first guess of 1.0 GHz went through with the same two step repeats and measured 0.999 to 5.644 GHz with at least 46.9% overlap (scratch copy of bench ring, schematic, this crossing). Every ring row is met there.

Open. The sweep should count its step repeats apart from its guess repeats, or widen the window of a point that gave fewer than two cycles.
