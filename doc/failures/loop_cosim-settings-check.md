# Cosimulation wrapper: a bad settings file did not stop ngspice

The wrapper checks loop_settings.hex at start and called `$fatal` on a missing file or an out-of-range word. In the port-order deck (ngspice 45, d_cosim with the Verilator library) the message was printed but the transient ran on and ngspice exited 0, because the context that vlnggen's shim creates does not stop on errors. The wrapper now ends the process from C++ (`$c("exit(1);")` under Verilator), and the same deck with a missing file or a missing line exits 1. The build also needs care: vlnggen names its library after the first argument ending in `.v` and otherwise writes `.so`, so the build links `loop_cosim.v` to the wrapper first.
