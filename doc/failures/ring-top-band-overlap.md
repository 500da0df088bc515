# Ring: bands 0 and 1 overlap by 12% at ss and 125 C

The first ring bench run at ss and 125 C (bench ring, schematic, 0.665 V, caps and resistors x1.2) read an overlap of 12.1% of a band step between bands 0 and 1, against the specification's 20%. At ss and -40 C it read 13.9%. Every other pair overlapped by more, and the bands fell in order.

| Band | Code 0 | Code 512 | Code 1023 |
|---|---|---|---|
| 0 | 4.796 GHz | 5.329 GHz | 5.801 GHz |
| 1 | 4.006 GHz | 4.472 GHz | 4.899 GHz |

The DAC moved band 0 by 21% from code 0 to code 1023, while the step from band 1 to band 0 was 19.2% at code 512. At tt and 125 C the same step is 15.5% and the overlap was 34%. The plan assumed a DAC span of about 30% and a top band step of about 17%. The span was smaller than planned in every band we measured (21% to 24%), because the frequency grows only as about the 0.57th power of the ring current. The step at the top grows at ss, most likely because the bank's caps scale with cap_scale while the device capacitance of the ring and its loads does not.

## Fix

The DAC's base went from 2560 to 2112 units, so the bits now add 48% of the base at code 1023 instead of 40%. The bank was left alone, because band 15 at code 0 already ran at 2.24 GHz at ff and -40 C, and a smaller bit 0 would have made the step from band 1 to band 2 the larger one. A fit of each band's frequency against current, taken from the first ring runs, predicted 29% to 33% at ss and 125 C and 5.39 GHz in band 0 at code 1023 for this base. The same change moved the DAC units to 30 nm (see the note "Bias: vbp moves when settle falls"), which raised the current at ss by about 3%.

Bench ring, schematic, after the fix:

| Corner, temperature | Least overlap | fmax | fmin |
|---|---|---|---|
| ss, 125 C | 32.1% (bands 0, 1) | 5.569 GHz | 1.007 GHz |
| ss, -40 C | 33.2% (bands 0, 1) | 5.943 GHz | 0.975 GHz |

Closed. The other corners are in the DAC notes.
