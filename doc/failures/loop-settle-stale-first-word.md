# Loop bench: the settling run's filter gave up on the stale first word, then locked too late

The loop bench's settling run now starts 24 LSB fast of the fitted code, so that the edge comes into the TDC window at about 3.7 steps a cycle and the filter's jump has a ramp to cancel. The first run (schematic, tt, behavioural oscillator and divider, transistor TDC) did not lock in 128 cycles: the phase ran out to -142 steps while the code crept down from 428 to 402. The first TDC word pairs the first reference edge with a divided edge from before the reference started and reads saturated late. The filter alone has no restart that places the edge, so its new rule gave up on a first sample outside the window, made no jump, and left the type-II loop to slew on saturated words.

An unplaced edge is now judged outside only when its first two samples are saturated. With that, the second run (same bench and corner) jumped at cycle 12, from code 418 to 395 with the edge at -24.6 steps, but still did not lock in 128 cycles: the phase came back through zero at cycle 33, peaked at +4.06 steps at cycle 55 and stayed within 3 steps only from cycle 85, so the last 64 cycles did not all hold. The model of the same start (loop bench parameters at tt, filter alone) locks from cycle 31 when it starts at 14 steps and from cycle 93 when it starts one cycle earlier, as the stale first word makes it.

The cause is the loop, not the jump. While the proportional path pulls in the phase that is left at the jump, the integrator takes 2 KI times each error, about 0.1 LSB a step of phase, and the proportional path then holds that as a phase offset of about 0.18 of the phase at the jump. It decays with the integrator's time constant, Kp / 2 KI = 67 cycles. A jump that comes with the edge 25 steps away therefore leaves about 4.5 steps that take some 30 cycles to fall under 3. Reading the ramp over two intervals from six steps of phase (in place of eight) fired the jump one cycle earlier in the model and did not remove the tail (lock from 27 and 93 at 24 LSB, 88 at 20 LSB, where the shorter reading missed the ramp by about 3 LSB), so the filter was left as it was. The product does not meet this start: its sequencer places the edge by a restart before the jump.

The settling run now lasts 176 cycles, as long as its 64-cycle lock window needs after such a tail. At ff the settling run stopped 31.9 ns in on a time step too small (1.25e-22 s, no cause given), at the same time with a 3 ps print step, gear integration or the reference 10 fs later; with the largest step at 50 ps it ran through, so an aborted settling run is repeated once with that step.
