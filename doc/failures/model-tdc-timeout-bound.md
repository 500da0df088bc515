# Model bench: the TDC timeout bound stopped the bench at ff

With the line of three fins at 30 nm the model bench stopped at ff (schematic) with "TDC timeout 42.4 steps or reset 5.55e-11 s is implausible". The fit's sanity bound allowed 17 to 40 steps, a window set around the 31 steps of the old line at tt. The timeout path (a20 through the sample gate) is nearly a fixed delay, so in steps it grows as the step shrinks, and the old line already read 39.0 steps at ff.

The bound now follows what the fit can measure. The timeout must lie past the line's 17 steps, and before the saturated probes at 250 ps, because from there on the later edge rather than the timeout fires the sample clock and the fit would time the wrong event. The new line reads 34.0, 27.4 and 42.4 steps (186, 213 and 172 ps) at tt, ss and ff (model bench, schematic). The check has its own tests.
