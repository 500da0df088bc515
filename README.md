# oliphase

oliphase is the receive clock of a multi-lane serial PHY on ASAP7. An integer-N digital PLL takes a
312.5 MHz reference, divides by N = 8 to 16, and hands eight phases 45 degrees apart at 2.5 to
5.0 GHz to the lanes' samplers, each phase into a 15 fF lane load. It calibrates itself from
power-up: bias, ring start, band search, coarse code, loop gain trim, computed acquisition and lock.

```
                 q, lead, sat               code           iring              p0..p7
  ref --->+-----+----------->+-------------+---->+-----+------->+-------------+------->+---------------+
          | TDC |            | logic       |     | DAC |        | ring + bank |        | phase buffers |--> ph0..ph7
  fb  +-->+-----+            | (filter,    |     +-----+        +-------------+        +---------------+
      |                      |  start-up)  |  band    ^ vbp            ^    | p0..p7
      |                      +-------------+----------|----------------+    v
      |                        | settle, restart   +------+          +-------------+
      |    +-------------+     v                   | bias |          | tap buffers |
      +----| divider /N  |<-------------------+    +------+          +-------------+
           +-------------+     tap 0          |                           |
                                              +---------------------------+
```

The TDC measures the divided edge against the reference in steps of about 6.5 ps (tt). The logic,
in SystemVerilog, decodes the word mid-rise and runs a PI filter that keeps the zero of the
charge-pump prototype, with a second-order sigma-delta of its fraction bits onto the DAC's LSB. At
start-up it settles the bias, kicks the ring, searches the band and the coarse code by counting
divided cycles, measures the loop gain g from two phase ramps, scales Kp = 0.084/g and
KI = 0.0075 Kp, and jumps its integrator once to cancel the measured frequency error. In lock a
small dither correlated with the TDC word trims the gain to the TDC's small-signal gain. The DAC
starves a four-stage pseudo-differential ring whose nodes carry a 4-bit band bank. doc/design.rst
explains the design, doc/logic.rst the logic's ports and registers, and doc/design_review.rst the
review findings.

## Results

@RESULTS@

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's
limits in `signoff/oliphase.limits.toml` (a copy of the locked file, never edited). Only a last line
of SIGNOFF PASS is signed off. While rows stand on the pending list, the verdict is SIGNOFF OPEN.
What is not met or not built yet stands in `signoff/pending`, each with its reason, and CI prints it.

## Running

On a fresh machine with the tools below, the loop bench at tt and the tests are:

    make loop
    make test

Both install the Python packages of requirements.txt and build the Verilator models first.
`make ring`, `make phases`, `make bias`, `make dac`, `make divider`, `make tdc`, `make startup` and
`make startup_latched` run the block benches, `make model` builds the real-number model and
`signoff sim signoff/oliphase.toml model --corner tt` runs its bench (set `CORNER=ss` or
`CORNER=ff` for another corner of a make target). `make signoff` runs the whole sign-off. Longer
runs outside CI: `make crossings` writes doc/crossings.rst, `make phases-sensitivity` prints the
phase generator's sensitivity table, and `make model-cases` refits the model parameters that the
logic bench loads (tests/cases/, generated). `make plots` draws doc/tuning_bands.png,
doc/cold_start.png, doc/phase_noise.png and doc/lock_transient.png from the ring, model and loop
runs at tt under build/signoff (other runs with RING_RUN, MODEL_RUN and LOOP_RUN). `.ci/run` is the
CI job.

The tools are ngspice 45 with the OSDI BSIM-CMG model of ASAP7 under `$PDK_ROOT/asap7`, Verilator
(directly and through `ngspice vlnggen`), Icarus Verilog for the reset test, Python 3 with numpy,
scipy, control, matplotlib, pillow and pytest, and `signoff`.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and oliphase_analog.sp that wires them |
| rtl/ | the logic: sequencer, filter, sigma-delta, gain trims, counters, lock monitor, registers |
| model/ | the real-number model of the analog blocks, closed around the logic in Verilator |
| benches/ | block decks and command benches, the loop bench and its cosimulation wrapper, crossings, plots |
| oliphase/ | measurement code (edges, lock, spur, power, tuning, DAC steps, TDC, mismatch), model fits and runs, the noise budget |
| tests/ | pytest tests of the measurements, RTL benches of the logic, model parameters (cases/) and fault patches (faults/) |
| doc/ | design document, logic reference, review table, crossings, plots, and doc/failures/ with each design failure |
| signoff/ | limits, configuration and the pending list |
