oliphase design notes
=====================

oliphase multiplies a 312.5 MHz reference by N = 8 to 16 with a digital PLL on ASAP7 and hands eight
phases, 45 degrees apart at 2.5 to 5.0 GHz, to the samplers of a multi-lane receiver. This note walks
through the loop as it is built now, block by block, and then lists the rules that the parts still to
come must follow. Measured figures are in the README, each with the run that made it.

The loop
--------

A flash TDC compares each reference edge with the divided ring edge. Its word is a 16-tap thermometer
with a lead bit and a saturation flag. The loop filter, clocked by the reference, decodes the word
mid-rise and drives a 10-bit current DAC. The DAC starves a four-stage pseudo-differential ring whose
eight nodes carry a 4-bit band bank, a phase buffer into the lane load and a tap buffer. Tap 0 clocks
the TSPC divider, which closes the loop.

We define the loop gain g as TDC codes of phase ramp per reference cycle for one DAC LSB::

    g = Kdco / (N * fref^2 * tdc_step)

With the filter gains Kp = 0.084 / g and KI = 0.0075 Kp, the discrete loop
g D(z) z^-2 / (1 - z^-1), one cycle of code latency included, closes at 5.64 MHz with 1.05 dB of
peaking for any g. The bandwidth stays inside 4 to 8 MHz for an error in g from -28% to +37%. These
figures come from ``oliphase/loop_model.py`` and are checked by ``tests/test_loop_model.py``.

Loop filter
-----------

``rtl/loop_filter.sv`` captures the TDC word on the falling edge of the reference, because the word is
valid 1.0 ns after the rising edge and stays stable until 0.6 ns after the falling one. It decodes the
word mid-rise, e = +/-(count + 1/2) with the sign from lead, or +/-16.5 when sat is set. A plain
signed count would leave a dead zone two steps wide in which the loop wanders. The bilinear-mapped PI
filter then forms y[n] = Kp e[n] + i[n] with i[n] = i[n-1] + KI (e[n] + e[n-1]), so the zero of the
pump-and-RC prototype is kept. The integrator holds 10 integer and 18 fraction bits and clamps at 0
and 1023. The new code lands on the next rising edge, one reference cycle after the edge it answers.

Computed acquisition
~~~~~~~~~~~~~~~~~~~~

The frequency error is not left to the integrator. While the code is held at its preset, the phase
ramp between unsaturated TDC samples is the frequency error, so the filter jumps its integrator by
ramp / g and only then lets the type-II loop pull in the phase. This follows the computational
locking of Rahman, Taylor and Sathe (Computational Locking: Accelerating Lock-times in All-Digital
PLLs, section Computational Lock (C-Lock) Architecture).

Two mid-rise samples read a ramp only to within one step, which is too coarse for a slow ramp: at
g = 0.08 and 20 LSB of frequency error the ramp is 1.6 steps a cycle, and a pair of samples leaves up
to 0.375 of the error. The filter therefore reads the ramp over one, two or four intervals of
unsaturated samples: the shortest over which the phase moves eight steps or more, else four. When
the phase leaves the window first, the longest run before it serves. A ramp of ten steps a cycle or
more gets no jump, and the loop goes straight to tracking. The jump is computed from 1/g, which is
interpolated from a 256-entry table every cycle because g is a setting, so no divider sits in the
sample path.

Blocks
------

Every block is a hand-written subcircuit in ``circuits/`` with the reason for each size beside its
devices. Every local net carries ``{cwire}`` and every ideal R and C is scaled by ``res_scale`` and
``cap_scale``, so the corners move the passives too.

Bias
  A beta multiplier in weak inversion gives a PTAT current, and a second leg holds a VGS across a
  resistor for a CTAT current. Their sum feeds a replica of 256 DAC units, so the DAC's base current
  is set by resistors alone and stays within 0.6% from -40 to 125 C (bench bias, schematic, tt). The DAC gate bias vbp
  goes through an 8 kHz RC low-pass against the bias noise. A switch across the filter resistor,
  closed while ``settle`` is high, lets vbp settle in 178 ns instead of 115 us (same run).

DAC
  A base of 2560 units plus ten binary bits of 1 to 512 units, each unit a one-fin slvt PMOS of
  100 nm over 409.6 kohm. The 0.12 V across the resistor cuts the current error of a 15 mV offset
  from about 35% to about 9%. Each bit is steered into the ring or dumped, so the bias node sees a
  steady load. One LSB is 0.30 uA on a base of 0.77 mA (bench dac, schematic, tt).

Ring and bank
  Four pseudo-differential stages of 120/150-fin lvt inverters at 40 nm, with cross-coupled keepers,
  run from the DAC current on their top node (iring, about 0.4 V at 5 GHz). Reset holds p0 low and
  p4 high, a state the ring cannot keep, and dummy switches give the other six nodes the same load.
  Each node carries a 4-bit binary bank of switched capacitors to vss. Band 2 holds 5 GHz with
  0.98 MHz per LSB (ring fit of the loop bench, schematic, tt).

Buffers
  The ring swings from 0 to about 0.4 V, so the phase and tap buffers start with a skewed inverter
  (slvt NMOS twice the rvt PMOS) that trips near 0.2 V. Each phase buffer drives the 15 fF lane load
  with a 25 ps edge. Tap 0 clocks the divider and the other seven tap buffers drive equal dummies,
  so every ring node sees one load.

Divider
  A chain of TSPC divide-by-2/3 cells counts N = 8 to 16 ring cycles. The clock gate lets a released
  reset take effect only while the clock is low, so a release never makes an edge of its own.

TDC
  Two flip-flops with D tied high form the PFD, reset through a short delay once both are set. The
  first edge of either starts a true and a complement line of inverters, and the second edge, or the
  end of the line, clocks 16 StrongARM sense amplifiers. Each compares tap k of one line with tap k of
  the other, whose crossing is the middle of that tap's transition in either direction. An arbiter
  between the two flops gives lead, and sat is set when the second edge comes after the last tap.
  The step is one inverter delay, 6.50 ps (bench tdc, schematic, tt).

The loop bench
--------------

A whole loop on transistors takes far longer than 30 minutes a corner, so ``benches/loop.py`` uses
the specification's two-run form. It first fits what it needs at its corner on transistors: the ring
frequency against code in the band that holds 5 GHz (from which it takes the preset band and code and
Kdco), the divider's delay and the TDC step. From these it forms g, Kp, KI and the filter's settings.

The settling run keeps the TDC on transistors and the filter in Verilator, and replaces the DAC,
ring, bank and divider by an XSPICE oscillator on the fitted line and a counter with the measured
delay. It starts from the preset code with the reference 14 TDC steps early and runs 90 reference
cycles. Lock means that the last 64 cycles have a phase error of at most 3 TDC steps, measured from
the reference and divided edges in the waveforms, with exactly N ring cycles in each. The transistor
run then puts every block on transistors at the settled code, releases the divider once the ring's
top node has settled (about 4 ns after the ring's reset), places the reference two TDC steps away
from the settled phase, and runs ten reference cycles. It must count N ring cycles in every one, and
the first code that answers a word must move in the direction that the phase error asks for. The
phase is not expected to return within ten cycles, because the integrator needs about a hundred to
take up the small difference between the fitted line and the transistor ring. The spur and the
power come from its last eight cycles. When the settling run has not locked, the bench prints
``locked = 0`` and stops there.

Each ring point of the fit runs 6 ns from the rest point and takes its frequency from the last
2 ns. The first transistor run showed why: the frequency falls by about 0.1% over the first 4 ns
while iring settles, and a fit over 1.5 to 3 ns left the transistor run 2 MHz off its line.

Rules for the parts still to come
---------------------------------

These follow from the second review of the plan and bind the start-up logic and the model when they
are built. Each stands on the pending list until it is.

Bias step
  The vbp low-pass has a 20 us time constant, far longer than the 6 us cold start. The bias's
  ``settle`` input shorts the filter resistor. The sequencer holds ``settle`` high through the bias
  step and releases it before the band search, so that the band, code and gain are measured at the
  current the loop will run on. The cold-start model takes its vbp settling time from the bias bench
  on transistors, not from an assumption.

Ring reset
  Reset holds one ring node low and its complement high, a state the ring cannot keep, so every kick
  of the bias step starts the ring. Holding one node alone would force the latched common-mode state
  that it is meant to clear.

Gain step
  The gain measurement reads a phase ramp in the TDC window, but after the coarse search the divided
  edge can sit anywhere in the reference period, and after a cycle slip the PFD restarts with the same
  sign. Before each ramp the sequencer restarts the divider and the PFD so that the divided edge
  begins just outside the window, on the side from which the ramp crosses it. Those cycles are in the
  start-up budget, and the cold-start model sweeps the starting phase.

DAC carry
  A 15 mV threshold offset per unit device makes the binary DAC's major carry a gap of several LSB.
  The DAC bench measures the code steps at the carries over fixed mismatch seeds. The model takes
  those measured steps into its jitter estimate and its gain trim, and the logic trims the bits.

Bandwidth in lock
  In lock the phase error sits around the TDC's threshold at zero, where the quantizer's average gain
  is set by the jitter, not by the step. The model measures bandwidth and peaking by a small phase
  modulation of the locked loop with its noise on, at every corner and N, and the trim corrects Kp
  and KI for the TDC's effective gain.
