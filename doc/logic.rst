oliphase logic
==============

The logic is one synthesisable SystemVerilog top, ``oliphase_logic`` in ``rtl/oliphase_logic.sv``,
clocked by the 312.5 MHz reference. It brings the loop up from cold (bias step, clock check, band
search, coarse code, gain trim), runs the loop filter with its computed jump and sigma-delta,
watches lock, trims the gain again in lock, and holds a small register block. The model closes its
loops around this same top in Verilator.

Ports
-----

Every port is sampled or driven on the rising edge of ``ref_clk`` unless the table says otherwise.
Outputs are logic levels. The driver cells that invert them on the way to the DAC, bank and divider
belong to the wrappers, not to this top.

.. list-table::
   :header-rows: 1
   :widths: 14 6 6 74

   * - Port
     - Dir
     - Width
     - Meaning
   * - ``ref_clk``
     - in
     - 1
     - 312.5 MHz reference, the logic clock
   * - ``rst_n``
     - in
     - 1
     - Reset, asserted low asynchronously and released synchronously inside the top
   * - ``div_clk``
     - in
     - 1
     - Divided clock (``fb``). Its rising edges are counted in its own domain
   * - ``tdc_q``
     - in
     - 16
     - TDC thermometer word, captured on the falling edge of ``ref_clk``
   * - ``tdc_lead``
     - in
     - 1
     - High when the reference edge came first (divided clock late), captured with ``tdc_q``
   * - ``tdc_sat``
     - in
     - 1
     - High when the second edge came after the last tap, captured with ``tdc_q``
   * - ``reg_addr``
     - in
     - 4
     - Register address
   * - ``reg_wdata``
     - in
     - 16
     - Write data
   * - ``reg_write``
     - in
     - 1
     - Write strobe, one cycle per write
   * - ``reg_rdata``
     - out
     - 16
     - Read data of the register addressed in the previous cycle
   * - ``dac_code``
     - out
     - 10
     - DAC code, a higher code makes the ring faster
   * - ``band``
     - out
     - 4
     - Band bank code, a higher band makes the ring slower
   * - ``div_n``
     - out
     - 5
     - Division ratio (see below for the clock check and restarts)
   * - ``settle``
     - out
     - 1
     - High shorts the resistor of the vbp filter during the bias step
   * - ``ring_rst``
     - out
     - 1
     - High holds the ring in reset, and its release kicks the ring
   * - ``div_rst``
     - out
     - 1
     - High holds the divider in reset
   * - ``locked``
     - out
     - 1
     - Lock declared
   * - ``cal_fail``
     - out
     - 1
     - Calibration cannot succeed, cause in ``STATUS``

After reset the outputs are ``dac_code`` 512, ``band`` 8, ``div_n`` 16, ``settle``, ``ring_rst``
and ``div_rst`` high, ``locked`` and ``cal_fail`` low, and ``reg_rdata`` 0.

``band``, ``settle``, ``ring_rst`` and ``div_rst`` leave through flops. ``dac_code`` comes from
flops through a multiplexer without a flop of its own, because one would add a cycle to the loop.
The filter's code lands on the rising edge after the falling edge that captured the word it answers.

``div_n`` is normally the ``DIVIDER`` register. Two exceptions matter to the model:

* From the bias step to the end of the clock check it is 8, so that 32 divided edges in 64 cycles
  pass any running ring at any N.
* From the release of ``div_rst`` until the second rising edge of ``div_clk`` it is the restart
  modulus, N - 7 for N of 15 and 16 and 2N - 7 below, counted by two flops clocked by ``div_clk``.
  The divider must count 8 ring cycles to its first edge after release at any N, and take the
  modulus of each later period one ring cycle after the edge that starts it, as the 2/3 chain does.
  The reason is in the sequence below.

Register map
------------

The registers and every field, with reset values, access, the bus timing and the programming
sequence, are in the document "oliphase register map". The C driver's header carries the same map.

Sequence
--------

The sequencer walks the states below, and ``STATUS.state`` shows their numbers. Cycle counts are
reference cycles. The typical figures come from ``tests/rtl/logic_tb.sv`` around the behavioural
loop of ``tests/rtl/loop_environment.sv`` and are only a guide for the model.

.. list-table::
   :header-rows: 1
   :widths: 6 10 64 20

   * - State
     - Name
     - What happens
     - Cycles
   * - 0
     - ``IDLE``
     - ``enable`` clear. Outputs at their reset values
     -
   * - 1
     - ``BIAS``
     - ``settle``, ``ring_rst`` and ``div_rst`` high, band 8, code 512
     - 96
   * - 2
     - ``CLOCK``
     - ``settle`` and ``ring_rst`` low, ``div_rst`` released 4 cycles later and 64 cycles counted
       4 cycles after that. Fewer than 32 divided edges kick the ring again (``ring_rst`` and
       ``div_rst`` high for 4 cycles). A failed count after the third kick ends in ``FAIL`` with
       cause 1
     - 74 a try
   * - 3
     - ``BAND``
     - Binary search over 4 bits at code 512, each step settling 8 cycles and counting 64. A band
       is kept when it counts 64 or more. Of the last kept band and the band above it, the one
       nearer 64 is chosen. Band 0 is counted too when no band was kept
     - 296 to 370
   * - 4
     - ``CODE``
     - Binary search of ``dac_code[9:5]`` with bits 4:0 at 16, the same count, and the nearer of
       the two last trials kept. A result at either end of the code still more than two counts off
       moves the band one step and searches again
     - 370 to 444
   * - 5
     - ``GAIN``
     - Open-loop phase ramps on the fast and the slow side of lock (below)
     - 50 to 120
   * - 6
     - ``SCALE``
     - Kp = 0.084 / g and KI = 0.0075 Kp by a sequential divider, and the preset for the jump
     - 20
   * - 7
     - ``ACQUIRE``
     - Divider restarted at the preset, filter enabled, the jump fires, lock counted
     - 90 to 140
   * - 8
     - ``LOCKED``
     - Lock declared, loss of lock watched, lock gain trim in the background
     -
   * - 9
     - ``FAIL``
     - ``cal_fail`` high, code held, ``locked`` never set
     -
   * - 10
     - ``OPEN``
     - Open loop at ``CODE_SET`` and ``BAND_SET``
     -

A cold start thus takes about 1000 to 1160 cycles (3.2 to 3.7 us) against the specification's 6 us.

Gain trim
~~~~~~~~~

The coarse search leaves the ring up to one count (1.6%) off, which is several TDC steps a cycle of
ramp with an unknown sign. The trim therefore first finds a code on the fast side of lock and then
bounces the divided edge back through the window from a code on the slow side:

1. A first guess of g comes from the count slope between the first two coarse trials (256 LSB
   apart), taking a TDC step of 5.6 ps, the typical step at tt. It only places the codes.
2. The divider is restarted at ``c_high``, about 4 steps a cycle fast by that guess. The edge starts
   late and must fall through the window. A run of unsaturated samples that falls by 4 steps or
   more gives the ramp, from its first and last samples and the cycles between them. A run that
   rises, or no run within 60 samples, moves ``c_high`` up (doubling, then bisecting), and an edge
   that jumps the window moves it down. Each retry restarts the divider.
3. As the edge leaves the window early, the code drops to ``c_low``, placed 4 steps a cycle slow
   of lock by the first ramp and the guess. The edge comes back and must rise through the window.
   If it does not come back within 40 samples, ``c_low`` moves further down.
4. g = (ramp at ``c_low`` - ramp at ``c_high``) / (2 (``c_high`` - ``c_low``)) with the ramps in
   half steps a cycle. The two ramps must differ by 4 steps a cycle or more, else the codes are
   spread and the trim repeats. g outside 0.02 to 1.5, or ten failed tries, ends in ``FAIL`` with
   cause 3.

Each run is cut at 24 steps or 32 samples. For example, in the typical case of the bench at N = 16
the trim read -4.5 steps a cycle at ``c_high`` = 586 and +3.5 at ``c_low`` = 530, so
g = 8 / (2 x 56) = 0.143 against 0.1425 in the behavioural ring.

Divider restarts
~~~~~~~~~~~~~~~~

The PFD has no reset. While the divider is held, the first reference edge sets its up flop, which
stays set. If a divided edge then came just before a reference edge, the PFD would pair it, and every
edge after it, with the reference edge before it and read nearly a whole period late.

The divider itself counts 8 ring cycles from its release to its first edge, whatever N is
(``first_edge_clk`` of the divider bench), so that edge lands at 8/N of a period and only pairs with
the stale reference edge. The second period is divided by the restart modulus, N - 7 for N of 15 and
16 and 2N - 7 below, which ends it one ring cycle after the first or second reference edge from the
release. For example, at N = 12 the divider counts 8, then 17, so the second edge comes 25 ring
cycles after the release, one ring cycle after two reference periods. From that edge on the divided
edges pair with their own reference edges, starting late by between the delays and one ring period
more (about 70 TDC steps at most at N = 8 and 45 at N = 16, model at tt), and a ramp on the fast side
falls through the whole window. A flop count on ``div_clk`` hands N back at the second edge, before
the divider reads the modulus of the third period.

Jump and acquisition
~~~~~~~~~~~~~~~~~~~~

The preset for the filter is ``c_high - (|ramp| - 6 steps) / g``, a ramp of 6 steps a cycle on the
fast side. The divider is restarted at it, the edge falls through the window, and the filter reads
the ramp and jumps its integrator by ramp / g. The filter reads ramps of up to 12 steps a cycle, so a
ring that has moved by 20 LSB either way since the trim still crosses the window at 2 to 10 steps a
cycle at twice the typical g. Its hold while it waits for a ramp is bounded to 40 samples, which a
ramp of 2 steps a cycle from the latest start still meets. If it gives up without a jump, the
sequencer searches again at once as for a relock, from the code reached.

With the gain override the preset is ``CODE_SET`` + 6 steps / g, from ``KP_SET``.

Lock, loss and relock
~~~~~~~~~~~~~~~~~~~~~

Lock is 64 samples in a row with the decoded error at most 3.5 steps and ``tdc_sat`` clear. Loss of
lock is 8 saturated samples within 16, or the integrator at a clamp for 16 cycles while the filter
tracks. A preset clamped to 0 or 1023 is held at the clamp while the filter waits for its ramp, and
that is no loss. A loss counts in ``STATUS.losses``.

* A saturation loss with the integrator off its clamps starts a relock. The fast-side search of the
  gain trim runs from the last locked code with g known, first at 12 steps a cycle fast, and the
  jump follows as at a cold start. Ten failed tries recalibrate from the code search once. That
  search runs even under ``code_override``, because the relock search only reaches 512 LSB from
  ``CODE_SET`` (band 1 at tt put the lock code 570 LSB below a ``CODE_SET`` of 1000).
* A loss at a clamp moves the band one step toward it (a code at 1023 asks for a faster ring, so
  the band falls) and recalibrates from the code search. A search that runs the fast-side code to
  1023 or 0 does the same. A band beyond 0 or 15, or a fourth move, ends in ``FAIL`` with cause 2.
* No lock within 2000 cycles of the end of the code search, or of a loss, ends in ``FAIL`` with
  cause 4.

Lock gain trim
~~~~~~~~~~~~~~

Near lock the TDC sees its own jitter rather than its step, so the loop gain there is not the g
that the ramp measured. In lock we therefore add a pseudo-random dither of plus or minus A TDC steps
(``CONTROL.dither``, 2 steps after reset) from a 15-bit LFSR to the sample, through Kp only. It
reaches the code through the sigma-delta as the loop's own signal does, and each later sample is
correlated with the dither value whose code ran the ring in the cycle just before it. A loop gain G
(TDC steps of phase for one LSB) gives 2 A Kp G half steps a sample, so over a window of 16384
samples we get G without knowing the TDC's own gain. The ratio G / g goes into ``LOCK_GAIN``,
limited to 0.5 to 4. The first window is taken as it is and later ones are averaged in by halves.
Kp and KI are then set to 0.084 / (g ratio) and 0.0075 Kp. Outside lock the ramp gains apply.

The dither is a fixed share of a TDC step at any g, because Kp G is 0.084 once trimmed, so every
sample gets a kick of about 0.17 steps. That amount matters. With 1 step the trim still read the
loop gain 27 to 45% high and the trimmed loop sat near 4 MHz, with 3 or 4 steps it read it 6 to 12%
low (6.3 to 6.9 MHz), and with 2 steps it landed at 5.6 to 5.7 MHz (model, scratch parameter set at
tt). A dither of whole DAC LSB after the quantizer, as the first version had, reads the gain of
the DAC and TDC but misses that of the sigma-delta's quantizer, which is well below 1 for the
loop's in-band signal (see the note "Logic: the lock gain trim set the loop too slow").

Sigma-delta
-----------

The filter output y has 19 fraction bits. The code is floor(y + offset), and the fraction left over
is fed back:

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - ``order``
     - offset
     - Code error
   * - 0
     - 1/2
     - Plain rounding
   * - 1
     - r[n-1]
     - (1 - z^-1) shaped, the mean follows y exactly
   * - 2 or 3
     - 2 r[n-1] - r[n-2]
     - (1 - z^-1)^2 shaped, the code moves up to 2 LSB around y

A clamped code, or a held one, clears the residuals. The loop bench's filter takes the order from an
optional eighth word of ``loop_settings.hex`` and uses second order without it.

Second order is the reset value. On the model bench's fits (schematic, CI) first and second order
come within 0.04 ps of jitter and 1 dB of spur of each other at every corner, and plain rounding is
worse on both:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rounding
     - First order
     - Second order
   * - tt
     - 3.24 ps, -29.7 dBc
     - 2.77 ps, -36.7 dBc
     - 2.76 ps, -37.3 dBc
   * - ss
     - 3.81 ps, -33.1 dBc
     - 3.64 ps, -33.8 dBc
     - 3.67 ps, -34.2 dBc
   * - ff
     - 2.65 ps, -34.5 dBc
     - 2.08 ps, -40.1 dBc
     - 2.11 ps, -39.6 dBc

The jitter is the noise budget's with the locked record at N = 16 and the spur the strongest line of
the locked ring without noise (bench model). Plain rounding should not be used with the lock gain
trim, because the quantizer's dead band then peaks the loop (2.6 dB at N = 8 on the scratch
parameter set at tt).

Reset test
----------

``tests/rtl/logic_reset_tb.sv`` resets the top in Icarus Verilog, before any clock edge and again in
the middle of a cold start, and counts the outputs that are ever unknown from the first reset on.
``oliphase.logic_reset.unknown_outputs()`` builds and runs it and returns that count. It raises
``ResetTestError`` when the bench cannot be built or run or prints no count, so a broken test never
reads as zero.
