# TDC: step over 12 ps and code 0 two steps wide with every wire load doubled

With cwire doubled to 0.3 fF the TDC of release 0.2 read a step of 14.7 ps at ss, over the 12 ps row, and 10.3 ps at tt (bench tdc, schematic). Its line inverters had one fin at 20 nm, so the wire was about half of each tap's load and the tap spacing grew by 46 to 49% at every corner. Code 0 also widened from 0.94 to 1.87 steps at tt and 1.75 at ss, because the lead-in from the start gate to the first tap (start gate, two lead inverters, the split and three line inverters) slowed by 16 ps at tt while the sample path, built of larger devices, slowed by 3.6 ps. The mid-rise decoder takes code 0 as one step, so the loop would have seen a dead zone of about one step on each side.

## Fix

The line inverters now have three fins at 30 nm, and the split and the second lead inverter are scaled with them, so the wire is a small part of each tap's load. The longer channel keeps the nominal step near the middle of the 5 to 8 ps aimed at for tt without extra devices. A 2-fin gate load on the lead-in node n1 sets code 0 to about one step, because a gate tracks the line over process where a wire capacitor would not. Variants tried on the way (tt, schematic, nominal against doubled tap spacing): two fins at 20 nm 4.75 to 6.26 ps, three fins with a 3-fin gate load on every tap 5.92 to 6.93 ps (80 more devices), three fins at 30 nm 5.59 to 6.83 ps. The last was taken.

| Corner | Step, nominal | Step, doubled | Range, nominal | Range, doubled | Code 0, nominal | Code 0, doubled |
|---|---|---|---|---|---|---|
| tt | 5.60 ps | 6.93 ps | 17.11 | 17.20 | 0.84 | 1.00 |
| ss | 7.82 ps | 9.81 ps | 16.75 | 17.07 | 0.92 | 0.92 |
| ff | 4.12 ps | 4.97 ps | 17.17 | 16.86 | 0.89 | 1.13 |

Bench tdc, schematic, scratch runs of the committed netlist; range in steps each way, code 0 in steps. Every run read no wrong lead bit, in the sweep and under the frequency offsets. The range at ss fell from 16.91 to 16.75 steps, within the 0.2 to 0.4 step bracket of the probes, and the step fell at every corner.
