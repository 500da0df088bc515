# Logic: a relock searched a band that could not reach the target

With the ring 16% slower after lock (tests/rtl/logic_tb.sv, behavioural loop, RTL in Verilator, typical case at N = 16), the relock search spent 670 cycles on ten tries at codes that could not reach the target before it recalibrated, and the relock took 1587 cycles. With the same change as a slow drift, the loss came from saturation while the integrator sat at its clamp, and the search began again in the same band.

A loss with the integrator at a clamp now moves the band at once, and so does a fast-side search whose code has reached 1023 (or 0 on the other side). The step now relocks 811 cycles after the loss and the drift 530 cycles after it, both in the neighbouring band.
