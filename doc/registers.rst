oliphase register map
=====================

The logic top holds sixteen 16-bit registers on a simple synchronous bus clocked by the reference
(``reg_addr``, ``reg_wdata``, ``reg_write``, ``reg_rdata``). A write lands at the rising edge of
``ref_clk`` where ``reg_write`` is high. A read takes one cycle: ``reg_rdata`` shows at each rising
edge the register that ``reg_addr`` named at the edge before. Bits that the table does not list
read 0 and ignore writes, and writes to read-only registers are ignored.

The table below is the one source for the register block, and the C header of the driver
(``driver/oliphase.h``) carries the same addresses, field masks and reset values. A test compares
the two, and the driver bench reads every register after reset through the bus and compares it
with the header. Reset values are given per field, in decimal.

.. register-map-start

.. list-table::
   :header-rows: 1
   :widths: 6 10 13 5 5 6 5 50

   * - Address
     - Register
     - Field
     - Bits
     - Width
     - Reset
     - Access
     - Meaning
   * - 0x0
     - ``CONTROL``
     - ``enable``
     - 0
     - 1
     - 0
     - rw
     - 1 runs calibration and the loop. Setting it starts a cold start, and clearing it returns
       the sequencer to idle and clears ``locked``, ``cal_fail`` and the cause
   * - 0x0
     - ``CONTROL``
     - ``start``
     - 1
     - 1
     - 0
     - wo
     - Writing 1 restarts calibration from the bias step. Reads 0
   * - 0x0
     - ``CONTROL``
     - ``band_override``
     - 2
     - 1
     - 0
     - rw
     - Band from ``BAND_SET``, and the band search is skipped
   * - 0x0
     - ``CONTROL``
     - ``code_override``
     - 3
     - 1
     - 0
     - rw
     - Coarse code from ``CODE_SET``, and the coarse search is skipped. Acquisition starts from
       it and the loop still locks at whatever code the ring needs
   * - 0x0
     - ``CONTROL``
     - ``gain_override``
     - 4
     - 1
     - 0
     - rw
     - g, Kp and KI from ``GAIN_SET``, ``KP_SET`` and ``KI_SET``. The gain trim and the lock
       gain trim are skipped
   * - 0x0
     - ``CONTROL``
     - ``open_loop``
     - 5
     - 1
     - 0
     - rw
     - After the clock check the band is held at ``BAND_SET`` and the code at ``CODE_SET``, and
       the filter never runs
   * - 0x0
     - ``CONTROL``
     - ``order``
     - 7:6
     - 2
     - 2
     - rw
     - Sigma-delta on the filter's fraction bits: 0 rounding, 1 first order, 2 or 3 second order
   * - 0x0
     - ``CONTROL``
     - ``lock_gain``
     - 8
     - 1
     - 1
     - rw
     - Background small-signal gain trim in lock
   * - 0x0
     - ``CONTROL``
     - ``jump``
     - 9
     - 1
     - 1
     - rw
     - Computed jump at acquisition
   * - 0x0
     - ``CONTROL``
     - ``dither``
     - 11:10
     - 2
     - 1
     - rw
     - Dither amplitude of the lock gain trim, field + 1 TDC steps at the filter's input
   * - 0x1
     - ``DIVIDER``
     - ``n``
     - 4:0
     - 5
     - 16
     - rw
     - Feedback divider N. A write whose whole 16-bit word is outside 8 to 16 is refused, the old
       N is kept and ``STATUS.refused`` is set. An accepted write restarts calibration when
       ``enable`` is set
   * - 0x2
     - ``STATUS``
     - ``locked``
     - 0
     - 1
     - 0
     - ro
     - Same as the ``locked`` port
   * - 0x2
     - ``STATUS``
     - ``cal_fail``
     - 1
     - 1
     - 0
     - ro
     - Same as the ``cal_fail`` port
   * - 0x2
     - ``STATUS``
     - ``cause``
     - 4:2
     - 3
     - 0
     - ro
     - Why calibration failed: 0 none, 1 no clock, 2 no band brackets the target, 3 gain out of
       range or not measurable, 4 no lock within 2000 cycles
   * - 0x2
     - ``STATUS``
     - ``refused``
     - 5
     - 1
     - 0
     - ro
     - The last write to ``DIVIDER`` was refused. Cleared by the next accepted write
   * - 0x2
     - ``STATUS``
     - ``state``
     - 9:6
     - 4
     - 0
     - ro
     - Sequencer state, numbered as in the sequence of the document "oliphase logic" (0 idle,
       8 locked, 9 failed)
   * - 0x2
     - ``STATUS``
     - ``losses``
     - 12:10
     - 3
     - 0
     - ro
     - Losses of lock since the last start, saturating at 7
   * - 0x3
     - ``BAND``
     - ``band``
     - 3:0
     - 4
     - 8
     - ro
     - Band on the ``band`` port
   * - 0x4
     - ``CODE``
     - ``code``
     - 9:0
     - 10
     - 512
     - ro
     - Code on the ``dac_code`` port
   * - 0x5
     - ``GAIN``
     - ``gain``
     - 15:0
     - 16
     - 0
     - ro
     - Measured loop gain g, unsigned Q1.15 (32768 is 1.0 TDC step a cycle per LSB)
   * - 0x6
     - ``KP``
     - ``kp``
     - 13:0
     - 14
     - 0
     - ro
     - Kp in use, unsigned Q4.10
   * - 0x7
     - ``KI``
     - ``ki``
     - 15:0
     - 16
     - 0
     - ro
     - KI in use, unsigned Q0.18. Only bits 15:0 are readable, and KI stays below 0.25
   * - 0x8
     - ``BAND_SET``
     - ``band``
     - 3:0
     - 4
     - 8
     - rw
     - Band for ``band_override`` and ``open_loop``
   * - 0x9
     - ``CODE_SET``
     - ``code``
     - 9:0
     - 10
     - 512
     - rw
     - Code for ``code_override`` and ``open_loop``
   * - 0xA
     - ``GAIN_SET``
     - ``gain``
     - 15:0
     - 16
     - 3277
     - rw
     - g for ``gain_override``, Q1.15 (3277 is 0.1)
   * - 0xB
     - ``KP_SET``
     - ``kp``
     - 13:0
     - 14
     - 860
     - rw
     - Kp for ``gain_override``, Q4.10 (860 is 0.84)
   * - 0xC
     - ``KI_SET``
     - ``ki``
     - 15:0
     - 16
     - 1651
     - rw
     - KI for ``gain_override``, Q0.18 (1651 is 0.0063)
   * - 0xD
     - ``LOCK_TIME``
     - ``cycles``
     - 15:0
     - 16
     - 0
     - ro
     - Reference cycles from the start of calibration to the first lock, saturating at 65535
   * - 0xE
     - ``LOCK_GAIN``
     - ``ratio``
     - 15:0
     - 16
     - 4096
     - ro
     - Small-signal loop gain in lock over the trimmed g, Q4.12 (4096 is 1.0)
   * - 0xF
     - ``COUNT``
     - ``count``
     - 8:0
     - 9
     - 0
     - ro
     - Divided cycles in the last 64-cycle count

.. register-map-end

Programming
-----------

A cold start at a given N is a write of ``DIVIDER`` followed by a write of ``CONTROL`` with
``enable`` set (0x0781 with the other fields at reset). For example, N = 12 with second order and
no lock gain trim is ``DIVIDER`` = 12, then ``CONTROL`` = 0x0681. Once enabled, a new N is only a
write of ``DIVIDER``, which restarts calibration from the bias step and relocks at the new N. Lock
is then polled in ``STATUS``.

Note that the write that restarts calibration clears ``locked`` one cycle after it lands, so a read
of ``STATUS`` issued right after the write still shows the old lock. Software must wait a few
cycles before it polls.
