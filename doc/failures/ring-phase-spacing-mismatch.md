# Ring: phase spacing under mismatch is far outside 4 ps

With a threshold offset of 15 mV sigma drawn for every transistor instance (delvtrand, fixed seeds), the eight spacings of the ring and phase buffers at 5 GHz are nowhere near the specification's 4 ps. Scratch transient decks at tt (band 2, 0.947 mA of ideal current into iring, every node with its bank, phase buffer into clane and tap buffer, 10 seeds) gave an rms spacing error of 4.7 ps and a worst case of 12.2 ps. The ring sits at about 0.41 V on its top node, so its inverters run with little overdrive and one instance's 15 mV moves its current by about 11%. Mismatch on the main inverters alone gave 2.5 ps rms (3 seeds) and on the keepers alone 0.4 ps. A separate run of 40 phase buffers with the committed sizes, driven by a 0.42 V ramp of 30 ps, gave 1.2 ps rms of delay each, about 1.7 ps on a spacing. The model gives a 120-fin instance the same 15 mV as a 1-fin one, so width does not help, only more instances do. Splitting each main inverter device and each phase-buffer input device into four instances (242 transistors instead of 146) brought the rms to 1.8 ps but still left a worst case of 7.1 ps over 10 seeds, and doubling the keepers gave no gain (4.2 ps rms) while slowing the ring by 18%. This is not fixed: the committed cells keep the 146-transistor design, and the phases bench will fail until the design changes. The candidates are many more instances per transistor, a higher top node (which costs the DAC its headroom at 0.665 V) or a different phase generator. A trim does not count, because the row is judged before any trim.
