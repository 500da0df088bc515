# Loop filter: the sample path did not fit half a cycle

The TDC word is captured on the falling edge and the new code is due at the next rising edge, so decode, filter and rounding have 1.6 ns. Written directly (integrator sum, clamp, then the proportional term), this path took about 3.0 ns after the falling edge in the same synthesis and timing run as the divider (ASAP7 SS RVT, OpenSTA). Part of it was the logic itself, and part was ABC, which maps every register output as arriving at time zero and so relaxed the sample logic against the deeper full-cycle paths that fed into it. The fix splits the error into 8 upper + (2 lower + 1), so the sample steers multiplexers of precomputed multiples, forms the three outcomes of the integrator clamp side by side, and feeds the sample logic only from registers (the integral term of the last sample, the jump, and the Kp + KI multiples). The path now takes 1.56 ns after the falling edge with 34 ps of setup slack at SS RVT before wires and derate, and 443 ps of slack with the LVT libraries.
