# Loop: transients started with uic left the ring off its own frequency

The loop bench started every transistor transient with `uic` from node voltages that it had solved or saved before. With the BSIM-CMG model this does not start the devices' charges from those voltages. In the first time step of 20 fs the ring's top node fell from 0.41 V to 0.05 V, the DAC's source nodes from 0.58 V to 0.01 V and the bias's start-up node to -1.0 V (transistor run deck, tt, schematic, started from a saved state), and charge landed on the bank's floating plates, where it stays. A ring started that way from rest took about 4 ns to come back and then ran at a frequency that depended on the start: at band 2, code 792, a probe from rest read 5.0004 GHz and the same ring restarted from that probe's own node voltages read 4.893 GHz for all 33 ns of the run. The transistor run therefore left the settling run's line by 107 MHz, its phase ran away, and the last reference edge had no divided edge next to it.

The 4 ns of settling after each ring release that release 0.1 blamed for its transistor run starting off its line ("Loop: the transistor run started off its line") was most likely the same effect. Started from its operating point, the ring moves by less than 0.1% across the probe, from 1.7 ns after its release on.

Every transistor transient of the loop bench now starts from an operating point: from its own, with ring and divider in reset, or with the saved node voltages held by `.ic` while the operating point is solved and let go at time zero. A 1 Gohm shunt on every node gives the divider's and TDC's dynamic nodes a DC solution. Restarted that way, the ring ran at 5.0003 GHz against the probe's 5.0004 GHz. Only the settling run and the TDC fit, which have no ring on transistors, still start from zero with `uic`. Their TDC is given a nanosecond before its first reference edge.
