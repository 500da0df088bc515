# DAC bench: mismatch seeds inside a deck

The first DAC bench drew its 16 mismatch samples inside one ngspice deck with `setseed` and `sgauss`. The sign-off tool refuses a deck with `setseed`, because it treats a deck as one sample and draws samples itself, and ASAP7 has no mismatch models for it to draw from. The bench is now a command bench (benches/dac.py) that draws every device's delvtrand from a fixed numpy seed per sample and writes the values into the deck, which still solves all 16 samples in one ngspice run. On the same run an operating point on the way to a solution printed "Warning: singular matrix" six times. ngspice recovers from these by gmin stepping, and the deck solves every point until two solutions agree within 10 nA, so the bench accepts that warning. At ff some operating points failed outright and were solved on a later try (four points needed more than two), and ngspice reported those failures in four different ways. Since the deck itself ends with its own "error:" line when a point never solves, the bench leaves every other log line to the deck and still fails on a non-zero exit, on that line or on a missing figure.
