# Divider: no operating point at -40 C

The divider's operating point failed at every process corner at -40 C, with every node nan after gmin and source stepping, while it solved at 125 C. It was seen in scratch decks that held the divider in reset from ideal sources at tt, ss and ff, and the same failure came from eight plain NAND2 gates with both inputs low at ff and -40 C. The kit's BSIM-CMG model is compiled through OSDI and adds no gmin, so a node between two off transistors (inside a NAND, a NOR or a TSPC stage) has almost no conductance when the leakage is that low, and the Newton steps run away. `.option rshunt=1e10` (100 pA per volt from every node to ground) gives every such node a path and the divider then solved in all 48 reset cases tried (three corners, -40 and 125 C, clk high and low, four values of N); 1e11 and above did not. The bench carries the option, and any deck that holds the divider, the TDC or another stacked gate needs it too.
