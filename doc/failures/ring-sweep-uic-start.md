# Ring sweep: a uic start does not start where .ic says

The first ring sweep started each transient with `uic` from the node voltages of a rest point, one `.ic` line a node, as the loop bench does for its ring points. On the phase generator at tt, band 0 and code 1023, the first time point (0.3 fs) already sat far from those voltages: the ring's top node at 0.054 V instead of 0.372 V, the DAC's base source node at 0.003 V instead of 0.579 V, and d0 at 0.54 V instead of 0.70 V. The DAC gate bias vbp, which sits on a 10 pF cap behind 2 Mohm, was kicked by several mV and cannot recover within a run. The loop bench's own start (its rest point and ring deck, `uic`, run here at a 1 ps step) reads band 0 at code 1023 at 7.00 GHz between 1 and 4 ns, with vbp 4.8 mV above its rest value by 4 ns. A start from an operating point gives 7.13 GHz with vbp 0.3 mV above rest (schematic, tt, 25 C, both).

We have not traced the cause inside ngspice. The kit's devices are compiled through OSDI, and a simple RC deck with `.ic` and `uic` starts exactly where it should, so the device charges of the OSDI models are the likely suspect.

The sweep now starts without `uic`. The operating point is solved at t = 0 with nodesets from a rest point, and the divider's nodes are held by `.ic` during that solve because they have no DC solution of their own (see the divider's cold operating point note). The first time point then matches the rest point to the printed digits.

Open: the loop bench's probes and its transistor run still start with `uic` in this way, so they run about 1.9% slower than the sweep's points at the same band and code. The probes and the transistor run agree with each other, but the sweep's code for 5 GHz will not match them.
