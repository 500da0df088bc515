# TDC: wrong lead bits under a frequency offset

The TDC bench of release 0.1 ran fb at 1.15 and then 0.87 times the reference period for 8 cycles each, and 2 of those 16 cycles read the wrong lead bit at tt, ss and ff (schematic, row `tdc_sign_frequency`). The review took this for a PFD fault that could turn the loop the wrong way while the word is saturated.

We saved the PFD, arbiter, reset, sample and output nodes of those cycles in a scratch copy of the bench (tt, schematic). The fast segment started 1.0 ns late, where the slow one had left the phase, and its divided edges then came 584 ps and 168 ps after the reference edges of the two cycles that counted as wrong. In both cycles up rose 11 ps after the reference, ref_first_b fell 9 ps later, fb_first_b never fell, sample rose from the timeout at 179 ps and lead stayed 1. That is the right reading, because the divided edge was in fact late in both cycles. The phase was still crossing zero from the late side, and the bench expected the sign of the frequency error there. From the third cycle on the divided edge came first and lead read 0. No node of the PFD, arbiter or sampling was at fault, and the slow segment had already carried lead 1 through its own slip (a reference edge arriving while up was still set from the cycle before).

The old segments also left out the case that matters. The fast segment ended before its slip, and neither slip put an edge inside the PFD reset. The bench now starts each segment on its own side of the reference and runs it through one slip. In the slow segment the divided edge arrives 20 ps before a reference edge, so that reference edge falls inside the reset. In the fast segment a divided edge arrives 28 ps after a reference edge, inside the reset that the reference edge started. Every one of the 7 cycles must read the sign of the frequency error. The bench (tdc, schematic) now reads no wrong lead bit in them at tt, ss and ff, and none with every wire load doubled at tt and ss. The row is met and has left the pending list.
