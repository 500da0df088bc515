# Logic: a relock restart put the first divided edge ahead of its reference edge

In tests/rtl/logic_tb.sv (behavioural loop, RTL in Verilator, N = 16), a relock after the ring sped up by 1.5% took 939 cycles against 230 before. The relock restarts the divider at the last locked code, where the ring now ran 1.5% fast. The first divided edge comes N + 1 ring edges after release, and 1.5% of 17 ring periods moved it 44 ps earlier, ahead of its reference edge. The PFD then paired every edge with the reference edge before it, the edge read saturated late for all 40 samples of the acquisition, and the search took that for a slow ring. With both ends of its bisection wrong, it never found the preset that works.

The ring now runs 12 steps a cycle slow of the anchor through the restart and the first divided period, and only then at the fast preset, so the first edge cannot come early while the ring stays within about 2% of the anchor. The same relock takes 230 cycles, and a cold start of the same case no longer needs its second calibration.
