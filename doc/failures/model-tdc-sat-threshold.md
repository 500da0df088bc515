# Model: sat taken at the sample clock's timeout made the gain trim read g 30% low

Seen: cold starts of the logic around the model (tt fits on the schematic, N = 8 to 16, with and
without noise) trimmed g to 0.62 to 0.75 of the true loop gain, and the bandwidth by phase
modulation came out at 11 to 13 MHz at N = 8.

Cause: the TDC model set sat only when the later edge came after the sample clock's timeout, which
the TDC fit puts about 31 steps after the first edge. Words from 17 to 31 steps then read as
count 16 without sat, and the logic took them as valid samples of 16.5 steps in its ramp.

Fix: sat now comes, as in the circuit, from a seventeenth comparator one step past the
thermometer, and the timeout only decides when the word is taken if the later edge never comes.
The trimmed g is now within 5% of the true g over the same runs.
