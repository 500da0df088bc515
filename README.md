# oliphase

oliphase is the receive clock of a multi-lane serial PHY on ASAP7. An integer-N digital PLL takes a
312.5 MHz reference, divides by N = 8 to 16, and hands eight phases 45 degrees apart at 2.5 to
5.0 GHz to the lanes' samplers, each phase into a 15 fF lane load.

```
                 q, lead, sat               code           iring              p0..p7
  ref --->+-----+----------->+-------------+---->+-----+------->+-------------+------->+---------------+
          | TDC |            | loop filter |     | DAC |        | ring + bank |        | phase buffers |--> ph0..ph7
  fb  +-->+-----+            +-------------+     +-----+        +-------------+        +---------------+
      |                            | band           ^ vbp            ^    | p0..p7
      |                            +----------------|----------------+    v
      |                                          +------+          +-------------+
      |    +-------------+   tap 0               | bias |          | tap buffers |
      +----| divider /N  |<-------------------+  +------+          +-------------+
           +-------------+                    |                           |
                                              +---------------------------+
```

The TDC measures the divided edge against the reference to about 6.5 ps a step. The filter, in
SystemVerilog, decodes the word mid-rise, runs a bilinear-mapped PI filter that keeps the zero of the
charge-pump prototype, and on release makes one computed jump of its integrator that cancels the
measured frequency error. The DAC starves a four-stage ring whose nodes carry a 4-bit band bank.
doc/design.rst explains the loop and doc/design_review.rst the review findings.

## Results

Release 0.1 locks the whole loop on transistors at the typical corner. The figures below come from
the benches of signoff/oliphase.toml, which `signoff run` runs, on the schematic (transistor netlists
of the cells, no layout), corner tt (0.7 V, 25 C), except where another corner is named.

| Figure | Value | Specification | Run |
|---|---|---|---|
| locked (`lock_typical`) | 1 | 1 | loop, both runs, tt |
| lock time from a 14-step phase error | 73.6 ns | | loop, settling run, tt |
| locked rms phase error | 3.91 ps | | loop, settling run, tt |
| reference spur | -94.2 dBc | at most -30 | loop, transistor run, tt |
| power at 5 GHz | 1.19 mW | at most 32 | loop, transistor run, tt |
| ring frequency in the transistor run | 4.9997 GHz | 5.0 | loop, transistor run, tt |
| Kdco in band 2 at 5 GHz | 0.983 MHz/LSB | | loop, ring fit, tt |
| TDC step | 6.52 ps | | loop, TDC fit, tt |
| TDC step, range | 6.50 ps, 16.9 steps | at most 12 ps, at least 16 steps | tdc, tt |
| bias current drift, -40 to 125 C | 0.59 % | at most 5 (own row) | bias, tt |
| DAC major carry step over 16 seeds | -2.87 to 4.77 LSB | 0 to 3 (own rows) | dac, tt |
| ring start from zero supply, from the latched state | 2.68, 2.66 GHz | at least 1 (own rows) | startup and startup_latched, tt |
| CPU time of the loop bench | 33.1 min | | loop, tt, CI run |

The same bench locks at the other two corners as well (rows `lock_corners` and `spur`):

| Corner | Band, code | Kdco | TDC step | Lock time | Locked rms | Spur | Power | Loop CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 0.7 V, 25 C | 2, 783 | 0.983 MHz/LSB | 6.52 ps | 73.6 ns | 3.91 ps | -94.2 dBc | 1.19 mW | 33.1 min |
| ss, 0.665 V, 125 C | 0, 252 | 1.033 MHz/LSB | 9.12 ps | 73.6 ns | 6.54 ps | -85.2 dBc | 1.00 mW | 31.1 min |
| ff, 0.735 V, -40 C | 4, 573 | 1.107 MHz/LSB | 4.74 ps | 73.6 ns | 3.10 ps | -91.1 dBc | 1.48 mW | 36.2 min |

The lock time is the same at every corner because Kp and KI are scaled by the measured g, so the
loop moves alike in TDC steps. The locked rms is the mid-rise quantizer's limit cycle of about half a
step, in a noiseless run, so it is not random jitter.

A whole loop on transistors would have run for about 89 CPU minutes at tt, priced from the
transistor run's CPU per simulated nanosecond, so the loop bench uses the specification's two-run
form. CPU figures are those of the CI run, on an 8-core machine with every bench side by side; the
same bench alone took 25.0 CPU minutes at tt and priced the whole run at 70. That CI run took
37 minutes and 205 CPU minutes in all, so a 2-core machine would need over 100 minutes. The settling run has the ring, DAC, bank and divider as a behavioural oscillator and counter
fitted to their transistor benches at that corner, with the TDC on transistors and the filter in
Verilator. The transistor run has every block on transistors for ten reference cycles, started in
lock, and shows the right count and a correction of the right sign.

The power counts every analog block and the output cells of the logic. The filter runs in Verilator,
so its own power is not in the figure. The spur is the largest reference harmonic in the period
pattern of the ring's last eight reference cycles.

What is not met or not built yet stands in `signoff/pending`, each with its reason. That includes the
ring, phases and model benches, the start-up logic, the flow and the driver, and the rows that miss.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's
limits in `signoff/oliphase.limits.toml` (a copy of the locked file, never edited). Only a last line
of SIGNOFF PASS is signed off. While rows stand on the pending list, the verdict is SIGNOFF OPEN.

## Running

On a fresh machine with the tools below, the loop at tt and the tests are:

    make loop
    make test

Both install the Python packages of requirements.txt and build the filter's Verilator model first.
`make bias`, `make dac`, `make divider`, `make tdc`, `make startup` and `make startup_latched` run the block benches (set
`CORNER=ss` or `CORNER=ff` for another corner), `make signoff` runs the whole sign-off, and
`make plots` draws doc/tuning_band.png and doc/lock_transient.png from the last `make loop`.
`.ci/run` is the CI job.

The tools are ngspice 45 with the OSDI BSIM-CMG model of ASAP7 under `$PDK_ROOT/asap7`, Verilator
(through `ngspice vlnggen`), Icarus Verilog for the reset test, Python 3 with numpy, scipy, control,
matplotlib and pytest, and `signoff`.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and oliphase_analog.sp that wires them |
| rtl/ | loop_filter.sv |
| benches/ | block decks, the loop bench and its cosimulation wrapper, plots |
| oliphase/ | measurement code (edges, lock, spur, power, tuning) and the loop equations |
| tests/ | pytest tests of the measurements, and RTL benches of the filter |
| doc/ | design notes, review table, plots, and doc/failures/ with each design failure |
| signoff/ | limits, configuration and the pending list |
