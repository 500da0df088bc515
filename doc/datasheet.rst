oliphase datasheet
==================

oliphase is the receive clock of a multi-lane serial PHY on ASAP7. An integer-N digital PLL takes a
312.5 MHz reference, divides by N = 8 to 16, and hands eight phases 45 degrees apart at 2.5 to
5.0 GHz to the lanes' samplers. Each phase drives a 15 fF lane load. The IP calibrates itself from
power-up (bias, ring start, band search, coarse code, loop gain trim, computed acquisition and
lock) and trims its loop gain again in lock, so its bandwidth holds over corner, band and N.

.. code-block:: text

     ref --->+-----+  q, lead, sat  +---------+  code   +-----+  iring  +-------------+   +-----------+
             | TDC |--------------->|  logic  |-------->| DAC |-------->| ring + bank |-->|   phase   |--> ph0..ph7
     fb  +-->+-----+                |         |  band   +-----+         +-------------+   |  buffers  |
         |                          |         |------------------------------^   |       +-----------+
         |   +-------------+   N    |         |         +------+ vbp           |   |
         +---| divider /N  |<-------|         |-------->| bias |---> DAC       |   v tap 0
             +-------------+        +---------+ settle  +------+               |
                    ^                  ^  |                                     |
                    +------------------|--|-------------------------------------+
                          register bus |  | locked, cal_fail

The TDC measures the divided edge against the reference edge in steps of one inverter delay. The
logic decodes the word, runs a PI filter that keeps the zero of the charge-pump prototype, and
sends its fraction bits through a second-order sigma-delta onto the DAC's LSB. The 10-bit binary
DAC starves a four-stage pseudo-differential ring, and a 4-bit capacitor bank on every ring node
selects one of 16 overlapping bands. "oliphase design" explains the circuits and "oliphase logic"
the calibration sequence.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - Supply ``vdd``
     - 0.7 V plus or minus 5%
     - one supply for the analog blocks and the logic
   * - Junction temperature
     - -40 to 125 C
     -
   * - Reference ``ref``
     - 312.5 MHz
     - also the logic clock; taken as free of noise in the jitter figures
   * - Division ratio N
     - 8 to 16
     - set in ``DIVIDER``; other values are refused
   * - Output frequency
     - N times 312.5 MHz, 2.5 to 5.0 GHz
     -
   * - Load on each phase
     - 15 fF
     - lane sampler and its wire
   * - Corners of the results
     - tt (0.7 V, 25 C), ss (0.665 V, 125 C, passives x1.2), ff (0.735 V, -40 C, passives x0.8)
     - the ring is also run at the other end of the temperature range

Ports
-----

The IP is the analog top ``oliphase_analog`` (``circuits/oliphase_analog.sp``) and the logic top
``oliphase_logic`` (``rtl/oliphase_logic.sv``), joined by the DAC code, band, divider ratio, TDC
word and the three start-up controls. Every code and control pin of ``oliphase_analog`` is active
high and takes the logic output of the same name unchanged, and q0 to q15, lead and sat go to
``tdc_q``, ``tdc_lead`` and ``tdc_sat`` directly. The pins that the PHY sees are these:

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Pin
     - Dir
     - Width
     - Meaning
   * - ``vdd``, ``vss``
     - supply
     - 1, 1
     - 0.7 V supply and ground
   * - ``ref``
     - in
     - 1
     - 312.5 MHz reference, clock of the TDC and of the logic (``ref_clk``)
   * - ``rst_n``
     - in
     - 1
     - Reset, asserted low asynchronously and released on the reference inside the logic
   * - ``reg_addr``
     - in
     - 4
     - Register address, sampled on the rising edge of ``ref``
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
   * - ``ph0`` to ``ph7``
     - out
     - 8
     - The eight phases, ``ph0`` at 0 degrees and each next one 45 degrees later
   * - ``locked``
     - out
     - 1
     - Lock declared
   * - ``cal_fail``
     - out
     - 1
     - Calibration cannot succeed, cause in ``STATUS``

Register map
------------

.. include:: registers.rst
   :start-after: .. register-map-start
   :end-before: .. register-map-end

Bring-up
--------

The C driver in ``driver/`` (``oliphase.h``, ``oliphase.c``, plain C99) brings the IP up through
an access layer that the platform fills in: read a register, write a register, wait a number of
reference cycles, and drive ``rst_n``. Every bound is a count of reference cycles. A normal
bring-up is one call, and a change of N is another:

.. code-block:: c

   oliphase_status status;
   oliphase_error error = oliphase_power_up(&bus, 16, 4000, &status);   /* reset, N, enable, lock */
   if (error == OLIPHASE_OK)
     error = oliphase_relock(&bus, 12, 4000, &status);                   /* new N, wait for lock */
   if (error == OLIPHASE_ERROR_CALIBRATION)
     report(oliphase_cause_name(status.cause));

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Error
     - Meaning, and the state the IP is left in
   * - ``OLIPHASE_OK``
     - Locked
   * - ``OLIPHASE_ERROR_ARGUMENT``
     - N outside 8 to 16 or a null pointer. Nothing was written
   * - ``OLIPHASE_ERROR_STATE``
     - Power-up while enabled, or calibrate or relock while disabled. Nothing was written
   * - ``OLIPHASE_ERROR_REFUSED``
     - The register block did not keep the divider write. The previous settings are back
   * - ``OLIPHASE_ERROR_TIMEOUT``
     - No lock within the bound. The previous settings are back: a failed power-up leaves the IP
       disabled at its old N, and a failed relock writes the old N back and relocks there
   * - ``OLIPHASE_ERROR_CALIBRATION``
     - The IP asserted ``cal_fail``. The cause (no clock, no band, gain, no lock) is in the
       returned status, and the previous settings are back as for a time-out
   * - ``OLIPHASE_ERROR_RESTORE``
     - The call failed and the previous lock did not come back within 4096 cycles

The driver bench runs the driver over DPI against the real-number model and the logic RTL in
Verilator, with the model fitted at tt, ss and ff. It powers up, relocks at every N from 8 to 16,
refuses N = 7 and 17, and reports a silent divider (no clock), a ring too fast for every band (no
band) and a bound too short for calibration (time-out), each time with the IP's registers checked
afterwards. Its rows are in the logic table below.

Results
-------

The tables below are generated from a ``signoff run`` of the whole project (every bench at tt, ss
and ff) and from ``make wire2``. They are still release 0.4's: ``make datasheet`` needs the
``make wire2`` runs of the same release, which have not been made for release 0.5, and it refuses
to write the tables without them. The README's results table gives release 0.5's CI run. Figures come from the transistor schematic of the cells with
estimated wire loads and no layout, from the real-number model fitted to it, or from the routed
logic, as the Run column says. Jitter is an estimate from the noise budget (ring phase noise from
its impulse sensitivity and ``.noise``, with the DAC, bias, TDC and divider terms), because ngspice
devices are silent in transient.

.. include:: datasheet_results.rst

The logic's three flow rows are open, because bench ``flow`` is not entered: one run of the flow
takes about 54 CPU minutes, more than CI has left. Scratch runs of ``flow/run.sh`` to the end route
the logic with no violation; on the committed RTL, timed with the flow bench's own script at a 5%
derate, setup slack is +0.059 ns at the slow corner and +0.322 ns at the fast one and hold slack
+0.034 and +0.020 ns, with 10553 cells on a 2890.9 um2 die and 2.33 mW at 312.5 MHz (typical
library, vectorless, every net toggling once in ten cycles). That is still more than the analog
blocks draw at 5 GHz (loop bench, tt). "Logic flow on ASAP7" has the details.

Plots
-----

.. figure:: tuning_bands.png

   The 16 bands over the DAC code at tt and 125 C (ring bench, schematic), dashed with every wire
   load doubled (make wire2).

.. figure:: lock_transient.png

   Phase error and DAC code of the loop bench's settling run at tt (schematic TDC, behavioural ring
   and divider fitted at that corner), from a 14-step phase error at 5 GHz.

.. figure:: cold_start.png

   A cold start at N = 16 and tt in the model (model bench): bias step, band search, coarse code,
   gain trim, jump and lock.

.. figure:: phase_noise.png

   Phase noise at 5 GHz by source at tt (model bench, estimate from the noise budget).

.. figure:: layout.png

   The placed logic on ASAP7 after clock tree synthesis and global routing, with the cells' M1 and
   the power grid (``make flow FLOW_TARGET=grt`` and ``make layout-plot``). Detailed routing has not
   been run to its end.

Limits of use
-------------

Every figure here is pre-layout. The analog blocks are transistor schematics on the kit's
predictive models with 0.15 fF on every local net, and no analog layout exists yet. A layout must
keep the ring fast enough: at ss and 125 C band 0 reaches 5.57 GHz at code 1023 (ring bench,
schematic), so the ring may run about 10% slower before 5.0 GHz is lost, which is about 0.9 fF
more on each ring node. With every wire load doubled the ring still reaches 5.46 GHz there
(``make wire2``).

The DAC is binary and not monotonic at its major carry under mismatch. Over 16 fixed seeds the step
from code 511 to 512 spans -1.79 to 6.40 LSB at ff (dac bench, schematic), against 0 to 3 LSB in
the design's own rows, which stay open. The loop still locks across it, and the jitter estimate
carries the measured code steps of the worst seeds, but a loop that settles next to code 512
dithers across a wider step than elsewhere.

Jitter and phase noise are estimates from the noise budget, not a simulation with noise, and take
the reference as free of noise. A reference's own phase noise passes inside the loop bandwidth of
about 5 to 6 MHz. The stretch jitter of 4 ps is met at every corner and missed at ss with every
wire load doubled (4.47 ps, model bench in ``make wire2``).

The phase spacing is not trimmed. The figures are the worst over 16 fixed mismatch seeds and are
not a yield figure.

The whole loop on transistors runs in the two-run form: a settling run with a behavioural ring and
divider fitted at that corner, and ten reference cycles with every analog block on transistors,
started in lock. Cold start, calibration and relock come from the real-number model around the
logic RTL.

A write of ``DIVIDER`` while the IP is enabled restarts calibration from the bias step. The phases
run at changing frequencies until ``locked`` is asserted again, which took at most 4.47 us from a
cold start over every N and corner (model bench), so the lanes must not sample in between.

The supply power in the results (loop bench) counts every analog block and the logic's output
cells. The logic itself runs in Verilator there, so its power is the flow's estimate, given apart.
The logic has not been routed to its end, misses setup on two paths after global routing, and has
not been through LVS, because the flow's ``make lvs`` fails as installed.
