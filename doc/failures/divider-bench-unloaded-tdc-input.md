# Divider bench: the unloaded TDC input stopped the run at ff

With the program register and the restart preset in the divider, a scratch run of the bench's deck at ff (N = 8, 7.5 GHz then 5 GHz, 4 ps largest step, schematic) stopped with "timestep too small" at 1.179 ns, which is the first divided edge. ngspice named clk_source as the troubled node, but a rerun at 2 ps that saved every node showed that the fastest node at that instant was the output of the TDC's stand-in inverter (`fb_load`), which carried only its own cwire and switched at 0.24 V/ps, a 3 ps edge. The same deck at tt ran through. The larger divider adds about 130 devices, so the bench could no longer pay for the 2 ps repeat of every ff run.

The stand-in now drives 1 fF (times cap_scale), the input of the next stage that it stands for, and the same ff deck runs through at 4 ps. The divider itself sees no change, since the stand-in's input is what loads fb. Larger steps still stop near clock and bit source edges (6 and 8 ps at ff in scratch runs), as the note "Divider: transient aborted at a clock source breakpoint" describes, so the bench keeps 4 ps and its repeats at 2 and 1 ps.
