Design notes
============

These notes keep the reasons behind the first cut: the cell choice, the figures of each block from
its own bench, the design failures met on the way with their causes and fixes, and the CPU time of
every bench. Every figure names the deck that made it. All figures here are from schematics
(transistors with the kit's junction areas and estimated wire loads); the array is not drawn yet.

Cell choice
-----------

The first segment is a NAND chain of four 9T cells. The choice between NMOS and PMOS pass devices
sets how strongly node b follows the search line, and so both the evaluate time and how well a
mismatched ground-end bit stays off.

Threshold against channel length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Thresholds were taken at constant current (100 nA x W/L, \|Vds\| = 50 mV, W = 1 um) with the deck
``benches/study/vt_length.sp``. Vt falls with length for both devices, faster for NMOS.

======== ============ ============ ============ ============
L (um)   ss_cold n/p  sf_cold n/p  fs_hot n/p   ff_hot n/p
======== ============ ============ ============ ============
0.13     0.55 / 0.57  0.52 / 0.46  0.38 / 0.44  0.35 / 0.33
0.25     0.44 / 0.49  0.41 / 0.42  0.25 / 0.39  0.22 / 0.31
0.50     0.37 / 0.46  0.34 / 0.39  0.19 / 0.36  0.16 / 0.29
1.00     0.33 / 0.45  0.30 / 0.37  0.15 / 0.35  0.13 / 0.27
======== ============ ============ ============ ============

Candidates on one row
~~~~~~~~~~~~~~~~~~~~~

Each candidate was built as one first-segment row (four cells, precharge, keeper, sense inverter
and a gate load on ml1s) in ``benches/study/cell_row.sp``. The search lines come from 80 ps ramps
through 500 ohm into 20 fF, with the rising line 100 ps after the falling one as the
break-before-make pair gives. T1st is the time from the search line at 0.5 VDD to ML1 at 0.1 VDD
with all four bits switching to a match. The hold figure is the lowest ML1 over the 2.25 ns
transition when the precharge key missed only on bit 3 and the evaluated key misses only on bit 0,
which is the worst case: the internal chain nodes start at ground and the ground-end b leaves the
rail while the upper bits turn on. C(sl) is the charge one search line delivers into one cell on a
rising edge, divided by VDD.

============================== ========= ====== ====== ====== ======
candidate                      figure    ss_c   sf_c   fs_h   ff_h
============================== ========= ====== ====== ====== ======
NMOS pass 0.3/0.13             T1st ns   none   none   0.91   0.74
NMOS pass 0.3/0.5              T1st ns   none   none   0.69   0.59
                               hold VDD  0.99   0.99   0.95   0.94
PMOS pass 0.15/0.35            T1st ns   0.62   0.56   0.34   0.34
                               hold VDD  0.87   0.90   0.13   0.58
PMOS pass 0.15/1.0             T1st ns   0.82   0.74   0.50   0.48
                               hold VDD  0.74   0.82   0.00   0.00
PMOS pass 0.3/0.13             T1st ns   0.56   0.51   0.30   0.29
                               hold VDD  0.90   0.92   0.65   0.78
PMOS pass 0.4/0.13, 4 fF on    T1st ns   0.95   0.84   0.45   0.43
ML1, keeper 0.15/0.7           hold VDD  0.95   0.95   0.85   0.89
============================== ========= ====== ====== ====== ======

"none" means ML1 never reached 0.1 VDD in the transition. C(sl) is 0.8 to 1.3 fF a cell for the
minimum-length devices and 1.8 to 2.6 fF for the 0.5 um NMOS and 1 um PMOS pass devices.

NMOS pass devices hold a miss well but leave a matched b too low to discharge ML1 at the cold
corners, even at 0.5 um. PMOS pass devices evaluate fast everywhere. Their weakness is the moment
after the edge: a ground-end b that was matched falls towards \|Vtp\| only as fast as its pass
device can pull it, while the upper bits already conduct. A longer pass device makes this worse,
not better, because its lower \|Vtp\| is outweighed by its weaker pull-down, so the miss is lost at
fs_hot. Minimum length and a wider device (0.4 um) bring b down fastest.

Choice
~~~~~~

The cell uses PMOS pass devices of 0.4/0.13 um and a 0.3/0.13 um match device. ML1 carries a
gate capacitor (NMOS 0.6/0.5 um) besides its wire, and the keeper is a 0.15/0.5 um PMOS, which
holds the miss above 0.75 VDD at fs_hot and keeps T1st under 1.2 ns at ss_cold. Note that the
plan expected a longer-channel PMOS pass device; the row figures above are why minimum length
was chosen.

With this cell the row benches give, from the schematic (``benches/t1st.sp`` and
``benches/mlmargin.sp``, one row with its search-line drivers, en_gen and ml_first; the miss and
match figures are of the nominal run):

======== ======= ============ ============= ============
corner   t1st ns match_frac   miss_frac     SL edge ns
======== ======= ============ ============= ============
tt       0.570   2.3e-5       0.908         0.54
ss_cold  1.055   3.2e-4       0.933         0.85
ff_hot   0.444   1.1e-5       0.884         0.39
sf_cold  0.895   2.2e-5       0.941         0.67
fs_hot   0.482   1.7e-5       0.848         0.48
======== ======= ============ ============= ============

Twenty mismatch samples move miss_frac from 0.883 to 0.924 at tt and from 0.789 to 0.880 at fs_hot,
the tightest corner. T1st at ss_cold is inside the 1.2 ns limit but above the 1.0 ns design target,
and it trades against the hold capacitor and keeper that fs_hot needs.

Blocks
------

Each block was first proven on its own deck in ``benches/unit`` with kit standard cells or
series-resistor sources at its inputs and its real next stage as load. The figures are from
``signoff sim`` of those decks.

DETFF (``benches/unit/detff.sp``: four flip-flops on one row clock leaf, chained as mlr1, ff1, ff2)

The flop has 22 transistors: a local clear inverter, two clocked-inverter latches of opposite phase
and two clocked inverters that drive q from whichever latch is closed. The latch nodes are dynamic
while closed, which is safe because the core clock never stops while a flop holds state (init
clears every flop whenever the clock gate is shut).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - clk pin to q, worst of four edge and data cases (ns)
     - 0.243
     - 0.396
     - 0.178
     - 0.330
     - 0.218
   * - energy a cycle a flop, random data (fJ)
     - 17.6
     - 13.7
     - 22.8
     - 14.1
     - 21.9
   * - closed latch node held low after 2.75 ns (V)
     - 0.12
     - 0.10
     - 0.13
     - 0.10
     - 0.13

The energy meets the 20 fJ budget of DR11 at tt. The clk-to-q figure includes the row's
two-inverter clock leaf.

Row logic (``benches/unit/row_logic.sp``: ml_first, self_prech and lg_match with a modelled ML1 and
three four-device local chains)

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - budget
   * - en rise to local sense, evaluate and sense (ns)
     - 0.49
     - 1.34
     - 0.33
     - 1.5
   * - en rise to ML1 at 0.9 VDD (ns)
     - 0.25
     - 0.48
     - 0.18
     - 1.0
   * - missed local line during the next key's charge sharing (VDD)
     - 0.80
     - 0.85
     - 0.76
     - above 0.75

Write path (``benches/unit/write.sp``): the word line rises in 0.13 ns (10 to 90 %) and a cell flips
0.29 to 0.34 ns after the clock edge at sf_cold, against 1 ns.

Search-line driver and en (a study deck with the full select-clock and column loads: 17 drivers on
the select clock, one real 16-cell column, 32 um of gate on en). en falls straight from the clock,
and rises only once a replica column of 16 written cells a line has switched. Figures are for the
rising and the falling clock edge, in ns after the edge.

.. list-table::
   :header-rows: 1

   * - corner
     - en falls
     - first line moves
     - en rises
     - rise margin over the slowest line
     - line at 0.9 VDD (rising edge)
   * - tt
     - 0.08 / 0.15
     - 0.31 / 0.33
     - 0.77 / 0.88
     - 0.32 / 0.45
     - 0.44
   * - ss_cold
     - 0.12 / 0.23
     - 0.50 / 0.53
     - 1.23 / 1.37
     - 0.52 / 0.69
     - 0.68
   * - ff_hot
     - 0.06 / 0.11
     - 0.22 / 0.24
     - 0.56 / 0.63
     - 0.23 / 0.32
     - 0.33
   * - sf_cold
     - 0.10 / 0.18
     - 0.40 / 0.42
     - 0.98 / 1.06
     - 0.41 / 0.52
     - 0.55
   * - fs_hot
     - 0.07 / 0.14
     - 0.27 / 0.29
     - 0.68 / 0.82
     - 0.28 / 0.43
     - 0.39

So en is low before any line moves and rises at least 0.22 ns after the slowest line has settled.
The plan's budgets of 0.35 ns for the line and 0.45 ns for en are not met at the slow corners: the
line reaches 0.9 VDD at 0.68 ns and en rises at 1.23 ns at ss_cold, which leaves the local
evaluation about 1.0 ns of a 2.25 ns transition.

Gated rail (``benches/unit/vddv_load.sp``): the core presents 2.1 pF on VDDV (small-signal, mean of
five rail levels), so with the controller's estimated 5 pF the header charges about 7.1 pF.

Power controller (``benches/unit/pwr_ctrl.sp``, 7.1 pF and 1.2 kOhm on VDDV):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - sleep fall to VDDV at 0.95 VDD (ns)
     - 2.16
     - 3.59
     - 1.47
     - 2.59
     - 1.92
   * - peak in-rush (mA)
     - 6.15
     - 3.54
     - 9.23
     - 4.98
     - 8.63
   * - least margin from VDDV good to init release (ns)
     - 1.22
     - 0.10
     - 1.76
     - 0.93
     - 1.38
   * - VDDV drop awake at about 1 mA (mV)
     - 15.8
     - 17.9
     - 13.4
     - 13.6
     - 17.9

init is released at the second clock edge after power-down ends, for sleep falling just after or
just before either clock edge. The 2 ns rail rise of the plan is met only at the fast corners: the
header's current at ff_hot is about 2.6 times that at ss_cold, so with in-rush held under 10 mA at
ff_hot the rail needs 3.6 ns at ss_cold, which still ends before init is released. In power-down
at ff_hot the controller draws 0.55 uA with the clock running, 0.44 uA of it through the header.

Design failures
---------------

Each entry is a failure met while building the first cut, its cause and its fix.

DETFF clock-to-output too slow
   Clock-to-output was 0.24 to 0.34 ns at tt because the row's second clock inverter gave an 85 ps
   slope into four flops. The leaf inverters were widened (0.8/0.4 um and 1.2/0.6 um), which gives
   0.18 to 0.29 ns. A wider output-select PMOS gained under 20 ps for 1 fJ and was not kept.

Charge sharing on a missed local line
   A local line that missed fell to 0.71 VDD when the next key turned its chain on with the foot off,
   because the foot junction and the chain nodes had been discharged. The foot was narrowed from
   1 um to 0.7 um and the keeper shortened from 0.5 um to 0.2 um, which holds 0.80 VDD at tt and 0.76
   VDD at ff_hot. A keeper of 0.13 um stopped the line from evaluating at ss_cold, so 0.2 um is the
   compromise between the two corners.

Strong header on in power-down
   The strong header's gate logic was wired as a NAND where a NOR was meant, so the header stayed on
   in sleep and drew 1.7 mA. The gate was rewired as a NOR.

Clamp too weak
   A 2 um clamp took about 40 ns to empty the gated rail and left the rail's level-sense inverter at
   mid-rail, drawing current in power-down. The clamp is 10 um wide.

A gap after every directly loaded key
   The controller loaded a key straight into the launch register only when no key had been shown in
   the last three transitions, so the key that followed a directly loaded one went through the queue
   and was shown one transition late. Every burst of searches then started with a 5 ns interval,
   which the search bench counts as a slow key (fast rate 367 Msearch/s at the logic level). The
   direct load is now allowed whenever the queue is empty and no issue is scheduled, with the same
   nibble check against the last three shown keys that the queue uses.

en falling after the lines had started to move
   The first en_gen took both edges of en from its replica, so en fell 0.29 to 0.56 ns after the
   clock edge, when the search lines were already moving, and the local window of DR2 stayed open.
   en is now pulled low straight from the clock (from clk for the rising edge, from one inverter
   for the falling edge) and only its rise waits for the replica.

A fragile operating point at ss_cold
   With the reworked en_gen the row benches' operating point at ss_cold stopped converging. The
   cause is not one fault: nodes that only leakage holds at DC (a closed DETFF latch node, the
   replica cells' compare nodes) leave Newton's method nearly singular, and a change of sizes in
   en_gen, a probe resistor on one such node, or even a different set of measures tipped it either
   way. The present en_gen converges at every corner in the runs listed here; the whole-macro
   benches avoid the question by starting from ``uic``.

Wide single-finger devices
   The kit's model gives a single very wide finger far too little current: one 40 um PMOS finger
   gave 3.6 mA where ten fingers of 4 um give 8.2 mA, and the header's off-state leakage came out
   a hundred times low. The header, clamp and the wide drivers of the power controller are drawn
   with ``ng=`` fingers of 4 um or less.

A runt clock pulse at power-down entry
   The power-down state was set as soon as sleep and idle were both high. idle rises just after a
   clock edge, so the state could cut a high phase of the gated clock to 0.35 ns. The state is now
   set only while clk is low, and the gated clock's last high phase is a full 2.5 ns.

Whole-macro operating point
   The operating point of the whole macro was still in gmin stepping after 45 minutes. The
   whole-macro decks start the transient from the preset words with every other node at 0 V
   (``uic``); the reset at the start of every scenario settles the logic.

A larger time step with the co-simulation
   A maximum step of 100 ps with reltol = 1e-3 stopped with a time reversal in the Icarus shim,
   because ngspice rejected a time point after the digital side had moved on. The decks keep 20 ps
   and reltol = 1e-4.

A supply node that ngspice read as a parameter
   The first whole-macro runs answered every search with a miss, although the result strobes came
   at the right edges. ngspice expanded the node VDD inside cam_core as the corner parameter vdd,
   so every always-on block in it hung on a separate, unpowered node: the stored words and ML1 sat
   near 0.48 V. The node was found in ngspice's expanded listing. cam_core now names its supplies
   vpwr, vgated and vgnd; the blocks below it keep VDD and VSS, which ngspice expands correctly.
   The gated-rail capacitance figure above was measured before this fix and only bounds the rail
   from below.

Two Icarus simulations in one ngspice run
   The bench and the controller were first two d_cosim instances, each with its own Icarus
   simulation. ngspice connected the second instance to the first one's design and reported 69
   outputs against 0. Both now run as one Icarus design (``benches/macro_bench.sv``).

A deck with no output line
   ngspice in batch mode refuses a deck that has no ``.meas``, ``.print`` or ``.plot`` line, even when
   the co-simulation prints the figures. Each whole-macro deck measures the lowest gated rail.

CPU time
--------

CPU_TIME
