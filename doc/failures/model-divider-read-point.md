# Model: the divider read N where the chain does not

The model's divider read `div_n` at the first ring edge after each divided edge and counted 8 ring edges to its first divided edge at any N. The drawn 2/3 chain reads its modulus bits one to N - 7 ring cycles after the divided edge, so a logic that handed N back late in a period could pass the model bench and miss on transistors (design review, Review of releases 0.2 to 0.4). The logic worked around the fixed first count with a restart modulus for the second period.

## Divider that the model now follows

| Event | When |
|---|---|
| First divided edge after `div_rst` falls | ring edge N + 1 + `divider_first` after release, N being `div_n` at release |
| Program register loads `div_n` (rise of m2) | 3 ring edges before each divided edge |
| Period started by a divided edge | the N that the register loaded 3 ring edges before that edge |

While `div_rst` is high the program register follows `div_n`. The clock gate passes the second ring edge after release and the preset chain then counts N, which puts the first edge on ring edge N + 1. `divider_first` is the fitted correction, the ring edges from release to the first divided edge less N + 1, and the fit takes it at N = 8. With the first edge one ring cycle after the reference edge that follows release, the logic no longer needs its restart modulus, and `div_n` is the divider register, or 8 during the clock check.

The divider model's testbench checks the first edge at every N from 8 to 16 for `divider_first` of -1, 0 and 2, and a change of N 0.1 ring cycle either side of the load point of the first and the second period, both ways between 8 and 16 and between 10 and 15.

## Until the circuit follows

The divider cell in the netlist still counts 8 ring edges to its first edge at any N, so the model bench's fit at tt (schematic) reads `divider_first` = -1, and the model then puts the first edge N ring edges after release, about on a reference edge. In that run 18 of 108 cold starts did not lock within 6 us (`cold_lock_max_us` 6.40), the bandwidth stage did not lock at N = 8, and `unlocked_stages` read 1. The same model with `divider_first` = 0, the circuit as described above, run on that bench's tt fits outside the bench, locked every cold start (`cold_lock_max_us` 3.74), relocked within 0.78 us and gave 5.44 to 5.82 MHz, 1.11 dB of peaking and 2.81 ps of jitter.
