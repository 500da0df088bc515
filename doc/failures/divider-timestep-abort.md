# Divider: transient aborted at a clock source breakpoint

A scratch sweep deck at 2 GHz (one divider, its drivers, N = 8) stopped with "timestep too small" at the 32nd rising breakpoint of the clock PULSE, at tt, ss and ff alike, and ngspice still exited with code 0. The stop moved with the PULSE delay and did not depend on N or on the shunt value, and the drivers alone ran through. Method gear, a tighter reltol and a larger abstol did not help. With the maximum step set to 1 ps instead of 2 ps the 2 GHz decks (N = 8, 15 and 16) ran to the end at tt, ss, ff and at the two crossings (ss at -40 C, ff at 125 C and 0.665 V), so the bench of release 0.1 ran with a 1 ps maximum step.

When the divider bench was cut down to its CPU budget, the same stop came back at larger steps, now at the first divided edge. At tt with a 6 ps maximum step it hit the first clock driver's output (clk_mid), whose input came straight from the ideal PULSE source, and a sine source stopped there too. Feeding the clock and reset through 100 ohm cured that node, but the run then stopped at the same instant on clk_source itself. Five of eight runs stopped at 6 ps (tt), seven of eight at 5 ps (ff), and none at 4 ps at tt, ss or ff. A tighter charge tolerance, which lets the truncation error choose the step, made it worse, and a 1e8 ohm shunt did not help at ff. The bench (benches/divider.py) therefore runs at a 4 ps maximum step, repeats a run that stops this way at 2 ps and then 1 ps, and prints the number of repeats as `smaller_step_runs`. Every run's last time point is checked. The cause inside the model is not known, so this stays open as a hazard for any deck with these drivers.
