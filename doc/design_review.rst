Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand and in small numerical models and ran
no circuit simulation. The plan carries every fix below. A second reading of the plan and the
specification later gave five more cases, each checked here with the shortest simulation that could
show it, or put on the pending list where its part is not built.

Each figure names its run: schematic means the transistor netlist of the cells under ``signoff sim``
at the named corner, and the loop model is ``oliphase/loop_model.py``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Kp = 0.115/g and KI = 0.0287 Kp set the crossover, not the bandwidth, to 5.7 MHz. With one
       cycle of latency the loop closes at 10.0 MHz with 2.59 dB of peaking.
     - blocking
     - Kp = 0.084/g, KI = 0.0075 Kp, giving 5.64 MHz and 1.05 dB for any g, and inside 4 to 8 MHz
       for g errors of -28% to +37%.
     - ``tests/test_loop_model.py`` (known answer of the transfer, Kp and KI from g). The model
       bench over every N and corner is not built yet.
   * - 2
     - After the band search the ramp is wider than the TDC window, so the jump never fires and the
       saturated fallback needs 2100 to 4460 cycles.
     - blocking
     - Neighbouring band counted too, a count search of the DAC code, the gain measured, then the
       jump.
     - None yet. The band search and the model's cold start are not built (pending).
   * - 3
     - A signed-count decode leaves a dead zone two steps wide, 7 ps rms of wander at a 12 ps step.
     - blocking
     - Mid-rise decode, e = +/-(count + 1/2) with the sign from lead.
     - ``tests/test_decode.py`` drives the decoder with a known ramp. The model's locked rms is not
       built yet.
   * - 4
     - With e > 0 meaning late, the jump -(de)/g pushes a slow ring further off.
     - major
     - Signs fixed, jump +(de)/g, made only with a measured g.
     - ``tests/test_jump.py``: ring 20 LSB slow and 20 LSB fast at g = 0.08, 0.16 and 0.32, the
       residual is at most 0.094 of the error (bar 0.25).
   * - 5
     - A 60 ps phase step is only 5 TDC steps at ss, too few for the model agreement to tell.
     - blocking
     - The loop starts 14 TDC steps of its own corner off, and the model is compared with itself
       first.
     - Row ``phase_step`` (bench loop, 13 to 15 steps). The model comparison is not built yet.
   * - 6
     - A weak-inversion beta multiplier gives 1.67 times the typical current hot and fast, so the
       range misses at both ends.
     - blocking
     - PTAT and CTAT legs summed, flat within 5% over temperature.
     - Row ``bias_flat`` (bench bias at every corner). 0.59% at tt, schematic.
   * - 7
     - Unfiltered bias noise alone is 3.2 to 4.0 ps, and DAC quantization was under-counted.
     - major
     - RC low-pass on vbp, DAC gain held at 3 MHz per LSB at most.
     - The low-pass is in ``circuits/bias.sp``. The noise budget is not built yet.
   * - 8
     - Deciding the band at code 512 can leave the target just below the band's code-0 frequency,
       and relock repeats in the same band.
     - blocking
     - Count the neighbouring band and keep the nearer, and move one band on a clamp.
     - None yet. The band search is not built (pending).
   * - 9
     - The ring's latched common-mode state can hold after power-up, and no divided edge arrives.
     - major
     - Reset switches against the latched state, and the start-up step kicks again and reports no
       clock.
     - Rows ``ring_start_supply`` and ``ring_start_latched`` (benches startup and startup_latched at every corner). The
       logic bench case with a silent divider is not built yet.
   * - 10
     - The plan's bench times come to about 130 minutes on two cores.
     - major
     - The loop bench fits only what it needs, and a corner whose full run passes 30 minutes uses
       the two-run form.
     - The loop and DAC benches print ``cpu_s``, and the loop bench prices a whole transistor run
       (89 CPU minutes at tt in the CI run, schematic), so it uses the two-run form. The whole CI run
       took 205 CPU minutes, over 100 minutes on two cores (listed). The block decks do
       not print their CPU time yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 52

   * - #
     - Case
     - Status
     - What was run and done
   * - 1
     - The 8 kHz filter on vbp needs about 100 us to settle, far longer than the start-up bias step.
     - fixed in the circuit at tt and ff, still open at ss and in the model (listed)
     - A switch shorts the filter resistor while settle is high. Bench bias (schematic) gives 178 ns
       to 1 mV with the switch at tt and 115 us without it. Row ``bias_settle`` asks for 200 ns,
       which ff meets (109 ns) and ss misses (276 ns). The vbp settling in the cold-start model
       waits for the model.
   * - 2
     - A reset that holds one ring node low agrees with the latched state and leaves it in place.
     - fixed
     - Seen in a transient from the latched state before the ring was committed. The reset now
       holds p0 low and p4 high, with dummy switches on the other six nodes. Bench startup_latched starts
       the ring from the latched state at every corner.
   * - 3
     - The gain step needs the phase inside the TDC window, and nothing brings it there.
     - not built yet
     - The rule is in the design notes (the divider and PFD restart just outside the window before
       each ramp, and cold start sweeps the starting phase). Listed as pending.
   * - 4
     - Unit mismatch at the major carry leaves a step of several LSB, which the loop toggles across.
     - still open, listed
     - Every DAC cell is degenerated by a resistor, and bench dac applies 15 mV to every device
       over 16 fixed seeds. At tt (schematic) the 511 to 512 step spans -2.87 to 4.77 LSB, sigma
       2.76 LSB (the case estimated 6.4 without degeneration), and ss and ff are alike. Rows ``dac_carry_high`` (at most
       3 LSB) and ``dac_carry_monotonic`` (at least 0) miss and are pending.
   * - 5
     - In lock the TDC's effective gain is set by the jitter, not by its step, so the bandwidth row
       computed from the trimmed gains reads low.
     - not built yet
     - The rule is in the design notes (bandwidth and peaking measured on the locked model with its
       noise, Kp and KI corrected for the effective gain). Listed as pending.
