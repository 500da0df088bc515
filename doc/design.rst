oliphase design
===============

oliphase is the receive clock of a multi-lane serial PHY on ASAP7. An integer-N digital PLL
multiplies a 312.5 MHz reference by N = 8 to 16 and hands eight phases, 45 degrees apart at 2.5 to
5.0 GHz, to the lanes' samplers, each phase into a 15 fF lane load.

In signal order, a beta-multiplier bias sets the gate voltage vbp of a 10-bit current DAC. The DAC
current starves a four-stage pseudo-differential ring whose eight nodes each carry a 4-bit band
bank, a phase buffer into the lane load and a tap buffer. Tap 0 clocks a TSPC divider, and a flash
TDC measures the divided edge against the reference edge. The logic is clocked by the reference. It
decodes the TDC word, runs a bilinear-mapped PI filter with computed acquisition and a sigma-delta on
its fraction bits, and drives the DAC code and the band. It also brings the loop up from cold and
trims the loop gain.

Every block is one hand-written subcircuit in ``circuits/``, and ``circuits/oliphase_analog.sp``
wires them. Every local net carries ``{cwire}``, every ideal R and C is scaled by ``res_scale`` and
``cap_scale`` so that the corners move the passives too, and the benches load each phase output with
``{clane}``. The logic's ports, registers and sequence are in the document "oliphase logic", the
findings on the plan in "Design review", and each design failure has a note in ``doc/failures/``,
cited here by its title. Figures are on the schematic (transistor netlists of the cells, no layout)
unless a table says otherwise.

Bias
----

A beta multiplier in weak inversion gives a PTAT current of n VT ln(24) / Rptat, and a second leg
holds the VGS of the core across Rctat for a CTAT current. Their sum runs through a replica of 512
DAC units over 800 ohm, whose gate voltage is vbp. A DAC unit is the same device over the same
0.12 V of degeneration. The DAC current therefore follows the bias current by a ratio of units and
moves with the resistors (as 1/R), but only a little with temperature.

vbp leaves through a low-pass of Rf = 2 Mohm and Cf = 10 pF (8 kHz) to keep the bias noise off the
ring. Cf goes to vdd so that the DAC gates follow the supply. The filter alone would take 20 us to
settle, far longer than the bias step of the start-up. A transmission gate therefore shorts Rf while
``settle`` is high, and the replica charges Cf through it. We made the replica and the switch strong and left
the filter alone, because Rf already sets the noise at vbp. A ``.noise`` run of the bias at tt gave
14.8 nV/rtHz at vbp at 100 kHz, 14.2 of it from Rf, and a four times larger Rf with a four times smaller Cf
gave 31 nV/rtHz.

========  =====================================  ========================================================
Device    Size                                   Reason
========  =====================================  ========================================================
Np1, Np2  pmos_lvt, 8 fins, 100 nm               mirror of the core
Nn1, Nn2  nmos_slvt, 32 fins, 50 nm, Nn2 m = 24  weak inversion, n VT ln(24) across 5.04 kohm
Nf        nmos_slvt, 256 fins, 20 nm             holds n at the VGS of Nn1 across Rctat = 1.68 kohm, and
                                                 is wide so that Nf and Np2 stay out of triode at
                                                 0.665 V and -40 C
Nc        nmos_slvt, 32 fins, 50 nm, m = 2       PTAT copy at twice Nn1
Replica   512 units over 800 ohm                 twice the current of 256 units (about 154 uA at tt) at
                                                 the same vbp, for a faster settle
Nsn, Nsp  slvt, 32 fins each                     settle switch, about 260 ohm at ss against the
                                                 replica's 1.4 kohm
========  =====================================  ========================================================

Bench bias, schematic:

======  =========  ==============  =========  ===============  =============  =====
Corner  settle_ns  settle_open_us  drift_pct  settle_step_pct  current_25_ua  cpu_s
======  =========  ==============  =========  ===============  =============  =====
tt      73.6       114             2.73       -0.42            633.8          31.2
ss      109.1      133             1.30       -0.59            532.0          33.6
ff      46.4       75              3.87       -0.19            791.7          33.6
======  =========  ==============  =========  ===============  =============  =====

``settle_ns`` is the time for vbp to come within 1 mV of its final value with ``settle`` held (row
``bias_settle``, at most 200 ns), and ``settle_open_us`` the same with the filter in place.
``drift_pct`` is the largest distance of the DAC base current from its 25 C value over -40 to 125 C
(row ``bias_flat``, at most 5%), with the least margin at ff. ``settle_step_pct`` is the DAC
current at code 0 with the filter in place over its value with ``settle`` held.

Once ``settle`` falls, the gate leakage of the DAC flows through Rf and lifts vbp. The DAC current
then falls along a single exponential with the time constant of the filter. A scratch transient (code 512,
iring held at 0.41 V, schematic) fitted a final step of -0.43% at tt, -0.60% at ss and -0.20% at ff,
with time constants of 20.7, 26.4 and 14.8 us. The 30 nm DAC unit leaks about a fifth as much as a
100 nm one, and the model carries the rest (note "Bias: vbp moves when settle falls").

DAC
---

The DAC is a fixed base of 2112 units plus ten binary bits of 1 to 512 units. One LSB is one unit,
and the full scale is 48% of the base. Each unit is a one-fin slvt PMOS of 30 nm over 409.6 kohm,
the same device as the bias replica. The 0.12 V across the resistor cuts the current error of a
15 mV offset from about 35% to about 9%. Each bit is steered into the top node of the ring
(``iring``) or dumped to vss, which keeps the load on vbp steady at any code.

The span is wide because at ss the ring's frequency grows only as about the 0.57th power of its
current. With a full scale of 40% of the base, bands 0 and 1 overlapped by only 12.1% at ss and
125 C (note "Ring: bands 0 and 1 overlap by 12% at ss and 125 C"). The unit is short because its
gate leakage sets the drift after ``settle`` falls. Its current is still set by the replica and the
degeneration, and the DAC's output noise stayed within 2% of the 100 nm design (``.noise`` at tt,
codes 0 and 1023).

===========  ================================================  =============================================
Device       Size                                              Reason
===========  ================================================  =============================================
Unit         pmos_slvt, 1 fin, 30 nm, over 409.6 kohm          saturated with iring at 0.45 V, vdd 0.665 V
Base         2112 units as 11 fins, m = 192, over 193.94 ohm   m in the thousands stalls transient steps
Pass switch  pmos_slvt, 20 nm, 4 units a fin from bit 2 up     each bit drops the same few mV
Dump switch  pmos_sram, 20 nm, 8 units a fin from bit 3 up     holds the bit's drain near the ring top,
                                                               because the carry glitch grows with its step
===========  ================================================  =============================================

Bench dac, schematic, 16 seeds, iring held at 0.41 V:

=========================  ========  ========  ========
Figure                     tt        ss        ff
=========================  ========  ========  ========
base_ua                    636.5     542.2     784.4
lsb_na                     300.7     254.9     370.9
full_scale_ratio           0.483     0.481     0.484
carry_step_max_lsb         6.06      5.41      6.40
carry_step_min_lsb         -1.62     -1.32     -1.79
step_min_lsb               -2.26     -1.85     -2.47
unit_sigma_pct             9.04      7.90      9.64
superposition_error_lsb    0.0023    0.0057    0.0027
headroom_loss_pct          0.77      2.40      0.51
cpu_s                      9.6       7.6       6.8
=========================  ========  ========  ========

``headroom_loss_pct`` is how much the output at code 1023 falls when iring goes from 0.41 to 0.45 V.
A unit moves by about 9% under a 15 mV offset, and the major carry (511 to 512) switches all 1023
bit units. Its step therefore spreads by about 2 LSB rms, and the rows ``dac_carry_high`` (at most 3 LSB) and
``dac_carry_monotonic`` (at least 0) are missed at every corner and stay open. Three
attempts with thermometer-coded upper bits are in the note "DAC: the major carry of the binary DAC".
The one with 63 segments met both rows at all three corners (0.14 to 1.94 LSB), but it had 894 devices
instead of 51 and made the ring start-up deck six times slower, and we did not take it. The model,
the gain trim and the noise budget all use the measured code steps, and the loop meets the same carry
errors there as on transistors.

Ring and band bank
------------------

The ring has four pseudo-differential stages on eight nodes p0 to p7. Node p(k) is driven by an
inverter from p(k+3) and held against p(k+4) by a keeper pair, so the rising edge of p(k) lands at
k/8 of the period, and one step of the node index is one 25 ps spacing at 5 GHz. The PMOS sources
sit on ``iring``, which the DAC feeds, and the ring swings from 0 to this top node, about 0.4 V at
5 GHz.

The ring's devices set the phase spacing more than anything else, and at this overdrive one 15 mV
offset moves a stage's current by about 11%. Under the project's mismatch convention an instance of
m devices gets 15 mV / sqrt(m), while more fins on one device do not help. So each transistor that
matters is drawn as m devices of a few fins, with the sigma per instance given below.

=================  ==========================  ===========  =========================================
Device             Fins x m                    Sigma        Reason
=================  ==========================  ===========  =========================================
Main NMOS          lvt, 40 nm, 3 x 40          2.4 mV       120 fins hold the top node near 0.41 V at
                                                            5 GHz, 40 nm for lower flicker
Main PMOS          lvt, 40 nm, 3 x 50          2.1 mV       150 fins balance the edges, 50 devices
                                                            tame the largest offset term
Keeper NMOS, PMOS  lvt, 40 nm, 4 x 10, 5 x 10  4.7 mV       a third of the main inverter, since
                                                            stronger keepers only slow the ring
Reset NMOS, PMOS   slvt, 20 nm, 4 x 8, 4 x 16  5.3, 3.8 mV  the p4 pull-up fights the 120-fin main
                                                            NMOS at the same gate voltage
Node capacitor     6 fF on each node                        fixed load that sets the top of band 0
=================  ==========================  ===========  =========================================

Reset holds p0 low and p4 high. That state disagrees with both drivers of p0 and p4, and the ring
must run on release. The four-stage ring also has a latched common-mode state (even nodes low) that the
keepers hold, and a reset of p0 alone would leave it in place (note "Ring: a reset on one node left
the latched state in place"). The other six nodes carry the same pair of switches held off, to give
the eight nodes one load.

Each node carries a bank of 7, 14, 28 and 56 fF to vss through rvt NMOS switches of 6, 12, 24 and 48
fins, which gives each bit the same 7 ps RC. Bit 0 is 17% of the node load in band 0, one band step
at the top. Band 0 has all switches open and is the fastest, band 15 the slowest.

We aim at least 5.5 GHz in band 0 at code 1023 and at most 2.25 GHz in band 15 at code 0, at every
corner and both temperature ends, which leaves 10% on the specification's range. The band search is
binary, and the frequency at mid-code must fall with the band code. The DAC gain should stay under
3 MHz per LSB at 5 GHz to keep its quantization small.

Bench ring, schematic, all blocks on transistors. The overlap is the least over all adjacent pairs,
which was bands 0 and 1 in all runs, and the bands were in order in all runs. The top node is read
in band 0 at code 1023, and the DAC gain (MHz per LSB) in the band that reaches 5 GHz nearest to
mid-code.

=======================  ========  ========  =======  ========  ==============  =====
Corner, temperature      fmin GHz  fmax GHz  Overlap  Top node  At 5 GHz        cpu_s
=======================  ========  ========  =======  ========  ==============  =====
tt, -40 C                1.345     6.868     59.3%    0.421 V   band 1, 1.38    116
tt, 125 C                1.407     6.497     57.5%    0.401 V   band 1, 1.17    112
ss, -40 C                0.975     5.943     33.2%    0.430 V   band 0, 1.40    152
ss, 125 C                1.007     5.569     32.1%    0.411 V   band 0, 1.13    115
ff, -40 C                1.953     8.028     101.1%   0.416 V   band 3, 1.34    128
ff, 125 C                2.049     7.613     98.3%    0.398 V   band 3, 1.17    85
ss, -40 C, cwire 0.3 fF  0.974     5.823     38.4%    0.430 V   band 0, 1.36    141
ss, 125 C, cwire 0.3 fF  1.006     5.464     37.1%    0.411 V   band 0, 1.09    110
=======================  ========  ========  =======  ========  ==============  =====

All range and overlap rows are met, and so is the stretch row on 5.0 GHz at ss with the wire loads
doubled (5.464 GHz). The largest DAC gain near 5 GHz is 1.56 MHz/LSB, in band 2 at code 101 at ff
and -40 C, the faster neighbour of the band in the table.

The start-up benches ramp the supply from zero (``startup``) and release the ring from its latched
state set by ``.ic`` (``startup_latched``), with the bias, DAC, ring and their product loads. The
frequency is read over eight cycles from 60 ns, where the ring runs at about 95% of its settled
speed. Rows ``ring_start_supply`` and ``ring_start_latched`` ask for at least 1 GHz.

======  ================  =============  ============  =====================
Corner  From zero supply  Started after  From latched  cpu_s (zero, latched)
======  ================  =============  ============  =====================
tt      2.40 GHz          7.9 ns         2.43 GHz      32.6, 22.2
ss      1.75 GHz          5.3 ns         1.83 GHz      44.4, 35.4
ff      3.36 GHz          7.7 ns         3.37 GHz      37.4, 30.7
======  ================  =============  ============  =====================

Benches startup and startup_latched, schematic.

Phase and tap buffers
---------------------

Because the ring swings only from 0 to about 0.4 V, both buffers start with a skewed inverter whose
slvt NMOS is twice its rvt PMOS, which puts the trip point near 0.2 V. The PMOS stays nearly off while
the input is high. Each phase buffer drives its 15 fF lane load with a 25 ps edge. Tap 0 clocks the
divider, and taps 1 to 7 each drive a copy of the divider's clock input (an rvt inverter of 2 and 1
fins with its output unloaded), to give all ring nodes the same load.

==============================  ============================================  ==============================
Device                          Fins x m                                      Reason
==============================  ============================================  ==============================
Phase buffer input NMOS, PMOS   slvt 1 x 8, rvt 1 x 4                         single-fin devices, because
                                                                              their offset moves the phase
                                                                              most
Phase buffer output NMOS, PMOS  lvt 1 x 13, lvt 1 x 15                        25 ps edge into the lane load
Tap buffer                      slvt 2, rvt 1, then lvt 2 and 2 fins          small load on the ring
==============================  ============================================  ==============================

Each of the eight spacings must stay within 4 ps of 25 ps at 5 GHz over 16 fixed seeds, before any
trim. We sized the phase generator from a sensitivity table. One instance of each class on p1 gets
+10 mV and then -10 mV, and the central difference gives ps of each spacing per mV. By the ring's
rotation symmetry the rms per spacing is the root-sum-square of sigma times those slopes over every
instance. The table (``make phases-sensitivity``, tt, schematic, band 2, code 777) gives the rms
term of each class, with all instances at m = 1 (a scratch run of an earlier form of the deck on the
first cells, band 2, code 783) and with the sizes above.

===============================  ========  ========
Device class                     m = 1     Now
===============================  ========  ========
main inverter PMOS               2.97 ps   0.42 ps
main inverter NMOS               1.44 ps   0.22 ps
phase buffer input NMOS          1.75 ps   0.65 ps
phase buffer output PMOS         0.64 ps   0.17 ps
keeper NMOS                      0.37 ps   0.11 ps
phase buffer input PMOS          0.30 ps   0.16 ps
keeper PMOS                      0.27 ps   0.08 ps
phase buffer output NMOS         0.10 ps   0.03 ps
bank switch of the band (bit 1)  0.05 ps   0.05 ps
all other devices, each          < 0.05    < 0.01
root-sum-square                  3.83 ps   0.85 ps
===============================  ========  ========

With 0.85 ps per spacing, the worst of 128 draws (16 seeds, 8 spacings) should sit near 3.3 sigma,
about 2.8 ps. The phase buffer's input NMOS is now the largest term. It is already one fin a device
and could only shrink with a wider first stage, which would load the ring node. We left it.

Bench phases, schematic, 16 seeds:

======  ==========  =========  ========  =============  =======  =====
Corner  Band, code  Ring       Top node  Worst spacing  rms      cpu_s
======  ==========  =========  ========  =============  =======  =====
tt      1, 482      4.989 GHz  0.395 V   2.51 ps        0.94 ps  108
ss      0, 238      4.987 GHz  0.389 V   2.25 ps        0.90 ps  134
ff      4, 575      4.998 GHz  0.411 V   2.58 ps        0.91 ps  138
======  ==========  =========  ========  =============  =======  =====

The ss and ff rows were measured with the previous DAC (a base of 2560 units of 100 nm) and the same
ring. The tightest crossing is fast transistors with passives high, at 3.37 ps (see "Crossings").

Divider
-------

The divider is a chain of TSPC divide-by-2/3 cells behind a 4-bit program register. Cells 0 to 2
divide by 2, or by 3 once an output period when their register bit is set, and cell 3 is a plain
divide-by-2 that p3 = 1 holds off. So N = 8 + 4 p2 + 2 p1 + p0 with p3 = 1, and N = 16 with p3 = 0
and the low bits clear. n4 is not used, since n3 is its complement over N = 8 to 16. The output
buffer drives the TDC's fb input, and the clock input is still an rvt inverter of 2 and 1 fins, so
the copies on taps 1 to 7 match it.

Each cell reads its bit at the clock edge that ends the high time of its m node. Counted in ring
edges from a divided edge, the chain reads every bit at edges 1 to N - 7, and m2 rises exactly three
edges before every divided edge. We checked the reads on transistors with the divider as it was
before the register: ``make divider-reads DIVIDER_REV=46a4354`` steps one bit at a time, half a ring
cycle after each ring edge that follows a divided edge, and sees which period takes the step
(schematic, tt, 5 GHz). The last ring edge at which each bit was read:

===  ==  ==  ==  =========
N    n0  n1  n2  n3
===  ==  ==  ==  =========
8    1   1   1   1
9    1   2   2   2
10   1   1   3   3
11   1   2   4   4
12   1   1   1   5
13   1   2   2   6
14   1   1   3   7
15   1   2   4   8
16   1   1   1   2
===  ==  ==  ==  =========

Every read falls at edges 1 to N - 7, as a cycle model of the chain with ideal flops has it. The
one difference is n3 at N = 16, which cell 3 reads at edge 1 but only after three cells of ripple,
so a step half a cycle after edge 1 still reached that period. The model reads n3 again at edge 9
of N = 16, which did not change the period for this step (16 to 8) in the model or on transistors.
Before the register, N therefore had to hold from the first ring edge after a divided edge to edge
N - 7, and the logic had to hand it back within about one ring cycle of the divided edge.

The program register is four static master-slave flops on n0 to n3, and the chain reads only their
outputs. Each master is open while ``ld`` is low and each slave while ``ld`` or ``rst`` is high, so
the register follows ``div_n`` during a reset. ``ld`` is a buffered copy of m2, taken from its
inverter so that m2 itself drives no more gates, and the register therefore loads four ring cycles
after the last read of a period and four before the first read of the next. The logic may change
``div_n`` at any time:

=================  ================================================================
``div_n`` changes  Divided periods
=================  ================================================================
before the load    the period that starts at the next divided edge takes the new N
after the load     one more period of the old N, then the new N
=================  ================================================================

The load comes when ``ld`` rises, 100 to 180 ps (ff to ss, divider bench) after the source edge of
the ring edge three before a divided edge.

``make divider-reads DIVIDER_READS_N=12`` on this divider (schematic, tt, 5 GHz) shows the load.
Any bit stepped half a ring cycle after edge 9 (N - 3) of a divided period still reached the next
period, and one stepped half a cycle after edge 10 reached the period after it. Stepped around the
load, n0 was loaded when it reached its pin 20 ps or more before ``ld`` rose, and not when it came
10 ps before or later, so the register samples a little ahead of ``ld``'s mid-swing.

A change whose bits reach the pins on both sides of the load can load a mix of old and new bits for
one period. The logic's bits may land up to 250 ps apart at the slow corner, so a change made at a
random time straddles a load with a chance of about 260 ps over the divided period, 16% at N = 8 and
5 GHz and 4% at N = 16 and 2.5 GHz. For a change between 8 and N every mix lies between 8 and N, so
it costs one divided period of a length between the two. The logic changes ``div_n`` on the fly
only at the end of the clock check, where the band search settles for 8 reference cycles before it
counts, so that period falls into the settling and no count sees it. A register write changes
``div_n`` together with a restart, during which the register follows ``div_n``, so it meets no
load at all.

While ``rst`` is high, o0 to o2 take the register's bits, m0 to m2 are low and q3 takes p3. Cell 0's
clock is gated low then, so o0 is driven to p0 directly. Cells 1 to 3 are clocked by ck1 = o0 |
rst and so on, which holds them in their evaluate phase through the reset, and the preset pulls
their first stages low and sets their second stages. No node floats or fights while the ring is
stopped, and a release makes no clock edge in the chain. ``rst`` also clears the clock gate's enable
at once. Three latches, open while clk is low, high and low, then pass the second rising clk edge
after release to the chain, whether clk was high or low at release. From the preset state the
chain launches its first divided edge at the (N + 1)-th rising clk edge after release, for every N,
and divides by N from there on. ``div_n`` must not change during a restart. A release very close
ahead of a rising clk edge counts from the next edge. A scratch sweep of the release over one
7.5 GHz clock period (N = 8, schematic, divider bench deck) gave:

======  ==============================  ============================
Corner  First edge at the (N + 1)-th    First edge at the (N + 2)-th
======  ==============================  ============================
tt      release 23 ps or more ahead of  release 14 ps ahead
        a rising clk edge at the pin
ss      release 34 ps or more ahead     release 25 ps ahead
ff      release 13 ps or more ahead     release 3 ps ahead
======  ==============================  ============================

Bench divider releases the divider at every N, each run at another phase of the clock with clk
high in some and low in others, and needs the first divided edge at the (N + 1)-th rising clk edge.
It then counts two periods at 7.5 GHz and two at 5 GHz. ``divider_count`` counts a first edge
anywhere else and every period of the wrong length at the two rates.

Bench divider_onthefly runs one divider from N = 8 at 7.5 GHz and changes ``div_n`` 25 times, each
value governing two divided periods: from 8 up through every N to 16, then from 8 to every N and
back. These are the pairs of the clock check, and of a ``DIVIDER`` write just ahead of its restart.
The bits come through the logic's output cells. They all switch on one edge of the logic's clock,
but each with its own output delay, so that they land up to 250 ps apart, because a flop, a
multiplexer and the port buffer of the logic took 248 ps at the slow library before wires. The
changes fall at nine phases of the time between two loads, among them changes whose nearest bit
lands 40 ps after a load and 40 ps before one. A short first run measures ``ld``'s delay at the
corner to place them. ``divider_onthefly`` counts every period after the first change that does not
have the N that the register loaded for it, as the ``ld`` and bit edges of the run itself show.
The count and the changes run as two benches so that the divider's fault, which reruns the count's
bench at every corner, does not rerun the changes too.

The benches took about 80 CPU seconds a corner together before the register. The divider has 244
transistors where it had 113, and the count now takes about 240 CPU seconds a corner and the changes
about 240 (schematic, tt, one run each while other simulations shared the machine). No run needed a
smaller step. The figures of every corner are in the results tables of the datasheet.

TDC
---

Two flip-flops with D tied high form the PFD, reset through three inverters once both are set. The
first edge starts a lead-in of two inverters, split by an inverter and a matched pass gate into a
true and a complement line of rvt inverters with three fins at 30 nm. The later edge fires the sample clock, and
sixteen StrongARM sense amplifiers compare tap k of one line with tap k of the other (a3/b3 to
a18/b18) to give the thermometer q0 to q15. A pair's crossing is the middle of that tap's transition
in either direction, and each tap carries one comparator input. A further sense amplifier on the
arbiter between the two flops gives ``lead`` (1 when the reference came first), and another on the
next tap (a19/b19) gives ``sat``. When the later edge never comes, a timeout from a20 fires the
sample clock and a word is still captured.

``sat`` comes from one tap past the thermometer so that code 16 (decoded as 16.5) is a full step
wide. Taken from q15, the range would be exactly 16 steps at best, the row's limit (note "TDC: no
margin on the range"). The PFD keeps the right sign for any frequency offset, and a saturated word
still pulls the loop the right way. The word must be valid 1.0 ns after the reference's rising edge
and stay stable until 0.6 ns after its falling edge, whatever the divided clock does, and the logic
captures it on the falling edge.

The line's devices are sized against the wire. With one fin at 20 nm the wire was about half of a
tap's load, and doubling it stretched the step by 57% (14.7 ps at ss) and widened code 0 to nearly
two steps, because the lead-in slowed far more than the sample path (note "TDC: step over 12 ps and
code 0 two steps wide with every wire load doubled"). Three fins carry three times the current into
much the same share of gate load, so the wire matters a third as much, and the 30 nm channel brings
the step back to about 5.6 ps at tt without extra devices. A 2-fin gate load on the lead-in node n1
puts code 0 at about one step. A gate is used here rather than a capacitor, because it tracks the
line's own gates over process.

Bench tdc, schematic, CI:

======  =======  ======  =====  =====  ====  ====  ========  ====  =====
Corner  step     tap     range  code0  lead  freq  valid_ns  INL   cpu_s
======  =======  ======  =====  =====  ====  ====  ========  ====  =====
tt      5.60 ps  5.59    17.11  0.83   0     0     0.21      0.58  134.8
ss      7.82 ps  7.82    16.75  0.92   0     0     0.30      0.41  89.9
ff      4.12 ps  4.12    17.17  0.89   0     0     0.16      0.53  143.2
======  =======  ======  =====  =====  ====  ====  ========  ====  =====

The step is the slope of the mid-rise words against the offset, and ``tap`` the tap spacing (ps) of
an undisturbed line. The range is the shorter side in tap spacings, and code0 the width of code 0 on
the narrower side, which should be one step. ``lead`` and ``freq`` count wrong lead bits over the
sweep and over seven cycles with fb at 1.15 and 0.87 times the reference period. ``valid_ns`` is the
last change of any output after the reference edge. Rows ``tdc_step`` (at most 12 ps),
``tdc_range`` (at least 16 steps) and ``tdc_sign`` (no wrong lead bit) are met. The ``cpu_s`` column
is that of the CI run, which shared its first minutes with other simulations. With every wire load doubled the step is 6.93, 9.81 and
4.97 ps at tt, ss and ff (``make wire2``, section "Every wire load doubled").

Logic
-----

The logic is one synthesisable top, ``rtl/oliphase_logic.sv``, clocked by the reference. It holds
the loop filter, the start-up sequencer, a frequency counter, the lock monitor, the lock gain trim and
the register block, one module a file in ``rtl/``.

The filter captures the TDC word on the reference's falling edge and decodes it mid-rise,
e = +/-(count + 1/2) with the sign from ``lead``, or +/-16.5 when ``sat`` is set. A plain signed
count would leave a dead zone two steps wide in which the loop wanders. The PI filter is the bilinear
map of the pump-and-RC prototype, y[n] = Kp e[n] + i[n] with i[n] = i[n-1] + KI (e[n] + e[n-1]), so
its zero is kept. Kp is Q4.10, KI Q0.18 and g Q1.15. The integrator holds 10 integer and 18 fraction
bits and clamps at 0 and 1023, and its sums carry one bit more. The new code lands on the next
rising edge, one reference cycle after the edge it answers. Everything between the falling-edge
capture and that rising edge has half a cycle (note "Loop filter: the sample path did not fit half a
cycle").

Computed acquisition
~~~~~~~~~~~~~~~~~~~~

The frequency error is not left to the integrator. While the code is held at its preset, the phase
ramp between unsaturated TDC samples is the frequency error, so the filter jumps its integrator by
ramp / g and only then lets the type-II loop pull in the phase. This follows the computational
locking of Rahman, Taylor and Sathe (Computational Locking: Accelerating Lock-times in All-Digital
PLLs, section Computational Lock (C-Lock) Architecture).

Two mid-rise samples read a ramp only to within one step, which is a third of a ramp of three steps
a cycle. The filter therefore reads the ramp over one, two or four intervals, the shortest that
moves the phase by eight steps or more, or the longest the window allowed when the phase leaves it.
A ramp of twelve steps a cycle or more can cross the window in one sample and gets no jump. The hold
is bounded to 40 samples, after which the type-II loop takes over and the sequencer searches again.
The jump needs 1/g, which is interpolated from a 256-entry table each cycle, because a divider in
the sample path would not fit the cycle at ss.

For example, the sequencer sets the preset 6 steps a cycle on the fast side of lock and restarts the
divider there. The divided edge starts late by up to one ring period, falls through the window, and
the jump cancels the ramp. On the model at tt, N = 16, with the ring stepped 20 LSB slow at
acquisition, the preset sat 42.6 LSB from the final code and the integrator 2.91 LSB from it after
the jump (logic bench, scratch parameter set, noise off).

Sigma-delta and lock gain trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The proportional answer to the smallest TDC word, Kp/2 = 0.042/g LSB, is below one DAC LSB for any
g above 0.042, and a rounded code would then ignore the TDC's sign near lock. The code is therefore
the floor of y plus an offset from the fed-back fraction, 2 r[n-1] - r[n-2] for the second order
that is the reset value. The offset has no register of its own, because one would delay the feedback
by a cycle and shape the error by 1 - z^-2 (note "Loop filter: the sigma-delta fed its residual back
a cycle late"). The choice of order is in "oliphase logic", section Sigma-delta.

Near lock the TDC sees the loop's own jitter rather than its step, so its small-signal gain differs
from the ramp's. In lock a pseudo-random dither of plus or minus A TDC steps (A = 2 after reset) is
added to the sample through Kp alone, ahead of the floor, and correlated with the later samples over
windows of 16384 samples (52 us). The result is the whole loop gain with the quantizer in it, and it
rescales Kp and KI. A dither of whole LSB after the floor missed the quantizer's gain and left the
loop 15 to 25% slow (note "Logic: the lock gain trim set the loop too slow"). Two steps kick the
phase by about 0.17 steps a sample at any g, because Kp G is close to 0.084 once trimmed.

Start-up
~~~~~~~~

A cold start runs the bias step with ``settle`` high, a clock check at N = 8 (at least 32 divided
edges in 64 cycles, three kicks before ``cal_fail`` with cause 1), a binary band search at code 512
that also counts the neighbouring band, a binary search of the top five code bits, the gain trim,
the scaling of Kp and KI, and acquisition. The gain trim reads open-loop ramps at a code on the fast
side and one on the slow side of lock, because one count of the coarse search is already about 9 TDC
steps a cycle of ramp at a 5.6 ps step, with unknown sign. Lock is 64 samples in a row within 3.5
steps with ``sat`` clear. The states, cycle counts and relock rules are in "oliphase logic", section
Sequence.

The PFD has no reset input. While the divider is held, the first reference edge leaves its flop
set, and a restarted divider's edges would pair with that stale edge and read a period late. The
divider is therefore preset at release so that its first edge comes on the (N + 1)-th ring edge,
one ring cycle after the next reference edge, and it loads N into a program register of its own
once a period, so the logic never has to time ``div_n`` against the divided clock (section
Divider). Through every restart of acquisition and its first divided period the code is 12 steps a
cycle slow of the lock code, so that a ring that has drifted by up to 2% cannot bring that first
edge ahead of its reference edge (note "Logic: a relock restart put the first divided edge ahead of
its reference edge").

Every product and quotient of the calibration goes through one shared shift-add unit, one at a
time, and only the filter works every cycle ("oliphase logic", section Arithmetic unit). The
computed jump is the ramp times the reciprocal of g, a multiply of one cycle for each bit of the
ramp while the loop already tracks, so it lands about eight cycles after the ramp is read, where
release 0.4's parallel product took two. The edge is then well past the window and is pulled back
on saturated words, which costs a cold start about 100 cycles: 4.29 us at worst at tt against 3.78
(model, the fits of a model bench run at tt with the new divider's first edge, scratch run). Since
KI rests through that pull-in (section Loop gains, and note "Loop filter: the integrator wound up
while the jump waited and the phase was pulled in"), the CI run reads 4.19 us at tt.

Loop gains
----------

We define the loop gain g as TDC codes of phase ramp per reference cycle for one DAC LSB::

    g = Kdco / (N * fref^2 * tdc_step)

With Kp = 0.084 / g and KI = 0.0075 Kp, the discrete loop g D(z) z^-2 / (1 - z^-1), one cycle of
code latency included, has a closed-loop bandwidth of 5.64 MHz and 1.05 dB of peaking for any g. It
stays inside 4 to 8 MHz for an error in g from -28% to +37%, and the trim must measure g within 20%.
These figures come from ``oliphase/loop_model.py`` and are held by ``tests/test_loop_model.py``.
The gains are set for the bandwidth and not for the open-loop crossover, which is lower. As to
signs, e > 0 means the divided clock is late and a higher code makes the ring faster, so Kp, KI and
g are all positive. The sequencer refuses a g outside 0.02 to 1.5 (``cal_fail`` with cause 3).

Kdco and the TDC step both spread over corner, band and N, which is why the logic measures g rather
than assuming it. The model bench checks how well it does (next section).

Real-number model
-----------------

The model closes the loop around the real logic top in Verilator. Its blocks are SystemVerilog with
``real`` state in ``model/``. Each reports the time of its next event, and the harness
(``model/model_bench.sv`` with ``model/main.cpp``) moves the whole model to the earliest one, so
edges keep their real times without a fixed step. A cold start of 2000 reference cycles costs about
10 ms of CPU. A second build, ``make model-filter``, puts ``rtl/loop_filter.sv`` alone in place of
the top, wired as the loop bench wires it.

==================  ============================  =========================================================
Block               Fitted from                   Behaviour
==================  ============================  =========================================================
TDC and PFD         ``model_fits.fit_tdc``        flops blind to further edges until the delayed reset, 16
                                                  comparators of one step and one more for ``sat``, timeout
DAC, ring and bank  ring sweep, ``dac_steps``     frequency quadratic in the DAC current through codes 0,
                                                  512 and 1023 of each band, current from measured steps
Divider             ``model_fits.fit_divider``    first edge N + 1 ring edges after release, N read
                                                  three ring edges before each edge, fitted delay
Bias                ``model_fits.fit_bias``       settling with ``settle`` held, the switch's step, drift
Noise               device noise of the budget    white FM of the ring, white current error each cycle
==================  ============================  =========================================================

Logic outputs reach the blocks 50 ps after the clock edge (``code_delay``), a typical value that is
not measured. The model bench writes its fits to ``model_parameters.json``, and ``make model-cases``
writes them as ``tests/cases/model_<corner>.json`` for the logic bench.

Bench model, schematic fits, model with the RTL in Verilator, second order and a dither of 2 steps
(the CI run; its fits are those of the committed case files):

====================================  ==================  ==================  ==================
Figure                                tt                  ss                  ff
====================================  ==================  ==================  ==================
TDC step                              5.54 ps             7.79 ps             4.06 ps
``bias_drift_pct``                    0.42                0.61                0.19
``cold_lock_max_us``                  4.19                4.47                3.96
``relock_max_us``                     1.17                0.78                0.85
trim g error, nominal and worst seed  -5.9, 4.9%          -4.0, 6.8%          5.0, 5.9%
bandwidth                             5.49 to 5.86 MHz    5.50 to 5.80 MHz    5.45 to 5.96 MHz
``peaking_max_db``                    1.16                1.20                1.15
``LOCK_GAIN`` in the response cases   0.99 to 1.07        0.99 to 1.07        0.97 to 1.05
g forced 0.7 times (MHz, dB)          5.40 to 5.64, 1.26  5.18 to 5.33, 1.13  5.44 to 5.90, 1.12
g forced 1.4 times (MHz, dB)          5.63 to 5.86, 1.08  5.81 to 6.03, 1.09  5.67 to 6.05, 1.07
``jitter_rms_ps``                     2.80                3.73                2.18
``model_failures``                    0                   0                   0
``cpu_s``                             395                 381                 453
====================================  ==================  ==================  ==================

Cold start is the worst over N = 8 to 16 and 8 starting phases, plus the two worst DAC seeds.
Relock follows ring steps of -2 to +2%. Bandwidth and peaking come from six tones of 0.3 TDC steps
from 1 to 10 MHz on the locked, noisy loop after the trim's first window, with g Kp and g KI fitted to
the complex response, and are never computed from the gains the trim chose. All model rows are met
at all three corners, and so is the stretch row on jitter (4 ps). With the line of release 0.2 the
stretch row was missed at ss (4.24 ps). The smaller step of the present line took 0.35 ps off the
DAC's quantization term at tt (2.70 to 2.35 ps), and the jitter fell by 0.2 to 0.6 ps at every
corner. The worst cold start rose from 3.95 to
4.17 us (ss), because the gain trim's retries land differently with the new step (note "Logic: cold
lock at ff slowed with a smaller TDC step"), and with the shared arithmetic unit's slower jump of
release 0.5 to 4.64 us (ss), and with KI resting through the pull-in after the jump back to
4.47 us (ss). The assertions flag ``locked`` with or after ``cal_fail``, a band move
while locked, and ``locked`` held with the phase outside the TDC window or a slipped ring cycle.

Noise budget
------------

The jitter at 5 GHz, integrated from 100 kHz to 156.25 MHz, is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient. ``oliphase/noise.py`` takes the
ring's sensitivity from charge kicks in a transient, the device noise from ``.noise`` at frozen
points of the cycle, and the quantization from the model's locked run, and shapes each source by the
discrete loop. The reference is taken as noise-free.

For the ring, 18 kicks of 0.5 fC on p0 step through the cycle and 3 go into iring, against an
unkicked run on the same time points. The iring ISF agrees with 2 pi times the ring's current gain
within 4%, which is our check that the kicks measure what they should. The ring is then frozen at 16
points of the cycle for ``.noise``, and each device gets a white and a 1/f level. We read the ring
term as good to about 6% in ps. The bias and DAC run alone with iring held, once as drawn and once
with Rf at 1 ohm.

The TDC term comes from the decoded error of the model's locked sequence through the closed loop H,
not from step^2/12. The DAC term takes the code record against the filter's exact output, with the
measured DAC levels, through 1 - H like the ring and bias terms. Rounding in lock is not white, while
the two sigma-delta orders match their white form within 6%.

Noise decks, schematic:

===================================  ============  ============  ============
Figure                               tt            ss            ff
===================================  ============  ============  ============
p0 ISF mean, rms (1e12 rad/C)        10.9, 17.4    13.7, 22.9    9.7, 15.1
Free-running ring at 1 MHz           -90.6 dBc/Hz  -87.6 dBc/Hz  -91.6 dBc/Hz
1/f^3 corner                         12.8 kHz      9.7 kHz       11.3 kHz
Ring devices, after the loop         0.87 ps       1.23 ps       0.77 ps
DAC and bias, with the vbp low-pass  0.72 ps       0.81 ps       0.72 ps
DAC and bias, Rf shorted             5.34 ps       5.00 ps       5.12 ps
===================================  ============  ============  ============

Split by device at tt, the DAC's cells and degeneration give 0.66 ps and the thermal noise of Rf
0.29 ps. A larger Rf with a smaller Cf would raise that term, because Rf's noise on vbp leads the
current noise up to about 2 MHz. The total with the model's locked record at N = 16 and second order
is the model's ``jitter_rms_ps`` above (2.76, 3.67 and 2.17 ps), against the specification's 5 ps.
The model bench also measures the edge noise that the divider and the TDC add
(``oliphase/edge_noise.py``, ``.noise`` at the nodes that carry each edge) and passes it to the
budget as a white term. The divider adds 307, 489 and 226 fs per edge and the TDC 187, 320 and
117 fs at tt, ss and ff, which come to 0.08 ps at tt after the loop (model bench, schematic, CI). The totals above contain it.

Verification
------------

The corners are tt (0.7 V, 25 C), ss (0.665 V, 125 C, passives x 1.2) and ff (0.735 V, -40 C,
passives x 0.8), with 0.15 fF on every local net and 15 fF of lane load. The ring rows run at both
temperature ends of each corner. Every bench prints ``cpu_s``, and the whole CI must stay within 200
CPU minutes.

Mismatch has one convention, in ``oliphase/mismatch.py``. Each transistor instance gets its own
``delvtrand`` from a Gaussian of 15 mV / sqrt(m), where m is its multiplier, and its fin count does
not reduce it, because a many-fin transistor is one device. ASAP7 has no mismatch models. The benches
that need mismatch loop over seeds 1 to 16 themselves and print the worst figure and the rms.

========================  ==================================================================================
Bench                     Rows
========================  ==================================================================================
bias                      ``bias_flat``, ``bias_settle``
dac                       ``dac_carry_high``, ``dac_carry_monotonic``
ring                      ``range_low``, ``range_high``, ``band_overlap``, ``range_high_wire2_slow``
phases                    ``phase_spacing``
startup, startup_latched  ``ring_start_supply``, ``ring_start_latched``
divider                   ``divider_count``
tdc                       ``tdc_step``, ``tdc_range``, ``tdc_sign``
model                     ``bandwidth_low``, ``bandwidth_high``, ``peaking``, ``cold_lock``, ``jitter``,
                          ``jitter_stretch``
logic                     ``logic_bench``, ``logic_calibration_failure``, ``logic_reset``
loop                      ``lock_typical``, ``lock_corners``, ``spur``, ``power``, ``phase_step``,
                          ``model_agreement``
========================  ==================================================================================

``oliphase/dac_steps.py`` reads each bit of the DAC from the drain current of its pass switch at
code 1023, and the output at any code is the base plus its set bits, to within
``superposition_error_lsb``. ``oliphase/ringsweep.py`` starts every run from an operating point
rather than ``uic`` (note "Ring sweep: a uic start does not start where .ic says") and reads within
0.1% of single-point runs at a 1 ps step (tt, 25 C).

The logic bench runs the RTL in Verilator around the committed case files. It checks cold starts,
ring speeds of 0.75 to 1.35, the trimmed g with the worst DAC draws, the computed jump at half, once
and twice the DAC gain, a band forced short, calibrations that cannot succeed and refused values of N.
It passes all 457 checks in 33 CPU s, with ``calibration_failure_reported`` = 1 and
``reset_unknown_outputs`` = 0. The first case of a run can differ a little from later copies of it,
so the model and logic benches keep their case order fixed (note "Model: the first case of a run
differs from later copies of it").

Loop bench
~~~~~~~~~~

A whole loop on transistors would take over an hour a corner. ``benches/loop.py`` therefore uses the
two-run form of the specification at N = 16. It prints the CPU seconds of each stage and
``full_run_estimate_min``, which prices the whole loop from the transistor run's CPU per simulated
nanosecond. The stages are:

1. Ring fit. The ring sweep finds the band that holds 5 GHz at mid-code, then a code and a slope.
2. Probes. The loop's own ring deck, with the supply grid and the divider, moves the code by secant
   steps until the next step is 4 LSB or less. The ring runs 0.2% fast in its first nanosecond and
   slows with a time constant of about 3 ns, which is why the full probe reads it from 7 ns. Kdco
   comes from two probes 16 LSB or more apart.
3. TDC fit. Seven reference cycles with the divided edge from 75 ps early to 75 ps late give the
   step, the offset and the TDC's idle state.
4. Settling run. The filter runs in Verilator through ``d_cosim`` with the second-order sigma-delta
   and the jump, the TDC is on transistors, and the DAC, ring, bank and divider are an XSPICE
   oscillator on the probe's line and a counter with the probe's delay. It starts 24 LSB fast of
   the preset with the divided edge 14 TDC steps late, so that the filter reads a ramp and jumps,
   and lasts 144 reference cycles. The jump comes with the edge up to 35 steps away (ff). KI rests
   from the ramp's reading until the proportional path has brought the phase within 2.5 steps, so
   the pull-in does not wind the integrator up, and lock comes by cycle 46 at every corner (CI),
   which leaves the 64-cycle window and a 32-cycle hold window after it.
5. Transistor run. Every analog block is on transistors, from the full probe's node voltages at the
   settling run's locked code, with the divided edge 14 steps later than the settled mean, for ten
   reference cycles.
6. Model. ``model_run.step_response`` runs the model around ``loop_filter`` from the same code and
   first error, on the probe's line and again with the line 5% steeper.

Lock means that the last 64 reference cycles of the settling run each have a phase error of at most
3 TDC steps and exactly 16 ring cycles. The locked rms comes from a hold window that starts once
every error stays within three standard deviations (or a quarter step, where wider) of the mean of
the last 32 cycles, and the window must hold 32 cycles or more. In the transistor run,
``check_count_right`` needs 16 ring cycles in every divided period, and ``check_correction_right``
needs the first code that answers a word (cycle 2) to move the way that word's error asks. The count
is per divided period because the phase slides by up to 50 ps while the loop pulls in the step (note
"Loop: ring count per reference period misread a sliding phase"). ``locked`` is 1 when the settling
run locked and both checks pass. When the settling run does not lock, the bench prints
``locked = 0`` and stops.

The spur is the largest reference harmonic in the period pattern of ph0 over the last eight
reference cycles, and the power is the supply's mean power over the same cycles. The power counts
every analog block and the logic's output cells, but not the filter, which runs in Verilator. Model
agreement fits g to each trajectory by least squares on e[k+1] - e[k] = b - g c[k]
(``oliphase/agreement.py``). ``model_error_pct`` is the difference of the transistor and model gains
in % of the smaller, and it is printed only when the model against itself at 1.05 g reads under 10%.

Every loop deck feeds vdd through a 1 ohm grid resistance with 20 pF of decoupling, both at their
corner's spread. The 1 ohm is an estimate from the stock ASAP7 power grid of the OpenROAD flow (M5
and M6 straps at a 5.4 um pitch), since the IP has no layout. Ring and transistor runs step at 4 ps
at most, 50 steps a ring cycle. Against 1 ps that reads the ring 0.15% slow and adds 0.02 ps rms to
its periods (release 0.1 transistor deck, tt), a hundred times below the 2 ps of periodic phase
modulation that a -30 dBc spur needs.

The loop bench is being rerun, and its figures are in the README. The rows it prints:

===================  =========================  ========================  ==========
Row                  Figure                     Limit                     Value
===================  =========================  ========================  ==========
``lock_typical``     ``loop.locked``            at least 1, tt            see README
``lock_corners``     ``loop.locked``            at least 1, every corner  see README
``spur``             ``loop.spur_dbc``          at most -30 dBc           see README
``power``            ``loop.power_mw``          at most 32 mW, tt         see README
``phase_step``       ``loop.phase_step_steps``  13 to 15 steps            see README
``model_agreement``  ``loop.model_error_pct``   at most 20%               see README
===================  =========================  ========================  ==========

Crossings and faults
~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs the shortest bench of each block once, outside CI, at the four crossings that
the corners leave out, and writes the document "Crossings". Its last run (29 runs, 32 CPU minutes,
schematic) finished every bench and met every row except the DAC carry rows, which miss at the
corners too (5.04 to 6.69 LSB and -1.19 to -1.94 LSB). At fast transistors with passives high the
DAC bench and the ring sweep once stopped without figures (notes "DAC bench: no operating point at
ff, -40 C with passives x1.2" and "Ring bench: the sweep gives up on band 15 at ff, -40 C with
passives x1.2"). Both were mended, and two rows of the configuration keep that crossing in CI
(``range_low_passives_high`` and ``dac_carry_nominal_passives_high``).

Each fault is a patch in ``tests/faults/`` with a ``[[fault]]`` entry in ``signoff/oliphase.toml``:

========================  ===============================  ===========================================
Fault                     Caught by                        Slip
========================  ===============================  ===========================================
``bias_filter_resistor``  ``cold_lock``, 6.40 us at every  Rf written 2k for 2meg, so the vbp pole
                          corner against 4.19, 4.47 and    moves from 8 kHz to 8 MHz
                          3.96 us
                          (model bench, CI)
``divider_modulus_bit``   ``divider_count``, 16 at every   cell 2 takes its modulus bit from n1 in
                          corner against 0 (divider, CI)   place of n2, so N = 12 divides by 8
``logic_jump_sign``       ``logic_bench``, 503 of 785      the computed jump's sign inverted, so it
                          checks failed against 0 (logic   doubles the frequency error it cancels
                          bench, CI)
========================  ===============================  ===========================================

Every wire load doubled
-----------------------

Nothing analog is drawn yet, so we stand in for layout by doubling the load on every local net
(``cwire`` from 0.15 fF to 0.3 fF) and rerunning the ring, the phases, the TDC, the model and the
loop at every corner. ``make wire2`` does this through ``signoff sim`` and writes the document
"Doubled wire load" with every figure and row it read, failures included. Only the specification's
stretch row on 5.0 GHz at ss (``range_high_wire2_slow``) runs in CI. In the table, nominal figures
come from the CI run of ``signoff run`` and doubled ones from ``make wire2``, all on the schematic,
with the ring at the worse of its two temperature ends.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt nominal
     - tt doubled
     - ss nominal
     - ss doubled
     - ff nominal
     - ff doubled
   * - fmin, band 15 at code 0 (GHz)
     - 1.41
     - 1.41
     - 1.01
     - 1.01
     - 2.05
     - 2.05
   * - fmax, band 0 at code 1023 (GHz)
     - 6.5
     - 6.38
     - 5.57
     - 5.46
     - 7.61
     - 7.49
   * - least band overlap (%)
     - 57.5
     - 63.8
     - 32.1
     - 37.1
     - 98.3
     - 107.3
   * - worst phase spacing error (ps)
     - 2.51
     - 2.53
     - 2.26
     - 2.26
     - 2.81
     - 2.79
   * - rms phase spacing error (ps)
     - 0.941
     - 0.949
     - 0.9
     - 0.913
     - 0.961
     - 0.968
   * - jitter estimate (ps)
     - 2.76
     - 3.31
     - 3.67
     - 4.47
     - 2.17
     - 2.51
   * - largest jitter term (ps)
     - DAC quantization, 2.35
     - DAC quantization, 2.95
     - DAC quantization, 3.26
     - DAC quantization, 4.11
     - DAC quantization, 1.84
     - DAC quantization, 2.17
   * - TDC step (ps)
     - 5.6
     - 6.93
     - 7.82
     - 9.81
     - 4.12
     - 4.97
   * - TDC range (steps)
     - 17.1
     - 17.2
     - 16.8
     - 17.1
     - 17.2
     - 16.9
   * - Kdco at 5 GHz (MHz/LSB)
     - 1.31
     - 1.27
     - 1.13
     - 1.09
     - 1.33
     - 1.34
   * - loop lock
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - lock time (ns)
     - 92.8
     - 73.6
     - 73.6
     - 73.6
     - 198.4
     - 73.6
   * - locked rms (ps)
     - 0.48
     - 0.552
     - 0.566
     - 0.593
     - no hold window
     - 0.422

The ring barely moves. Each ring node already carries its 6 fF node capacitor, the band bank and
the buffers' gates, about 7.8 fF in all by the shift of fmax, so 0.15 fF more costs 1.6 to 1.9% of
fmax and almost nothing at fmin, where the bank dominates. Band 0, with the least bank
capacitance, slows the most, so its step to band 1 shrinks and the overlap between the two, the
least of all pairs, grows. The phase spacing moves by at most 0.03 ps, because every
node gets the same extra load and the spread comes from device mismatch, not from wire.

The TDC moves most. Its step grows by 21 to 25%, because the wire is still about a fifth of a tap's
load with three fins at 30 nm. The range in steps holds, and code 0 stays within 0.84 to 1.13
steps wide at both loads. The loop gain g follows the step and the trim rescales Kp and KI, so the
bandwidth and peaking hardly move. The jitter grows by 0.3 to 0.8 ps. Its largest term at every
corner and load is the DAC's quantization, and that term grows about as much as the step (2.35 to
2.95 ps at tt), because the locked loop dithers its phase over about one TDC step and its code with
it. At ss the jitter passes the stretch limit of 4 ps but stays inside 5 ps. Kdco falls by 3% at tt
and ss with the ring's load. Lock is counted within 3 TDC steps, so with the larger step the
settling run counts lock earlier (73.6 ns at every corner against 92.8 ns at tt and 198 ns at ff).
Spur, power and model agreement move by at most 1.2 dB, 2% and 3.4 points.

With the line of release 0.2 (one fin at 20 nm) the step at doubled load was 10.6 ps at tt and
17.5 ps at ss in the loop bench's own TDC fit, and the settling run did not lock at tt or ss. The
saved TDC words showed every cycle saturated with the wrong lead bit. The PFD held a divided edge
from the period before, because the bench's 14-step phase step (149 ps at tt) came after the PFD's
reset had released (note "Loop: no lock with every wire load doubled"). With the present line the
step is 99 ps at tt and 137 ps at ss, inside that window, and the loop locks at every corner.

Margin
~~~~~~

The tuning curves give the margin for layout at the slow corner. At ss and 125 C band 0 reaches
5.569 GHz at code 1023 (ring bench, CI), so the ring may run at 0.898 of its bare schematic speed,
10.2% slower, before 5.0 GHz is lost. With every wire load doubled it reaches 5.464 GHz, which leaves
0.915 of that speed. At -40 C the margin is larger (5.943 and 5.823 GHz). Read as a load that slows
the ring as 1/C, the same shift says that each ring node could take about 0.9 fF more before the
slow corner loses 5.0 GHz. A drawn ring that runs below 0.898 of its schematic will therefore miss
5.0 GHz at ss unless its node capacitor gives way. The 6 fF node capacitor is that reserve, because
it sets the top of band 0 and can shrink by the parasitic capacitance that extraction finds. Band 15
at code 0 sits at 2.05 GHz at ff, 18% below 2.5 GHz, so a ring made 10% faster that way would still
cover the bottom of the range.

Open
----

What is not met or not built yet stands in ``signoff/pending`` with its reason. For the design, the
main items are the DAC's major carry, the logic's OpenROAD flow, and the register map, C driver and
datasheet. The loop bench starts its settling run with a stale divided edge in the PFD, which the
product's restart avoids, and the margin of its phase step against the PFD's release is in the note
"Loop: no lock with every wire load doubled".
