# Logic: the lock gain trim set the loop too slow

Seen: on the model at the scratch parameter set of tt, second order, with the tones taken 60000 cycles after lock so that the trimmed gains acted, the loop measured 5.07, 4.95 and 4.71 MHz at N = 8, 12 and 16 (1.07 to 1.50 dB), against the 5.6 MHz that Kp = 0.084 / g is meant to give. The fitted g Kp was 0.067 to 0.076 where the trim aims at 0.084. `LOCK_GAIN` read 1.19 to 1.33.

Cause: the trim correlated the TDC words with a dither of whole DAC LSB added after the sigma-delta's floor. A whole LSB passes that quantizer untouched, so the trim read the gain of the DAC, ring and TDC but not that of the quantizer, while the loop's in-band signal has to pass it. In the same run at N = 16 the dither's first response gave a TDC gain of 1.29, but the closed loop at 5 MHz (|H| = 0.668) fitted a gain of about 1.14. With plain rounding the gap was far larger (0.995 from the dither, |H| of 0.415 where 0.75 was expected), and with first order it was about as large as with second. The window, the lag and the rescaling arithmetic were checked and were right: the correlation matched the testbench's own at that lag to 1%, and the dither's impulse response fitted the linear loop at g Kp = 0.081.

Fix: the dither now enters at the filter's input, as A TDC steps through Kp alone, ahead of the floor, and the trim divides the correlation by A Kp g to get the whole loop gain. Its size was then set on the same runs. One step still read the gain 27 to 45% high (3.8 to 4.2 MHz), three and four steps read it 6 to 12% low (6.3 to 6.9 MHz), and two steps gave 5.58 to 5.73 MHz and at most 1.43 dB at N = 8, 12 and 16. Two steps is the reset value. With g forced to 0.7 and 1.4 times at lock the trimmed loop measured 5.39 to 5.52 and 5.87 to 5.88 MHz. The dither raises the locked rms at N = 16 from 0.36 to 0.47 TDC steps.
