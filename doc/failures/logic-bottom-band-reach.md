# Logic: a ring too fast for band 15 failed its gain trim instead of reporting no band

In the logic bench's edge-of-reach cases, a ring sped up until band 15 at code 0 was 1% above the target at N = 8 ended in cal_fail with cause 3 at every corner, and at ss also with band 15 exactly on the target. The coarse search keeps code 16 while the count is within 2 of the target, and the gain trim then clamps the slow side at code 0, where the ring is still too fast, and runs out of attempts.

The slow side now moves the band slower when the ring is still too fast at code 0, as the fast side already moved it faster at code 1023, and band 15 then reports cause 2 (no band). The cases at and below the edge report cause 2, and those inside it lock and keep lock for 10,000 cycles.
