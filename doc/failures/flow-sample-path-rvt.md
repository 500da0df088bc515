# Flow: the TDC sample path did not fit half a period on RVT cells

The first flow run (scratch run of the stock flow, two threads) mapped the logic to the ASAP7 RVT cells. Its setup slack at the slow library (SS, 0.63 V, 100 C) was -1.19 ns after the floorplan repair and -1.70 ns after clock tree synthesis, on the path from the falling-edge capture of the TDC word (`filter.word_q`) through the decode, the filter and the sigma-delta to `filter.residual_last`. That path has 1.6 ns, and about 70 cells stood in it.

Timing the synthesised netlist alone at the slow library (no wires, no derate) gave the cause. The sample path came out of Yosys and ABC at 2.9 ns, or 2.5 ns with `SYNTH_ARGS = -noabc`, which keeps the adders off ripple chains. Synthesised the same way onto LVT cells it took 1.85 ns, and onto SLVT cells 1.52 ns with 63 ps to spare. Giving ABC a 1.6 ns target (`ABC_CLOCK_PERIOD_IN_PS`) changed nothing, because the stock `abc_speed` script ignores it.

The flow now synthesises with `-noabc` onto SLVT cells (`ASAP7_USE_VT = SLVT`). After clock tree synthesis and global routing the path still misses by 81 ps at the slow corner (our STA on the global-route parasitics of the same scratch run), so this stays open until the path is shortened in the RTL or the routed figure says otherwise. The RTL's own figure of 1.56 ns at SS RVT came from another synthesis script and does not carry over to the stock flow.
