# Loop filter: the integrator wound up while the jump waited and the phase was pulled in

In the loop bench's settling run of release 0.5 (schematic, TDC on transistors, behavioural ring and divider) the filter read the ramp by cycle 7, ran its type-II loop while the shared unit formed the jump, and jumped in cycle 12 with the edge 24.6 TDC steps early (tt). The integrator had taken 2 KI times every sample of that wait, and went on doing so while the proportional path pulled the 25 steps in. The jump itself left about 3 LSB of frequency error (it brought the code from 428 to 401 where 404 was right), and the wound-up integrator added to it. The loop then gave the windup back as a phase overshoot that peaked 4.0 steps late at tt (1.4 at ss, 4.3 at ff) and decayed with Kp / 2 KI, about 67 cycles. Lock, which needs every cycle within 3 steps, came only at 278 ns at tt and 320 ns at ff (73.6 ns at ss, where the overshoot stayed under 3 steps), so the run needed 176 cycles for its 64-cycle lock window.

The fix is the classic one for acquisition: KI takes no sample from the cycle that reads the ramp until the proportional path has brought the phase within 2.5 steps (a TDC count of 2 or less), or for 24 cycles after the jump at most, so that a jump which leaves a frequency error cannot hold the integrator off for good. The integrator then holds the preset plus the jump alone while the edge comes in, and afterwards only works off the jump's own small error.

In the settling runs (schematic, same start, 176 cycles) the phase now comes in from -24.8 steps at tt without passing zero by more than 0.9 step, and lock comes at 108.8 ns at tt, 80 ns at ss and 147.2 ns at ff (cycles 34, 25 and 46) against 278, 73.6 and 320 ns. The settling run was cut from 176 to 144 cycles, which still holds the lock window and a 32-cycle hold window after the slowest lock. In the model bench (schematic fits) cold lock moved from 4.29 / 4.64 / 4.05 us to 4.19 / 4.47 / 3.96 us at tt / ss / ff, relock from 1.07 / 0.84 / 0.87 us to 1.17 / 0.78 / 0.85 us, and bandwidth, peaking and jitter stayed within 0.2 MHz, 0.1 dB and 0.03 ps of their values. The logic bench (785 checks) and the driver bench pass unchanged.
