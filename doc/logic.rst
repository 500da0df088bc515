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
Outputs are logic levels. Each output drives the analog top's pin of the same meaning at the same
level (``dac_code[k]`` to dk, ``band[k]`` to bk, ``div_n[k]`` to nk, and ``settle``, ``ring_rst``
and ``div_rst`` to the pins of those names). A wrapper that drives these pins through inverting
cells feeds those cells the complement.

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

``div_n`` is the ``DIVIDER`` register, except from the bias step to the end of the clock check,
where it is 8, so that 32 divided edges in 64 cycles pass any running ring at any N. The divider
loads ``div_n`` into a program register of its own once a divided period, three ring cycles ahead
of each divided edge, and follows it while ``div_rst`` is high, so ``div_n`` may change at any time
and takes effect at the next period. At the release of ``div_rst`` the divider's chain is preset so
that its first edge comes on the (N + 1)-th ring edge, whatever N is. The model's divider does the
same.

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
     - Kp = 0.084 / g, KI = 0.0075 Kp, 1 / g and the lock code on the shared arithmetic unit. A
       lock code within 32 LSB of a rail moves the band, and no band ends in ``FAIL`` with cause 2
     - 100
   * - 7
     - ``ACQUIRE``
     - Divider restarted, filter enabled at the preset, the jump fires, lock counted. An edge that
       goes by without a ramp steps the preset and restarts the divider
     - 90 to 250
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

A cold start thus takes about 1150 to 1480 cycles (3.6 to 4.6 us) in ``tests/rtl/logic_tb.sv``, against the specification's 6 us.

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
3. As the edge leaves the window early, the code drops to ``c_low``, about 4 steps a cycle slow of
   lock by the guess. The unit's multiply for it starts at once and uses |span| / 2^k for the
   fast ramp, k = floor(log2 cycles), which reads high by at most 2 and only makes the slow ramp
   steeper. The edge keeps falling away for the ten cycles of the multiply, comes back and must
   rise through the window. If it does not come back within 100 samples, ``c_low`` moves further
   down, and at code 0 the band moves one step slower.
4. The exact ramps, (span << 8) / cycles from the unit, then give g = (ramp at ``c_low`` - ramp
   at ``c_high``) / (2 (``c_high`` - ``c_low``)) with the ramps in half steps a cycle. The two ramps must differ by 4 steps a cycle or more, else the codes are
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

The divider's first edge after release comes on the (N + 1)-th ring edge, one ring cycle after the
reference edge that follows the release, so it pairs with the stale reference edge only, and from
the next edge on the divided edges pair with their own reference edges, late by between the delays
and one ring period more (about 70 TDC steps at most at N = 8 and 45 at N = 16, model at tt). A ring
faster than N times the reference moves that first edge earlier, by 44 ps for 1.5% at N = 16. So
through every restart of acquisition and its first divided period the code is 12 steps a cycle slow
of the anchor, and only then does the fast preset take over.

Jump and acquisition
~~~~~~~~~~~~~~~~~~~~

The anchor is the lock code, ``c_high - |ramp| / g`` from the fast run, and the preset for the
filter is the anchor plus 6 steps a cycle fast (6 / g from the reciprocal). The divider is
restarted, the edge falls through the window, and the filter reads the ramp from two or more
unsaturated samples (over one, two or four intervals, as far as the window allows). The shared unit
then multiplies the ramp by the reciprocal of g, which takes one cycle for each bit of the ramp and
one more. The proportional path already tracks in those cycles, and the integrator jumps by
ramp / g in the cycle that the product arrives. KI rests from the cycle that reads the ramp until the
proportional path has brought the phase within 2.5 steps (a TDC count of 2 or less), or for 24
cycles after the jump at most, so that the samples of the wait and of the pull-in do not wind the
integrator up; the loop would give such a windup back as a phase tail with the time constant
Kp / 2 KI, about 67 cycles. The filter reads ramps of up to 12 steps a cycle.

Acquisition gives up at once when it cannot read a ramp: the ramp is too fast, the edge left the
window after a single sample or crossed it between two samples, or, for an edge that no restart
placed (the loop bench's filter alone), its first two samples are saturated. The first word after
enable can pair a stale edge, so one saturated sample is not enough. A placed edge that has not
arrived after 40 samples gives up too. Its last side tells the sequencer which way to go: an edge
still late asks for a faster ring. The sequencer then moves the preset by the same search as the
gain trim (doubling or halving, bisection once both ends are known) and restarts the divider. At a
preset of 1023 or 0 the band moves, and after ten tries the code search runs again once.

With the gain override the anchor is ``CODE_SET`` and the preset 6 steps / g fast, with g from
``GAIN_SET``.

Band headroom
~~~~~~~~~~~~~

After settle falls, vbp relaxes for about 20 us and moves the ring by up to 0.8% (bias bench fits),
about 30 LSB of a DAC whose span is 26 to 30% of frequency. A band is therefore kept only when its
lock code lies 32 LSB or more inside both rails. Otherwise the band moves toward the rail, and a
move back the way the calibration has already moved, or past band 0 or 15, ends in ``FAIL`` with
cause 2 at once, before any lock. 32 LSB is far below half the smallest band overlap (6% of
frequency between bands 0 and 1 at ss). Temperature in lock is left to the one-band move on a clamp,
and the count of band moves starts again at every lock.

Lock, loss and relock
~~~~~~~~~~~~~~~~~~~~~

Lock is 64 samples in a row with the decoded error at most 3.5 steps and ``tdc_sat`` clear. Loss of
lock is 8 saturated samples within 16, or the code at 0 or 1023 for 14 cycles while the filter
tracks, so that lock drops within 16 cycles of the code reaching a rail. A preset at 0 or 1023 is
held while the filter waits for its ramp, and that is no loss. A loss counts in ``STATUS.losses``.

* A saturation loss with the code off its rails starts a relock from the last locked code: the
  acquisition above, with the preset first 12 steps a cycle fast.
* A loss at a rail moves the band one step toward it (a code at 1023 asks for a faster ring, so the
  band falls) and recalibrates from the code search.
* No lock within 2000 cycles of the end of the code search, or of a loss, ends in ``FAIL`` with
  cause 4.

``LOCK_TIME`` counts from the start command and holds at the first lock or failure.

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
Kp and KI are then set to 0.084 / (g ratio) and 0.0075 Kp, with the products and quotients on the
shared unit. Outside lock the ramp gains apply.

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

Arithmetic unit
---------------

Every product and quotient of the calibration goes through one shift-add unit
(``rtl/arithmetic_unit.sv``), one at a time, and only the filter works every cycle: Kp e,
KI (e + e_last), the integrator with its clamp and the sigma-delta. A multiply adds the
multiplicand, shifted one place further each cycle, for every set bit of the multiplier and stops at
its last set bit. A divide is restoring, 18 quotient bits and an overflow trial, so 19 cycles.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Operation
     - Operands
     - Used for
   * - Divide
     - 230 / count slope
     - first guess of 1 / (2 g)
   * - Multiply
     - unit x 2^(3 + scale) x ((8 << k) + \|span\|)
     - slow-side code of the gain trim
   * - Divide
     - (\|span\| << 8) / cycles, twice
     - fast and slow ramps
   * - Divide
     - 64 (ramp_low - ramp_high) / (c_high - c_low)
     - g in Q1.15
   * - Divide, multiply
     - 2818572 / g, then 123 Kp / 64
     - Kp in Q4.10, KI in Q0.18
   * - Divide
     - 2^27 / g
     - the reciprocal, 2^12 / g
   * - Multiply
     - 3 x reciprocal / 2^11, \|ramp_high\| x reciprocal / 2^21
     - 6 steps / g, and the lock code
   * - Multiply
     - \|ramp\| x reciprocal x 16
     - the filter's jump, in quarter steps a cycle
   * - Multiply, divide
     - Kp g A, correlation x 2^10 / that, Kp << 12 / ratio, 123 Kp / 64
     - the lock gain trim

The filter owns the unit while the sequencer is in ``ACQUIRE``. Its products of the sample are four
radix-4 Booth partial products of an 8-bit factor each: e plus twice the trim's dither for Kp, and
e + e_last for KI, so that no register holds KI e_last. Its code is the floor of the integrator sum
unclamped plus Kp e and the sigma-delta's offset, clamped itself. That differs from release 0.4's
filter (clamped integrator plus Kp e) only while the integrator sits at a rail, and
``tests/test_filter_0_4.py`` runs both on the model's locked TDC words at every corner, with the
trim's dither, and finds them cycle-exact.

Reset test
----------

``tests/rtl/logic_reset_tb.sv`` resets the top in Icarus Verilog around the behavioural loop of
``tests/rtl/loop_environment.sv``, before any clock edge and again in the middle of a cold start,
counts the outputs that are ever unknown from the first reset on, and enables the logic again after
the second reset, when it must lock. ``oliphase.logic_reset.reset_test()`` builds and runs it and
returns the count and the lock cycle. It raises ``ResetTestError`` when the bench cannot be built or
run or prints no count or lock line, so a broken test never reads as zero. The logic bench counts a
missing lock as a failed check.
