# Bias: vbp settled too slowly at the slow corner

The bias bench (schematic) gave 276 ns at ss for vbp to come within 1 mV with `settle` high, against the 200 ns of row `bias_settle` (178 ns at tt, 109 ns at ff). A scratch run of the same deck showed about 60 ns of slew from vdd to within 100 mV, then a linear tail with a time constant of 46 ns at ss. That time constant is the 12 pF filter cap (10 pF times 1.2) against the replica's conductance, 1/2.9 kohm at ss with its degeneration, in series with the settle switch, which was 1.05 kohm at ss because both of its devices see only about 0.3 V of gate drive at mid-rail.

A smaller cap with a larger resistor was not taken. A `.noise` run at tt showed that Rf already gives 14 of the 15 nV/rtHz at vbp at 100 kHz, and a resistor four times larger doubled that (31 nV/rtHz).

Fixed at the cause. The replica is now 512 units at twice the current (the CTAT and PTAT copies doubled, vbp unchanged), and the switch has 32 fins a side. Attempts on the bias bench deck, schematic:

| Attempt | ss | tt | ff |
|---|---|---|---|
| As committed before | 276 ns | 178 ns | 109 ns |
| Replica doubled, switch 16 fins (scratch run) | 139 ns | 90 ns | 55 ns |
| Replica doubled, switch 32 fins (bench bias) | 120 ns | 80 ns | 50 ns |

The off switch is still about 80 times Rf at 125 C and ss, and the settling with the filter in place went from 150 us to 142 us at ss. The bias draws about 77 uA more at tt.
