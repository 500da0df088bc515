Logic flow on ASAP7
===================

The logic top ``oliphase_logic`` goes through the stock OpenROAD-flow-scripts flow of the PDK
(``$FLOW_HOME``, platform asap7) at 312.5 MHz. ``flow/run.sh`` runs its ``finish`` target with
``flow/config.mk`` into ``build/flow`` or the folder it is given, and ``make flow`` calls it. Nothing
of the flow is copied into the repository. Bench ``flow`` runs the same script in its own folder,
then times the routed design with our own OpenSTA script (``flow/sta.tcl``) at one corner a session.

Flow settings
-------------

Synthesis maps to the slow library (``CORNER = WC``), and every later step repairs at two corners,
``slow`` with ``$(WC_NLDM_LIB_FILES)`` and ``fast`` with ``$(BC_NLDM_LIB_FILES)``. The constraints
carry a 5% derate (0.95 early, 1.05 late), and hold is repaired with a margin of 20 ps.

A few settings differ from the defaults, each for a measured reason:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Setting
     - Reason
   * - ``ASAP7_USE_VT = SLVT``
     - The TDC sample path from the falling-edge capture has 1.6 ns. Before any wire, at the slow
       library, it needed 2.5 ns on RVT and 1.85 ns on LVT cells, and 1.52 ns on SLVT cells
       (note flow-sample-path-rvt).
   * - ``SYNTH_ARGS = -noabc``
     - The generic ABC pass of ``synth`` left that path at 2.9 ns on RVT, against 2.5 ns without it.
       It also saves about 40 s of CPU.
   * - ``SYNTH_MEMORY_MAX_BITS = 8192``
     - The filter's 256 x 21 reciprocal table is listed as a 5376-bit memory. It is a ROM and
       becomes logic.
   * - ``CELL_PAD_IN_SITES_* = 1``, ``CORE_UTILIZATION = 45``
     - Without padding, pin access for global routing took 559 s on two threads, and detailed
       routing repeats it. With one site each side it took 56 s on one thread.
   * - ``REMOVE_ABC_BUFFERS = 1``
     - Skips the floorplan's setup repair, which spent 155 s of CPU before the high-fanout nets
       were buffered and fixed nothing.
   * - ``GPL_TIMING_DRIVEN = 0``, ``GPL_ROUTABILITY_DRIVEN = 0``, ``TNS_END_PERCENT = 5``,
       ``SKIP_LAST_GASP = 1``, ``SKIP_REPORT_METRICS = 1``, empty ``PWR_NETS_VOLTAGES``
     - Run time. Our STA replaces the flow's metrics, and no row needs the IR drop.

Constraints
-----------

``flow/oliphase_logic.sdc`` is in ps and fF. Both clocks are constrained:

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Clock
     - Period
     - Reason
   * - ``ref_clk``
     - 3200 ps
     - 312.5 MHz reference
   * - ``div_clk``
     - 950 ps
     - The ring divided by at least 8 (clock check, smallest N). The fastest ring of
       the ring bench is 8.03 GHz (ff, -40 C), so the logic can see 1.0 GHz, and 950 ps leaves 5%

The two clocks are not grouped as asynchronous. The Gray count of the frequency counter enters
``ref_clk`` through two flops and keeps a bound of one divided period (950 ps, clock latency
ignored) with no hold check. The asynchronous clears of the ``div_clk`` flops by ``reset_n`` and
``div_rst`` keep the same bound. Both are released while ``div_rst`` holds the divider, whose first
edge comes N + 1 ring cycles later. ``rst_n`` keeps a bound of one reference period.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Ports
     - Delay (ps)
     - From what drives or takes them
   * - ``tdc_q``, ``tdc_lead``, ``tdc_sat`` in
     - max 1000, min -1000
     - Valid 1.0 ns after the rising edge, stable until 0.6 ns after the falling edge that captures
       them
   * - ``reg_*`` in, ``reg_rdata``, ``locked``, ``cal_fail`` out
     - max 1600, min 0
     - A host on ``ref_clk`` keeps half the period
   * - ``dac_code``, ``band``, ``div_n``, ``settle``, ``ring_rst``, ``div_rst`` out
     - max 2400, min 0
     - Analog blocks without a clock, each value due within a quarter period

Inputs are driven by a BUFx2 (clocks by a BUFx4) and outputs carry 5 fF, one INVx1 driver and
about 20 um of wire.

Sign-off timing
---------------

``flow/sta.tcl`` reads ``6_final.odb``, the SPEF that the flow extracted with OpenRCX, our SDC and
one corner's Liberty files, propagates the clocks and sets the 5% derate again. Setup includes
recovery and hold includes removal. ``check_setup`` must find no untimed endpoint, else the bench
fails. The libraries are the platform's WC and BC lists, not the flow's own corner variables, so a
slip in the flow's corner setup cannot ease the check.

Results
-------

Bench ``flow`` is not entered in the sign-off configuration (see Run time), so signoff has judged
none of the flow's rows. The figures below come from scratch runs of ``flow/run.sh`` to the end on
one thread (``NUM_CORES=1``), each in a work folder outside the repository, timed with
``flow/sta.tcl`` on the routed database and the flow's SPEF exactly as bench ``flow`` would time it
(the bench's own functions, run by hand on those folders). Run 1 had the RTL of release 0.5 before
the filter formed its product factors ahead of the falling-edge capture; run 2 has the RTL as
committed.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - run 1 slow
     - run 1 fast
     - run 2 slow
     - run 2 fast
   * - Route violations
     - 0
     -
     - 0
     -
   * - Setup slack (ns)
     - +0.032
     - +0.380
     - +0.059
     - +0.322
   * - Hold slack (ns)
     - +0.035
     - +0.019
     - +0.034
     - +0.020

Run 1 placed 10599 cells (9575 in synthesis), 1296.8 um2 of cells on a 2894.1 um2 die, about
54 um square; run 2 placed 10553 (9561 in synthesis), 1294.0 um2 on a 2890.9 um2 die. The power estimate of run 1 is 2.34 mW at the typical library (TT,
0.7 V, 25 C) and 312.5 MHz, vectorless, with every net but the clocks toggling once in ten cycles
(run 2: 2.33 mW). That is about twice the analog blocks' 1.21 mW at 5 GHz (loop bench, tt) and
over the 1.5 mW that the plan gave the logic. Release 0.4 had 25879 cells and 5.06 mW: every
product and quotient of the sequencer and the filter's jump now go through one shift-add arithmetic
unit, the reciprocal table is gone, and the divider keeps N in its own program register, so
``div_n`` is an ordinary output with no bound against ``div_clk``. The aim of about 8,000 cells
and 1 mW is not met; the rest is mostly the sequencer (about 4,600 generic gates in a Yosys run
that keeps the hierarchy) and the filter (about 3,100), then the arithmetic unit (1,000).

After global routing alone (``make flow FLOW_TARGET=grt`` and ``make flow-estimate``, two threads,
run 1's RTL) setup read -0.049 ns at the slow corner on the filter's half-period path from the
falling-edge capture of the TDC word through the Kp product and the code's sum and clamp into
``code_register``; on the routed run 1 the same path met it by 32 ps. The path began with an 8-bit
adder that added the dither (Kp's factor) or the last sample (KI's factor) to the sample. Run 2's
filter forms both factors ahead of the falling-edge capture instead, from the decoded count and
terms that rising-edge flops hold for the whole cycle, so the adders move onto the TDC input path,
which had about 330 ps of slack at the slow corner in run 1. The filter's outputs are unchanged
cycle by cycle (``tests/test_filter_0_4.py`` and the logic bench).

Run 2's worst setup path is no longer in the filter: it is ``dac_code[9]``, from the sequencer's
state flop (a DFFASRHQNx1 with a fanout of 30 and a 327 ps slew) through the select between the
sequencer's and the filter's code to the port, 59 ps inside the output's quarter-period budget.
The filter's half-period path into ``code_register`` met it with more to spare.

doc/layout.png (``make layout-plot FLOW_WORK=...``) shows run 2's routed GDS, routing layers M2 to
M9 only.

Run time
--------

Run 1 used 51.7 CPU minutes in all (user and system time of ``flow/run.sh``, at low priority beside
a CI run),
of which the detailed router took 41.8: four iterations of 15.0, 15.2, 8.0 and 3.5 CPU minutes
left 2489, 326, 214 and 1 violations, and a fifth cleared the last. Up to the end of global routing
the flow takes about 9 CPU minutes on one thread (12.9 on two threads), of which clock tree
synthesis with its repair takes 4.5 and global routing with its repair 4.2. Run 2 used 53.8 CPU
minutes, 43.8 (iterations of 14.5, 16.0, 9.0, 4.0 and 0.3 CPU minutes leaving 2513, 338, 255, 9 and 0 violations) of them in the detailed router. The CI runs of release 0.5 used 197.2 and then,
with at most four benches side by side, 176.6 of their 200 CPU minutes without the flow, and bench
``flow`` with its fault would add a whole run and most of another, so neither
is entered and the flow rows stand on the pending list (note "Flow: one run of the stock flow is
far over its CPU budget"). When the flow fits, the entries are:

.. code-block:: toml

   [[bench]]
   name = "flow"
   command = "python3 benches/flow.py"
   no_corners = "the flow script runs its own slow and fast corners"
   minutes = 120

   [[fault]]
   name = "flow_router_iterations"
   patch = "tests/faults/flow_router_iterations.patch"
   fails = "spec:flow_routing"

The fault caps the detailed router at one iteration (``DETAILED_ROUTE_END_ITERATION = 1``), as a
designer might to save CPU; run 1's first iteration left 2489 violations. It has not been run.

Four settings were tried on run 1's RTL, one at a time, to make the detailed router cheaper (scratch
runs side by side on one thread each, at low priority):

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Outcome
   * - ``ABC_AREA = 1``
     - 10801 cells after synthesis against 9575, so it was stopped in the detailed router.
   * - ``CORE_UTILIZATION = 30``, ``PLACE_DENSITY = 0.5``
     - First iteration 15.0 CPU minutes, 2314 violations; stopped.
   * - ``CELL_PAD_IN_SITES_* = 2``
     - First iteration 16.3 CPU minutes, 2587 violations; stopped.
   * - Global routing capacity of M2 and M3 cut by 60% and 50% (25% on M4 to M7, as the platform)
     - Detailed router 36.9 CPU minutes (iterations of 12.1, 15.3, 7.1 and 2.5, leaving 2085, 230, 168 and 0 violations), 48.3 CPU minutes in all. Routed with no violation; setup +0.028 ns slow and +0.384 ns fast, hold +0.035 ns and +0.019 ns. It saves 12% in the router and is not taken, since alone it does not bring the flow into CI.

None comes near the factor of four that the flow needs. Each iteration of the detailed router
costs 8 to 16 CPU minutes on about 10,600 cells, so the flow fits in CI only with far fewer cells
or with the other benches about 55 CPU minutes cheaper.

In release 0.4 the size of the logic was the cause of the same miss: the start-up sequencer alone
mapped to about 16,500 generic gates and the loop filter with its reciprocal table to about 7,800.
An earlier run of the flow on that logic used 48 CPU minutes on the detailed router's first
iteration alone and left 5377 violations; it was stopped halfway through the second.

What was not run
----------------

Bench ``flow`` and its fault are not entered, so signoff has not judged the flow's rows; the
routed figures above are scratch runs timed with the bench's own script. The flow's ``make lvs``
fails as installed, so no LVS was run, and no DRC beyond the detailed router's own count.
