Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is
a failing case worked through the plan, the fix adopted, and the bench or run that covers it. A
finding marked *not covered yet* has its fix in the design but no run that exercises it so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - NMOS pass devices leave a matching compare node at VDD - Vtn (about 0.4 V at ss_cold), so a
       full match never discharges ML1; long NMOS reach only about 0.69 V and load each search line
       with about 190 fF. PMOS pass devices leave a mismatched node near \|Vtp\|, close to Vtn at
       fs_hot.
     - breaks t1st and power, risks ml_miss_high
     - both candidates measured on one 4-cell row at four corners before sizing; the choice is in
       the design notes (cell study)
     - cell study in the design notes; t1st, mlmargin
   * - DR2
     - The local window (mlr1 and not ff1) moves after the edge while the next key's SL2 is already
       moving, so a local line that missed key j evaluates key j+1 (row 0 holds 0x9A74, keys
       0x9B74 then 0x0A05), or opens while key j-1 is still on the lines (row 15 holds 0xABC5, keys
       0xABC7 then 0x0005).
     - breaks search_correct at ff and fs
     - a shared pulse en, low from each clock edge until the far-row search lines have settled, is
       part of every local foot
     - hazard (both patterns), every corner; sl_en block bench (en low ahead of the first line,
       rising 0.10 to 0.23 ns after the slowest line has settled)
   * - DR3
     - pre_n from a DETFF releases late and can glitch when mlr1, ff1 and ff2 switch together, so a
       reused word is precharged wrongly (false miss, or a false match one search later).
     - breaks search_correct
     - precharge also gated by en
     - hazard (a word reused four keys later, then a key of its nibble with other upper bits);
       t1st (reuse right after precharge)
   * - DR4
     - Through the queue a key shows two transitions after acceptance, so a release of sleep just
       after an edge answers the first search after more than 4 cycles.
     - breaks wake_cycles
     - ready follows the release of init; with an empty issue history a key is loaded straight into
       the launch register at its acceptance edge
     - wake, released 100 ps after and 100 ps before a rising edge; releases at a falling edge
       and 45 % and 55 % duty *not covered yet*
   * - DR5
     - A clock gate or flip-flop clocked at 200 MHz in sleep takes 3 to 4 uA alone.
     - breaks sleep_current
     - a static gate held by the power-down state blocks clk; bench buffers have their own supply
     - sleep, ff_hot
   * - DR6
     - A reset during t+1 of a hit clears the pipeline flip-flops, so pre_n never falls and ML1 stays
       low; the same key issued again misses.
     - breaks the exact-answer requirement
     - rst acts as init: it forces precharge, holds SL1 idle and clears every DETFF
     - hazard (reset during t+1 of a hit, then the same key)
   * - DR7
     - ready set only at rising edges admits two requests for one slot; a write behind slow keys is
       overwritten by the next write.
     - breaks search_errors
     - ready is updated at both edges from the free slots; one write is held pending with ready low
     - controller test (full queue with requests at every edge, write behind slow keys);
       ctrl_tb *not built yet*
   * - DR8
     - Row 12's word line is still open when the bit lines take row 13's data.
     - breaks function_tt
     - word lines open only in a clock-high half; bit-line data moves only at rising edges
     - search (rows 12 and 13 written back to back, every bit inverted, then searched)
   * - DR9
     - Read with T1st as the evaluate time, Eq. 2 gives m = 5.
     - breaks model_eq1
     - T in Eq. 1 and Eq. 2 is the transition; m = ceil(T2nd / T) + ceil(Tprec / T) = 3
     - model bench *not built yet*
   * - DR10
     - About 13 whole-circuit runs of 6,000 transistors may exceed the CI time and signoff's run limit.
     - erodes the CI time aim
     - short decks, minutes set per bench, CPU time recorded
     - CPU times in the design notes; the last CI run took 137 minutes on 8 cores, over the
       120-minute limit, and its power run hit its time-out: *still open*
   * - DR11
     - DETFFs built like kit cells (about 67 fJ a cycle) put the 64 word DETFFs alone at 0.9 mW.
     - breaks power
     - a compact DETFF with the row's shared clock inverters
     - power; DETFF unit deck

A second review of the plan worked four more cases by reading; each was then run at the logic
level first (``tests/macro``, the controller with a behavioural core) and, where it touches the
transistors, in a whole-macro bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A key loaded straight into the launch register while an earlier key still waits in the queue
       claims the same launch slot (key A shown, no request until E3, B accepted at E3, C at E4), so
       one key is lost or the answers leave out of order.
     - breaks the exact-answer requirement
     - a key is loaded straight from the pins only when the queue is empty, no issue is scheduled
       and its nibble was not shown in the last three transitions; otherwise it is queued
     - controller test (request gaps of one to six transitions); hazard (gaps of one to six);
       ``tests/macro``
   * - R2
     - The wake bench released sleep only just after an edge, which gives the gated rail about 5 ns
       before init ends, and the controller, as a co-simulation, put no load on the rail.
     - hides a wake failure
     - the wake bench also releases sleep just before a rising edge; every whole-macro bench loads
       the gated rail with the controller's estimated 5 pF and 3 kOhm (about 0.4 mA) until it is
       routed
     - wake, every corner
   * - R3
     - Sleep falling again before the drain ends started the wake sequence, whose init erased
       accepted searches and a pending write.
     - breaks the exact-answer requirement
     - power-down is a latched state set by sleep and idle together; init runs only on leaving that
       state, and a sleep request withdrawn before it simply lets the controller resume
     - controller test (sleep released before idle); ``tests/macro`` drain scenario (releases at
       three points of a drain); whole-macro run *not covered yet*
   * - R4
     - A search and a write to its word accepted at the same edge had no defined order, so the word
       could match neither its old nor its new contents.
     - breaks the exact-answer requirement
     - a search accepted at the same edge as a write comes first and sees the old contents; the
       write waits until that search has left the word pipelines
     - controller test (search and write at one edge); hazard (0xABC5 searched as word 5 is
       written to 0xABC6, then 0xABC6 searched)
