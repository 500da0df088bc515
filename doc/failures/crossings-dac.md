# DAC bench: no operating point at ff, -40 C with passives x1.2

At the crossing of fast transistors with high passives (ff models, 0.735 V, -40 C, res_scale and cap_scale 1.2) the DAC bench stopped before it printed a figure (bench dac through `make crossings`, schematic). The start deck of `oliphase/dac_steps.py` at code 511 (`direct511_start.sp`) could not find its operating point. ngspice reported a singular matrix at `xbias.settleb`, and gmin stepping and source stepping both failed. The same deck solves at the ff corner, where the passives are x0.8, and at the other three crossings.

This is the solver, not the DAC. A scratch copy of the bench with `.option rshunt=1e9` added to every deck got past code 511 and measured the carry rows at this crossing: the major carry step ranged from -1.84 to 6.78 LSB over 16 seeds (scratch copy of bench dac, schematic, this crossing), so both carry rows miss here as they do at every corner. The same copy then stopped at code 767 of the superposition check, this time with singular matrices at `xdac.ndump3`, `xdac.npass2` and `xdac.ndump1`. The kit's OSDI models add no gmin, and at -40 C the nodes inside the off steering switches are set by leakage alone, as in the divider's cold operating point.

Open. The DAC bench needs a start that solves at this crossing, for example the 1 Gohm shunt together with a start from the neighbouring code's solution.
