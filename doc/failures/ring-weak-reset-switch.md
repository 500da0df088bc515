# Ring: small reset switches lost to the main inverters

The first cut of the two-switch reset used 4-fin rvt switches on p0 and p4 against main inverters of 24/30 slvt fins. In a scratch transient deck at tt with 1 mA of ideal current into iring and rst high from the start, the operating point settled in the latched state instead (p0, p2, p4 and p6 at 0.048 V, the odd nodes at 0.44 V) and the ring did not start after rst fell at 115 ps. p4's pull-up has to beat the main NMOS that drives p4, whose gate sits at the same top voltage as the switch's source, and 4 rvt fins carry a small fraction of 24 slvt fins at 0.45 V. The switches are now slvt with 32 fins (NMOS on p0) and 64 fins (PMOS on p4), against main inverters of 120/150 lvt fins at 40 nm, and the dummies on the other six nodes match them. In reset at tt (benches/startup.sp with scratch stand-ins for bias and DAC) iring sits at 0.36 V, p0 at 0.065 V and p4 at 0.20 V, above the next stage's trip point, and the first phase buffer edge comes 0.075 ns after release. The bench also starts at ss and ff. Note that p4 is a contested level, not a rail, so the switch must grow with the main inverters.
