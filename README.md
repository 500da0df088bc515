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

The TDC measures the divided edge against the reference in steps of about 5.6 ps (tt). The logic,
in SystemVerilog, decodes the word mid-rise and runs a PI filter that keeps the zero of the
charge-pump prototype, with a second-order sigma-delta of its fraction bits onto the DAC's LSB. At
start-up it settles the bias, kicks the ring, searches the band and the coarse code by counting
divided cycles, measures the loop gain g from two phase ramps, scales Kp = 0.084/g and
KI = 0.0075 Kp, and jumps its integrator once to cancel the measured frequency error. In lock a
small dither correlated with the TDC word trims the gain to the TDC's small-signal gain. The DAC
starves a four-stage pseudo-differential ring whose nodes carry a 4-bit band bank. doc/datasheet.rst
is the datasheet, doc/design.rst explains the design, doc/logic.rst the logic's ports and sequence,
doc/registers.rst the register map, and doc/design_review.rst the review findings. The C driver in
driver/ brings the IP up through the register bus.

## Results

Release 0.5 calibrates itself on the real-number model at every corner and locks the whole loop on
transistors at tt, ss and ff. Its divider keeps N in its own program register and changes it on
the fly, and its logic does every once-a-calibration product and quotient on one shared
arithmetic unit, which took it from 25879 to 10553 placed cells. Its C driver brings it up over
DPI against the model. Scratch runs of the stock OpenROAD flow on ASAP7 route its logic with no
violation and positive slack, but at about 50 CPU minutes a run the flow is not yet in CI, so its
rows stand open. Every figure below comes from the benches of signoff/oliphase.toml in
the CI run of `signoff run` (schematic: the transistor netlists of the cells, no layout), or from the
real-number model fitted to those netlists by the model bench at the same corner. The corners are
tt (0.7 V, 25 C), ss (0.665 V, 125 C, passives x1.2) and ff (0.735 V, -40 C, passives x0.8).

| Figure | tt | ss | ff | Specification | Run |
|---|---|---|---|---|---|
| lowest frequency, band 15 at code 0 | 1.41 GHz | 1.01 GHz | 2.05 GHz | at most 2.5 | ring, at 125 C (the worse end) |
| highest frequency, band 0 at code 1023 | 6.50 GHz | 5.57 GHz | 7.61 GHz | at least 5.0 | ring, at 125 C |
| least band overlap | 57.5% | 32.1% | 98.3% | at least 20 | ring, at 125 C |
| worst phase spacing error, 16 seeds | 2.51 ps | 2.26 ps | 2.81 ps | at most 4 | phases, 5 GHz, lane loads |
| rms phase spacing error, 16 seeds | 0.94 ps | 0.90 ps | 0.96 ps | | phases |
| bandwidth over N = 8 to 16 | 5.49 to 5.86 MHz | 5.50 to 5.80 MHz | 5.45 to 5.96 MHz | 4 to 8 | model, phase modulation in lock |
| peaking | 1.16 dB | 1.20 dB | 1.15 dB | at most 2 | model |
| cold-start lock, worst N and phase | 4.19 us | 4.47 us | 3.96 us | at most 6 | model |
| relock after a frequency step of 1% or 2%, either sign | 1.17 us | 0.78 us | 0.85 us | | model |
| integrated jitter, 100 kHz to 156.25 MHz | 2.80 ps | 3.73 ps | 2.18 ps | at most 5 (stretch 4) | model with the noise budget |
| lock (`lock_typical`, `lock_corners`) | 1 | 1 | 1 | 1 | loop |
| lock time from a preset 24 LSB fast and a 14-step phase error | 108.8 ns | 80.0 ns | 147.2 ns | | loop, settling run |
| rms phase error over the hold window | 0.90 ps | 0.51 ps | 0.44 ps | | loop, settling run |
| reference spur | -67.6 dBc | -76.2 dBc | -73.9 dBc | at most -30 | loop, transistor run |
| power at 5 GHz, analog blocks | 1.21 mW | 1.03 mW | 1.50 mW | at most 32 (tt) | loop, transistor run |
| power of the logic at 312.5 MHz | 2.33 mW | | | | routed scratch run of the flow (doc/flow.rst), typical library, vectorless |
| model agreement (loop gain fitted from each trajectory) | 3.31% | 5.38% | 3.94% | at most 20 | loop, transistor run against the model |
| TDC step, range | 5.60 ps, 17.11 | 7.82 ps, 16.75 | 4.12 ps, 17.17 | at most 12 ps, at least 16 steps (own rows) | tdc |
| wrong lead bits, at 15% frequency offset | 0, 0 | 0, 0 | 0, 0 | 0 (own rows) | tdc |
| bias current drift, -40 to 125 C | 2.73% | 1.30% | 3.87% | at most 5 (own row) | bias |
| vbp settling with settle high | 73.6 ns | 109 ns | 46.4 ns | at most 200 (own row) | bias |
| DAC major carry step, 16 seeds | -1.62 to 6.06 LSB | -1.32 to 5.41 LSB | -1.79 to 6.40 LSB | 0 to 3 (own rows, missed) | dac |
| ring start from zero supply, from the latched state | 2.40, 2.43 GHz | 1.75, 1.83 GHz | 3.36, 3.37 GHz | at least 1 (own rows) | startup, startup_latched |
| wrong divided periods at 5 and 7.5 GHz and first edges after a restart, N = 8 to 16 | 0 | 0 | 0 | 0 (own row) | divider |
| wrong periods after 25 changes of N on the fly, every pair the logic uses | 0 | 0 | 0 | 0 (own row) | divider_onthefly, at 7.5 GHz |
| nearest modulus bit to the program register's load | 40.8 ps | 42.0 ps | 41.9 ps | | divider_onthefly |

The logic bench (RTL in Verilator around the model with the parameters of all three corners) ran
785 checks with no failure: cold starts at every N and starting phase, ring speeds from 0.75 to 1.35
times, the DAC steps of the worst mismatch seeds, the jump at half and twice the ring's gain, a band
that ends short of the target, a silent divider, a refused N, the edges of reach (N = 16 on band
0's top and N = 8 on band 15's floor, from 1% short to 3% over, 10,000 cycles at every corner), a
ring that cools in lock at ss over 20,000 cycles, and the lock time register held from the first
lock. Its Icarus reset test found no unknown output, and after the reset the logic enabled again
locks. The driver bench runs the C driver over DPI against the same model at the fits of
all three corners: it powered up, relocked at every N from 8 to 16, refused N = 7 and 17 with the
registers unchanged, and reported a silent divider, a ring too fast for every band and a bound too
short for calibration, each with the IP put back as it was, with no failed check. With every wire
load doubled, band 0 still reaches 5.46 GHz at ss and 125 C (stretch row, ring). The stretch jitter
of 4 ps is met at every corner (3.73 ps at ss); with every wire load doubled it was missed at ss in
release 0.4's `make wire2` (4.47 ps).

The logic is not yet routed in CI. Scratch runs of `flow/run.sh` to the end on one thread (doc/flow.rst)
route the committed RTL's 10553 placed cells (9561 in synthesis) with no violation, with setup slack
of +0.059 ns at the slow corner and +0.322 ns at the fast one and hold slack of +0.034 and
+0.020 ns (5% derate, timed with the flow bench's own script), and a power estimate of 2.33 mW at
312.5 MHz (typical library, vectorless). Such a run takes about 54 CPU minutes, 44 of them in the
detailed router, and CI already uses 176.6 of its 200 without it, so bench `flow` and its layout
fault are not entered and the three flow rows stand on the pending list. `make flow
FLOW_TARGET=grt` and `make flow-estimate` on the RTL before the filter's factors moved ahead of the
capture gave 9575 cells after synthesis, 10599 placed and 2.42 mW after global routing. The aim of
about 8,000 cells and 1 mW is not met. doc/layout.png shows the routed logic of the run above.

doc/tuning_bands.png shows the 16 bands at tt and 125 C (ring bench), doc/cold_start.png a model
cold start at N = 16 at tt, and doc/phase_noise.png the phase noise at 5 GHz by source at tt (model
bench, estimate). At tt the budget gives 1.07 ps from the ring's devices, 0.83 ps from the DAC and
bias, 2.40 ps from the DAC's quantization (its code steps measured with mismatch), 0.47 ps from the
TDC's quantization and 0.08 ps from the TDC's and divider's devices (CI run of release 0.5).
The reference is taken as noise-free. The DAC quantization leads, because the sigma-delta dithers
the code across steps whose size the mismatch spreads.

### With every wire load doubled

`make wire2` reruns the ring, phases, TDC, model and loop benches at every corner with cwire at
0.3 fF in place of 0.15 fF, as a stand-in for layout, and writes doc/wire2.rst with every figure
and row it read. The table below is release 0.4's: nominal figures from its CI run, doubled ones
from its `make wire2`, all on the schematic; the ring figures are the worse of its two temperature
ends. `make wire2` has not been run with release 0.5's divider and logic.

| Figure | tt nominal | tt doubled | ss nominal | ss doubled | ff nominal | ff doubled |
|---|---|---|---|---|---|---|
| fmin, band 15 at code 0 (GHz) | 1.41 | 1.41 | 1.01 | 1.01 | 2.05 | 2.05 |
| fmax, band 0 at code 1023 (GHz) | 6.5 | 6.38 | 5.57 | 5.46 | 7.61 | 7.49 |
| least band overlap (%) | 57.5 | 63.8 | 32.1 | 37.1 | 98.3 | 107.3 |
| worst phase spacing error (ps) | 2.51 | 2.53 | 2.26 | 2.26 | 2.81 | 2.79 |
| rms phase spacing error (ps) | 0.941 | 0.949 | 0.9 | 0.913 | 0.961 | 0.968 |
| jitter estimate (ps) | 2.76 | 3.31 | 3.67 | 4.47 | 2.17 | 2.51 |
| largest jitter term (ps) | DAC quantization, 2.35 | DAC quantization, 2.95 | DAC quantization, 3.26 | DAC quantization, 4.11 | DAC quantization, 1.84 | DAC quantization, 2.17 |
| TDC step (ps) | 5.6 | 6.93 | 7.82 | 9.81 | 4.12 | 4.97 |
| TDC range (steps) | 17.1 | 17.2 | 16.8 | 17.1 | 17.2 | 16.9 |
| Kdco at 5 GHz (MHz/LSB) | 1.31 | 1.27 | 1.13 | 1.09 | 1.33 | 1.34 |
| loop lock | yes | yes | yes | yes | yes | yes |
| lock time (ns) | 92.8 | 73.6 | 73.6 | 73.6 | 198.4 | 73.6 |
| locked rms (ps) | 0.48 | 0.552 | 0.566 | 0.593 | no hold window | 0.422 |

The ring moves by 2% at most, because each node already carries about 7.8 fF of node capacitor,
bank and gates. The phase spacing comes from device mismatch and moves by 0.03 ps at most. The TDC
step grows by 21 to 25%, the largest move, and the jitter with it, because the DAC's quantization
term follows the phase dither of about one step in lock. Kdco falls by 3% at tt and ss. The loop
locks at every corner at both loads, and with the larger step it counts lock earlier, since lock is
counted within 3 steps. The ring has 10.2% of speed in hand at ss and 125 C before 5.0 GHz is lost
(8.5% with the wires doubled), which is where a drawn layout will have to come from the 6 fF node
capacitor. doc/design.rst explains each move.

### The loop bench, read from its waveforms

The loop bench measures its corner first. A sweep of a few ring points and two short probes find the
band and code for 5 GHz (band 1 code 404 at tt, band 0 code 459 at ss, band 3 code 431 at ff), and
a TDC run fits the step. From those it sets g, Kp and KI as the logic would. A whole loop on
transistors would take about 80 to 110 CPU minutes a corner (priced from the transistor run's CPU per
simulated nanosecond), so the bench uses the specification's two-run form.

The settling run has the ring, DAC, bank and divider as a behavioural oscillator and counter fitted
at that corner, the TDC on transistors and the filter in Verilator, with the sigma-delta of second
order. It starts 24 LSB fast of the fitted code (428 against 404 at tt) with the divided edge 14.2
TDC steps late (doc/lock_transient.png, tt), so the computed jump has a real frequency error to
cancel on the transistor TDC. The filter reads the phase ramp from its first unsaturated samples,
runs the proportional path while the shared unit forms the jump, and jumps the integrator in cycle
12 at tt and ss and cycle 11 at ff (428 to 395 at tt, with the phase 24.8 steps early). KI rests
from the ramp's reading until the proportional path has brought the phase within 2.5 steps, so
the integrator does not wind up on the pull-in, and the phase comes in without passing zero by more
than 0.9 step at tt (0.45 at ss, 0.26 at ff). Lock, counted from the first reference edge to the
first cycle after which every cycle stays within 3 TDC steps with 16 ring cycles, comes at 108.8 ns
at tt, 80.0 ns at ss and 147.2 ns at ff (cycles 34, 25 and 46). Before KI rested, the windup came
back as a phase overshoot of 4 steps that decayed with Kp/2KI, about 67 cycles, and lock came at
278, 73.6 and 320 ns (note "Loop filter: the integrator wound up while the jump waited and the phase
was pulled in"). The run lasts 144 cycles, so that the 64 cycles of the lock rule and a hold window
of 32 fit after the slowest corner's lock. The hold window opens once the error has stopped
drifting (cycle 98 at tt) and closes at the run's end; its rms (0.90 ps at tt) is a noiseless
run's residue, the sigma-delta's code toggling between neighbouring codes while the integrator
works off the last 0.5 step of offset, and the jitter figure comes from the model with noise. The settling run also keeps the TDC word of every cycle, and no word after the
first read the wrong lead bit at any corner. It runs at a reltol of 3e-3, which took a third off
its CPU; at tt its words matched a run at the default 1e-3 for the first 60 cycles, after which
the two closed loops part by one step now and then.

The transistor run has every analog block on transistors for ten reference cycles, from the probe's
node voltages at the locked code, with the divided edge 14 steps late again and vdd through 1 ohm of
grid (times res_scale) with 20 pF of decoupling (times cap_scale). The counts are right in every
divided period, the code's first answer goes the right way (8 LSB up at tt), and the error falls
from 14.6 to 6.9 steps in ten cycles at tt (14.2 to 6.9 at ss, 13.3 to 2.9 at ff). The spur is the
largest reference line in the period pattern of the ring over the last eight cycles, with the
supply ripple it sees (0.39 mV at tt). Power counts every analog block and the logic's output cells
from the supply current; the logic itself runs in Verilator, so its power is not in the figure.
The model is run from the same start with the same words, and the loop gain fitted from each
trajectory agrees within 3.3 to 5.4%; the model against itself at g + 5% reads 5.0%, which shows
that the comparison can see such a change.

### CPU time of the CI run

The CI run on a clean clone of release 0.5 (8 cores, at most four benches side by side, faults
included, nothing else running) took 56 minutes and 176.6 CPU minutes in all (`times` at the end
of `.ci/run`: 175.6 min user, 1.0 min system), 23.4 inside the 200 allowed. The benches printed
these `cpu_s`; the rest is the build, the tests and signoff itself.

| Bench | Runs | tt | ss | ff | CPU minutes |
|---|---|---|---|---|---|
| loop | 3 | 1215 s | 1111 s | 1507 s | 63.9 |
| model | 3 | 395 s | 381 s | 453 s | 20.5 |
| ring (125 C + -40 C, and ss at doubled wire load, ff with passives x1.2) | 9 | 112 + 164 s | 112 + 161, 38 + 58 s | 140 + 189, 97 s | 17.8 |
| divider_onthefly | 3 | 150 s | 126 s | 463 s | 12.3 |
| divider | 3 | 235 s | 204 s | 281 s | 12.0 |
| phases | 3 | 131 s | 130 s | 152 s | 6.9 |
| tdc | 3 | 101 s | 68 s | 111 s | 4.7 |
| startup, startup_latched | 6 | 32, 22 s | 31, 24 s | 57, 38 s | 3.4 |
| bias, dac | 7 | 29, 10 s | 23, 9 s | 29, 7 + 24 s | 2.2 |
| logic | 1 | 39 s | | | 0.6 |
| driver (with its build) | 1 | 28 s | | | 0.5 |
| fault bias_filter_resistor (model) | 3 | 390 s | 296 s | 350 s | 17.3 |
| fault divider_modulus_bit (divider) | 3 | 184 s | 185 s | 215 s | 9.7 |
| fault logic_jump_sign (logic) | 1 | 35 s | | | 0.6 |
| all benches | 49 | | | | 172.4 |

Two earlier runs of release 0.5 with eight benches side by side took 197.2 and 226.5 CPU minutes
for the same work, with every bench 10 to 40% dearer in the second. On this machine a simulation
costs about 20% more CPU with four cores busy and about 40% more with all eight than alone (note
"CI: the same run costs 197 to 227 CPU minutes"), so CI and `make signoff` now run at most four
benches at a time, which took its wall time to 56 minutes against 44 and 53. The run was also made cheaper where it did
work that no row needs: the settling run lasts 144 cycles in place of 176, since lock now comes by
cycle 46 at every corner; at ff the divider, settling and transistor runs start at the settings
that their repeats used, since their first settings stopped there in the earlier CI runs; and off the
process corners the ring bench reads only the two outer bands, which give the range that those
rows judge (the full sweep runs there in `make crossings` and `make wire2`). The loop bench spends
most of its time in its settling run (642, 496 and 803 s) and its transistor run (357, 333 and
453 s). A 2-core machine would need about 90 minutes for the whole run, inside CI's 120 but far
over the 30 aimed at, which stands on the pending list. The logic's OpenROAD flow is not in the
run: it takes about 54 CPU minutes to the end on one thread, 44 of them in the detailed router
(scratch runs of this release's RTL, doc/flow.rst), and with its layout fault it would need about
80 CPU minutes where the run has 23 left. `make wire2` takes about 150 CPU minutes more, outside CI.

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
runs outside CI: `make wire2` reruns the ring, phases, TDC, model and loop benches at every corner
with every wire load doubled and writes doc/wire2.rst (`make wire2-report` rewrites it from the last
runs, WIRE2_BENCHES and WIRE2_CORNERS pick a subset and WIRE2_JOBS the runs side by side),
`make crossings` writes doc/crossings.rst, `make phases-sensitivity` prints the
phase generator's sensitivity table, and `make model-cases` refits the model parameters that the
logic bench loads (tests/cases/, generated). `make plots` draws doc/tuning_bands.png,
doc/cold_start.png, doc/phase_noise.png and doc/lock_transient.png from the ring, model and loop
runs at tt under build/signoff (other runs with RING_RUN, MODEL_RUN and LOOP_RUN), with the
doubled-wire ring of `make wire2` dashed over the bands. `make driver` builds the C driver's
harness around the model (bench `driver` builds it itself), `make flow` takes the logic through the
ASAP7 OpenROAD flow, and `make datasheet` rewrites the results tables of doc/datasheet.rst from the
last `signoff run` (DATASHEET_RUN) and the `make wire2` runs. `.ci/run` is the CI job.

The tools are ngspice 45 with the OSDI BSIM-CMG model of ASAP7 under `$PDK_ROOT/asap7`, Verilator
(directly and through `ngspice vlnggen`), Icarus Verilog for the reset test, a C99 compiler for the
driver, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys (read_slang) and KLayout for
the flow, Python 3 with numpy, scipy, control, matplotlib, pillow and pytest, and `signoff`.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and oliphase_analog.sp that wires them |
| rtl/ | the logic: sequencer, filter, sigma-delta, gain trims, counters, lock monitor, registers |
| driver/ | the C driver: register header, power-up, calibration, relock and error handling |
| flow/ | the logic's OpenROAD flow: design configuration, constraints, run script and timing script |
| model/ | the real-number model of the analog blocks, closed around the logic in Verilator, and the driver's DPI harness |
| benches/ | block decks and command benches, the loop bench and its cosimulation wrapper, crossings, plots, datasheet tables |
| oliphase/ | measurement code (edges, lock, spur, power, tuning, DAC steps, TDC, mismatch), model fits and runs, the noise budget |
| tests/ | pytest tests of the measurements, RTL benches of the logic, model parameters (cases/) and fault patches (faults/) |
| doc/ | datasheet (results tables generated), design document, logic reference, register map, review table, crossings, doubled-wire report (generated), plots, and doc/failures/ with each design failure |
| signoff/ | limits, configuration and the pending list |
