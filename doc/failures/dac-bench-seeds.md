# DAC bench: mismatch seeds inside a deck

The first DAC bench drew its 16 mismatch samples inside one ngspice deck with `setseed` and `sgauss`. The sign-off tool refuses a deck with `setseed`, because it treats a deck as one sample and draws samples itself, and ASAP7 has no mismatch models for it to draw from. The bench became a command bench (benches/dac.py) that draws every device's delvtrand from a fixed numpy seed per sample and writes the values into the deck.

That deck solved every code of every sample afresh at a reltol of 1e-6. Some of those operating points failed outright at ff, or passed through "Warning: singular matrix" on the way, so the deck solved each point until two solutions agreed within 10 nA, and it took 197 CPU s at tt. It also gave the base 15 mV / sqrt(2560), where the project's convention gives an instance of m = 256 15 mV / 16.

The bench now uses the measurement in oliphase/dac_steps.py and the draws of oliphase/mismatch.py. It solves the nominal draw once to a reltol of 1e-4, and every sample then starts from those node voltages (nodesets) at 1e-6. No such point has failed at tt, ss or ff. KLU's gmin stepping on a fresh operating point still warns of a singular matrix at an internal node now and then and goes on to a solution, so that warning alone is let through. A point that never solves ends the run with an error and fails the bench. The bench takes about 7 CPU s a corner.
