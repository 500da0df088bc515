# Logic: lock was kept with the code pinned at 0 while the ring cooled

In the logic bench's new case at ss, N = 15 (band 0, about 6% above its floor) with the ring sped up by 6.7% over 20,000 cycles in lock, the model reported 13 cycles of lock with the code at a clamp. The loss of lock watched the integrator at 0, and near the floor the proportional term drove the code to 0 while the integrator was still a few LSB above it. The code stayed at 0 for 30 cycles before the integrator reached 0 and the band moved.

The loss now watches the code at 0 or 1023, for 14 cycles, so that lock drops within the model's 16 cycles with the sequencer's two cycles of latency. The band moves to band 1 and the loop locks again with no assertion failure.
