# Loop filter: false alarms in the Icarus reset test

The first run of the reset bench (tests/rtl/reset_tb.sv, Icarus Verilog 13) failed every check although the printed outputs held no x. Icarus 13 returns 1 for `$isunknown` of a concatenation of known variables, so each output is now tested on its own. The same run also showed unknown outputs at time zero, because the reset was given as the initial value of rst_n, which makes no edge for the `negedge rst_n` of the flops. The bench now asserts reset with a falling edge before its first check.
