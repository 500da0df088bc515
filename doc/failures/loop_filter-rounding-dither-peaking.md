# Loop filter: plain rounding peaked with the lock gain trim's dither

The model's response by phase modulation (scratch model parameters at tt, lock gain trim on with its dither of plus or minus 1 LSB, N = 8 to 16) peaked by up to 2.2 dB with plain rounding, over the specification's 2 dB. First and second order stayed under 0.95 dB in the same runs. The mechanism was not traced further than that.

A smaller dither was tried in a scratch copy of the RTL with the dither in quarter LSB. With a quarter LSB the trim read the TDC's gain as 1.86 to 2.18 times its step gain, and once the trimmed gains had taken over, the bandwidth fell to 2.8 to 3.2 MHz at N = 8, 12 and 16, under the specification's 4 MHz. With 2 LSB the trimmed bandwidth was 5.7 to 6.2 MHz, but the dither then sets the jitter and the trim reads about 1.0, so it no longer measures anything. The dither stays at 1 LSB, and second order is now the reset value, which gave 4.26 to 4.89 MHz and at most 1.38 dB with the trimmed gains at every N (first order 3.99 to 4.90 MHz). Rounding is kept as a setting but must not be used with the lock gain trim.
