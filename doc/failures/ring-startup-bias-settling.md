# Ring: the start-up bench measured before the bias had settled

The first start-up bench ramped the supply in 2 ns, released rst at 4 ns and took the frequency from 8 ns to 13 ns. With scratch stand-ins for bias and DAC both cases passed, but with the committed bias.sp and dac.sp at tt the zero-supply case printed `zero_supply_ghz = failed` while the latched-state case ran at 2.677 GHz. A probe of the same deck showed why: the bias filter cap is tied to vdd, so vbp rises with the supply and the replica then needs about 150 ns, with settle held, to pull it down to 0.36 V. At 8 ns iring was only 0.15 V and the ring could not run. Held in reset for 200 ns the bias settled as expected, and released at 4 ns the ring started by itself at 19 ns as the current grew. The bench now runs to 156 ns with a step of at most 4 ps and measures from 150 ns, which matches the sequencer's bias step of 64 or more reference cycles. At tt it took 12.7 CPU minutes with the latched-state case in the same deck, so that case now runs in a short deck of its own, where the bias starts settled.
