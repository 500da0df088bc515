# Ring sweep: a 10 ps step stops the run

Band 15 runs at about 650 ps a period at tt, so 50 steps a cycle would allow a step of 13 ps. The first sweep planned 10.2 ps there, and ngspice stopped at 198 ps with a time step too small ("trouble with node d0"), on the schematic at tt. The last accepted point had tap 5 fall from 0.70 V to 0.24 V within a single step. The tap buffers switch within about 5 ps, and no smaller step from there on converged. Gear integration, a looser abstol or vntol, and more iterations a point all stopped at the same place. Steps of 5, 6.5, 8 and 9 ps ran through the same deck, and 6.5 ps took the least CPU time (11.9 s against 14.9 s at 5 ps and 15.3 s at 8 ps, where each point needs more iterations).

The sweep caps its step at 6.5 ps, so slow bands get more than 50 steps a cycle. A run that still stops with a time step too small is repeated at half its step, within the sweep's limit of three runs a band.
