# DAC: no operating point with a complex-gate decoder

The first segmented DAC (attempt 1 in the note "DAC: the major carry of the binary DAC") decoded its upper bits with NOR, NAND, AOI and OAI gates. In a scratch copy of the bias bench deck at ff (-40 C) the operating point failed outright: Newton, gmin stepping, source stepping and the transient operating point all gave up. At tt it solved only by a gmin-stepping search of about 250 iterations, and Newton did not converge even when started from that solution through nodesets.

The nodes between two off devices in a stack are set by leakage alone. A scratch run that printed the last iteration showed them moving by tens of uV while every other node had settled. With a 1 Gohm shunt on every node the same start converged in four iterations. At -40 C the leakage is too small for any of the stepping methods.

Fixed in attempt 2 by building the decoder and each segment's select from transmission-gate multiplexers, which drive every node through one conducting gate at any code. That DAC solved at tt, ss and ff. Neither DAC was kept, for the reasons given in that note.
