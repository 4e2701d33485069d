lamsearch-cam datasheet
=======================

lamsearch-cam is a content-addressable memory of 16 words of 16 bits for the memory-protection and
tag lookup of a microcontroller, built as a hard macro on IHP SG13G2 with sg13_lv devices. It runs
from one supply of 1.08 to 1.32 V between -40 and 85 C. You present a key and get back, a fixed
number of clock edges later, the match vector of the words equal to it. The macro uses both edges of
a 200 MHz clock and accepts a key at every edge, 400 Msearch/s, as long as no key's low nibble
returns in the three keys that follow it (the fast-mode rule under Searching). It keeps its stored
words through a power-down mode with about 1.6 uA of supply current at the fast corner and 85 C.

The array searches with the synchronous overlapped scheme of Onizawa et al. ("High-throughput CAM
based on a synchronous overlapped search scheme", Sections 2 and 3). Each word is split into a
first segment of four bits (key bits 3:0), a NAND match line of 9T cells that evaluates in one
transition, and a second segment of twelve bits in three local NAND chains, which finishes in the
next two transitions while other words take the next keys. Each word precharges itself once its
answer is out, so a word whose nibble matched is free again four transitions after its search.

.. image:: block_diagram.png

Pins
----

==================== ========= ==============================================================
pin                  direction function
==================== ========= ==============================================================
VDD, VSS             supply    1.08 to 1.32 V; the gated rail VDDV stays inside the macro
clk                  in        200 MHz, both edges used, duty 45 to 55 %
rst                  in        asynchronous, active high, at least 1.5 ns, released at a clock
                               edge
sleep                in        1 requests power-down
sreq                 in        search request, sampled at every clock edge
key[15:0]            in        search key, sampled with sreq; bits 3:0 are the first segment
we                   in        write request, sampled at rising edges
waddr[3:0]           in        word to write
wdata[15:0]          in        word contents
match[15:0]          out       match vector, one bit a word
hit                  out       OR of match
mvalid               out       result strobe for match and hit
ready                out       1 while a request at this edge would be accepted
==================== ========= ==============================================================

Outputs change only at clock edges. ready is 0 while the macro is asleep, waking, writing or holding
four queued keys.

Timing
------

================================================ ==================== ==========================
parameter                                        value                condition
================================================ ==================== ==========================
clock period                                     5 ns                 both edges used
clock duty                                       45 to 55 %
lag L of the controller's clock behind clk       0.55 to 1.21 ns      clock gate and clock tree,
                                                                      see below
input valid after the edge that launches it      L + 0.5 ns at most   every input, both edges
input hold after a clock edge                    longer than L;       every input, both edges
                                                 0 ns fails
load on each output                              5 fF                 larger: a buffer beside
                                                                      the macro
rst pulse                                        1.5 ns at least      released at a clock edge
clock cycles after sleep rises, before a stop    12
clock stop, no search in flight                  any length           high or low
clock stop, search in flight                     1 us at most
first answer after sleep falls                   4 cycles at most     3.62 to 3.75 in CI
answer after acceptance, nothing queued          4 clock edges        mvalid at the 4th edge
================================================ ==================== ==========================

The inputs are captured by the input controller, a standard-cell block. It is clocked by clkg, the
clock that the power controller's clock gate passes on to the core and the controller, and clkg
reaches the controller's registers through the controller's own clock tree. The registers therefore
see each edge of clk later by L, the clock gate's lag plus the tree's mean latency. The gate lags
clk by 0.18 to 0.19 ns at ff_hot, 0.21 to 0.22 ns at fs_hot, 0.23 to 0.24 ns at tt, 0.28 to 0.30 ns
at sf_cold and 0.34 to 0.35 ns at ss_cold (search bench, transistor level, falling and rising edges,
in the CI run of commit 3b13bd3). The tree's mean latency is 0.37 ns at the fast library
(1.32 V, -40 C) and 0.87 ns at the slow library (1.08 V, 125 C) (the routed controller, OpenSTA, the
table of "The input controller", same run). L is their sum: 0.55 ns at the fast end (ff_hot with the
fast library) and 1.21 ns at the slow end (ss_cold with the slow library). The flow times the input
budgets from the registers' clock, with a 5 % derate at both libraries (see "The input controller"):
an input may change at the edge of that clock and must settle 0.5 ns after it. At the pins, each
input therefore changes in the window from L to L + 0.5 ns after an edge of clk. A 0 ns hold fails:
an input that changes right after an edge of clk reaches the registers before that edge does, and
the controller can take it at that edge as the next request. Give the macro's clk pin an insertion
delay of L when the chip's clock tree is built, so that the pin's edges lead the clock of the logic
that drives the inputs by L; that logic then settles its outputs within 0.5 ns of its own edge and
holds them 0 ns after it. Paths between opposite edges get the short phase, 2.25 ns at the duty
extremes. The routed controller meets its budgets with 0 ns of slack at the slow library and at the
fast library, at the worse of 45 % and 55 % duty, in the same run; the zero is the word-line latch,
which borrows time by design.

Every output (match, hit, mvalid and ready) is driven by an isolation gate and a small inverter in
the power controller, sized for a load of 5 fF and the pin. All the figures of this datasheet come
from benches with 5 fF on each output; a larger load, a long route for instance, is driven through
a buffer placed beside the macro.

Operation
---------

Searching
~~~~~~~~~

A search is accepted at any clock edge where sreq and ready are both 1. The key is shown to the
array two transitions after its acceptance at the earliest, and its answer leaves on match and hit
with mvalid high for one transition at the edge that ends the second transition after the key was
shown. Answers leave in the order of the searches. A search accepted at the same edge as a write is
answered from the old contents.

The controller keeps up to four keys in order. When it launches a key, it looks at the three keys
that follow it, counting one accepted at the same edge. If none of them has the launched key's low
nibble, the next key follows one transition later (fast mode). Otherwise the next key follows four
transitions later (slow mode), which lets the word that the launched key matched finish its second
segment and precharge. This is the rule of Eq. 1 of the reference with k = 4 and m = 3. With random keys about 18 % of the keys start a slow gap, so the sustained
rate on uniform random keys is 262 Msearch/s, and the peak rate of 400 Msearch/s holds for keys
whose nibble differs from the three before it.

Writing
~~~~~~~

A write is accepted at a rising edge where we and ready are both 1 and replaces the whole word at
waddr. It waits until the searches ahead of it have left the word pipelines, and ready stays 0 until
it is done. The word line opens in the high half of a clock cycle, so two writes back to back never
overlap.

Reset
~~~~~

rst empties the queue and the word pipelines, forces every match line to precharge and keeps the
stored words. A search in flight when rst rises gets no answer. Release rst at a clock edge.

A write that has been accepted is either completed or dropped by rst, never left half done. The
macro commits the write at the falling edge of clk after which ready returns to 1, and the word is
written in the clock-high phase that follows the next rising edge. If rst rises before that rising
edge, the write is dropped and the word keeps its old contents. If rst rises at that rising edge or
later, the write is completed, because the macro closes an open word line only while clk is low.
So if a write must survive a reset, raise rst no earlier than the first rising edge after ready
returns to 1. While sleep is 1, ready stays 0 and does not show the commit edge, so write the word
again if you reset the macro during a drain.

sleep is sampled at clock edges, and ready follows the release of rst. So if you release rst while
sleep is 1, the first edge after the release may still accept a request. That search is answered
before power-down is entered.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

Raise sleep to enter power-down. The macro stops accepting requests, finishes the searches and the
write it holds, then isolates its outputs, blocks clk and turns off the header that supplies
everything but the array. Power-down is entered only while clk is low. Keep the clock running for 12
cycles after sleep rises, which covers the longest drain (four queued keys of one nibble and a write
accepted at the edge where sleep is first seen, 10 cycles in the controller testbench), and then stop
it low if it is to stop. A clock stopped high, or earlier, leaves the macro awake. A sleep request
withdrawn before power-down is entered resumes without a reset.

When sleep falls, at any phase of clk, the header turns on and the macro releases its internal reset
at the second clock edge. ready rises with that release. The first search is accepted at the next
edge and answered within 4 clock cycles of the fall of sleep. The header turns on in two steps, a
weak stage at once and a strong one once the gated rail is up, which holds the supply current at
wake to 10 mA at ff_hot (project row wake_inrush) and the gated rail within 40 mV of VDD at ss_cold
while searching at full rate (project row vddv_drop); the figures are in the results table.

Stopping the clock
~~~~~~~~~~~~~~~~~~

You can stop clk high or low, for any time, while no search is in flight, because every flip-flop
holds its state statically. A search is in flight from the edge that accepts it to its strobe. A
stop with a search in flight must end within 1 us, because the matched word's first-segment match
line floats low during it and reaches its sense's trip point after 1.75 us at ff_hot.

Electrical characteristics
--------------------------

Every row of the specification, and the project's own rows, with the worst figure at each corner.
Rows from transistors simulate the extracted layout of the array with the blocks around it as
schematics, and the controller acting through ngspice's d_cosim. A blank cell is a corner the row is
not judged at.

.. results begin

Generated by tools/results_table.py from the values of the CI run of commit 3b13bd3: the worst figure of each row at each corner. The logic benches take no analog corner, so their figures stand under no corner, and the controller's slack rows name their library.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - no corner
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - from
   * - function_tt
     - >= 16 searches
     -
     - 16
     -
     -
     -
     -
     - transistors, extracted array
   * - search_correct
     - >= 16 searches
     -
     - 16
     - 16
     - 16
     - 16
     - 16
     - transistors, extracted array
   * - search_errors
     - <= 0 errors
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - transistors, extracted array
   * - search_rate
     - >= 400 Msearch/s
     -
     - 400
     - 400
     - 400
     - 400
     - 400
     - transistors, extracted array
   * - search_slow
     - >= 4 and <= 4 keys
     -
     - 4
     - 4
     - 4
     - 4
     - 4
     - transistors, extracted array
   * - t1st
     - <= 1.2 ns
     -
     - 0.5017
     - 0.9121
     - 0.4027
     - 0.814
     - 0.4211
     - transistors, extracted array
   * - ml_match_low, worst of 20 samples
     - <= 0.25 VDD
     -
     - 1.5e-05
     - 6.1e-05
     - 3.6e-05
     - 1.4e-05
     - 1.4e-05
     - transistors, extracted array
   * - ml_miss_high, worst of 20 samples
     - >= 0.75 VDD
     -
     - 0.8723
     - 0.9078
     - 0.8376
     - 0.9163
     - 0.7848
     - transistors, extracted array
   * - power
     - <= 1 mW
     -
     - 0.8567
     -
     -
     -
     -
     - transistors, extracted array
   * - wake_cycles
     - <= 4 cycles
     -
     - 3.646
     - 3.745
     - 3.615
     - 3.67
     - 3.632
     - transistors, extracted array
   * - wake_correct
     - >= 16 searches
     -
     - 16
     - 16
     - 16
     - 16
     - 16
     - transistors, extracted array
   * - wake_errors
     - <= 0 errors
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - transistors, extracted array
   * - sleep_current
     - <= 2 uA
     -
     -
     -
     - 1.585
     -
     -
     - transistors, extracted array
   * - model_t1st
     - <= 15 %
     -
     - 3.237
     - 2.799
     - 4.1
     - 2.302
     - 4.105
     - model, from block simulations of the extracted row
   * - model_eq1
     - <= 2 %
     -
     - 0.053
     - 0.053
     - 0.053
     - 0.053
     - 0.053
     - model, from block simulations of the extracted row
   * - ctrl_checked
     - >= 10000 searches
     - 16953
     -
     -
     -
     -
     -
     - logic, Icarus
   * - ctrl_failures
     - <= 0 failures
     - 0
     -
     -
     -
     -
     -
     - logic, Icarus
   * - ctrl_reset_x
     - <= 0 bits
     - 0
     -
     -
     -
     -
     -
     - logic, Icarus
   * - ctrl_route
     - <= 0 violations
     - 0
     -
     -
     -
     -
     -
     - routed controller, OpenSTA
   * - ctrl_slack_slow
     - >= 0 ns
     - 0
     -
     -
     -
     -
     -
     - routed controller, OpenSTA, slow library (1.08 V, 125 C), worse of 45 and 55 % duty
   * - ctrl_slack_fast
     - >= 0 ns
     - 0
     -
     -
     -
     -
     -
     - routed controller, OpenSTA, fast library (1.32 V, -40 C), worse of 45 and 55 % duty
   * - rate500_correct (stretch)
     - >= 16 searches
     -
     - 16
     -
     -
     -
     -
     - transistors, extracted array
   * - rate500 (stretch)
     - >= 500 Msearch/s
     -
     - 500
     -
     -
     -
     -
     - transistors, extracted array
   * - model_speedup (stretch)
     - >= 1.4 x
     -
     - 2.616
     - 2.616
     - 2.616
     - 2.616
     - 2.616
     - model, from block simulations of the extracted row
   * - ctrl_flip_flops (project)
     - <= 220 flip-flops
     - 220
     -
     -
     -
     -
     -
     - routed controller, OpenSTA
   * - ctrl_area (project)
     - <= 18000 um2
     - 23012 (unmet)
     -
     -
     -
     -
     -
     - routed controller, OpenSTA
   * - ctrl_power_full (project)
     - <= 3 mW
     - 3.603 (unmet)
     -
     -
     -
     -
     -
     - routed controller, OpenSTA on gate-level activity, typical library
   * - ctrl_power_idle (project)
     - <= 0.3 mW
     - 0.1862
     -
     -
     -
     -
     -
     - routed controller, OpenSTA on gate-level activity, typical library
   * - lockstep_differences (project)
     - <= 0 samples
     - 0
     -
     -
     -
     -
     -
     - logic, Icarus
   * - lockstep_unexplained (project)
     - <= 0 episodes
     - 0
     -
     -
     -
     -
     -
     - logic, Icarus
   * - hazard_errors (project)
     - <= 0 errors
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - transistors, extracted array
   * - hazard_correct (project)
     - >= 16 searches
     -
     - 16
     - 16
     - 16
     - 16
     - 16
     - transistors, extracted array
   * - drain_correct (project)
     - >= 10 searches
     -
     -
     - 10
     - 10
     -
     -
     - transistors, extracted array
   * - drain_errors (project)
     - <= 0 errors
     -
     -
     - 0
     - 0
     -
     -
     - transistors, extracted array
   * - drain_sleep_current (project)
     - <= 2 uA
     -
     -
     -
     - 1.581
     -
     -
     - transistors, extracted array
   * - drain_settled (project)
     - <= 5 %
     -
     -
     -
     - 0.04416
     -
     -
     - transistors, extracted array
   * - sleep_settled (project)
     - <= 5 %
     -
     -
     -
     - 0.1217
     -
     -
     - transistors, extracted array
   * - wake_inrush (project)
     - <= 10 mA
     -
     -
     -
     - 9.114
     -
     -
     - transistors, extracted array
   * - vddv_drop (project)
     - <= 40 mV
     -
     -
     - 38.93
     -
     -
     -
     - transistors, extracted array
   * - model_violations (project)
     - <= 0 violations
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, from block simulations of the extracted row
   * - model_answer_errors (project)
     - <= 0 errors
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, from block simulations of the extracted row
   * - rowstop_errors (project)
     - <= 0 errors
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - transistors, extracted array
   * - detff_stop_hold (project)
     - >= 0.9 VDD
     -
     - 0.9998
     - 0.9997
     - 0.9998
     - 0.9997
     - 0.9998
     - transistors, flip-flop schematic
   * - detff_setup (project), worst of 20 samples
     - <= 150 ps
     -
     -
     - 109.43
     -
     -
     -
     - transistors, flip-flop schematic
   * - en_after_lines (project), worst of 4 samples
     - >= 0 ns
     -
     -
     -
     - 0.08569
     -
     -
     - transistors, extracted array
   * - local_window (project), worst of 3 samples
     - >= 0 ns
     -
     -
     - 0.4018
     -
     -
     -
     - transistors, extracted array
   * - local_match_slack (project), worst of 3 samples
     - >= 0 ns
     -
     -
     - 1.807
     -
     -
     -
     - transistors, extracted array
   * - local_share (project), worst of 3 samples
     - >= 0 VDD
     -
     -
     -
     - 0.2482
     -
     -
     - transistors, extracted array
   * - t1st_array
     - <= 1.2 ns
     -
     - 0.4074
     - 0.4907
     - 0.3344
     - 0.4956
     - 0.3682
     - extracted array alone

.. results end

Curves
------

.. include:: datasheet_curves.rst

The real-number model
---------------------

The model (model/cam_model.sv) is the word core of the macro with its times as real parameters of
the corner: the transition T, the first-segment evaluate time T1st, the second segment's time T2nd
and the precharge time Tprec. T1st follows from the discharge of the match line,

   T1st = t_compare + C_ML1 (V_pre - 0.1 VDD) / I_chain,

where V_pre is the level of ML1 at the first clock edge after its precharge reaches 0.9 VDD,
I_chain the mean discharge current of a matching chain over that swing (less the keeper's), C_ML1
the capacitance of ML1 and the chain nodes above the ground-end bit, and t_compare the delay from a
search line to its compare node. Each comes from a short simulation of the extracted row at the
corner (model/decks). T2nd (mlr1's capturing edge to the match at its flip-flop, plus the
flip-flop's setup from the DETFF setup deck) and Tprec (the edge that starts the precharge to ML1
and the three local lines at 0.9 VDD) come from the row logic deck on the same row. m follows from
Eq. 2 of the paper with T as the unit, m = ceil(T2nd / T) + ceil(Tprec / T).

The controller's own RTL drives the core, with a request at every edge that it accepts. It keeps
m = 3 whatever the corner, so a corner whose m exceeds 3 does not run slower: the core counts every
word searched before its precharge ends, every first segment that ends after its setup and every
second segment that ends after its answer edge as a violation, and answers x for the words
concerned. The non-overlapped search that the speed-up compares with is the same array on the same
clock, with every key waiting until the word pipeline is empty, 1 + m transitions a key. A
self-timed search in series (search line, T1st, T2nd with its one setup, Tprec) is printed beside it
for information only, because the array cannot run that way.

.. model begin

Generated by tools/results_table.py from the model bench's logs in the CI run of commit 3b13bd3.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - discharge current of a matching chain (uA)
     - 22.53
     - 11.23
     - 31.7
     - 12.64
     - 30.21
   * - ML1 and upper chain nodes (fF)
     - 10.25
     - 9.71
     - 10.71
     - 9.952
     - 10.54
   * - search line to compare node (ns)
     - 0.027
     - 0.0462
     - 0.0178
     - 0.0298
     - 0.024
   * - T1st from the equation (ns)
     - 0.518
     - 0.8866
     - 0.4192
     - 0.7952
     - 0.4384
   * - T1st of the extracted row's transient (ns)
     - 0.5017
     - 0.9121
     - 0.4027
     - 0.814
     - 0.4211
   * - difference (%)
     - 3.237
     - 2.799
     - 4.1
     - 2.302
     - 4.105
   * - T2nd (ns)
     - 2.76
     - 3.083
     - 2.605
     - 2.86
     - 2.699
   * - Tprec (ns)
     - 0.9556
     - 1.449
     - 0.7003
     - 1.162
     - 0.8581
   * - m from Eq. 2
     - 3
     - 3
     - 3
     - 3
     - 3
   * - uniform random keys (Msearch/s)
     - 261.63
     - 261.63
     - 261.63
     - 261.63
     - 261.63
   * - repeated-nibble keys (Msearch/s)
     - 179.74
     - 179.74
     - 179.74
     - 179.74
     - 179.74
   * - Eq. 1, k = 4, m = 3 (Msearch/s)
     - 261.77
     - 261.77
     - 261.77
     - 261.77
     - 261.77
   * - random keys against Eq. 1 (%)
     - 0.053
     - 0.053
     - 0.053
     - 0.053
     - 0.053
   * - non-overlapped search, 1 + m transitions (Msearch/s)
     - 100
     - 100
     - 100
     - 100
     - 100
   * - speed-up on random keys
     - 2.616
     - 2.616
     - 2.616
     - 2.616
     - 2.616
   * - self-timed search in series, for information (Msearch/s)
     - 218.31
     - 167.17
     - 252.29
     - 190.77
     - 232.58
   * - core violations on both traces
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wrong or missing answers on both traces
     - 0
     - 0
     - 0
     - 0
     - 0

.. model end

The input controller
--------------------

The input controller (rtl/cam_ctrl.sv) is synthesised from SystemVerilog with the kit's standard
cells and placed and routed by the stock OpenROAD flow (flow/run.sh). Each key is stored once: a
key accepted at a rising edge goes straight into one of four rising-edge slots, and a key accepted
at a falling edge waits in a capture register until the next rising edge. The slots form a ring in
queue order, so each key is compared at its acceptance with the keys ahead of it by slot number,
and the results are kept as three flags beside it. The control state (queue count, head and tail
slots, slow-mode gap, pending write, busy and idle) is held in a rising-edge and a falling-edge
bank, each edge deciding from the bank of the edge before. Every bank is clocked through a clock
gate only while it can change, which is what keeps the power low with the clock running and no
request.

.. list-table::
   :header-rows: 1

   * - registers
     - flip-flops
     - clocked
   * - four queue slots, key and flags
     - 76
     - when a key lands in the slot
   * - capture register, key and its compare with each slot
     - 20
     - when a key is accepted at a falling edge
   * - control banks and the ready output
     - 26
     - while a request, a queued key, a recent launch, a write or a sleep change is present
   * - launch registers (SL1 nibbles, sources of SL2, valid bits), SL2 and launch history
     - 50
     - with the control banks
   * - entry flags of the last two accepted keys
     - 6
     - with the control banks
   * - write address and data, word-line address and held word, open bit, wen
     - 42
     - on an accepted write and its word line, open bit and wen at every edge

It is timed with a 5 ns clock at both duty extremes of the pins, 45 % and 55 %, so that paths
between opposite edges have the short phase of 2.25 ns, with input and output budgets of 0 to 0.5
ns from the mean clock arrival at its registers (which the timing table refers to clk through L) and
a 5 % derate, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries. Its power comes from OpenSTA at the typical library with the switching activity of a
gate-level simulation of the routed netlist, with a new key at every edge and with the clock running
and no request. Its routed netlist passes the controller's directed test in a zero-delay gate
simulation (``make gates``). The controller sits on the gated rail, so in the whole-macro
simulations its leakage, its cells' rail capacitance and its switched capacitance load VDDV.

Its power stands beside the macro's. With a new key at every edge the routed controller draws
3.60 mW at the typical library, and 0.19 mW with the clock running and no request (the table
below, from the flow's run in the CI run of commit 3b13bd3). The power row of the results, 0.86 mW
at 400 Msearch/s at tt on the extracted array in the same run, leaves the controller's rail current
out, so at full rate the controller draws about four times the array and its periphery. Its area (18,000 um2) and full-rate power (3 mW)
rows stand in signoff/pending with these figures.

.. controller begin

Generated by tools/results_table.py from the flow's log in the CI run of commit 3b13bd3.

.. list-table::
   :header-rows: 1

   * - figure
     - routed
   * - flip-flops
     - 220
   * - routed standard-cell area (um2)
     - 23012
   * - dynamic power, a new key at every edge, typical library (mW)
     - 3.603
   * - dynamic power, clock running and no request, typical library (mW)
     - 0.1862
   * - leakage, typical library (uW)
     - 0.3082
   * - switched capacitance a clock cycle at full rate (pF)
     - 12.51
   * - switched capacitance a clock cycle, idle (pF)
     - 0.646
   * - worst setup or hold slack, slow library (1.08 V, 125 C), 45 % duty (ns)
     - 0
   * - worst setup or hold slack, slow library, 55 % duty (ns)
     - 0
   * - worst setup or hold slack, fast library (1.32 V, -40 C), 45 % duty (ns)
     - 0
   * - worst setup or hold slack, fast library, 55 % duty (ns)
     - 0
   * - clock tree latency, mean over the registers, slow library (ns)
     - 0.8656
   * - clock tree latency, mean over the registers, fast library (ns)
     - 0.3679
   * - routing and antenna violations
     - 0

.. controller end
