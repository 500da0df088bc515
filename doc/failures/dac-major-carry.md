# DAC: the major carry of the binary DAC

Bench dac (schematic, 16 seeds) gave a step from code 511 to 512 of -1.47 to 5.77 LSB at tt, -1.12 to 5.00 at ss and -1.67 to 6.18 at ff, against rows `dac_carry_high` (3 LSB) and `dac_carry_monotonic` (0 LSB). One unit's current moves by 8.5% rms under 15 mV (unit_sigma_pct at tt), and the carry switches all 1023 units, so the step spreads by about 32 times that, 2.0 LSB rms.

Since the units went to 30 nm to cut the gate leakage into vbp (see the note "Bias: vbp moves when settle falls"), the same bench gives -1.62 to 6.06 LSB at tt, -1.32 to 5.41 at ss and -1.79 to 6.40 at ff, with unit_sigma_pct at 9.04% at tt. The smaller base of 2112 units does not enter these figures, because they are in LSB.

Sizing alone cannot close it. Carrying one unit's current on m devices needs m times the length, so the gate area grows as m squared, and the gate leakage through Rf grows with it (see the note "Bias: vbp moves when settle falls"). The binary carry would need about 1% a unit. More degeneration is limited by the headroom: at ss the full-scale current already falls 3.4% when the ring top goes from 0.41 to 0.45 V.

Attempts, each measured with the DAC bench's own measurement (oliphase/dac_steps.py) in scratch runs on the schematic:

| Attempt | Carry 511 to 512 | Every step | Cost |
|---|---|---|---|
| 1. Upper six bits as 63 thermometer-coded segments of 16 units over four binary bits, each unit four devices of 420 nm, CMOS complex-gate decoder | 0.79 to 1.65 LSB at tt | 0.43 to 1.89 LSB at tt | No operating point at ff (see the note "DAC: no operating point with a complex-gate decoder"). vbp 17 mV higher at tt and 32 mV at ss with settle low, a 10% and 16% lower current |
| 2. As 1 with a transmission-gate decoder | as 1 | as 1 | Operating point at every corner. 894 devices instead of 51, and the start-up deck from the latched state (startup_latched) took 190 CPU s instead of 30 s at tt |
| 3. As 2 with one 100 nm device a unit, so gate area and vbp as before | 0.21 to 1.87 at tt, 0.33 to 1.74 at ss, 0.14 to 1.94 at ff | -0.69 to 2.34 at tt, -0.43 to 2.13 at ss, -0.84 to 2.45 at ff | startup_latched 188 CPU s instead of 32 s at tt; `.option bypass=1` left it at 187 s |

Attempt 3 meets both rows at every corner, though not every carry. It was not taken, because every bench with the DAC on transistors pays for its devices at every time step: the start-up deck from zero supply, 12.7 CPU minutes at tt before it was split, would need about an hour at that ratio, past its 45-minute limit, and the whole loop on transistors would have about twice its 790 devices.

Open. A trim of the upper bits in the logic, or a decision to pay for the segmented DAC in CPU, would close it.
