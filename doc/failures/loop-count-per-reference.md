# Loop: ring count per reference period misread a sliding phase

The transistor run now starts 14 TDC steps off, so that the model can be compared with it, and the loop pulls that step in at up to 0.8 steps a cycle. In the loop bench at tt (schematic) the ring ran at 5.0095 GHz over the last eight cycles and slid about 50 ps against the reference over the run. The count of ph0 edges between reference edges read 16 in nine cycles and 17 in the last, so `check_count_right` and `locked` read 0 although the divider counted right: one ring edge that sat next to a reference edge passed it. Release 0.1 started its transistor run two steps off and never slid that far.

The transistor run now counts ring edges in each divided period, from one divided edge to the next. The divided clock is taken from the same ring node as ph0, so the count cannot slide, and on the same run it reads 16 in all ten periods. The settling run keeps the count per reference period as the lock definition asks, since in lock its phase moves by a fraction of a step.
