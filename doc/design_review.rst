Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand and in small numerical models and ran
no circuit simulation. A second reading of the plan and the specification gave five more cases,
each checked here with the shortest simulation that could show it. The first closed loop was then
reviewed from its netlists, benches and waveforms, which gave findings 11 to 22. The plan carries
every fix below.

Each figure names its run. Schematic means the transistor netlist of the cells under
``signoff sim`` at the named corner, the model is the real-number model in ``model/`` run by bench
``model``, and the loop equations are ``oliphase/loop_model.py``. Figures marked CI come from the
CI run whose CPU table is in the README.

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
     - ``tests/test_loop_model.py`` (known answer of the transfer, Kp and KI from g). Rows
       ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` on the model at every N and corner:
       5.38 to 6.11 MHz and 1.25 dB at most (model, tt, ss and ff, CI).
   * - 2
     - After the band search the ramp is wider than the TDC window, so the jump never fires and the
       saturated fallback needs 2100 to 4460 cycles.
     - blocking
     - Neighbouring band counted too, a count search of the DAC code, the gain measured, then the
       jump.
     - Row ``cold_lock`` (model, every N, starting phase swept): 4.47 us at most (ss, CI). The logic
       bench checks the jump's residual with the ring 2.5 TDC steps a cycle off at g x 0.5, 1 and 2.
   * - 3
     - A signed-count decode leaves a dead zone two steps wide, 7 ps rms of wander at a 12 ps step.
     - blocking
     - Mid-rise decode, e = +/-(count + 1/2) with the sign from lead.
     - ``tests/test_decode.py`` drives the decoder with a known ramp. Row ``jitter`` takes the TDC
       quantization from the model's locked series (0.57 to 0.59 ps at tt, model).
   * - 4
     - With e > 0 meaning late, the jump -(de)/g pushes a slow ring further off.
     - major
     - Signs fixed, jump +(de)/g, made only with a measured g.
     - ``tests/test_jump.py`` (ring 20 LSB slow and fast, residual at most 0.094 of the error
       against 0.25) and the logic bench's jump cases at every corner.
   * - 5
     - A 60 ps phase step is only 5 TDC steps at ss, too few for the model agreement to tell.
     - blocking
     - The loop starts 14 TDC steps of its own corner off, and the model is compared with itself
       first.
     - Row ``phase_step`` (bench loop, 13 to 15 steps) and row ``model_agreement`` with the
       self-comparison printed beside it (finding 17).
   * - 6
     - A weak-inversion beta multiplier gives 1.67 times the typical current hot and fast, so the
       range misses at both ends.
     - blocking
     - PTAT and CTAT legs summed, flat within 5% over temperature.
     - Row ``bias_flat`` (bench bias at every corner): 2.73% (tt), 1.30% (ss), 3.87% (ff),
       schematic.
   * - 7
     - Unfiltered bias noise alone is 3.2 to 4.0 ps, and DAC quantization was under-counted.
     - major
     - RC low-pass on vbp, DAC gain held at 3 MHz per LSB at most.
     - The noise budget in ``oliphase/noise.py``, run by bench model: DAC and bias noise 0.85 ps
       filtered against 5.0 to 5.3 ps unfiltered, DAC quantization from the locked series
       (model, tt).
   * - 8
     - Deciding the band at code 512 can leave the target just below the band's code-0 frequency,
       and relock repeats in the same band.
     - blocking
     - Count the neighbouring band and keep the nearer, and move one band on a clamp.
     - Logic bench: a band that ends 1% short of the target must move one band on the clamp and
       lock, at every corner.
   * - 9
     - The ring's latched common-mode state can hold after power-up, and no divided edge arrives.
     - major
     - Reset switches against the latched state, and the start-up step kicks again and reports no
       clock.
     - Rows ``ring_start_supply`` and ``ring_start_latched`` (benches startup and startup_latched
       at every corner), and the logic bench's silent-divider case, which must end in cal_fail
       with the cause no clock.
   * - 10
     - The plan's bench times come to about 130 minutes on two cores.
     - major
     - The loop bench fits only what it needs, and a corner whose full run passes 30 minutes uses
       the two-run form.
     - Every bench prints ``cpu_s``, and the README has the CI run's table. See finding 16.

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
     - fixed
     - A 32-fin transmission gate shorts the filter resistor while settle is high, against a
       512-unit replica. Row ``bias_settle`` (at most 200 ns, bench bias, schematic): 73.6 ns (tt),
       109 ns (ss), 46 ns (ff). The model takes the settling and the step of vbp when settle falls
       from the bias bench, and its cold start runs through them.
   * - 2
     - A reset that holds one ring node low agrees with the latched state and leaves it in place.
     - fixed
     - Seen in a transient from the latched state before the ring was committed. The reset now
       holds p0 low and p4 high, with dummy switches on the other six nodes. Bench startup_latched
       starts the ring from the latched state at every corner.
   * - 3
     - The gain step needs the phase inside the TDC window, and nothing brings it there.
     - fixed
     - The logic restarts the divider and PFD with a restart modulus so that the divided edge
       begins just outside the window, on the side from which the ramp crosses it. Row
       ``cold_lock`` sweeps the starting phase over the reference period at every N (model), and
       the logic bench sweeps it as well.
   * - 4
     - Unit mismatch at the major carry leaves a step of several LSB, which the loop toggles across.
     - still open, listed
     - Bench dac applies the mismatch convention to every device over 16 fixed seeds. The 511 to
       512 step spans -1.62 to 6.06 LSB at tt, -1.32 to 5.41 at ss and -1.79 to 6.40 at ff
       (schematic), so rows ``dac_carry_high`` (at most 3 LSB) and ``dac_carry_monotonic``
       (at least 0) miss after three recorded attempts (failure note "DAC: major carry").
       The model takes its code steps from this bench at each corner, and its jitter with the worst
       seeds stays at 2.74 ps (tt), 3.66 ps (ss) and 2.17 ps (ff) against 5 ps (CI).
   * - 5
     - In lock the TDC's effective gain is set by the jitter, not by its step, so the bandwidth row
       computed from the trimmed gains reads low.
     - fixed
     - Bandwidth and peaking are measured by a small phase modulation of the reference on the
       locked, noisy model, after the lock gain trim (finding 18).

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 11
     - Phase spacing under 15 mV mismatch gave 12.2 ps worst at tt in scratch runs, against 4 ps.
     - blocking
     - The phase generator was sized from a sensitivity table (ps of spacing per mV of each device
       class). Main inverters, phase buffer inputs and keepers are drawn as several devices in
       parallel, which cut the predicted rms per spacing from 3.83 ps to 0.85 ps.
     - Row ``phase_spacing`` (bench phases, 16 fixed seeds, lane loads, every corner): worst 2.51, 2.26 and 2.81 ps at tt, ss and ff, rms 0.94, 0.90 and 0.96 ps (schematic, CI).
       The sensitivity table is in the design document (``make phases-sensitivity``).
   * - 12
     - The TDC read a wrong lead bit in 2 of 16 cycles with fb 15% off the reference.
     - blocking
     - Traced in the waveforms to the bench, not the PFD: in both cycles the divided edge came
       late enough for the timeout to fire, and lead was right for that phase. The bench now runs
       each offset segment from its own side through a slip.
     - Row ``tdc_sign_frequency`` (bench tdc): 0 wrong cycles at tt, ss and ff (CI), and at
       doubled wire load at every corner (``make wire2``). The loop bench saves the TDC word of its
       settling run and prints ``tdc_word_wrong_lead``: 0 at every corner at both loads. The model's
       cold start sweeps the starting phase (row ``cold_lock``).
   * - 13
     - Kp/2 is under one DAC LSB near lock, so the rounded code ignores the TDC's sign.
     - major
     - Sigma-delta of the filter's fraction bits onto the DAC LSB, second order by default.
     - Bench model at every corner compares rounding, first and second order (jitter 3.24, 2.77
       and 2.76 ps at tt, 3.81, 3.64 and 3.67 ps at ss, 2.65, 2.08 and 2.11 ps at ff; largest
       spur line of the second order -37.3, -34.2 and -39.6 dBc, and of rounding -29.7 dBc at tt).
       The loop bench runs the second order: row ``spur`` -71.9, -73.5 and -74.1 dBc at tt, ss
       and ff (transistor run, CI).
   * - 14
     - The loop bench's locked rms held the settling tail.
     - minor
     - The rms is taken over a hold window that opens once the phase has settled, and the README
       explains each figure from its waveform.
     - Bench loop prints ``hold_start_cycle`` and ``hold_cycles`` with ``phase_error_rms_ps``:
       the window opens at cycle 53 and 70 of 128 at tt and ss and holds 0.48 and 0.57 ps (CI). At
       ff the error still drifts by 2.45 ps over the last 32 cycles, so the bench finds no window
       and says so.
   * - 15
     - The loop decks fed vdd from an ideal source.
     - minor
     - vdd through 1 ohm of grid (times res_scale) with 20 pF of decoupling (times cap_scale).
     - Row ``spur`` at every corner with the grid, and ``supply_ripple_mv`` printed.
   * - 16
     - CI took 205 CPU minutes for release 0.1, and release 0.2 at the plan's bench times would
       take about 300.
     - major
     - Doubled-wire rows left CI for a make target (``make wire2``), the loop bench fits the
       ring from a few sweep points and two short probes, and faults aim at short benches.
     - The README's CPU table from the CI run of release 0.5: 176.6 CPU minutes in all and 56 minutes on 8 cores with at most four benches side by side, of which the three loop runs take 64 and the bias fault's three model runs 17 (CI).
   * - 17
     - Model agreement against the settling run would compare the model with itself in part.
     - major
     - Compared against the transistor run, every analog block on transistors, started at the
       locked code with the 14-step phase step.
     - Row ``model_agreement`` (bench loop): 7.76%, 5.19% and 3.20% at tt, ss and ff (CI), with
       the self-comparison at g + 5% reading 5.0% and printed as ``model_self_error_pct``.
   * - 18
     - In lock the TDC's small-signal gain follows the jitter, and the bandwidth at ss reads
       11.0 MHz with the ramp-trimmed gain.
     - blocking
     - A lock gain trim: a dither of two TDC steps at the filter input, correlated with the TDC
       word, rescales Kp and KI in the background.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` by phase modulation on the locked,
       noisy model at every N: 5.38 to 5.97 MHz (tt), 5.48 to 5.63 MHz (ss), 5.46 to 6.11 MHz (ff),
       peaking 1.25 dB at most (CI). With g scaled by 0.7 and 1.4 the bandwidth stays within 5.04 to
       6.04 MHz.
   * - 19
     - The vbp filter cannot settle in the bias step, and the model had no bias.
     - major
     - settle shorts the filter resistor (second review, case 1), and the model takes the bias
       bench's settling and drift.
     - Row ``bias_settle`` at every corner (73.6, 109 and 46 ns at tt, ss and ff, schematic). The
       model's cold start runs with the measured settling, and row ``cold_lock`` holds.
   * - 20
     - Model agreement as the largest trajectory gap missed a 1.5 times error in g.
     - major
     - g is fitted from each trajectory (the error's change against the code record), and the two
       fits are compared.
     - ``tests/test_agreement.py``: a known 1.25 times change reads above 20%, and a missing or
       short trajectory fails. Row ``model_agreement`` uses it.
   * - 21
     - The gain trim read g from two codes 8 apart, so a carry error of the worst seed skewed it to
       0.52 g and 1.47 g.
     - major
     - The two codes sit on either side of the coarse code with g s of at least 4 codes a cycle.
     - Logic bench with the DAC steps of the worst seeds at every corner (trimmed g within 20%),
       and the model's worst seed: -7.0% (tt), 5.1% (ss), 5.9% (ff).
   * - 22
     - A start whose ramp points out of the TDC window from its first sample held the code for 64
       cycles and had not locked 150 cycles later.
     - blocking
     - The logic never holds the code for a ramp that cannot come: it restarts the divider and PFD
       just outside the window on the side from which the ramp crosses it.
     - Logic bench: the ring 30 LSB off at N = 8 and 16 with the starting phase swept over eight
       points, at every corner. Model relock with the starting phase swept: 0.98 us at most (tt).

Review of releases 0.2 to 0.4
-----------------------------

Releases 0.2 to 0.4 were reviewed from a CI run on a clean clone, the netlists, the RTL, the flow,
the loop bench's waveforms, and runs that the project had not made. The plan as changed was then
read once more (findings 33 to 38). Release 0.5 takes the findings of the logic, the divider and
acquisition. The others are open and stand in the plan for release 0.6, with the rows that cover
them on the pending list where a row exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 23
     - The lock gain trim's dither of plus or minus 2 TDC steps is the largest jitter term (2.35 ps
       of 2.76 at tt), labelled DAC quantization.
     - major
     - Open: a dither within a quarter of a DAC LSB through the sigma-delta, with repeated trim
       windows (release 0.6).
     - Not yet run. The model bench's budget and the jitter rows stay as they are.
   * - 24
     - The binary DAC's major carry runs from -1.79 to +6.40 LSB over 16 seeds.
     - major
     - Open: 15 unary segments of 64 units decoded in the logic (release 0.6).
     - Rows ``dac_carry_high`` and ``dac_carry_monotonic``, missed and on the pending list.
   * - 25
     - The searches run while vbp relaxes, so a ring at the edge of reach locks and loses lock at the
       code ceiling thousands of cycles later.
     - major
     - A band is kept only when its lock code lies 32 LSB inside both rails (the bias's measured
       relaxation of up to 0.8%); otherwise cause 2 at once, never lock. Lock drops on the code at a
       rail for 14 cycles.
     - Logic bench at every corner: band 0's top 1% short of the target to 3% above it at N = 16
       and band 15's floor likewise at N = 8, 10,000 cycles each with the bias relaxing. Each keeps
       lock or reports no band without a lock.
   * - 26
     - The model bench's first case differs from the same case placed later.
     - major
     - The harness gives the logic two reference edges with its reset released before the first
       case, so every case starts from an edge-triggered reset (note "Model: the first case of a
       run differs from later copies of it").
     - Model bench: the first cold start runs again last, and ``case_order_difference`` (row
       ``model_case_order``) counts the cycles in which the two differ.
   * - 27
     - The logic is 25,879 ASAP7 cells and 5.06 mW, once-per-calibration arithmetic built as
       parallel operators.
     - blocking
     - One shared shift-add multiply and divide unit, the reciprocal of g as a register, one
       clamped integrator sum, Booth products of e and e + e_last, and no per-step registers of the
       searches.
     - Flow runs (doc/flow.rst): 9561 cells after synthesis, 10553 placed and 2.33 mW at 312.5
       MHz routed (scratch run of the committed RTL), so the aim of 8,000 cells and 1 mW is
       missed. Logic, model and driver benches at every corner (CI), and the filter
       cycle-exact against release 0.4's in tracking (``tests/test_filter_0_4.py``).
   * - 28
     - The chain reads its modulus bits up to N - 7 ring cycles after the divided edge, so the
       logic must hand N back within 150 ps of ``div_clk``.
     - blocking
     - A program register in the divider loads N three ring cycles before each divided edge, and
       the logic's restart modulus and the SDC's 150 ps bound are gone.
     - Bench divider_onthefly at every corner (row ``divider_onthefly``): no wrong period over 25
       changes at 7.5 GHz, the nearest bit 40.8, 42.0 and 41.9 ps from the load at tt, ss and ff
       (CI). ``make divider-reads`` for the read times.
   * - 29
     - A settling run whose ramp leads away from the window holds the preset for 40 cycles and then
       slews.
     - major
     - Acquisition gives up at once when it cannot read a ramp, and the sequencer steps the preset
       and restarts the divider. The loop bench's settling run starts 24 LSB fast of the fitted
       code.
     - Model relock after frequency steps of 1% and 2% both ways at every N and corner (row
       ``model_stages_locked`` and ``relock_max_us``: 1.17, 0.78 and 0.85 us at tt, ss and ff),
       and the loop bench's settling run at every corner: the jump fires in cycle 11 or 12 and the
       loop locks at 108.8, 80.0 and 147.2 ns, with KI resting through the pull-in (CI).
   * - 30
     - The phases run at about 47% duty, so falling edges come 5 to 7 ps early.
     - moderate
     - Open: the buffers' first stage trips at mid-swing (release 0.6).
     - Not yet run.
   * - 31
     - The probe and the transistor run use a global shunt, and the TDC outputs carry no wire load.
     - minor
     - Open: ``.ic`` in place of the shunt, and cwire on those nets (release 0.6).
     - Not yet run.
   * - 32
     - The margin analysis takes a ring node as 7.8 fF, the README called the logic routed,
       ``LOCK_TIME`` kept counting after a failure, and the reset test never enabled the logic
       again.
     - minor
     - ``LOCK_TIME`` holds at the first lock or failure, the reset test enables the logic again and
       needs lock, and the README no longer calls the logic routed. The node capacitance is open
       (release 0.6).
     - Logic bench: ``LOCK_TIME`` against the lock cycle of every cold start and the failure cycle
       of both failing calibrations, and the Icarus reset test's lock.
   * - 33
     - A trim that rescales once lands off target, and tones of 0.3 step read the gain low.
     - blocking
     - Open: repeated trim windows and smaller tones (release 0.6).
     - Not yet run.
   * - 34
     - A headroom that includes temperature leaves N = 15 at ss without a band.
     - blocking
     - The allowance is the bias's relaxation alone (32 LSB). Temperature in lock is left to the
       one-band move on a clamp.
     - Logic bench: N = 15 at ss with the ring sped up 6.7% (125 C to -40 C, ring bench) over
       20,000 cycles in lock keeps lock, moving to band 1. Model cold starts at every N and corner
       (row ``cold_lock``).
   * - 35
     - A DAC full scale of 40% of the base would drop band 1's top at ss under the overlap row.
     - blocking if followed
     - The plan states 48%, which ``circuits/dac.sp`` already has.
     - Rows ``band_overlap``, ``range_low`` and ``range_high`` at every corner, unchanged.
   * - 36
     - A program register that loads 7 ring cycles ahead leaves the restart's third period at the
       restart modulus.
     - major
     - The divider is preset at release so that its first edge comes on the (N + 1)-th ring edge,
       and ``div_n`` never changes during a restart.
     - Bench divider at every N and corner (``divider_count`` counts a first edge elsewhere): the
       first edge came on the (N + 1)-th clock edge at every N and corner, with no wrong period
       (CI). The model's divider has the same first edge and read point.
   * - 37
     - An unwrapped ramp from the divided count cannot be read in two or three samples.
     - major
     - A missed acquisition steps the preset by the gain trim's search toward the side that brings
       the edge in, and restarts the divider late of the window; the ramp then comes from two
       unsaturated samples. Through the restart the code runs 12 steps a cycle slow of the anchor.
     - Model relock after frequency steps of both signs up to 2% at every N and corner, and the
       logic bench's jump cases at half, once and twice the ring's gain, both signs.
   * - 38
     - The unary decode ahead of the code register adds gates to the sample path.
     - major
     - Open with the unary DAC (release 0.6).
     - Not yet run.

Review of release 0.5
---------------------

Release 0.5 was reviewed from a CI run on a clean clone, the RTL, the divider netlist, the flow
document, the transistor run's waveforms, scratch runs of the stock flow, and model runs that the
project had not made. The plan as changed for finding 39 was then read once more (findings 44 to
48). None of these fixes is built yet. Each row names the test or run that must cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 39
     - The logic is 9561 generic cells after synthesis and 2.33 mW (run 2 of the stock flow on the
       committed RTL, typical library, "Logic flow on ASAP7"), so the flow and its fault do not fit
       in CI beside the benches.
     - blocking
     - Open: at most 5,000 generic cells and 1 mW, with a microcoded sequencer on the shared
       unit's adder, and a flow bench that stops early on an unrepairable slip.
     - Not yet run. Must be covered by the generic cell count and the flow estimate in the README,
       the flow bench's cpu_s, the logic, model and driver benches at every corner, and the
       ``cold_lock`` row. Rows ``flow_routing``, ``flow_setup`` and ``flow_hold`` are on the pending
       list.
   * - 40
     - The slow side's quotient divides the ramp meter's live span and cycles, so a late close
       followed by one unsaturated sample divides by zero and ends in cause 3.
     - major
     - Open: latch span and cycles at the verdict, as the fast side does.
     - Not yet run. Must be covered by a sequencer test with the extra sample after a late close,
       which must lock.
   * - 41
     - The trimmed gains are cleared only on a start, so a relock after a band move runs on the
       old band's gains.
     - major
     - Open: clear them when a new gain step begins.
     - Not yet run. Must be covered by a logic bench case with a band move and relock, and the
       model bandwidth row after a band move.
   * - 42
     - The fast side's ramp and the doubled step offset can wrap.
     - moderate
     - Open: widen or saturate both.
     - Not yet run. Must be covered by unit cases at both extremes.
   * - 43
     - The logic and flow documents misstate the gain override's anchor, the rail-loss
       recalibration under the code override, the reason for ``SYNTH_MEMORY_MAX_BITS`` and what
       ``div_rst`` clears, and CI's CPU minutes are stated without the machine.
     - minor
     - Open: correct the documents, and give the CPU seconds of one fixed reference deck beside
       the benches in the README.
     - Not yet run. Must be covered by this table and the README.
   * - 44
     - A jump on a serial unit of a few tens of cycles lets the edge stray far from the cold-start
       preset.
     - blocking
     - Open: the jump's product takes at most 8 unit cycles and pre-empts any calibration step.
     - Not yet run. Must be covered by the logic bench's jump latency in cycles and the
       ``cold_lock`` row at every N and corner.
   * - 45
     - The CI budget does not close with the flow and its fault.
     - blocking
     - Open: a CI budget by part in the plan, and faults aimed at short benches.
     - Not yet run. Must be covered by the README's CPU table with the reference deck, against the
       budget. The ``ci-time`` aim is on the pending list.
   * - 46
     - A microcoded slow-side code step lets every gain step time out.
     - major
     - Open: work out the slow side's offset during the fast run, and scale the timeouts to the
       unit's latency.
     - Not yet run. Must be covered by the logic bench's cold-start cycles at every N and corner,
       and gain steps at g forced to 0.5 and 2 times.
   * - 47
     - With one active gain pair a loss relocks on the trimmed gains and can pass the 2,000-cycle
       limit.
     - major
     - Open: keep both pairs, and load the ramp pair at every acquisition and loss.
     - Not yet run. Must be covered by a logic bench loss after a trim at gain ratio 3.6.
   * - 48
     - A multi-level dither makes each trim sample a product and holds the unit for milliseconds.
     - major
     - Open: the trim keeps its own accumulator and uses the unit only at the end of a window.
     - Not yet run. Must be covered by a logic bench loss during a trim window.
