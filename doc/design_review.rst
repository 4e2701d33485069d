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
     - wake, released 100 ps after a rising edge, 100 ps after a falling edge and 100 ps before a
       rising edge; the wake runs are at 50 % duty, so 45 % and 55 % duty on wake-up are *not
       covered yet*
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
     - controller test (full queue with requests at every edge, write behind slow keys); ctrl_tb
       (14,183 checked searches with requests while ready is low, writes behind slow keys, 0
       failures in the CI run of commit 83c199a)
   * - DR8
     - Row 12's word line is still open when the bit lines take row 13's data.
     - breaks function_tt
     - word lines open only in a clock-high half; bit-line data moves only at rising edges
     - search (rows 12 and 13 written back to back, every bit inverted, then searched)
   * - DR9
     - Read with T1st as the evaluate time, Eq. 2 gives m = 5.
     - breaks model_eq1
     - T in Eq. 1 and Eq. 2 is the transition; m = ceil(T2nd / T) + ceil(Tprec / T) = 3
     - model bench at every corner, which prints T, T1st, T2nd, Tprec and the m it derives (3 at
       all five corners in ``signoff sim`` of commit e604cf3)
   * - DR10
     - About 13 whole-circuit runs of 6,000 transistors may exceed the CI time and signoff's run limit.
     - erodes the CI time aim
     - short decks, minutes set per bench, CPU time recorded
     - CPU times in the design notes; the clean-clone CI run of commit c6f9bf0 (extracted array)
       took 55 minutes on 8 cores (24,289 s of analysis in all), inside the 100-minute bound but
       over the 30-minute aim, and about 3.5 hours on 2 cores; the clean-clone CI run of commit
       83c199a, with the model, the controller's bench and flow and four faults, took 87 minutes on
       8 cores shared with two longer runs, and that of commit d53de84, with the lean controller
       and the lockstep bench, 78 minutes on 8 idle cores: *still open*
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
       three points of a drain); drain at ss_cold and ff_hot (a sleep request withdrawn with two
       searches in flight)
   * - R4
     - A search and a write to its word accepted at the same edge had no defined order, so the word
       could match neither its old nor its new contents.
     - breaks the exact-answer requirement
     - a search accepted at the same edge as a write comes first and sees the old contents; the
       write waits until that search has left the word pipelines
     - controller test (search and write at one edge); hazard (0xABC5 searched as word 5 is
       written to 0xABC6, then 0xABC6 searched)

A review of the plan for the drawn core, the model and the logic, and a review of the first cut as
built, found the cases below. Each was worked by reading and arithmetic, then run where a bench
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV1
     - A self-precharge fed from ff1 moves no figure of the model, because the controller's rule
       sets every issue time, so no circuit fault would move a model figure.
     - the fault that must move a model figure is unmet
     - the circuit fault slows the precharge past a transition: pre_n's pull-down pair drawn with a
       4 um channel gives Tprec 5.1 ns at ff_hot and 5.4 ns at ss_cold, so Eq. 2 gives m = 5 and the
       model's throughput leaves Eq. 1 for m = 3 by 35.8 % (tried by hand on a copy)
     - faults check of fault_prech_weak on model_violations; the clean model bench prints m
   * - RV2
     - Under a layout fault only nets labelled in the top cell can be probed, so row decks that set
       the word by .ic inside the cells and time an inner ML1 give void runs.
     - the layout fault is never shown
     - the row decks write their word through the bit lines and the word line with the project's
       bit-line and word-line drivers, and probe only ML1, which cam_row labels in its top cell (as
       cam_array labels each row's); faulted decks measure on probes that cannot miss, so a line
       that never arrives gives a long time, not a void run
     - t1st, mlmargin, rowstop, row_logic and t1st_array write through the ports; the faults check
       of fault_ml_detour, tried first by hand on a copy (t1st 12.1 ns at ss_cold, 1.87 ns at
       sf_cold, 1.14 ns at tt) and of fault_local_keeper (local_window -16.1 ns at ss_cold)
   * - RV3
     - Extracted mismatch samples and seventeen whole-macro runs could take CI past its limit.
     - a time-out fails CI
     - time the extracted runs first, keep scenarios short, split a deck that finishes last
     - the extracted tt search timed first (1001 s) and one extracted mlmargin sample (21 s at
       tt); CPU time of every bench of the clean-clone CI run of commit c6f9bf0 in the design notes,
       CI wall time 55 minutes on 8 cores
   * - RV4
     - Power-down is set only while clk is low and after idle, which takes up to 12 cycles behind a
       full queue of slow keys and a pending write. A host that stops the clock earlier, or stops it
       high, never reaches power-down and the awake core leaks past 2 uA.
     - breaks sleep_current in ordinary use
     - the README states that 12 clock cycles must follow the rise of sleep and that the clock then
       stops low
     - controller test (worst drain, 12 cycles); ctrl_tb (worst drain 10 cycles); drain bench at ss_cold and ff_hot (four slow keys
       and a write ahead of sleep, clock stopped low while asleep, rows drain_correct,
       drain_errors and drain_sleep_current)
   * - RV5
     - A closed DETFF latch node and the low ML1 and local lines of a search in flight are dynamic.
       With the clock stopped, a held 1 fell below 0.55 VDD in 1.09 us at ff_hot.
     - breaks the exact-answer requirement whenever the clock stops
     - every DETFF latch has a clocked keeper, so idle stops of any length are safe; with a search in
       flight the README limits a stop to 1 us, because ML1 of a matched word trips its sense after
       1.75 us at ff_hot on the extracted row (no trip in 1 ms at fs_hot, 182 us at tt)
     - DETFF deck, 10 us stops in each phase, every corner (row detff_stop_hold); rowstop, 10 us stops
       with the row idle and then searches, every corner (row rowstop_errors); in-flight study deck
       at ff_hot, fs_hot and tt (design notes)
   * - C1
     - Every whole-macro deck ran at 50 % duty, so the 2.25 ns transition of the budget never occurred.
     - hides a search failure at the duty limits
     - search runs at 45 % duty and hazard at 55 %
     - search and hazard, every corner; row_logic's local-evaluation rows at 45 % duty under mismatch
   * - C2
     - en's replica lines carry a schematic wire estimate while the real lines will carry their
       extracted wire, which can reopen the local window.
     - breaks search_correct after extraction
     - the replica columns are drawn as the array's edge columns, 16 cells each, so rsl and rslb
       carry 17.1 and 17.6 fF of extracted wire against 17.7 fF on sl0
     - sl_en on the extracted array (row en_after_lines, 4 samples at ff_hot); hazard and search,
       every corner, on the extracted array
   * - C3
     - The row decks drove pre_n from a kit NAND2 and a timed source, not from self_prech.
     - T1st and the reuse case judged on a stand-in
     - t1st and mlmargin include one row fixture in which self_prech drives pre_n from the word's own
       flip-flops
     - t1st (reuse right after the word's own precharge), mlmargin
   * - C4
     - Sleep released just after a falling edge, and a drain with sleep withdrawn early, ran only at
       the logic level.
     - wake_cycles and the exact-answer requirement unproven on transistors
     - both added to the transistor runs
     - wake (release 100 ps after a falling edge), drain (a sleep request withdrawn with two searches
       in flight)

A review of the drawn core as built, with the clean-clone CI run of commit 88416b1, found the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RD1
     - Both sleep figures were read before the macro settled: the sleep deck averaged its first
       20 ns in power-down and the drain deck 10 to 22 ns after it, while the compare nodes and the
       extracted always-on lines were still moving. drain_sleep_current read 2.26 uA at ff_hot.
     - sleep_current and the drain row judged on a transient
     - every sleep figure is averaged late in at least 2 us asleep and printed beside the same
       average 1 us earlier; the sleep deck covers the clock stopped and running at 200 MHz at the
       pin and reports the higher; the drain deck writes its node voltages asleep and its post
       script carries them into 3 us held asleep
     - sleep and drain at ff_hot, rows sleep_current, drain_sleep_current, sleep_settled and
       drain_settled (5 % at most); settled 1.141 and 1.137 uA in the design notes
   * - RD2
     - Two of 100 mlmargin runs and four of 200 row_logic samples at ss_cold found no operating
       point, and their transient fallback stopped, so ml_match_low and ml_miss_high were judged on
       98 runs.
     - two binding rows judged on part of their samples
     - mlmargin and row_logic start with ``uic`` from the written word and the cleared flip-flops,
       with the same seeds and device order; row_logic holds the chain nodes at their local line
       until the first search, which reads 36 ps late against the old start
     - mlmargin, 100 of 100 runs in CI; the four row_logic samples run by hand; ``make mismatch``
       (Mismatch margins, 200 samples)
   * - RD3
     - The rule that a clock stop with a search in flight ends within 1 us rested on the schematic
       row: the study deck stopped at ff_hot on the extracted row with a timestep too small, and tt
       and fs_hot were not run.
     - the README's rule unproven on the drawn row
     - the study deck solves with Sparse 1.3 in place of KLU and bounds its step to hold/20000;
       ML1 trips after 1.75 us at ff_hot (1.84 us on the schematic), so the 1 us rule stands
     - ``make inflight`` at ff_hot, tt and fs_hot on the extracted row, tabled in the design notes
       (tt's local-match time from a finer run by hand)
   * - RD4
     - The launch of a transition takes twice its budget at ss_cold (SL0 settled at 0.69 ns, en at
       0.95 ns), so a faster clock would first break the local window.
     - none at 400 Msearch/s; bounds the next speed step
     - the measured budget of one transition at ss_cold and ff_hot is tabled from the CI decks'
       prints; no circuit change
     - t1st, row_logic and detff_setup without mismatch, design notes (Transition budget,
       measured)

A review of the specification as built, with the clean-clone CI run of commit f97ddec, found the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RC1
     - The routed controller had 1,889 cells, 287 flip-flops, 33,833 um2 and 8.9 mW at full rate,
       against the array's 4,391 um2 and the macro's 0.83 mW; a flop-based CAM of the kit's cells
       takes 24,300 um2 and 7.4 mW. The queue and all state were stored twice.
     - the macro with its controller loses to the flop-based CAM
     - the lean controller: queue stored once, compares at entry, control state in two banks
       without decode, ten clock gates, held write word
     - ctrl_flow rows ctrl_flip_flops (220) and ctrl_power_idle (0.19 mW) met; ctrl_area
       (23,012 um2) and ctrl_power_full (3.60 mW) stand in signoff/pending with the flow runs in
       the design notes
   * - RC2
     - The SDC's clock had a 50 % waveform, so opposite-edge paths got 2.5 ns where the pins allow
       2.25 ns.
     - the controller's timing unjudged at the allowed duty
     - the SDC sets the 45 % and 55 % waveforms on the clock pin, physically exclusive; the flow
       repairs against both and flow/run.sh times each library at each duty
     - ctrl_slack_slow and ctrl_slack_fast at the worse duty, and the four figures per library and
       duty in the datasheet's controller table
   * - RC3
     - The model's throughput came from a second copy of the rule that saw the whole trace; the RTL
       decided a head with two followers at full rate and ran at 279 Msearch/s, 6.6 % above Eq. 1.
     - model_eq1 never saw the controller
     - the model bench runs rtl/cam_ctrl.sv around the model's core with a request at every edge
       it accepts; the controller counts a key accepted at the head's launch edge (RP1)
     - model_eq1 (0.053 % at tt with the lean controller), model_violations; ctrl_tb's mode check
   * - RC4
     - model_speedup's reference was a self-timed search that no circuit has, with the setup
       counted twice.
     - the stretch row read a made-up reference
     - the reference is the same array on the same clock without overlap, 1 + m transitions a key;
       the self-timed figure is printed for information
     - model bench (speedup, serial_msps)
   * - RC5
     - The model bench used a constant setup, took the precharge level as VDD, and turned a
       precharge that never ends into about 15 ns.
     - model figures partly not from the corner's simulation
     - setup from the DETFF setup deck at the corner (the row-logic deck runs one data timing only),
       precharge level from the row-logic deck, and a measure with no crossing fails the bench
     - model bench at every corner; fault_prech_weak caught on model_violations
   * - RC6
     - rst cleared a pending write with no documented rule.
     - an accepted write could vanish
     - a write is dropped if rst rises before the rising edge that opens its word line and
       completes if later; the open line is held by a latch that init clears only while the clock
       is low, and wen ignores init (datasheet, Reset)
     - ctrl_tb phase 10 (26 reset cases around that edge), the model core's half-write check;
       lockstep (the reset rule is one of the two listed differences)
   * - RC7
     - ctrl_tb never withdrew sleep before power-down, reset while asleep or with a write pending,
       stopped the clock with keys queued, or bounded a run of ready low.
     - refusal and availability unproven
     - the five sequences added, and ready checked exactly while awake from the bench's own count
       of keys and pending write, with a bound on each run of ready low
     - ctrl_tb phases 7 to 11 (0 failures, 4 listed misses at the first edge after a reset released
       under sleep, in the design notes)
   * - RC8
     - The header widened for the old controller's load drew 20.7 mA at wake at ff_hot and raised
       the sleep current to 1.48 uA.
     - supply droop at wake; sleep margin halved
     - fixtures from the lean controller's routed figures, header sized again (design notes, Power
       controller)
     - wake_inrush (ff_hot, 10 mA; 9.11 mA) and vddv_drop (ss_cold, 40 mV; 38.9 mV) on the wake
       and search benches; sleep_current (1.585 uA), all in the CI run of commit d53de84
   * - RC9
     - fault_ml_detour routes ML1 60 um along the row and back on Metal4, which no designer draws
       by mistake.
     - the layout fault is not a plausible slip
     - replaced with the drawn periphery
     - *not covered yet*
   * - RC10
     - The datasheet had no footprint, pin timing or power by mode; the README printed the
       slow-library slack under tt; the fast-mode rule was worded three ways.
     - an integrator cannot place, time or budget the macro
     - the rule is stated once (datasheet, Searching) and the README uses the same words; the
       results table puts logic figures under no corner and names the controller's library; the
       controller's full-rate and idle power stand beside the macro's. Footprint and pin timing
       come with the drawn core.
     - tools/results_table.py and its tests (tests/results); footprint and pin timing *not covered
       yet*

A review of the plan after the specification found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RP1
     - At full rate each head is decided with two followers queued and the third arriving at its
       launch edge, so the rule is not that of Eq. 1, and with m fixed at 3 in the controller
       fault_prech_weak turns into wrong answers instead of a throughput shift.
     - breaks model_eq1 through the RTL; the precharge fault loses its row
     - the key accepted at the head's launch edge is compared with it and sets the gap; the model
       core counts violations on a row of its own
     - model_eq1 and model_violations at every corner; fault_prech_weak on model_violations;
       lockstep (RP1 is the listed difference); ctrl_tb's mode check
   * - RP2
     - A key can land in any slot at either edge, so slots bound to edges do not work.
     - the queue stored once cannot be bound to edges
     - rising-edge slots in a ring and one falling-edge capture register
     - lockstep_differences (0 over 1.2 million edges); ctrl_flip_flops
   * - RP3
     - A key loaded straight from the pins must be tested against the launches still in the
       pipelines, which no registered flag can hold.
     - breaks the slack or the wake figure
     - the pin nibble goes to the launch register whenever the queue is empty, and only the valid
       bit and the count wait for the compare
     - ctrl_slack_slow at both duties; wake_cycles; lockstep
   * - RP4
     - With only the queue, launch and write banks gated, the control flip-flops and their tree take
       about 0.65 mW idle.
     - breaks the idle budget
     - both control banks gated, enabled only while a request, a queued key, a recent launch, a
       write or a change of sleep is present
     - ctrl_power_idle (0.19 mW)
   * - RP5
     - A row's periphery of about 200 transistors does not fit a 40 um strip.
     - the strip and core budgets cannot be drawn
     - budgets of 80 um, 30 um and 15,000 um2, for the drawn periphery
     - *not covered yet*

A review of the datasheet after the lean controller found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DS1
     - A 0 ns input hold at the pins, though inputs are captured L (0.55 to 1.21 ns) after clk;
       no output load named.
     - wrong answers
     - budgets referred to L; 5 fF named
     - search (clkg lag), ctrl_flow (tree latency)
