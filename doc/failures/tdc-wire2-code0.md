# TDC: code 0 nearly two steps wide with every wire load doubled

With cwire doubled to 0.3 fF the TDC bench reads code 0 as 1.87 steps wide on each side of the sign change at tt and 1.75 steps at ss (schematic), against 0.94 at tt with the nominal wire load. The lead-in from the start gate to the first tap (the start gate, two lead inverters, the split and three line inverters) slows by 16 ps at tt, while the sample path, built of larger devices, slows by 3.6 ps. The first tap therefore meets the decision about 9 ps later than it should. The mid-rise decoder takes code 0 as one step, so the loop would see a dead zone of about one step on each side, the case that the design review's third finding warns about. The wide code 0 also lifts the fitted step above the tap spacing (10.3 against 9.5 ps at tt). The step, range and sign rows still hold at tt (10.3 ps, 17.7 steps counted in tap spacings, no wrong lead bit), and at ss the step is 14.7 ps, over the 12 ps row, with 17.6 steps of range and no wrong lead bit (bench tdc, schematic, cwire 0.3 fF).

A fix would make the lead-in track the line: tap 0 closer to the start with the fixed part of the lead-in in larger, wire-insensitive devices, or line-sized stages in the sample path. Both move the nominal code 0 and need the nominal rows rerun at every corner, so this stays open for the doubled-wire release.
