# Divider: no operating point at -40 C

The divider's operating point failed at every process corner at -40 C, with every node nan after gmin and source stepping, while it solved at 125 C. It was seen in scratch decks that held the divider in reset from ideal sources at tt, ss and ff, and the same failure came from eight plain NAND2 gates with both inputs low at ff and -40 C. The kit's BSIM-CMG model is compiled through OSDI and adds no gmin, so a node between two off transistors (inside a NAND, a NOR or a TSPC stage) has almost no conductance when the leakage is that low, and the Newton steps run away. A shunt from every node to ground through `.option rshunt` gives each such node a path. Over 48 reset cases (tt, ss and ff, at -40 and 125 C, clk high and low, N = 8, 11, 15 and 16) the divider solved in all of them with 1e9 ohm, failed once with 1e10 ohm (ff, -40 C, clk low, N = 16) and failed all 24 cold cases with no shunt. Four extra reset transistors on the inner PMOS stack nodes made 1e10 ohm pass too, but not 1e11 ohm, so we kept the shunt and left them out. The bench carries `.option rshunt=1e9`, and any deck that holds the divider, the TDC or another stacked gate needs it as well.
