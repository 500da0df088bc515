# Loop: no lock with every wire load doubled

The loop bench at tt with cwire doubled to 0.3 fF (the stretch row `lock_wire2`) measured a TDC step of 10.5 ps instead of 6.5 ps, because the TDC's one-fin line inverters see the wire load as a large part of their load. The settling run started the divided edge 14 of those steps (148 ps) late. The code then stayed at its preset of 840 for the first 60 cycles and afterwards moved down, while a late divided edge needs a higher code, and the run ended with a mean phase error of 226 ps and no lock. Holding the code means the filter saw no unsaturated word, so it waited in acquisition for its 64 cycles, and moving down means the saturated words carried the wrong lead bit. At the nominal wire load the TDC bench reads 16.2 steps of range and no wrong lead bit up to 200 ps, so the range and the sign both shrink with the wire load. The TDC word was not saved in that run, so the node at fault is not known yet. This stays open until release 0.3, when the TDC bench also runs with every wire load doubled.

The bench first stopped with an error in that case, because it went on to the transistor run from a settling run that had not locked and then found no divided edge next to the last reference edge. It now prints locked = 0 and ends after the settling run when that run has not locked.
