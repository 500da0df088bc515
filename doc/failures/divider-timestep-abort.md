# Divider: transient aborted at a clock source breakpoint

A scratch sweep deck at 2 GHz (one divider, its drivers, N = 8) stopped with "timestep too small" at the 32nd rising breakpoint of the clock PULSE, at tt, ss and ff alike, and ngspice still exited with code 0. The stop moved with the PULSE delay and did not depend on N or on the shunt value, and the drivers alone ran through. Method gear, a tighter reltol and a larger abstol did not help. With the maximum step set to 1 ps instead of 2 ps the 2 GHz decks (N = 8, 15 and 16) ran to the end at tt, ss, ff and at the two crossings (ss at -40 C, ff at 125 C and 0.665 V), so the bench and every scratch sweep run with a 1 ps maximum step. A run that stops early leaves fb edges missing, and the bench counts each missing period as an error.
