# Ring: phase spacing under mismatch was far outside 4 ps

The first ring and buffers drew each transistor as one instance (146 transistors in the ring and its buffers). With a threshold offset of 15 mV sigma on every instance, scratch transient decks at tt (band 2, 0.947 mA of ideal current into iring, every node with its bank, phase buffer into clane and tap buffer) gave 4.7 ps rms and 12.2 ps worst over 10 seeds, against the specification's 4 ps. The phases bench run on the same cells (scratch copy of the netlist, tt, schematic, band 2, code 777, 16 seeds) gave 4.40 ps rms and 14.92 ps worst.

The cause is the mismatch convention together with a lightly driven ring. Every instance gets 15 mV however many fins it has, and the ring's top node sits near 0.41 V at 5 GHz, so one offset moves a stage's current by about 11%. Width alone cannot help.

## Attempts

1. Splitting each main inverter device and each phase buffer input device into four instances (242 transistors) gave 1.8 ps rms and 7.1 ps worst over 10 seeds (scratch decks, tt). Doubling the keepers gave no gain (4.2 ps rms) and slowed the ring by 18%. Both were dropped.
2. A sensitivity table of the first cells (scratch run of the phases deck, tt, schematic, single-device offsets of plus and minus 10 mV) predicted 3.83 ps rms per spacing. The main inverter PMOS gave 2.97 ps of it, the phase buffer input NMOS 1.75 ps, the main inverter NMOS 1.45 ps and the phase buffer output PMOS 0.64 ps. The reset switches, bank switches, tap buffers and tap dummies each gave under 0.05 ps.
3. Every transistor that the table shows to matter is now drawn as m devices of one to five fins, with its total fin count unchanged: main NMOS 40 x 3, main PMOS 50 x 3, keepers 10 x 4 and 10 x 5, reset switches 8 x 4 and 16 x 4, phase buffer devices of one fin each (m = 8, 4, 13 and 15). The predicted rms fell to 0.85 ps and the phases bench meets the row at every corner (2.36 ps worst at tt, 2.25 ps at ss, 2.58 ps at ff, schematic). The ring's frequency did not move: band 0 at code 1023 at ss and 125 C and band 15 at code 0 at ff and 125 C read 5.7376 and 2.2051 GHz with both netlists (scratch runs).

## State

Fixed. The phases bench holds the row at tt, ss and ff. Note that the figures rest on the convention that an instance with multiplier m is m devices, so the layout must draw each of these transistors as m separate devices, never as one device of many fins. The largest term left is the phase buffer input NMOS (0.65 ps), which is already at one fin a device and would need a wider input stage to shrink further.
