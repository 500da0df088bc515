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
edge comes 8 ring cycles later. ``rst_n`` keeps a bound of one reference period.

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

No run has finished detailed routing yet, so every figure below is an estimate after global
routing: ``make flow FLOW_TARGET=grt`` (``flow/run.sh`` up to the flow's ``grt`` target, two
threads) and then ``make flow-estimate``, which runs ``flow/sta.tcl`` on ``5_1_grt.odb`` with the
global router's parasitics in place of the routed SPEF. No row is judged on them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - typical
   * - Setup slack (ns)
     - -0.049
     - +0.361
     - +0.256
   * - Hold slack (ns)
     - +0.036
     - +0.020
     - +0.024

The logic maps to 9575 cells in synthesis and has 10599 after placement and repair, 1296.8 um2 of
cells on a 2894.1 um2 die, about 54 um square. The power estimate is 2.42 mW at the typical library
(TT, 0.7 V, 25 C) and 312.5 MHz, vectorless, with every net but the clocks toggling once in ten
cycles. That is twice the analog blocks' 1.21 mW at 5 GHz (loop bench, tt, release 0.4) and over
the 1.5 mW that the plan gave the logic. Release 0.4 had 25879 cells and 5.06 mW: every product
and quotient of the sequencer and the filter's jump now go through one shift-add arithmetic unit,
the reciprocal table is gone, and the divider keeps N in its own program register, so ``div_n``
is an ordinary output with no bound against ``div_clk``. The aim of about 8,000 cells and 1 mW is
not met; the rest is mostly the sequencer's registers and state decode and the filter's two
Booth products.

Setup fails at the slow corner only, by 49 ps, on the filter's half-period path from the
falling-edge capture of the TDC word (``lead_kp``) through the Kp product and the code's sum and
clamp into ``code_register``. The fast and typical corners meet it.

In an earlier run of the flow on the release 0.4 logic (see Run time) the first iteration of the
detailed router left 5377 violations. That run was stopped halfway through the second iteration, 74 CPU minutes into
detailed routing, with 4074 violations left.

doc/layout.png (``make layout-plot``) shows the placed logic with its clock tree and power grid
after global routing (M1 of the cells, M5 and M6 stripes), drawn from a DEF of ``5_1_grt.odb``,
because no run has a final GDS.

Run time
--------

``make flow FLOW_TARGET=grt`` with two threads used 12.9 CPU minutes (the flow's own logs) and 8
minutes of wall time up to the end of global routing, of which clock tree synthesis with its repair
took 4.5 CPU minutes and global routing with its repair 4.2 (release 0.5 logic; release 0.4 took
14.6 CPU minutes). An earlier run of the flow, with the
release 0.4 logic and an earlier version of these settings, used 48 CPU minutes on the detailed router's first
iteration alone and 24 minutes of wall time. The aim was 6 CPU minutes a run (note "Flow: one run
of the stock flow is far over its CPU budget"). Bench ``flow`` and its fault are therefore not entered in
``signoff/oliphase.toml``, and the flow rows stand on the pending list. When the flow fits, the
entries are:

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
designer might to save CPU. It has not been run.

In release 0.4 the size of the logic was the cause: the start-up sequencer alone mapped to about
16,500 generic gates and the loop filter with its reciprocal table to about 7,800. Release 0.5
moved every once-a-calibration product and quotient onto one shared sequential unit, which took
the logic from 25879 to 10599 placed cells. Detailed routing of the smaller logic has not been run
yet.

What was not run
----------------

The flow's ``make lvs`` fails as installed, so no LVS was run, and no DRC beyond the detailed
router's own count. No run has finished detailed routing, so neither the routed slack nor the
route violations of the specification's rows are measured.
