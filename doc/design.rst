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
