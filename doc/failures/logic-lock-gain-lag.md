# Logic: the lock gain trim correlated the wrong sample

The first lock gain trim in tests/rtl/logic_tb.sv (behavioural loop with 0.3 and 1.5 ps a cycle of phase noise, RTL in Verilator) read LOCK_GAIN at its floor of 0.5 and doubled Kp. The testbench correlated the dither with the samples at every lag: the response started one cycle after the sample that the trim used, and it was negative, because a higher code makes the ring faster and the error smaller.

The trim now takes the sample one cycle later and counts it against the dither's sign. After the sigma-delta's offset lost its register (see loop_filter-sigma-delta-delay.md) the response moved one cycle earlier again, and the lag was set to match. The bench now checks that the response starts at the trim's lag and that LOCK_GAIN agrees with its own correlation within 15% (it agrees within 1%).
