Design notes
============

These notes keep the reasons behind the first cut: the cell choice, the figures of each block from
its own bench, the design failures met on the way with their causes and fixes, and the CPU time of
every bench. Every figure names the deck and the run that made it. The array (cam_row and
cam_array) is drawn, and since commit c6f9bf0 every bench that holds it simulates its extracted
netlist (transistors with the drawn junction areas and the extracted capacitance); the blocks
around it stay schematics with the kit's junction areas and estimated wire loads. Figures from
runs before that commit are from schematics throughout and say so.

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

With this cell the row benches give the figures below, from the schematic. Both decks include one
row fixture (``benches/row.inc``): the clock at 45 % duty through a kit buffer, en_gen, the four
first-segment search-line drivers with the column loads of the other fifteen rows, the row, ml_first
on ml1s and self_prech driving pre_n from the word's own flip-flops. A word is therefore precharged
by its own self-precharge three transitions after a hit and released by en at the next edge, as in
the macro. ``benches/t1st.sp`` times a full match right after that precharge, with all bits flipped,
bit 0 flipped or the lines idle during the precharge, and reports the worst.
``benches/mlmargin.sp`` takes match_frac at the capturing edge of a full match and miss_frac as the
lowest ML1 through the capturing edge of a miss on bit 0, evaluated right after the word's own
precharge with bit 3 flipped on the lines during it (the chain nodes then start at ground).
match_frac is the highest and miss_frac the lowest of 20 mismatch samples; SL edge is from the rising
clock edge to line 0 at 0.9 VDD. Figures are from the clean-clone CI run of commit 3cf296f.

======== ======= ============ ============= ============ ==========
corner   t1st ns match_frac   miss_frac     SL edge ns   en ns
======== ======= ============ ============= ============ ==========
tt       0.512   6.6e-6       0.900         0.45         0.60
ss_cold  0.925   2.7e-4       0.929         0.71         0.94
ff_hot   0.411   3.9e-5       0.868         0.33         0.44
sf_cold  0.818   8.1e-6       0.943         0.57         0.76
fs_hot   0.433   4.1e-6       0.817         0.40         0.53
======== ======= ============ ============= ============ ==========

fs_hot is the tightest corner for the miss, as the cell study found. T1st at ss_cold is inside
the 1.2 ns limit and the 1.0 ns design target. Before the fixture was shared, the decks drove pre_n
from a kit NAND2 and a timed source; against the CI run of commit c0ed36b on those decks, T1st moved
by 3 to 24 ps and the worst miss by less than 0.01 VDD.

Blocks
------

Each block was first proven on its own deck in ``benches/unit`` with kit standard cells or
series-resistor sources at its inputs and its real next stage as load. The figures are from
``signoff sim`` of those decks.

DETFF (``benches/unit/detff.sp``: four flip-flops on one row clock leaf, chained as mlr1, ff1, ff2,
and a row of its own whose clock stops for 10 us high and then 10 us low; ``benches/unit/detff_setup.sp``:
data arriving 200 ps down to 20 ps before each edge)

The flop has 34 transistors: a local clear inverter, two clocked-inverter latches of opposite phase,
two clocked inverters that drive q from whichever latch is closed, and for each latch a minimum
keeper inverter with a clocked feedback stack that holds the latch node while it is closed. The
keeper inverter follows its node while the latch is open, so closing the latch starts no fight, and
the feedback's pull-down shares the input's clear device, so the clear still wins. Every flop
therefore holds its state with the clock stopped in either phase.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - clk pin to q, worst of four edge and data cases (ns)
     - 0.267
     - 0.434
     - 0.194
     - 0.364
     - 0.235
   * - energy a cycle a flop, random data (fJ)
     - 20.5
     - 15.8
     - 27.0
     - 16.3
     - 25.6
   * - q through 10 us stops high and low, least distance from the wrong rail (VDD)
     - 0.9998
     - 0.9997
     - 0.9998
     - 0.9997
     - 0.9998
   * - setup at the row clock pin, worst of both edges and data directions (ps)
     - 51
     - 92
     - 41
     - 62
     - 41

The keepers cost 3 fJ a cycle at tt (17.6 fJ before) and 20 to 40 ps of clk-to-q, most of it in the
row clock leaf, which now carries four more minimum gates a flop. The clk-to-q figure includes the
leaf's two inverters. The setup is longest for falling data at a falling edge, where latch b's node
falls through two minimum NMOS devices in series. Under mismatch (20 samples at ss_cold, the row
``detff_setup``) it stays between 81 and 109 ps, against a bound of 150 ps: the timing budget gives
the ML1 sense and the first-segment flip-flop's setup 0.4 ns of the 2.25 ns transition. Figures
are from ``signoff sim`` of the two decks at the five corners on commit e28bafd. The macro's power
at tt went from 0.778 mW (CI run of commit cfa29bf) to 0.801 mW (CI run of commit 3cf296f); between
the two came the keepers of all 68 flops (four a word and four in the output stage) and the
bench's clock gate, against the 1 mW limit.

Row logic (``benches/unit/row_logic.sp``: ml_first, self_prech and lg_match with a modelled ML1 and
three four-device local chains of the cell's 0.3 um match devices, their feet on the row's foot line
and the estimated wires of the row; ``signoff sim`` at the five corners without mismatch on commit
3cf296f)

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
     - 0.49
     - 0.90
     - 0.34
     - 0.73
     - 0.40
     - 1.4
   * - en rise to ML1 at 0.9 VDD (ns)
     - 0.24
     - 0.36
     - 0.17
     - 0.29
     - 0.21
     - 1.0
   * - slowest local sense ahead of the foot's turn-off (ns)
     - 1.34
     - 0.62
     - 1.59
     - 0.91
     - 1.49
     - above 0
   * - missed local line during the next key's charge sharing (VDD)
     - 0.83
     - 0.86
     - 0.80
     - 0.86
     - 0.79
     - above 0.75
   * - the same, above its sense's trip point (VDD)
     - 0.31
     - 0.35
     - 0.28
     - 0.32
     - 0.30
     - above 0

Write path (``benches/unit/write.sp``): the word line rises in 0.13 ns (10 to 90 %) and a cell flips
0.29 to 0.34 ns after the clock edge at sf_cold, against 1 ns.

Search-line drivers and en (``benches/unit/sl_en.sp``: en_gen with its replica, 17 drivers on the
select clock with every line switching at every edge into 30 fF, and 40 fF of row gates on en). en
falls one AOI22 and one inverter after each clock edge and rises when the replica line of the new
phase crosses the AOI22's threshold. Figures are for the rising and the falling clock edge, in ns
after the clock pin's edge; a line has settled at 0.9 VDD (or 0.1 VDD when falling). ``signoff sim``
at the five corners without mismatch on commit 3cf296f.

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
     - 0.14 / 0.19
     - 0.45 / 0.47
     - 0.60 / 0.60
     - 0.15 / 0.13
   * - ss_cold
     - 0.30 / 0.25
     - 0.23 / 0.31
     - 0.70 / 0.73
     - 0.94 / 0.94
     - 0.23 / 0.21
   * - ff_hot
     - 0.13 / 0.11
     - 0.11 / 0.14
     - 0.33 / 0.34
     - 0.44 / 0.43
     - 0.11 / 0.09
   * - sf_cold
     - 0.23 / 0.19
     - 0.20 / 0.25
     - 0.56 / 0.58
     - 0.76 / 0.75
     - 0.19 / 0.17
   * - fs_hot
     - 0.16 / 0.15
     - 0.12 / 0.17
     - 0.40 / 0.42
     - 0.53 / 0.53
     - 0.13 / 0.11

So en is low before any line reaches mid-rail and rises 0.09 to 0.23 ns after the slowest line has
settled. The plan's budgets of 0.35 ns for the line and 0.45 ns for en are met only at ff_hot: the
line settles at 0.73 ns and en rises at 0.94 ns at ss_cold, which leaves the local evaluation
1.3 ns of a 2.25 ns transition against its 1.4 ns budget plus sense.

Transition budget, measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan budgets one 2.25 ns transition (45 % duty at 200 MHz) at ss_cold. The table gives what the
CI decks print for it at ss_cold and ff_hot, without mismatch (``signoff sim --samples 0`` of t1st on
the extracted row, and of row_logic and detff_setup, on the commit that brought this table). Times
are in ns after the clock edge at the row's clock pin unless the line says otherwise. The capturing
edge is taken 2.25 ns after the launching one, the source's high phase.

================================================ ======= ======= ====== =============================
step                                             budget  ss_cold ff_hot printed as
================================================ ======= ======= ====== =============================
edge to SL0 at 0.9 VDD                           0.35    0.69    0.32   t1st.sl_ns
edge to SL0 at mid-rail                                  0.64    0.29   t1st.tsl_bit0 - tclk
T1st, SL0 mid-rail to ML1 at 0.1 VDD             1.0     0.91    0.40   t1st.t1st_ns (limit 1.2)
edge to ML1 at 0.1 VDD                                   1.56    0.69   t1st.tml_bit0 - tclk
DETFF setup at the row clock pin                 0.4     0.09    0.04   detff_setup.setup_ps
ML1 slack at the capturing edge, after setup     above 0 0.60    1.52   2.25 less the two lines above
edge to en rising                                0.45    0.95    0.44   t1st.en_ns
en to the slowest local sense                    1.5     1.37    0.49   row_logic.t_en_sense_ns
slowest local sense ahead of the foot's turn-off above 0 0.42    1.53   row_logic.window_slack_ns
match slack at its capturing edge                above 0 1.81    2.24   row_logic.match_slack_ns
en to pre_n falling                                      0.14    0.06   row_logic.t_en_pre
en to ML1 precharged to 0.9 VDD                  1.0     0.35    0.17   row_logic.t_en_ml1_90
en to lml2 precharged to 0.9 VDD                 1.0     0.40    0.20   row_logic.t_en_lml2_90
================================================ ======= ======= ====== =============================

At ss_cold the launch takes twice its budget: SL0 settles at 0.69 ns and en rises at 0.95 ns, where
the plan gives 0.35 and 0.45 ns. The later steps are faster than budgeted, so every slack stays
positive at 200 MHz, the thinnest being the local window's 0.42 ns. A faster clock shortens the
transition and these slacks by the same amount, so at 250 MHz (1.8 ns high phase at 45 % duty) the
local window would close 0.03 ns before the slowest local sense at ss_cold. The next speed step has
to start at the search-line drivers and en.

Power controller
~~~~~~~~~~~~~~~~

The header is a weak stage that turns on as soon as power-down ends and a strong stage that a
level sense turns on once VDDV is up. Both are sized against two limits of the plan's sleep and wake
budget: a peak supply current at wake of 10 mA at ff_hot, and VDDV within 40 mV of VDD at ss_cold
while the macro searches at full rate.

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - reason
   * - xhw
     - 92 / 0.35, 23 fingers
     - The in-rush is set by its saturation current, 8.8 mA at ff_hot with VDDV at 0 V. At 0.35 um that current is 1.8 times its ss_cold value, against 2.6 times at 0.13 um, so the same ff_hot limit leaves 4.9 mA to lift the rail at ss_cold.
   * - xpv1, xnv1
     - 0.6 / 0.13 and 0.3 / 1
     - The sense trips where its PMOS turns off, near VDD - abs(Vtp): early at ss_cold, where the strong header is needed, and at about 0.7 VDD at ff_hot, where the weak header has done most of the charge. xnv1 is gated by pd_n, so the sense draws nothing in power-down.
   * - xns3
     - 1.5 / 1
     - Ramps the strong header's gate slowly, so that its turn-on and the clock edges of the wake add less than 1 mA to the weak header's peak at ff_hot. The long channel narrows the spread of the ramp between corners.
   * - xhs
     - 460 / 0.15, 115 fingers
     - Sets the drop while searching (38.9 mV at ss_cold in the whole-macro search deck). For the same width, its on-resistance at ss_cold times its off-current at ff_hot is 5,200 ohm nA against 9,000 at 0.13 um, which keeps the sleep current low.
   * - xnd2
     - 6
     - Turns the weak header on. Its gate is four times that of the 64 um header, and at ss_cold every 0.1 ns of the rail's rise counts.
   * - xpd2, xps3, xns2, xpsoff
     - 4, 4, 0.45, 4
     - Turn both headers off promptly at power-down. xpsoff pulls the strong gate up from pd_n, one stage ahead of the clamp.
   * - xpcg, xncg
     - 0.3 / 0.5 and 1
     - Drive the clamp, which turns on slowly, after the headers are off, and off one stage ahead of the weak header at wake.

The currents and the leakage figures in this table are DC operating points of one 4 um finger at
the corners, run by hand on the kit's models with the corner lines that signoff writes.

Gated rail (``benches/unit/vddv_load.sp``): the core presents 2.1 pF on VDDV (small-signal, mean of
five rail levels). The controller adds its cells' rail capacitance, its leakage and a switched
capacitance charged at every clkg edge, from its routed run (Input controller, Flow):

========================================= ==========
controller load on VDDV                   routed
========================================= ==========
cells' rail capacitance                   12.4 pF
switched capacitance a cycle, full rate   12.5 pF
switched capacitance a cycle, idle        0.65 pF
leakage                                   0.249 uA
========================================= ==========

The figures are set once in ``CONTROLLER`` in ``tools/gen_fixture.py`` and once in the ``.param``
line of ``benches/unit/pwr_ctrl.sp``, where ``rctl`` is 1.2 V over the leakage. The idle part of the
switched capacitance (clock tree and clock gates) is clocked by clkg whatever init is; the rest is
clocked only once init is low, because init holds the controller's registers and its clock gates
stay closed through a wake. After a change of the controller, change the values in both places,
run ``python3 tools/gen_fixture.py build/macro.inc build/asleep.inc``, copy both files to
``benches/`` and check them with ``make check-generated``, then rerun the pwr_ctrl deck at every
corner and the whole-macro runs listed below.

The pwr_ctrl deck (``signoff sim`` of pwr_ctrl at each corner by hand, schematic, 93 s of
wall time for the five corners) loads VDDV with the core's 2.1 pF, 1.7 kOhm for its average search
current (left on through the wakes) and the routed controller's load. It wakes the block four
times, with sleep falling just after a rising edge (a), just after a falling edge (b), just before a
rising edge (c) and just before a falling edge (d). The in-rush is the peak supply current from
each fall of sleep to the release of init.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - in-rush, highest of the four wakes (mA)
     - 7.04
     - 5.09
     - 9.33
     - 6.32
     - 7.86
   * - sleep fall to VDDV at 0.95 VDD, slowest wake (ns)
     - 4.61
     - 5.50
     - 4.62
     - 4.68
     - 4.60
   * - earliest release of init (ns)
     - 3.38
     - 5.29
     - 3.22
     - 3.52
     - 3.31
   * - VDDV at that release (VDD)
     - 0.765
     - 0.942
     - 0.795
     - 0.793
     - 0.752
   * - VDDV drop awake, average and lowest (mV)
     - 18.0, 34.7
     - 17.8, 25.8
     - 16.3, 43.1
     - 15.4, 28.6
     - 20.4, 40.4
   * - header leakage at full drain voltage (uA)
     - 0.011
     - 0.000
     - 0.846
     - 0.001
     - 0.068

The in-rush is at most 9.33 mA, at ff_hot. There it is the weak header's current plus the strong
header's turn-on and the clock edges that fall inside the wake. The rail then takes 4.1 to 5.5 ns
to reach 0.95 VDD, so init is released before the rail is at 0.95 VDD when sleep falls just
before a clock edge that the wake counter counts (wake c at every corner but ss_cold, and wake d
at ff_hot; 0.75 to 0.82 VDD at the release). No clock edge reaches the core or the controller
between that release and the next edge E3, where the first key is accepted. E3 comes one period
after the first counted edge, and so at least 5 ns plus the time that pd takes to clear (0.34 ns
at ss_cold) after sleep falls. At tt, ff_hot, sf_cold and fs_hot the rail is at 0.95 VDD 0.55 ns
or more ahead of E3. At ss_cold it gets there up to 0.16 ns after E3, so the first key is taken
with the rail at about 0.94 VDD; the whole-macro wake deck at ss_cold answers 16 of 16 with its
first answer 3.745 cycles after sleep falls (below). At ss_cold wake c falls inside the time that
pd takes to clear, so its first edge is not counted there, and the earliest release in the deck is
wake b's. The controller in the co-simulation is ideal, and its load on VDDV is the fixture's.

Whole-macro runs (``signoff sim`` by hand, schematic periphery, extracted array, the
routed controller's load):

========================= =========================================================== ==========
run                       figures                                                     analysis
========================= =========================================================== ==========
wake, ff_hot              16 of 16 answered, first answer 3.615 cycles after sleep      1403 s
                          falls, in-rush 9.11 mA, VDDV at the releases of init 0.983
                          to 0.990 VDD
wake, ss_cold             16 of 16 answered, first answer 3.745 cycles, in-rush         1257 s
                          5.03 mA, VDDV at the releases of init 0.983 to 0.989 VDD
search, ss_cold           16 of 16 at 400 and at 500 Msearch/s, VDDV's lowest 38.9 mV   1189 s
                          below VDD (38.0 mV with the 4 ns clock)
sleep, ff_hot             1.585 uA asleep, settled to 0.12 %                            589 s
========================= =========================================================== ==========

The analysis column is each run's wall time on one thread (``time signoff sim``), four runs
sharing the cores. The sleep current was 1.479 uA with the header of 64 um and 160 um at 0.13 um
before.

The project rows wake_inrush (``wake.inrush_ma``, at most 10 mA at ff_hot) and vddv_drop
(``search.vddv_drop_mv``, at most 40 mV at ss_cold) hold these two limits. The wake deck reads the
in-rush from a probe that carries the supply current while sleep is low and init is high, and is
zero otherwise, so one maximum over the run covers the three wakes without their release times.
The search deck takes the drop as VDD less the lowest VDDV from the end of the opening reset to the
end of the run, the dips at clock edges included. Both measures are a maximum or a minimum over a
fixed window, which cannot fail. Note that the whole-macro wake deck's third release (just before a
rising edge) reaches the pins 50 ps before that edge, which the wake counter does not count, so its
init is released at the third edge like the first release. The shortest wake is covered by the
pwr_ctrl deck alone.

The edge currents of the controller's load set a floor under the in-rush figure. Once the strong
header is on, each clkg edge draws the controller's switched charge from the supply within a few
hundred picoseconds, whatever the header's size, and one or two such edges fall inside every wake.
At ff_hot the drop awake is larger than at ss_cold (48.3 mV in the pwr_ctrl deck), but the rail is
then at 1.27 V or more.

Drawn core
----------

``layout/cam_array.py`` draws the cell, the row and the array with klayout.db into
``build/layout/cam_array.gds`` (``make layout``). It places its own shapes on the kit's layers and
nothing else. The rules come from the SG13G2 Layout Rules and the kit's KLayout DRC deck.

.. image:: cam_cell.png
   :width: 30%

.. image:: cam_array.png
   :width: 60%

The cell is 2.90 um wide and 3.94 um tall. From the bottom edge up it holds the word line on
Metal1 with the two access gates' contacts, the storage NMOS and access devices on one diffusion,
the pull-ups and then the compare PMOS in the n-well, and the match device at the top, whose source
and drain meet the neighbouring cells' on a Metal1 chain. Each cell's cross-coupling contacts sit
between the gate lines, one pair in each gap, so the two storage nodes never cross on Metal1.
bl, sl, slb and blb run on Metal2 over every cell, and the VSS and VDD rails on Metal3.

The row starts with ML1's periphery (precharge, keeper, sense inverter and the two-finger hold
capacitor on a Metal2 bus), followed by the four segments of four cells. Bits 3 to 0 run away from
the periphery, so ML1 is the chain's first node and its ground end meets a substrate tie. A tie gap
after the first segment drops lml0 to its line, and a foot gap after each other segment holds that
chain's 0.7 um foot beside its ground-end cell, the next segment's local-line drop, well and
substrate ties, and a Metal2 strap that joins the row's VSS rails. The row is 61.72 um wide. Rows
are mirrored in pairs, sharing the VSS rail at the top edge. The array adds one replica cell at
each end of every row, separated by 0.9 um: the left column is rsl and the right one rslb, their
word lines and bit lines tied so that every replica cell holds its pass device on, as en_gen
expects. The array is 69.3 by 63.0 um (4391 um2).

The local lines float high through a miss, so each runs beside supply shapes only: lml0 and lml1 on
Metal3 between the VDD rail, a VSS shield and the VSS rail, lml2 on Metal4 over the shield, and win
on Metal4 over the VSS rail with a VDD line on Metal4 between win and lml2. The extraction of the
drawn row gives (``signoff extract signoff/cam_array.toml cam_row cam_array``):

====================== ================== ================================
net                    wire (fF)          estimate in the schematics (fF)
====================== ================== ================================
ML1                    2.44               2.4
lml0 / lml1 / lml2     9.0 / 12.4 / 6.0   4.8 / 7.2 / 9.6
win                    9.8                9.6
word line              13.3               9.6
sl0 over 16 rows       17.7               6.4
rsl, rslb (replica)    17.1, 17.6         6.4
====================== ================== ================================

Every local line now couples less than 0.2 fF to any other signal. The search lines carry almost
three times the estimated wire, and the replica columns track them within 4 %, which is what keeps
en behind the slowest line (row en_after_lines).

Every bench that holds cam_row or cam_array simulates the extracted netlist that signoff makes
from this layout. The row benches (t1st, mlmargin, rowstop, row_logic) write their word through the
bit lines and the word line with the project's drivers and take the other fifteen rows' column load
from ``build/col_load.inc``, which ``tools/col_load.py`` writes from the extracted array: each line
gets the array's capacitance on it less one row's, and one of its devices in another row repeated
15 times and switched off; rsl and rslb get their whole replica column. signoff/cam_array.toml
checks DRC, LVS and the extraction of cam_row and cam_array, and holds one row on the array alone,
t1st_array (``benches/t1st_array.sp``): every word is written to the same value through the bit
lines, a near miss with the precharge on charges the chain nodes, and the full match then rises on
all sixteen rows, so every cell loads the rising lines.

Model
-----

The real-number model (``model/cam_model.sv``) is the word core of the macro on real times of the
corner: the search lines and, for each of the sixteen words, the first segment, the second segment
and the self-precharge. The controller's own RTL drives it (``rtl/cam_ctrl.sv`` inside
``benches/cam_ctrl_cosim.sv``, clocked by the core's gated clock and reset by its init, wired as in
the controller testbench), so the throughput is the controller's. ``model/model_bench.py`` takes
the times from short simulations of the extracted row and its logic at the corner. T1st is not read
off a transient. It follows from the model's equation, T1st = t_compare + C_ML1 (V_pre - 0.1 VDD) /
I_chain, with three figures of the row:

- I_chain, the discharge current of a matching chain less the keeper's, from a .dc sweep of ML1
  forced by a source with key 0x5 on the lines (``model/decks/chain.sp``). The mean is taken over
  1/I from 0.1 VDD to V_pre, so that C_ML1 ΔV / I_chain is the discharge time of a fixed
  capacitance.
- C_ML1, from the charge that a source delivers while it ramps ML1 to 0.1 VDD and back with the
  ground-end bit mismatched, so that the three chain nodes above it move with ML1
  (``model/decks/ml1_cap.sp``). The keeper's current flows the same way in both ramps and cancels.
- t_compare, from each first-segment line at 0.5 VDD to its compare node at 0.5 VDD, driven by the
  search-line drivers from idle to the key (``model/decks/compare.sp``).

The other times come from the row logic deck (``benches/unit/row_logic.sp``), run on the same row
with a few more measures that leave its own unchanged, and from the DETFF setup deck:

- T2nd is the time from mlr1's capturing edge to the match at its flip-flop (mraw at 0.5 VDD), plus
  the setup. The deck's own match time reads a match that never comes as one at 25 ns, so the bench
  times mraw itself.
- The setup cannot come from the row logic deck, which runs one data timing. It is the DETFF setup
  deck's figure (``benches/unit/detff_setup.sp``, the worst of both edges and both data directions,
  12 s of analysis) run at the corner. It replaces a constant 0.20 ns, and the bench stops if even
  200 ps of setup failed.
- Tprec is the time from the clock edge that opens search 1's precharge to the last of ML1 and the
  three local lines at 0.9 VDD.
- V_pre, the level that a key reusing the word starts from, is ML1's level at the first clock edge
  after it reaches 0.9 VDD, where en falls and the precharge device turns off. It replaces VDD.

Every time is measured on the node itself. A measure that finds no crossing stops the bench, and so
does a precharge crossing after 25.2 ns, where the deck's trip-point probe starts to force the local
lines. Before, a source rising at 28.3 ns was taken as the larger of it and each line, which turned
a precharge that never ended into about 15 ns.

The bench writes 40,000 uniform random keys and 20,000 keys whose nibble repeats one of the last
three with a share of 0.3, all from seed 2026. Each trace runs from reset with a request at every
edge that the controller accepts: the testbench shows the next key with sreq high after each edge
and moves on when an edge finds sreq and ready high. Every answer is checked against the stored
words. The pipeline of the core is the array's, answered at the edge that ends t+2, and the core
counts three kinds of violation:

================== ========================================================= =====================
violation          counted when                                              Eq. 2 term it guards
================== ========================================================= =====================
precharge          a word's nibble is shown at an edge earlier than its last ceil(Tprec / T) = 1
                   answer edge plus Tprec
first segment      search line, T1st and setup end after the capturing edge  T1st fits T
second segment     T2nd ends after the answer edge, two transitions after    ceil(T2nd / T) = 2
                   the capture
================== ========================================================= =====================

The precharge device is gated by en, which falls at every edge, so a precharge must end by the
edge that shows the word's next key. The controller keeps m = 3 at every corner, so a corner whose
Eq. 2 gives m > 3 runs at the same rate and shows up as violations, and the words concerned answer
x. Violations and wrong answers are figures: the bench prints every figure and exits 0 once the
model run has completed, and the rows model_violations and model_answer_errors (at most 0, every
corner) judge them.

The speed-up compares with the same array on the same clock without overlap: every key waits until
the word pipeline is empty, 1 + m transitions with m from Eq. 2 at the corner, so 100 Msearch/s at
m = 3. The self-timed search in series (search line, T1st, T2nd with its one setup, Tprec) is
printed beside it for information only, because T2nd counts from a clock edge and the precharge
counts edges, so the array cannot run that way.

.. list-table::
   :header-rows: 1

   * - figure (``signoff sim`` of model, commit a5120a9, today's controller)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - I_chain (uA)
     - 22.53
     - 11.23
     - 31.70
     - 12.64
     - 30.21
   * - C_ML1 (fF)
     - 10.25
     - 9.71
     - 10.71
     - 9.95
     - 10.54
   * - t_compare (ns)
     - 0.027
     - 0.046
     - 0.018
     - 0.030
     - 0.024
   * - V_pre (V)
     - 1.200
     - 1.080
     - 1.320
     - 1.080
     - 1.320
   * - setup (ps)
     - 51.5
     - 92.2
     - 41.2
     - 61.9
     - 41.4
   * - T1st, model against the row's transient (ns)
     - 0.518 / 0.502
     - 0.887 / 0.912
     - 0.419 / 0.403
     - 0.795 / 0.814
     - 0.438 / 0.421
   * - T2nd, Tprec (ns)
     - 2.76, 0.96
     - 3.08, 1.45
     - 2.61, 0.70
     - 2.86, 1.16
     - 2.70, 0.86
   * - m
     - 3
     - 3
     - 3
     - 3
     - 3
   * - violations, wrong answers
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - self-timed search in series (Msearch/s)
     - 218.3
     - 167.2
     - 252.3
     - 190.8
     - 232.6

The throughput does not depend on the corner, because the controller sets every issue time. With
today's controller the random keys give 279.63 Msearch/s at every corner, 6.82 % from the
261.77 Msearch/s of Eq. 1, so model_eq1 fails, and the repeated nibbles give 192.89 Msearch/s. The
controller decides a head from the keys queued before its launch edge, and with a request at every
edge its third follower arrives at that edge: 13.2 % of the answers come four transitions after the
one before, against 17.6 % in the equation, and 3.4 % two transitions after, where a repeat at
distance three waits one transition for its word. A copy of the controller that also compares the
key accepted at the launch edge with the launching head, made under build/ to check the model and
not committed, gives 261.63 Msearch/s on the random keys (0.053 % from Eq. 1, 17.6 % of the gaps four
transitions long) and 179.74 Msearch/s on the repeated nibbles, at tt, ss_cold, ff_hot, sf_cold and
fs_hot (``signoff sim`` of model on a copy of commit a5120a9 with that controller). The speed-up is
2.80 with today's controller and 2.62 with the copy, against the stretch row's 1.4.

The planted fault fault_prech_weak draws pre_n's pull-down pair with a 4 um channel. It slows en to
pre_n from 0.06 to 1.88 ns at ff_hot, so the precharge misses its transition. mlr1 captures ML1
still low and the word stays busy, and the precharge goes on into the next transition against the
reusing key's discharge. On a copy of commit a5120a9 with the patch (``signoff sim`` of model,
today's controller) the bench completes at every corner:

================================ ====== ======= ====== ======= ======
figure                           tt     ss_cold ff_hot sf_cold fs_hot
================================ ====== ======= ====== ======= ======
Tprec (ns)                       5.22   5.37    5.14   4.63    5.29
m                                5      5       5      4       5
violations (all precharge)       15,475 15,475  15,475 10,118  15,475
wrong answers                    10,685 10,685  10,685 6,994   10,685
================================ ====== ======= ====== ======= ======

The throughput stays at 279.63 Msearch/s, so the fault now fails model_violations (and
model_answer_errors) rather than model_eq1. A 3 um channel was too little: at ff_hot the precharge
still ended in 2.17 ns and m stayed 3.

``tests/model/run.sh`` runs the controller and the model on short traces written by
``tools/model_traces.py`` with fixed figures (T2nd 3.0 ns and Tprec 1.0 ns unless a case sets
them), and checks each figure within 0.01:

============================================== ============================================
case                                           expected
============================================== ============================================
nibbles cycling through 0 to 15                400 Msearch/s, speed-up 4.0 against 100
one nibble throughout                          100 Msearch/s
the first two keys share a nibble (one_slow)   364.706 Msearch/s (31 gaps in 34 transitions)
as one_slow, key 12 with key 9's nibble        335.135 Msearch/s (31 gaps in 37 transitions)
Eq. 1 for k = 4, m = 3                         261.767 Msearch/s
one nibble, Tprec 2.6 ns (m = 4)               100 Msearch/s, 31 precharge violations a run
one nibble, T2nd 5.3 ns                        32 second-segment violations a run
one nibble, t_compare 1.9 ns                   32 first-segment violations a run
a missing trace, a key that is not hexadecimal refused
============================================== ============================================

The case with key 12 is a listed miss with today's controller, which gives 354.286 Msearch/s (one
transition lost, not three), and passes with the copy described above. The script counts a listed
miss apart and says when one passes.

Input controller
----------------

The controller as first built stored its whole state, queue included, as the XOR of a rising-edge
and a falling-edge copy: 1,889 routed cells, 287 flip-flops, 33,833 um2 and 8.9 mW at full rate
(typical library), 0.444 ns short at the slow library with a 50 % clock. It was rebuilt lean, with
the pins and the core interface unchanged.

- Queue. Four rising-edge slots in a ring and one falling-edge capture register for a key accepted
  at a falling edge, which moves to its slot at the next rising edge. The head and tail slots and
  the count are control state. A slot is clocked only when a key lands in it.
- Compares at entry. The pin nibble is compared with every slot and with the capture register at
  once. A key's three flags say whether its nibble equals that of the key one, two or three slots
  behind it in the ring, which is the key that many places ahead in the queue, so the flags take
  fixed wiring and no head or count. A flag whose slot held no key then is never read, because
  only a follower's flags about the head are read. The capture register keeps its compare with
  each slot by number and rotates it into place when it moves.
- Issue. At a launch edge the head's gap is set to three edges if a queued follower flags the head,
  or if the key accepted at that same edge has the head's nibble (the third follower of RP1). A key
  may still not launch while a launch of the last three edges had its nibble: two flags per
  accepted key (near, nearest) carry that compare from the key's own edge, so the launch decision
  reads registers only.
- Straight load. With the queue empty the pin nibble goes to the launch register whatever its
  compare with the last launches, which sets only the valid bit and the count (RP3). The upper
  bits are not launched: SL2 takes them one edge later from the slot or the capture register that
  the key sits in, and a straight-loaded key is written there too.
- Control state. Two full banks, one written at rising edges and one at falling edges, each edge
  deciding from the other bank, so no path carries an XOR decode or encode. ready leaves as the XOR
  of a rising and a falling register, so it changes once an edge. idle leaves from the falling
  bank, because the core's power-down latch reads it only while the clock is low.
- Clock gating. Ten gates: the two control banks (enabled while a request, a queued key, a recent
  launch, a write or a change of sleep is present, or while the banks' busy or idle differ), each
  slot, the capture register, the write registers, the word-line address and the held word. The
  falling-edge gates are the kit's sg13g2_lgcp_1 behind an inverter.
- Write. The address and data are taken at acceptance. The word line's address is taken at the
  falling edge that sets it, and the word at the rising edge that opens it, because the next write
  can be accepted at that edge. An open bit, cleared by init, feeds a latch that is open while the
  clock is low, so a reset never cuts a word line short. wen is not cleared by init.

The budget of the plan counted 22 flip-flops for the write path, taking wd from the write data
register. That does not hold: the next write is accepted at the rising edge that opens the word
line and overwrites that register while the line is open, so 20 more flip-flops hold the line's
address and word. The slot flags, the capture register's compare by slot, the two entry flags per
edge and the tail slot made up the rest, and the count is 220, the plan's limit.

Lockstep with the controller it replaced
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/lockstep/`` runs three controllers on the same pins in Icarus: the lean one, the one it
replaced as it stood (``tests/lockstep/cam_ctrl_before.sv``) and a copy of that one with two
switches, RP1 (a key accepted at the head's launch edge joins its slow-mode compare) and the reset
rule of the datasheet (a word line set before the reset is held through it). The stimulus mixes
requests at 20 to 100 % of edges, repeated nibbles, writes, resets at any point of a transition
released at an edge, and sleeps with power-down or withdrawn. The outputs are compared twice a
transition. SL1 is compared with its valid bit, wd while wen is high, and idle while the clock is
low, which is what the core reads. The run is the signoff bench lockstep, with the rows
lockstep_differences and lockstep_unexplained.

Run by hand on commit a81ff76, ``bash tests/lockstep/run.sh`` (1,200,000 edges, seed 4242, 517 s of
Icarus) accepted 462,121 searches and 22,835 writes, with 6,434 resets (375 of them with a word
line set) and 6,661 sleeps. The lean controller differs from the reference copy at no sample
(lean_differences 0). The controller it replaced differs at 367,800 of the 2,399,999 samples, in
5,222 episodes that start after one of RP1's 13,103 slow-mode decisions and 217 that start after a
reset of a set word line, and at 1,300,751 more samples in wd alone while wen is low; no
difference is left unexplained (unexplained 0). The signoff bench runs the same script with its
default length.

Every difference from the controller it replaced is one of these:

- RP1. After a head launched with a follower of its nibble accepted at the launch edge, the next
  key waits four transitions instead of one, and the schedules differ until both queues drain.
  Each such episode starts within three edges of a slow-mode decision that RP1 made.
- The reset rule. rst raised in the clock-high phase of an open word line finishes the write,
  where the old controller cleared wle and wen at once.
- wd while wen is low is 0, where the old controller held the last word. The bit-line drivers
  release the lines then.
- idle in the clock-high phase shows the state after the last falling edge.
- SL1 while its valid bit is low: the lean controller loads the pin nibble with the queue empty
  even when the compare with the last launches holds it back.

The lean controller never differs from the reference copy with both switches.

Flow
~~~~

``flow/run.sh`` runs the stock OpenROAD flow with CORNERS slow fast and a 5 % derate, then times the
routed design at each library alone at each duty extreme, and takes power at the typical library
from the toggles of a zero-delay gate simulation of the routed netlist (``flow/activity_tb.sv``: a
new key at every edge, and the clock running with no request). The SDC sets both waveforms on
the clock pin, 45 % and 55 % high, physically exclusive, so the repair sees both short phases; the
tree builder refuses two clocks on one port, so the 55 % one joins after the tree. Every gated
clock is named to the tree builder, which stops at the inverter in front of a falling-edge gate.

Each run below is ``flow/run.sh`` on 3 or 4 cores with the design as it then stood. Slack is the
worst setup or hold of the library at the worse duty; power is at the typical library.

.. list-table::
   :header-rows: 1

   * - design or flow change
     - flip-flops
     - area (um2)
     - slack slow / fast (ns)
     - power full, idle (mW)
     - note
   * - first lean cut: XOR control banks, flags by position
     - 213
     - 26,481
     - -0.71 / 0
     - 4.50, 0.42
     -
   * - flags wired per slot, data registers cleared
     - 214
     - 25,806
     - -0.73 / 0
     - 4.73, 0.42
     -
   * - pin key to the launch register when empty, falling gates from the kit's clock gate behind an inverter
     - 214
     - 24,066
     - -1.07 / 0
     - 3.42, 0.33
     - 1
   * - every gated clock named to the tree builder
     - 214
     - 24,295
     - -0.49 / 0
     - 3.77, 0.29
     -
   * - control state in two full banks
     - 218
     - 25,574
     - -0.31 / 0
     - 4.07, 0.30
     -
   * - catch-up of a bank on busy and idle only, reset path to the held word line named false
     - 218
     - 23,977
     - -0.08 / 0
     - 3.86, 0.27
     -
   * - tail slot stored, idle from the falling bank
     - 220
     - 24,438
     - -0.02 / 0
     - 4.22, 0.29
     -
   * - a setup margin of 0.25 ns in the repair
     - 220
     - 25,180
     - -0.04 / 0
     - 4.20, 0.29
     - 2
   * - clock-tree buffers limited to buf_2 and buf_4
     - 220
     - 23,409
     - -0.03 / 0
     - 3.64, 0.21
     -
   * - clock-gate enables trimmed to what changes a bank
     - 220
     - 23,012
     - 0 / 0
     - 3.60, 0.19
     - 3

Notes: 1, the falling-edge gates got no tree and drove 38 flip-flops each, so the delay buffers
that hold repair added for the skew broke setup. 2, not kept. 3, kept: the zero at the slow library
is the word-line latch, which borrows time by design; the worst flip-flop has +0.02 ns at 45 % and
+0.05 ns at 55 %, and the worst hold at the fast library is +0.05 ns.

The last run's routed netlist passes the directed test as a zero-delay gate netlist
(``sh flow/gate_sim.sh``, 19 of 19). Of its 23,012 um2, the flip-flops take 10,800 and buffers
4,300, most of them inserted by the repair of half-period paths at the slow library. Of its 3.60 mW
at full rate, the flip-flops take 1.89, the logic 1.08 and the clock tree 0.64. The area (18,000
um2) and full-rate power (3 mW) rows of ctrl_flow stand in signoff/pending with these figures; the
flip-flop (220) and idle power (0.3 mW) rows are met.

``flow/rail_cap.py`` measures the routed netlist at tt in ngspice: 0.249 uA of leakage and 12.4 pF
between the rails at 100 MHz, cells only. With the switched capacitance of the flow (12.5 pF a
cycle at full rate, 0.65 pF idle), these figures load VDDV in every whole-macro fixture, and the header is sized for them (Power
controller above).

Controller testbench
~~~~~~~~~~~~~~~~~~~~

ctrl_tb (``tests/ctrl_tb/ctrl_tb.sv``) runs rtl/cam_ctrl.sv through its co-simulation wrapper
around the model's core in Icarus and scores every clock edge against its own golden memory and
queue. It holds the controller to the behaviour of the lean controller, so the rules below are
those of that design:

- Issue rule (k = 4, m = 3). A head launched at edge x is in slow mode if one of its next three
  followers has its low nibble, a key accepted at x included, and the next launch then comes no
  earlier than x + 4.
- Write. A write accepted at a rising edge sets its word line at the first falling edge with no key
  waiting and no launch in the three edges before. The golden memory takes the word at the rising
  edge after that one, unless rst is high there, in which case the write is dropped. wle, wen and
  wd are checked against that edge.
- ready. Awake (rst, init and sleep low at this edge and the one before), ready must be 1 with no
  write pending and fewer than four keys waiting, and 0 otherwise. A run of ready low while awake
  may last 4 edges, or 4q + 5 behind a pending write with q keys waiting.
- Drain and wake. Power-down must follow the first edge that sees sleep within 4q + 6 edges, or
  4q + 9 with a write held. ready must be 1 at the third edge after power-down ends, and the first
  search answered within 4 clock cycles of the fall of sleep.

The core model writes a word only if its line is open with wen high for a write time (WRITE_TIME,
1 ns) after the last change of wd. A shorter write leaves the word unknown and counts a violation,
so a cut write shows as unknown answers and in the model's violation count.

The first six phases are the earlier ones (load, full-rate uniform keys, repeated nibbles, writes,
sleep and wake behind slow keys and a write, reset at each stage, refused requests). Five more were
added:

=========================================== ============================================== =======
phase                                       sequence                                       cases
=========================================== ============================================== =======
7, sleep withdrawn                          0 to 5 keys of one nibble, a write or none,    57
                                            sleep held 1 to 6 edges and lowered before
                                            power-down; no init may follow
8, reset while asleep                       rst raised and released asleep, sleep falling  16
                                            under rst, rst raised with the clock stopped
                                            low, rst during the drain
9, clock stopped with keys queued           stopped low and high for 2 to 151 cycles with  24
                                            keys waiting and a request held, a write
                                            pending in a third of them
10, reset with a write pending              rst right after acceptance, and 1.4, 1.0 and   26
                                            0.5 ns before to 0.1 to 4.0 ns after the
                                            rising edge that opens the word line, with no
                                            key or 3 slow keys ahead
11, wake                                    sleep falling at 11 points of the cycle with   11
                                            a search held
=========================================== ============================================== =======

Note that the load phase writes back to back, so the next write is accepted at the rising edge
that opens the previous word line. The bit lines must keep the earlier data until the falling edge
that closes that line, or the earlier word is written with the later data and its searches fail.

Figures from ``bash tests/ctrl_tb/run.sh`` on the lean controller (commit a81ff76, the RTL in
Icarus with the model's core, 11 s of CPU time):

======================= ============ ======================================================
figure                  value        meaning
======================= ============ ======================================================
checked                 16,953       answers compared with the golden memory
failures                0            failed checks
listed_misses           4            ready high at the first edge after rst is released
                                     with sleep high (below)
x_outputs               0            unknown output bits in the 600 edges after reset
drain_cycles            10           longest drain, rising edges from sleep to power-down
wake_cycles             3.576        worst first answer after the fall of sleep, 83 wakes
wake_ready_cycles       1.106        worst rise of ready after the fall of sleep
ready_low_edges         15           longest run of ready low while awake
write_resets            26           resets with a write pending
======================= ============ ======================================================

The drain bound was met with no edge to spare in at least one sleep, so it is exact for the
controller as built. With the controller it replaced, the same bench gave 414 failures: 371 issues
that ignored a follower accepted at the head's launch edge, 40 answer, unknown-output and
half-written failures from 8 of the 26 reset cases (rst 0.1 to 0.8 ns after the rising edge that
opens the word line cut the write), and 3 of the kind listed below. The listed miss stays: ready
follows init, and sleep is sampled at edges, so after a reset released with sleep high the first
edge can accept a request. The macro answers that search before power-down, and the datasheet's
Reset section says so; holding ready low there would delay ready after every wake by an edge and
break the wake row. Copies with a deliberate error each fail the new checks: ready held low one
edge after every write (246 ready and 47 ready-run failures), ready low with three keys waiting
(4,314), idle raised one edge late (12 drain failures).

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings that the specification's
ranges allow: the slow process at 1.08 V and 85 C, the fast and the fs process at 1.08 V and 85 C,
the fast and the sf process at 1.32 V and -40 C, and every estimated wire load scaled by 1.3 against
ff_hot and by 0.7 against ss_cold (the parameter wire). ``make crossings`` runs them and writes every
figure to ``doc/crossings.rst``. The page there is from one run on the circuits of commit c6f9bf0,
after its CI run: the row benches (sl_en, row_logic, t1st, mlmargin, rowstop) simulate the extracted
row and array, whose capacitance the wire crossings leave alone. Of 68 runs, 66 gave figures and no
figure left the limits of its rows. The two wire crossings of rowstop failed, because its deck no
longer sets a wire load of its own and signoff refuses a parameter that a deck never uses;
``tools/crossings.py`` now marks them not applicable, as it does for t1st and mlmargin. The closest
cases on the extracted row were T1st 0.81 ns at ss 85 C, en 0.086 ns behind the slowest line,
the slowest local sense 0.463 ns ahead of the foot's end, a missed local line 0.261 VDD over its
trip point and the lowest missed ML1 at 0.847 VDD. The table below is from the run on the schematic
circuits of commit ab22b35, which these figures replace for the row benches.

============================================== ===================== ==================
figure (bench)                                 worst crossing        value
============================================== ===================== ==================
T1st (t1st)                                    ss 85 C               0.822 ns
T1st after a 10 us stop (rowstop)              ss_cold, wires x0.7   0.889 ns
lowest missed ML1 (mlmargin)                   fs 1.08 V 85 C        0.874 VDD
en after the slowest line (sl_en)              ff 1.32 V -40 C       0.087 ns
local sense ahead of foot end (row_logic)      ss 85 C               0.737 ns
missed local line over its trip (row_logic)    ff 1.08 V 85 C        0.295 VDD
DETFF setup (detff_setup)                      ss_cold, wires x0.7   102 ps
VDDV good to init release (pwr_ctrl)           ss 85 C               0.127 ns
============================================== ===================== ==================

en's margin over the slowest line is smallest with fast devices at -40 C, where the fast corner's
cold crossing leaves it at 0.087 ns. The margin from the gated rail's 0.95 VDD to the release of init
(the third wake case of ``benches/unit/pwr_ctrl.sp``, with the header of 26 um and 100 um) is 0.127 ns with slow devices at 85 C and
0.10 ns at ss_cold, so the slow process sets it at either temperature.

Mismatch
--------

Besides ML1's margins (the rows ml_match_low and ml_miss_high, 20 samples at each corner on
``benches/mlmargin.sp``), matching sets three margins of the blocks, each with a project row run with
fixed-seed samples in CI at the corner where it is tightest:

- en's replica against the slowest real line (``en_after_lines``, ``sl_en.margin_ns``: the least
  time from the slowest of 16 real lines settled to en rising, over both edges; 4 samples at
  ff_hot, where the crossing runs found it smallest);
- the local evaluation against its window and keeper (``local_window``: the slowest matching chain's
  sense before the foot turns off; ``local_match_slack``: the match output before its capture;
  both 3 samples at ss_cold; ``local_share``: a missed local line during the next key's charge
  sharing above its sense's trip point, 3 samples at ff_hot). The chains are four of the cell's
  0.3 um match devices and their foot, against the 0.15/1.0 um keeper and the sense inverter;
- the DETFF (``detff_setup``: the setup time of the first-segment flop, at most 150 ps of the
  0.4 ns that the timing budget leaves it, 20 samples at ss_cold).

In the clean-clone CI run of commit 3cf296f their worst samples were 0.083 ns (en_after_lines),
0.539 ns (local_window), 1.797 ns (local_match_slack), 0.262 VDD (local_share) and 109.4 ps
(detff_setup), all inside their limits. ``make mismatch`` runs the same rows with 200 samples and
writes the page Mismatch margins, 200 samples. Its first run was on the circuits of commit ab22b35
(schematic). Since then the row benches have moved onto the extracted array and row_logic starts
from ``uic`` (Mismatch draws without an operating point, below), so row_logic was rerun on commit
2240bc0 (``make mismatch MISMATCH_KEEP="sl_en detff_setup"``, 6 jobs, 100 minutes), and sl_en on the
extracted replica columns on commit 57ca545 (``make mismatch MISMATCH_KEEP="row_logic detff_setup"``,
2 jobs, 134 minutes). detff_setup is carried from the first run:

=================== ========= ============ ========= ========= ================== ========= ========
row                 corner    limit        worst     mean      sigma              beyond    no value
=================== ========= ============ ========= ========= ================== ========= ========
en_after_lines      ff_hot    >= 0 ns      0.078 ns  0.090 ns  0.0039 ns          0 of 200  0
local_window        ss_cold   >= 0 ns      0.225 ns  0.407 ns  0.056 ns           0 of 200  0
local_match_slack   ss_cold   >= 0 ns      1.767 ns  1.809 ns  0.015 ns           0 of 200  0
local_share         ff_hot    >= 0 VDD     0.223     0.261     0.013              0 of 200  0
detff_setup         ss_cold   <= 150 ps    121.9 ps  97.9 ps   7.7 ps             0 of 200  0
=================== ========= ============ ========= ========= ================== ========= ========

No sample is beyond its limit and every sample gave a value, the four ss_cold samples (9, 52, 110
and 160) that found no operating point in the first run among them. The local window is the
thinnest at ss_cold: its worst sample keeps 0.225 ns and its mean lies 7 sigma from zero. Its mean
fell from 0.613 ns in the first run. The three CI samples of commit c6f9bf0, which put the row on
the extracted array and rewrote the deck, already read 0.44 ns at worst, and the held start of the
chain nodes takes 36 ps more. en's margin is the thinnest in absolute terms: on the extracted
replica columns its worst sample keeps 0.078 ns (0.079 ns on the schematic array of the first run)
and its mean lies 23 sigma from zero.

Clock stop and sleep
--------------------

A microcontroller stops this macro's clock whenever it gates its own clocks, without raising
sleep. Three kinds of node hold state across an edge: the DETFF latches, ML1 of a matched word (low
from t+1 to t+3 with its chain off once SL1 moves on) and a matched local line in t+2 (low with its
precharge, keeper and foot all off). The DETFF latches now hold statically (see the DETFF above), so
the macro may stop its clock for any time, high or low, while no search is in flight. The row deck
``benches/rowstop.sp`` (one row with its search-line drivers, en_gen, ml_first, self_prech and
lg_match) stops the clock for 10 us high and then 10 us low with the row idle, and then searches: a
full match, a match that misses on bit 4 four transitions later, and a miss on bit 0. Its errors
figure counts wrong samples of mlr1 and the match output over the ten transitions after each
restart.

.. list-table::
   :header-rows: 1

   * - figure (``signoff sim`` of rowstop, commit de38f9a)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - wrong captures after the stops
     - 0
     - 0
     - 0
     - 0
     - 0
   * - T1st after the high and the low stop (ns)
     - 0.521 / 0.518
     - 0.965 / 0.943
     - 0.412 / 0.412
     - 0.836 / 0.830
     - 0.436 / 0.436
   * - lowest missed ML1 after the stops (VDD)
     - 0.985
     - 0.989
     - 0.979
     - 0.994
     - 0.950

With a search in flight the low lines float, so the study deck ``benches/study/inflight_stop.sp``
stops the clock in t+2 of a hit (high for a hit in a high half, low for one in a low half) with SL1
idle, which is the worst case, and times how long each line takes to reach its sense's trip point.
Run it with ``make inflight``.

============ ============================ ===============================
corner       ML1 trips (clock high / low)  local match lost (high / low)
============ ============================ ===============================
ff_hot       1.84 / 1.84 us               2.53 / 2.53 us
tt           187.0 / 187.1 us             185.2 / 185.8 us
fs_hot       no trip in 1 ms              no trip in 1 ms
============ ============================ ===============================

These times are from the schematic row. On the extracted row (``make inflight`` of the commit that
brought this table, its signoff sim commands run one by one) the deck first stopped at ff_hot with a
timestep too small: in ML1's trip Newton stopped converging on the clock buffer's inner node, a few
microvolts from ground, with the KLU solver. The study deck now solves with Sparse 1.3 and bounds
its step to hold/20000 (0.5 ns in a 10 us stop, 50 ns in a 1 ms stop).

============ ============================ =============================== ==============
corner       ML1 trips (clock high / low)  local match lost (high / low)   analysis time
============ ============================ =============================== ==============
ff_hot       1.75 / 1.75 us               3.74 / 3.72 us                  1077 s
tt           181.9 / 181.5 us             281.3 / 280.3 us                1019 s
fs_hot       no trip in 1 ms              no trip in 1 ms                 1137 s
============ ============================ =============================== ==============

At tt the deck's own local-match times equal its ML1 times, because a step of a few ns across ML1's
trip pulls the local lines with it. The tt row above takes them from a run of the same deck by
hand with the step bounded to 0.5 ns around each ML1 trip (1474 s), whose ML1 times agree with the
deck's within 0.05 us; it shows mlr1 still high and lml0 at 0.42 V when ML1 trips. At ff_hot a
1 ns bound moves the figures by less than 1 ns, and at fs_hot ML1 ends each 1 ms stop at 35 mV and
lml0 at 160 mV, with mlr1 and match captured right after both stops. ML1 trips about 5 % earlier on
the extracted row than on the schematic, and the local lines hold longer, so ML1 gives way first at
every corner.

ML1 gives way first. Its sense then reads a miss, so mlr1 stays 0, the word is never precharged and
its next search can come out wrong as well. A hold device on each line (an NMOS gated by the line's
own sense, four a word) was tried on copies of the cells: it keeps every line below 0.1 mV through a
10 us stop at ff_hot, but slows the precharge of ML1 and of the local lines by 60 to 90 ps at
ss_cold and puts 16 ratioed devices into the drawn array. The macro keeps its lines dynamic instead,
and the README limits a clock stop with a search in flight to 1 us. A search is in flight from its
acceptance until its strobe, at most three edges later when no slow key waits behind it.

Sleep is the other way the clock stops. Power-down is set only while clk is low and once the
controller has raised idle. The controller test sweeps twenty drains and finds the longest to be 12
cycles from the rise of sleep to idle, with a full queue of four keys of one nibble and a write
accepted at the edge where sleep is first seen. The README therefore asks for 12 cycles after sleep
rises before the clock stops, and for the clock to stop low. The drain deck ``benches/drain.sp``
runs this on transistors: three keys of one nibble, a fourth with a write to word 12 at the same
edge, sleep raised at once, the clock stopped low for 22.5 ns once power-down is set, a wake after a
rising edge, searches of the written word and of words that slept, and a sleep request withdrawn
with two searches in flight.

======================= ============== ========== ======================== ================
run                     searches right errors     supply current asleep     analysis time
======================= ============== ========== ======================== ================
tt, signoff sim         10 of 10       0          0.305 uA, clock stopped  768 s
ss_cold, signoff sim    10 of 10       0          0.222 uA, clock stopped  754 s
ss_cold, CI of 3cf296f  10 of 10       0          not a row there          792 s
ff_hot, CI of 3cf296f   10 of 10       0          1.49 uA, clock stopped   865 s
tt, sim of c6f9bf0      10 of 10       0          1.19 uA, clock stopped   859 s
ss_cold, CI of c6f9bf0  10 of 10       0          not a row there          894 s
ff_hot, CI of c6f9bf0   10 of 10       0          2.26 uA, clock stopped   976 s
ff_hot, settled run     10 of 10       0          1.137 uA, 3 us carried   1140 s wall in all
======================= ============== ========== ======================== ================

The settled run is the ``signoff sim`` run of the next section, whose post script carries the
drained state into 3 us asleep. The two earlier ``signoff sim`` runs were made while the drain deck
of commit fe90c19 was written, on the same cells as the CI runs. ff_hot is the specification's
sleep-current corner, so the row drain_sleep_current is judged there: 1.49 uA against 2 uA, above
the 1.24 uA of the sleep deck, whose stored words differ. That scenario drains in 8 cycles. The wake
deck now releases sleep 100 ps after a rising edge, 100 ps after a falling edge and 100 ps before a
rising edge, with 16 searches, one for each stored word. In the CI run of commit 3cf296f all 16 came
right at every corner and the first answer came 3.61 to 3.73 cycles after the release.

With the extracted array (commit c6f9bf0) the drain deck's current asleep rose to 1.19 uA at tt and
2.26 uA at ff_hot, over the 2 uA limit. That figure was averaged 10 to 22 ns after power-down,
while the array's compare nodes and the extracted always-on lines were still moving, and the sleep
deck of that commit averaged its first 20 ns in power-down in the same way.

Settled sleep current
~~~~~~~~~~~~~~~~~~~~~

Both sleep figures are now settled ones. Each is averaged over the last 0.5 us of at least 2 us
asleep and printed beside the same average 1 us earlier, and the project rows sleep_settled and
drain_settled hold the change between the two to 5 % at ff_hot.

The sleep deck (``benches/sleep.sp``) holds the macro asleep without the co-simulation: the
fixture ``benches/asleep.inc`` drives sleep high, idle high and every other controller output low,
and the run starts from the stored words with every other node at 0 V. The clock stays low for
3 us, except for two bursts of ten 200 MHz cycles at the pin that start at 2 and 3 us. The stopped
figure is the average over the 0.5 us before each burst, and the running figure is the average
over the last six cycles of each burst. A clock that runs through the whole stop bounds every step
of the run: the same macro with a clock running for 2.5 us took 4,369 s of analysis and read
1.1446 and 1.1414 uA at 1 and 2 us, close to the bursts' 1.1421 uA at 2 us. Once asleep, the clock
reaches only the pin buffer and the clock block ahead of the gate, so a burst's tenth cycle draws
the same charge as a cycle of a clock that never stopped. sleep_current is the higher of the two
states.

The drain deck keeps its co-simulation, whose 45 ps step bound costs about 2.2 s of analysis a ns
even with the macro quiet (300 ns of the macro asleep at that bound passed 660 s), so a stop of
microseconds inside it is out of reach. Instead, its control block stops the run at 86 ns, asleep
with the clock stopped low for 21 ns, writes every node voltage (``wrnodev``) and resumes the
scenario. After the run, ``benches/drain_asleep.py`` (the bench's post script) carries the
voltages of every node inside the core and on its pins into the same held-asleep fixture, on the
drain run's models, corner and cells, and runs it for 3 us with the clock stopped low. The script
takes the models, corner and options from the head of the deck that signoff wrote for the drain
run (the lines before its ``.include cells.spice``), because the header file that signoff names in
a post script's environment is not written for a deck bench; the script fails if that line is
missing. The drain
deck still prints its old window average as i_window_ua.

``signoff sim`` at ff_hot on the extracted array, this change:

================================= ============ ============ ========== ==================
run                               1 us earlier settled      change     analysis time
================================= ============ ============ ========== ==================
sleep, clock stopped              1.1404 uA    1.1385 uA    0.17 %     539 s (whole deck)
sleep, 200 MHz at the pin         1.1421 uA    1.1410 uA    0.10 %     with the above
drain, carried into 3 us asleep   1.1380 uA    1.1374 uA    0.05 %     31 s after the drain
================================= ============ ============ ========== ==================

So the 2.26 uA of the drain's window was charge still settling. The drained macro settles to the
same 1.14 uA as the macro held asleep, 57 % of the 2 uA limit, and a running clock adds about
2.5 nA. VDDV stays below 42 uV in every run. At ss_cold the drain's settled run (``signoff sim`` of
commit 2240bc0) reads 0.0040 uA, still falling from 0.0056 uA a microsecond earlier: at -40 C the
leakage that settles the floating nodes is too small to finish within 3 us, so the settle rows are
judged at ff_hot, the specification's sleep-current corner, where the current is largest.

Design failures
---------------

Each entry is a failure met while building the first cut, its cause and its fix.

DETFF clock-to-output too slow
   Clock-to-output was 0.24 to 0.34 ns at tt because the row's second clock inverter gave an 85 ps
   slope into four flops. The leaf inverters were widened (0.8/0.4 um and 1.2/0.6 um), which gives
   0.18 to 0.29 ns. A wider output-select PMOS gained under 20 ps for 1 fJ and was not kept.

Flip-flops that lost their state with the clock stopped
   The first DETFF left each closed latch node floating for up to one transition. A microcontroller
   stops this macro's clock whenever it gates its own clocks, and at ff_hot ml_first's flop holding a
   1 with clk stopped high and d low fell below 0.55 VDD 1.09 us into the stop, which would have
   sent a spurious match and strobe. On the clock-stop rows of ``benches/unit/detff.sp`` (10 us high,
   then 10 us low) the first-cut flop ended both stops at ff_hot with its held 1 at 19 uV
   (stop_hold_frac 1.4e-5). Each latch now has a keeper inverter and a clocked feedback stack, and
   the same deck gives 0.9998 at every corner.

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

ML1 shorted to the sense output in the first drawing
   LVS of the first row found ml1s on the nets of ML1. The sense inverter's gate contact and its
   via to the ML1 bus sat on the gate line, and the via's Metal1 pad overlapped the output's Metal1
   column 0.26 um to its left; DRC saw one shape. The gate now jogs 0.30 um to the right on poly
   before its contact.

Local lines coupled to each other and to win
   In the first drawing lml0, lml1, lml2 and win ran side by side on Metal3. lml0 coupled 4.1 fF to
   lml1 and 4.1 fF to win out of 9 fF, and lml1 6.8 fF to lml2. On the extracted row a missed
   lml0 fell to 0.49 VDD while its neighbours moved (row_logic at tt, share_margin -0.021 VDD). The
   lines now run beside supply shapes only (see the drawn core above), and the same deck gives a
   lowest missed line of 0.81 VDD and a share margin of 0.30 VDD at tt.

Stored words preset on nodes that the extraction renamed
   The whole-macro decks preset their twelve words by .ic on the cells' storage nodes, named as in
   the schematic (xcore.xarray.xr0.xb0.d). The extracted array is flat, so ngspice found no such
   node and ignored the preset, and signoff voided every run on its warning. ``tools/scenario.py``
   now writes the extracted names (xcore.xarray.xr0_xb0_d).

Ideal 0 V ties across extracted capacitance
   The t1st and mlmargin decks tied the second segment's lines and the local lines with 0 V sources.
   Across the extracted row's capacitances the operating point needed source stepping and the
   transient took 587 s and 382 s at tt instead of 48 s and 21 s. The lines are now tied through
   100 ohm, with the same figures.

A faulted run that gave no value
   A planted fault must make its row fail with a value, because a run that gives none is no catch.
   With local keepers as strong as their precharge devices the local senses never rose, mraw never
   rose and row_logic's match time found nothing; with ML1 drawn with a detour, ML1 at ss_cold did
   not reach 0.1 VDD in the last search of the t1st deck. Each deck now measures its crossing on a
   probe that follows the signal and falls or rises by itself at the end of the search part (25 ns
   for mraw, 35.35 ns for ML1), so a signal that never arrives reads as arriving late.

The array's operating point at ss_cold
   t1st_array's operating point failed at ss_cold on compare nodes that only leakage holds while
   their search lines idle. The deck now has the 1 TOhm shunt that the row decks use.

Sleep current read before it settled
   The sleep and drain decks averaged their current 10 to 30 ns after power-down, and the drain
   deck read 2.26 uA at ff_hot on the extracted array. Cause: the compare nodes and the extracted
   always-on lines take microseconds to settle after the rail is clamped. Fix: every sleep figure is
   averaged late in at least 2 us asleep beside the same average 1 us earlier (Settled sleep current
   above); the drain's node voltages are carried into a settled run.

Mismatch draws without an operating point
   Two of the 100 mlmargin runs on the extracted row (tt sample 1, ss_cold sample 5) and four of 200
   row_logic samples at ss_cold (9, 52, 110, 160) found no operating point, and the transient that
   ngspice falls back to stopped with a timestep too small. Cause: nodes that only leakage holds,
   as above. Fix: both decks start with ``uic`` from the written word, cleared flip-flops, ML1 and
   the local lines precharged and the idle second-segment lines at their key, so no operating point
   is searched; device order and seeds are unchanged, so every sample keeps its draw (tt sample 2
   gives miss_frac 0.885171 before and 0.885167 after). row_logic also holds each second-segment
   chain node to its local line until 7 ns. Charged from 0 V through the chain, these nodes would
   still sit 0.2 V low at the first search and the local senses would gain 22 ps. Held at the
   line, the senses lose 36 ps at ss_cold against the settled level of the old operating point,
   which is the safe side, so window_slack_ns reads about 36 ps lower than before.

A drain run paused once and stopped again
   The drain deck's control block stops the run at 86 ns to write the node voltages, then resumes.
   On a small deck the stop condition fired again at once after the resume, because time stays
   past 86 ns, and the measures ran on a cut-off run. The block now deletes the stop before it
   resumes and takes its measures with control-mode ``meas`` after the whole run.

A clock dip counted as an edge
   With the ``uic`` start, row_logic's clock dips and recovers in the first few hundred
   picoseconds, and the edge measures counted the dip as a rising edge, so every timing landed one
   cycle early. The edge measures now count clock edges from 0.3 ns.

The in-flight study deck on the extracted row
   At ff_hot the study deck stopped 1.75 us into the stop with a timestep too small on the clock
   buffer's inner node, a few microvolts from ground, while ML1's sense and keeper flipped. It
   failed only with the KLU solver (with a 5 ns step bound at ff_hot and a 50 ns one at tt); a
   series resistor on the clock input moved the failure to the other stop, and a larger vntol got
   past it but moved the local-match times. The deck now solves with Sparse 1.3 and bounds its
   step to hold/20000.

The model's answers all unknown in the controller testbench
   With the controller testbench around the model's core every answer came back unknown, while the
   model's own trace bench, which presets the words, answered right. Icarus 13 evaluated
   ``$isunknown(word[w][3:0] ^ nibble)`` on the word array as unknown for known operands, so every
   word was marked unknown in every search. The first segment now copies the nibble into a local
   variable before the test, and the testbench gives 0 failures.

A trace run that found its words unknown
   The model's trace bench preset the words at time 0, in the same step as the core's own initial
   block that clears them, and in Icarus the clearing came last. The bench now presets the words one
   transition into the reset.

Search and wake failed at ss_cold with the routed controller's load
   With the controller's estimate of 5 pF and 3 kOhm replaced by its routed figures (18.9 pF of
   cells, 30.8 pF switched a cycle through clkg, 0.4 uA of leakage), the search bench at ss_cold
   answered 5 of 16 searches right, with VDDV dipping to 0.947 V at the clock edges, and the wake
   bench 8 of 16, because VDDV was still at 0.3 to 0.5 V when init was released. The header had
   been sized for 1 mA and 7 pF. A constant 162 ohm for the switched load (its average current) was
   tried first and held VDDV near 0 V through the wake, because the weak header never lifted the
   rail to the strong header's trip, but a clocked load draws its charge only at clock edges, so
   the fixtures now charge the switched capacitance through kit buffers clocked by clkg, half at
   each edge. The weak header went from 26 um to 64 um and the strong one from 100 um to 160 um:
   the wake bench then gives 16 of 16 at ss_cold, and the sleep deck 1.479 uA at ff_hot against
   1.141 uA before (``signoff sim`` by hand). A header of 104 um and 200 um also woke right and gave
   1.756 uA asleep.

In-rush at wake twice the plan with the lean controller's load
   With the provisional load of the lean controller, the header of 64 um and 160 um at 0.13 um drew
   20.2 mA at ff_hot in the pwr_ctrl deck, and the whole-macro wake deck's trace at ff_hot showed
   19.4 to 20.1 mA at its three releases, against the plan's 10 mA. Nearly all of it was the weak
   header's saturation current while VDDV was still below 0.3 V. A weak header of 24 to 32 um at
   0.13 um brought ff_hot to 14 mA, set now by the strong header's turn-on, and left VDDV at only
   0.67 to 0.81 VDD at the earliest release of init at ss_cold, because a 0.13 um PMOS carries 2.6
   times more current at ff_hot than at ss_cold. Slowing the strong gate's pull-down to 0.3 um
   held ff_hot near 10 mA but left the rail at 0.74 to 0.85 VDD at every release at ss_cold. Fix:
   the weak header has a 0.35 um channel (1.8 times between the corners), the level sense trips
   near VDD - abs(Vtp), and the strong gate is ramped by a long pull-down (see Power controller
   above). These runs used the pwr_ctrl deck as ``signoff sim`` wrote it, run again by hand with
   the candidate sizes.

Gated rail 55 mV low while searching at ss_cold
   With the same load and the old header, the whole-macro search deck at ss_cold read its lowest
   VDDV as 1.0245 V, 55.5 mV below VDD, of which about 28 mV was the average current's drop. The
   strong header is now 400 um at 0.15 um, and the same deck gives 36.7 mV. A 0.15 um channel was
   chosen over 0.13 um because it halves the off-current for the same on-resistance, so the sleep
   current did not rise with the width.

Gated rail 43 mV low at ss_cold with the routed lean controller
   With the lean controller's routed load (12.4 pF of cells, 12.5 pF switched a cycle) in place of
   the provisional one, the whole-macro search deck at ss_cold read its lowest VDDV 42.8 mV below
   VDD, 1.27 ns after the rising edge at 80 ns, with the strong header at 400 um. The strong
   header is now 460 um (115 fingers of 4 um at 0.15 um), and the same deck gives 38.9 mV. The
   wider gate ramps 0.2 ns slower, so at ss_cold the rail reaches 0.95 VDD at 5.50 ns after sleep
   falls in the pwr_ctrl deck, against 5.27 ns, with 0.942 VDD at the earliest release of init; the
   whole-macro wake deck answers 16 of 16 there, and the sleep current at ff_hot went from 1.479 uA
   to 1.585 uA. The pwr_ctrl deck's replica of the headers, which gives their leakage at
   full drain voltage, kept the 400 um strong header at first (0.740 uA at ff_hot); with 460 um it
   gives 0.846 uA.

Crowbar current at power-down
   With the larger header gates the clamp, gated by pd like the weak header, conducted while the
   strong header was still turning off, and the pwr_ctrl deck drew a peak of 12.9 mA at ff_hot as
   power-down began (9.2 pC in 10 ns). The strong gate is now also pulled up from pd_n, one stage
   earlier, and the clamp has its own slow driver, so both headers are off before it conducts: the
   peak is 9.3 mA, the load of the last falling clock edge, and the charge 3.6 pC, as with the old
   header (3.5 pC).

Rail-rise times that counted the power-up
   The pwr_ctrl deck timed VDDV's rise to 0.95 VDD by counting rises from the start of the run. With
   the controller's clocked load the count included the power-up and the rail's recovery from
   clock-edge dips, and the deck printed rise times of -54 to -106 ns at ff_hot. Each rise is now
   counted from its own fall of sleep.

Extracted names in the model bench's decks
   The model bench first ran the row logic deck as it stands, and ngspice stopped on its .ic lines
   with a syntax error, because the extracted row names its inner nets with underscores
   (xrow.xb0_d) where the schematic uses dots. signoff rewrites these names in the decks that it
   runs, so the bench script now rewrites every name under xrow the same way.

A precharge past its transition that the model let pass
   The core first compared the end of a word's precharge with the time at which its next key's
   lines settle. With a Tprec of 2.6 ns, which gives m = 4, a trace of one nibble under the
   controller's m = 3 then raised no violation, because the check allowed Tprec up to T plus the
   line settling. The precharge device is gated by en and stops at the edge, so the check now
   takes that edge, and the same case gives 31 violations a run.

A slow second segment that delayed the answers
   The core set its pipeline depth from ceil(T2nd / T), so a T2nd past two transitions would have
   answered a transition late instead of being counted. The array's issue chain answers two
   transitions after the capture whatever T2nd is, so the depth is now fixed at that and a late
   second segment is a violation.

The precharge level under the planted fault
   Under fault_prech_weak the row logic deck at ff_hot shows ML1 at about 0.3 V at the edge that
   ends the precharge transition (``signoff sim`` of row_logic on a copy with the patch), because
   the precharge goes on into the next transition. Taken at that edge, V_pre would have left too
   few points of the chain's current sweep between 0.1 VDD and V_pre, and the bench would have
   stopped with a void run. V_pre is taken at the first edge after ML1 reaches 0.9 VDD instead,
   where the precharge device turns off.

Writes back to back marked half-written
   The model's first check of a write marked a word unknown whenever wd changed while its line was
   open. The controller drives wd from the rising edge that opens the next word line, 0.3 ns after
   that edge against 0.2 ns for the line in the model, so every write that followed another at
   once was marked, and the first ctrl_tb run answered unknown from the load phase on (8,751 answer
   failures). A cell takes whatever its bit lines hold while its line is open, so the model now
   asks for the final data to be held for the write time, and a change of wd starts that time
   again.

A reset that cuts a write short
   With rst raised 0.1 to 0.8 ns after the rising edge that opens a word line, the controller
   clears wle and wen on init at once, and the line closes 0.2 to 0.9 ns after it opened. The
   model marks the word half-written, and its searches answer unknown until it is written again.
   The lean controller clears its open bit only while clk is low and leaves wen and wd to the write
   (the rule in the datasheet's Reset section), and ctrl_tb's 26 resets with a write pending give
   0 failures (commit a81ff76).

Keys issued fast past a follower accepted at the head's edge
   The controller decides a head's mode from the keys queued before its launch edge, so a key of
   the same nibble accepted at that edge lets the next key follow one transition later. The bench
   now counts that key, and 371 issues failed with the controller as it stood. The lean
   controller compares the pin key with the head at the launch edge (RP1), and ctrl_tb gives 0
   failures.

ready high after a reset during a drain
   When rst is released while sleep stays high, the controller's state is clear at the next edge,
   so ready is 1 there and a request is accepted one edge after sleep was seen (3 edges in phase 8).
   The macro drains that search before power-down, so nothing is lost, but the pins break the rule
   that sleep lowers ready by the next edge. Holding ready low there would delay ready after every
   wake by an edge, so the case stays as a listed miss of ctrl_tb (4 edges with the lean
   controller) and the datasheet's Reset section states it.

Write data taken from the acceptance register
   The plan's write path drove wd from the register that takes write_data at acceptance. The next
   write can be accepted at the rising edge that opens the word line, so that register changed
   while the line was open and the earlier word would have taken the later data. The lean
   controller holds the open line's address and word in 20 more flip-flops (see Input controller).

Falling-edge clock gates from a latch and a gate
   The first falling-edge gates were a kit latch and a NOR gate as two cells, so the tools timed
   the enable only as a gating check with the skew between the two cells. They are now the kit's
   integrated gate sg13g2_lgcp_1 behind an inverter, which is timed as one cell.

Gated clocks left without a tree
   The clock-tree builder stopped at the inverter in front of each falling-edge gate, so those
   gates drove up to 38 flip-flops each with no tree, and the delay buffers that hold repair put
   in for their skew broke setup (-1.07 ns at the slow library). Every gated clock is now named to
   the tree builder, which gives -0.49 ns on the same design (flow table above).

Two clocks on one port
   The tree builder refuses two clocks on one port (CTS-0114), so the SDC that set
   both duty extremes from the start could not be run. The 55 % clock is added after the tree,
   physically exclusive with the 45 % one, so the repair and the final timing see both.

CPU time
--------

ngspice's analysis time of each bench, from the clean-clone CI run of commit c6f9bf0 (the first
with the extracted array), in which up to eight runs shared the eight cores, one thread each. A
bench with samples gives its range over the samples.

============================ ============= ===================== =========================
bench                        simulated     analysis time         runs in CI
============================ ============= ===================== =========================
search, 5 ns clock           125 ns        865 to 973 s          5 corners, 45 % duty
search, 4 ns clock           100 ns        in the range above    tt (rate500)
hazard                       140 ns        1039 to 1151 s        5 corners, 55 % duty
wake                         145 ns        956 to 1026 s         5 corners
power                        160 ns        1188 s                tt
sleep                        50 ns         254 s                 ff_hot
drain                        130 ns        894 / 976 s           ss_cold, ff_hot
t1st                         35.5 ns       50 to 56 s            5 corners
t1st_array                   7 ns          32 to 34 s            5 corners (cam_array.toml)
mlmargin                     15.55 ns      13 to 45 s            20 samples x 5 corners
rowstop                      20.05 us      134 to 166 s          5 corners
detff                        20.07 us      62 to 80 s            5 corners
detff_setup                  77 ns         12 to 15 s            20 samples at ss_cold
sl_en (extracted array)      9 ns          63 to 71 s            4 samples at ff_hot
row_logic                    28.4 ns       64 to 85 s            3 samples at ss_cold, 3 at ff_hot
============================ ============= ===================== =========================

The benches added with the model and the controller, from the clean-clone CI run of commit
83c199a: the model bench spends 174 to 235 s in ngspice at each corner (t1st, the three row decks
and the row logic deck) and about 10 s in Icarus; ctrl_tb takes about 12 s; ctrl_flow takes
692 s of wall time on 2 cores; the faults check took 570 s, most of it fault_prech_weak's five
model runs.

ctrl_tb with the phases added for reset, sleep, clock stops and the wake takes 13.3 s of CPU
(compile and simulation, ``bash tests/ctrl_tb/run.sh`` on this machine), against 6.2 s for the
six earlier phases alone.

The extracted tt search was timed before the layout keys went into CI: 1001 s, against 1274 to
1359 s on the schematic, because the extracted array carries no more nodes than the schematic and
the lines' capacitance is spread over fewer estimated loads. The runs took 24,289 s of analysis
time together, and the CI run 3278 s (55 minutes) in all, with the faults check taking 106 s. The
seventeen whole-macro runs set the wall time. CI meets the 100-minute bound on 8 cores but not the
30-minute aim, and on 2 cores the same runs would need about 3.5 hours. DR10 stays open.

Three benches have changed since, timed with ``signoff sim`` on single runs. The sleep deck now
runs 3.05 us held asleep, two bursts of the clock included, in 539 s of analysis at ff_hot. The
drain deck's post script adds a settled run of 31 s at each of its corners. mlmargin starts from
``uic`` and takes 18 to 32 s a sample, and row_logic 61 to 88 s. None of them outlasts a
whole-macro search run, so the wall time is still set by the search, hazard and wake runs. The clean-clone
CI run of commit 2375a73 took 3704 s (62 minutes) on 8 cores, the faults check 117 s of it.

The model bench through the controller takes 2 min 46 s to 3 min 18 s of CPU a corner
(``signoff sim`` of model on commit a5120a9, today's controller, the copy and the fault alike). At
tt the t1st deck takes 49 s of analysis, the row logic deck 63 s, the DETFF setup deck 12 s,
ml1_cap and compare 21 s, and Icarus 19 s to compile and run both traces. fault_prech_weak reruns it at the
five corners, about 15 minutes of CPU in the faults check.

The benches that changed with the lean controller, from the clean-clone CI run of commit d53de84
(78 minutes in all on 8 cores), wall time of each run on one thread unless named:

========================================= =====================================================
bench                                     time
========================================= =====================================================
model (through the lean controller)       210 to 245 s a corner, all its decks and Icarus
ctrl_tb                                   12 s
lockstep (1,200,000 edges)                453 s
ctrl_flow (flow/run.sh)                   260 s on 2 cores, synthesis to power
search (VDDV drop measure added)          1148 to 1303 s of analysis a corner, 1037 s at 4 ns
wake (in-rush and VDDV measures added)    1161 to 1288 s of analysis a corner
pwr_ctrl (routed controller load)         93 s for the five corners on 5 cores, by hand
faults check                              589 s
========================================= =====================================================

The whole-macro runs still set the wall time; lockstep and ctrl_flow run beside them.
