# Model: the bias fit stopped at ss on a slow tail

Seen: the model bench's bias fit at ss (schematic, 0.665 V, 125 C) stopped because the DAC current
at code 512 still moved 0.22% in the last 20 ns before settle fell at 400 ns. It took the value at
399 ns as the settled current.

Cause: at ss the bias settles with a slow tail. With settle held, the current reaches 99.2% of its
operating point at 400 ns, and about 98.5% at 307 ns, where the logic's bias step ends.

Fix: the fit now takes the settled current from an operating point with settle held and keeps the
tail in the curve, so the cold-start model meets the same shortfall as the circuit. The fit stops
only when the current at 400 ns is more than 10% away from the operating point.
