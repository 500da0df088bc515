# Logic: the clock check failed a running ring at N = 16

The slow case at N = 16 of tests/rtl/logic_tb.sv (behavioural loop at 0.8 of the typical ring speed, RTL in Verilator) ended in cal_fail with the cause no clock after 405 cycles. Band 8 at code 512 ran at 2.4 GHz, so the divider by 16 gave 30.8 edges in 64 cycles, under the 32 that the check asks for.

The check now divides by 8 (div_n is 8 from the bias step to the end of the count), so any ring above 1.25 GHz passes at any N, and a silent ring still gives no edges. The case locks, and the silent ring still ends with the cause no clock after three kicks.
