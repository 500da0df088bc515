# Flow: one run of the stock flow is far over its CPU budget

The flow bench was meant to take about 6 CPU minutes a run, because CI runs it twice (bench and fault) inside the 200 CPU minutes that the whole CI may take. One run of `flow/run.sh` on two threads (scratch run in a work folder outside the repository) used 20.5 CPU minutes up to the end of global routing, of which Yosys took 2.9, clock tree synthesis with its repair 8.1 and global routing with its repair 4.7. The detailed router then used 48 CPU minutes on its first iteration alone, which left 5377 violations, and 74 by the middle of its second, when the run was stopped.

The size of the logic is the cause. The top maps to 25008 cells after synthesis and 25879 after repair, about ten times what a 6-minute ASAP7 run can route. Two settings already took out what was plain waste: a site of padding beside each cell cut pin access from 559 s on two threads to 56 s on one, and skipping the floorplan's setup repair saved 155 s.

Release 0.5 moved every once-a-calibration product and quotient onto one shared arithmetic unit, which took the logic to about 9,570 cells after synthesis and 10,550 to 10,600 after repair. Two scratch runs of `flow/run.sh` to the end on that logic, on one thread (NUM_CORES=1, at low priority beside other runs), finished with no routing violation and positive slack at both corners, and used 51.7 and 53.8 CPU minutes in all (user and system time). The detailed router took 41.8 and 43.8 of them, over four iterations of 8 to 16 CPU minutes each and a short last one. Of four settings tried to make the router cheaper, the best (less global routing capacity on M2 and M3) saved 12%; more padding, a sparser die and area-driven synthesis saved nothing. The CI run of the same release used 197.2 of its 200 CPU minutes without the flow, so bench `flow` and its fault still cannot enter CI.

This is open. The flow needs to be about four times cheaper, or the other benches about 55 CPU minutes cheaper, before bench `flow` and its fault can be entered; doc/flow.rst records the settings tried.
