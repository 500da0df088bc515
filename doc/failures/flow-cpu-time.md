# Flow: one run of the stock flow is far over its CPU budget

The flow bench was meant to take about 6 CPU minutes a run, because CI runs it twice (bench and fault) inside the 200 CPU minutes that the whole CI may take. One run of `flow/run.sh` on two threads (scratch run in a work folder outside the repository) used 20.5 CPU minutes up to the end of global routing, of which Yosys took 2.9, clock tree synthesis with its repair 8.1 and global routing with its repair 4.7. The detailed router then used 48 CPU minutes on its first iteration alone, which left 5377 violations, and 74 by the middle of its second, when the run was stopped.

The size of the logic is the cause. The top maps to 25008 cells after synthesis and 25879 after repair, about ten times what a 6-minute ASAP7 run can route. Two settings already took out what was plain waste: a site of padding beside each cell cut pin access from 559 s on two threads to 56 s on one, and skipping the floorplan's setup repair saved 155 s.

This is open. The flow cannot enter CI until the logic is much smaller or the CPU budget is changed, so bench `flow` and its fault are not entered in the sign-off configuration.
