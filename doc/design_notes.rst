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
``benches/mlmargin.sp``, one row with its search-line drivers, en_gen and ml_first, in the
clean-clone CI run of commit c0ed36b; match_frac is the highest and miss_frac the lowest of the 20
mismatch samples; SL edge is from the rising clock edge to line 0 at 0.9 VDD, with four drivers on
the select clock):

======== ======= ============ ============= ============
corner   t1st ns match_frac   miss_frac     SL edge ns
======== ======= ============ ============= ============
tt       0.509   7.5e-6       0.898         0.43
ss_cold  0.949   2.0e-4       0.925         0.68
ff_hot   0.408   4.6e-5       0.872         0.31
sf_cold  0.823   9.5e-6       0.940         0.54
fs_hot   0.430   3.1e-6       0.816         0.38
======== ======= ============ ============= ============

fs_hot is the tightest corner for the miss, as the cell study found. T1st at ss_cold is inside
the 1.2 ns limit and the 1.0 ns design target.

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
three four-device local chains of the cell's 0.3 um match devices, their feet on the row's foot line
and the estimated wires of the row)

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - budget
   * - en rise to the nearest local line's sense (ns)
     - 0.47
     - 0.91
     - 0.33
     - 0.72
     - 0.38
     - 1.4
   * - en rise to ML1 at 0.9 VDD (ns)
     - 0.25
     - 0.39
     - 0.18
     - 0.30
     - 0.23
     - 1.0
   * - missed local line during the next key's charge sharing (VDD)
     - 0.85
     - 0.85
     - 0.82
     - 0.88
     - 0.82
     - above 0.75

Write path (``benches/unit/write.sp``): the word line rises in 0.13 ns (10 to 90 %) and a cell flips
0.29 to 0.34 ns after the clock edge at sf_cold, against 1 ns.

Search-line drivers and en (``benches/unit/sl_en.sp``: en_gen with its replica, 17 drivers on the
select clock with every line switching at every edge into 30 fF, and 40 fF of row gates on en). en
falls one AOI22 and one inverter after each clock edge and rises when the replica line of the new
phase crosses the AOI22's threshold. Figures are for the rising and the falling clock edge, in ns
after the clock pin's edge; a line has settled at 0.9 VDD (or 0.1 VDD when falling).

.. list-table::
   :header-rows: 1

   * - corner
     - en falls
     - en low ahead of the first line's mid-swing
     - slowest line settled
     - en rises
     - en rise after the slowest line
   * - tt
     - 0.19 / 0.16
     - 0.17 / 0.21
     - 0.45 / 0.47
     - 0.60 / 0.60
     - 0.15 / 0.13
   * - ss_cold
     - 0.30 / 0.25
     - 0.26 / 0.34
     - 0.70 / 0.73
     - 0.93 / 0.94
     - 0.23 / 0.21
   * - ff_hot
     - 0.13 / 0.11
     - 0.13 / 0.16
     - 0.32 / 0.33
     - 0.44 / 0.43
     - 0.11 / 0.10
   * - sf_cold
     - 0.23 / 0.19
     - 0.23 / 0.28
     - 0.56 / 0.57
     - 0.76 / 0.74
     - 0.20 / 0.17
   * - fs_hot
     - 0.17 / 0.15
     - 0.14 / 0.19
     - 0.39 / 0.42
     - 0.53 / 0.53
     - 0.13 / 0.11

So en is low before any line reaches mid-rail and rises 0.10 to 0.23 ns after the slowest line has
settled. The plan's budgets of 0.35 ns for the line and 0.45 ns for en are met only at ff_hot: the
line settles at 0.73 ns and en rises at 0.94 ns at ss_cold, which leaves the local evaluation
1.3 ns of a 2.25 ns transition against its 1.4 ns budget plus sense.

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
   1 um to 0.7 um and the keeper shortened from 0.5 um to 0.2 um, which held 0.80 VDD at tt and 0.76
   VDD at ff_hot on the row bench of that time. That bench modelled the chains with 0.4 um devices
   and short wires; see the next two entries.

Local chains that lost to their keeper at ss_cold
   The whole-macro search bench answered every search wrong at ss_cold and sf_cold while tt, ff_hot
   and fs_hot were right. With the cell's own 0.3 um match devices in the row bench, a matching
   chain of four never pulled its local line below the sense threshold at ss_cold against the
   0.15/0.2 um keeper: the row bench had used 0.4 um devices and hid it. The keeper is now
   0.15/1.0 um, and the row bench models the chains with the cell's devices and the row's wires.
   At ss_cold the nearest chain's sense then fires 0.91 ns after en.

Chain feet at the row end
   With the weaker keeper a missed line fell to 0.61 VDD at ff_hot during the next key's charge
   sharing. The feet sat in lg_match at the row end, so each chain's ground end hung on a wire of
   4.8 to 9.6 fF back to it, discharged in every evaluation. The three feet now sit in the row
   beside each chain's ground-end cell, driven by one foot line (win) from lg_match; the missed
   line holds 0.82 VDD at ff_hot and fs_hot and 0.85 VDD or more elsewhere.

en rising half a nanosecond after the lines
   en rose 1.23 ns (rising edge) and 1.37 ns (falling edge) after the clock at ss_cold, 0.52 to
   0.64 ns after the slowest line had settled: a high-threshold inverter on the replica line, a NOR
   with init, an inverter with a fan-out of 28 and a series PMOS pair on the en wire each took their
   share. en is now an AOI22 of clk, its inverse and the two replica lines, with one wide inverter
   on the en wire; init idles the replica driver, which holds en low; and two gate capacitors of
   3 by 1 um on the replica lines set the margin, so that they cross the AOI22's threshold after
   the real lines are at 0.9 VDD. en rises at 0.93 ns at ss_cold, 0.10 to 0.23 ns after the slowest
   line. It now falls one AOI22 and one inverter after the edge, 0.25 to 0.30 ns at ss_cold, which
   is still 0.26 ns or more ahead of the first line's mid-swing. A first AOI22 of 1.2 um series
   pairs into a 12/6 um inverter let en fall 0.36 ns after the edge at tt, after the first line had
   passed mid-rail: the Miller charge of the wide inverter held en_n near 0.8 V. The AOI22 now has
   4 um PMOS and 2 um NMOS pairs into a 10/5 um inverter.

A fragile operating point in the row benches
   Three of the hundred mismatch runs of the match-line margin bench (two at ss_cold, one at
   sf_cold) failed their operating point after the en_gen change. The row decks now add a 1 TOhm
   shunt on every node (``.options rshunt``), which adds 1 pA a volt; the failed ss_cold sample,
   rerun with it, converged and gave miss_frac 0.937, and in the CI run of commit c0ed36b all
   100 samples converged.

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
   because ngspice rejected a time point after the digital side had moved on. The decks keep a
   20 ps step; they set reltol = 1e-3 (signoff's own options set 1e-4), which halved the run
   time of the whole macro.

A rate read from sampled edge times
   search_rate read 399.71 Msearch/s at sf_cold and fs_hot with every fast key answered one
   transition apart, because the co-simulation sees the clock edges in 10 ps steps and the rate
   was the number of fast intervals over their summed times. The scoreboard now counts the
   transitions between strobes and multiplies them by half the clock period averaged over the run
   and rounded to the 10 ps step; it still prints the timed figure as fast_msps_timed.

Time reversal messages of the Icarus shim
   In the clean-clone CI run of commit c0ed36b, ngspice's Icarus shim printed 'Error: time
   reversal' 15 to 42 times in each whole-macro run at ss_cold and sf_cold and once in the wake
   runs at tt and fs_hot: ngspice rejected a time point after the Verilog side had advanced past
   it by more than its 10 ps step (the 20 ps maximum step cut back by ngspice). The shim waits for
   ngspice to catch up and the run goes on; the scoreboards in those runs found every search right.
   signoff voids a run whose log carries an error, so search and hazard at ss_cold and sf_cold and
   wake at four corners gave no value, and those rows stood in the pending list until the fix below.
   The wake deck of that CI run at tt, stopped at 22 ns, printed the one message at 16.68 ns with
   its 20 ps maximum step and none with a 9 ps maximum step, at 1.43 times the analysis time.

   Cause: ngspice advances the Verilog side only at time points it has accepted, but when the
   Verilog side makes an output inside that step (the controller's clock to output, the bench's
   timed rst and sleep), d_cosim cuts the step back to the output. If the shortened step then
   fails, ngspice lands more than the 10 ps Verilog step behind the Verilog side. The messages
   sit at such outputs (20.56 and 25.57 ns in the power deck at tt with a 50 ps maximum step).

   Fix: d_cosim's output delay is 50 ps and no step is longer than 45 ps, so every output falls
   within the delay of the time point that found it and is passed on without a cut. The 50 ps are
   taken off the controller's modelled clock to output and off the bench's timed rst and sleep
   changes, so they reach the pins at the same times as before; a reset released at an edge now
   reaches the pins 50 ps after it. The adc and dac bridges keep their 1 ps and 20 ps. ngspice
   also lowers trtol from 7 to 1 when a deck holds XSPICE devices; the decks keep 7 through
   xtrtol. Power deck at tt, first 30 or 40 ns, three to six runs on the machine at once:

   ==================================================  ========  ========  =========
   Step bound and options                              Analysis  Rejected  Reversals
   ==================================================  ========  ========  =========
   20 ps, trtol 1, output delay 1 ps (before), 30 ns   583 s     358       0
   9 ps, trtol 1, 30 ns                                766 s     123       0
   9 ps, trtol 7, 30 ns                                737 s     4         0
   10 ps, trtol 7, 30 ns                               639 s     4         0
   50 ps, trtol 7, output delay 1 ps, 40 ns            360 s     201       6
   50 ps, trtol 7, output delay 50 ps, 40 ns           340 s     189       0
   ==================================================  ========  ========  =========

   A step bound under the Verilog step would have cost about three times the analysis time of the
   50 ps bound. In the clean-clone CI run of commit cfa29bf no run printed the message, every
   scoreboard answered every search right, and the whole-macro runs took 1035 to 1389 s each
   (search 1275 s, hazard 1159 s, wake 1124 s, power 1389 s at tt), half of what they took before.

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

ngspice's analysis time of each bench at tt (sleep: ff_hot, its only corner), from the clean-clone
CI run of commit c0ed36b, in which up to eight runs shared the eight cores, one thread each:

========================== ============= =============== ================
bench                      simulated     analysis time   runs in CI
========================== ============= =============== ================
search, 5 ns clock         125 ns        2925 s          5 corners
search, 4 ns clock         100 ns        2542 s          tt (rate500)
hazard                     140 ns        2855 s          5 corners
wake                       135 ns        2724 s          5 corners
power (rerun, see below)   160 ns        2927 s          tt
sleep                      50 ns         758 s           ff_hot
t1st                       15.2 ns       82 s            5 corners
mlmargin                   10.2 ns       65 s a sample   20 samples x 5
========================== ============= =============== ================

The whole-macro runs took 41 to 50 minutes each, about twice the 25 minutes of the first
estimate, and that CI run took 137 minutes in all (other simulations shared the machine for its
first 35 minutes): over the 30-minute aim and over the 120-minute limit, and far beyond both on 2
cores. The power run was stopped at its 60-minute time-out; rerun alone with ``signoff sim``
(while up to five hazard runs of the CI still shared the machine) it took 49 minutes and gave
0.778 mW. The whole-macro benches now have 90 minutes. DR10 stays open: the whole-macro decks
must get much faster (fewer simulated nanoseconds, or a lighter co-simulation) before CI can meet
its aim.
