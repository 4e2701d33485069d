# lamsearch-cam

lamsearch-cam is a 16-word by 16-bit content-addressable memory hard macro on IHP SG13G2 for a
microcontroller's memory-protection and tag lookup. It searches with the synchronous overlapped
scheme of Onizawa et al.: each word is split into a 4-bit first segment (key bits 3:0) on a NAND
match line of 9T cells and a 12-bit second segment of three local NAND chains and a global match.
A new key enters the array at every edge of a 200 MHz clock as long as neighbouring keys differ in
their low nibble, which gives 400 Msearch/s. Keys that repeat a nibble within four keys run in slow
mode. The macro uses sg13_lv devices only, on one supply of 1.08 to 1.32 V, from -40 to 85 C, and
has a power-down mode that keeps the stored words.

![Block diagram](doc/block_diagram.png)

## Results

The figures below come from the clean-clone CI run of commit 2375a73 (`signoff run` of both
configurations). Every bench that holds the array simulates the extracted layout of cam_row and
cam_array (transistors with drawn junctions and extracted capacitance); the blocks around it are
schematics with estimated wire loads, and the controller acts through d_cosim. signoff's own table
labels these rows "on the schematic" because their benches also hold those schematic blocks. The
search bench runs at 45 % clock duty and the hazard bench at 55 %, so the short 2.25 ns transition
occurs in both. Rows marked "project" are the project's own. Every row shown is met.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| function_tt: searches right (of 16) | 16 | 16 | | | | |
| search_correct (of 16) | 16 | 16 | 16 | 16 | 16 | 16 |
| search_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| search_rate (Msearch/s) | 400 or more | 400.00 | 400.00 | 400.00 | 400.00 | 400.00 |
| search_slow (keys) | 4 | 4 | 4 | 4 | 4 | 4 |
| t1st (ns) | 1.2 at most | 0.502 | 0.912 | 0.403 | 0.814 | 0.421 |
| t1st_array (ns, signoff/cam_array.toml) | 1.2 at most | 0.407 | 0.491 | 0.334 | 0.496 | 0.368 |
| ml_match_low (VDD, worst of 20 samples) | 0.25 at most | 1.5e-5 | 6.1e-5 | 3.6e-5 | 1.4e-5 | 1.4e-5 |
| ml_miss_high (VDD, worst of 20 samples) | 0.75 or more | 0.872 | 0.908 | 0.838 | 0.916 | 0.785 |
| power (mW, controller excluded) | 1.0 at most | 0.845 | | | | |
| wake_cycles | 4 at most | 3.643 | 3.732 | 3.610 | 3.672 | 3.643 |
| wake_correct (of 16) | 16 | 16 | 16 | 16 | 16 | 16 |
| wake_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| sleep_current (uA, settled, the higher of clock stopped and running) | 2 at most | | | 1.141 | | |
| sleep_settled (project, %, change over the last 1 us) | 5 at most | | | 0.17 | | |
| rate500_correct, stretch (of 16, 4 ns clock) | 16 | 16 | | | | |
| rate500, stretch (Msearch/s) | 500 or more | 500.00 | | | | |
| hazard_errors (project) | 0 | 0 | 0 | 0 | 0 | 0 |
| hazard_correct (project, of 16) | 16 | 16 | 16 | 16 | 16 | 16 |
| drain_correct (project, of 10) | 10 | | 10 | 10 | | |
| drain_errors (project) | 0 | | 0 | 0 | | |
| drain_sleep_current (project, uA, clock stopped low, settled) | 2 at most | | | 1.137 | | |
| drain_settled (project, %, change over the last 1 us) | 5 at most | | | 0.05 | | |
| rowstop_errors (project, after 10 us stops) | 0 | 0 | 0 | 0 | 0 | 0 |
| detff_stop_hold (project, VDD) | 0.9 or more | 0.9998 | 0.9997 | 0.9998 | 0.9997 | 0.9998 |
| detff_setup (project, ps, worst of 20 samples) | 150 at most | | 109.4 | | | |
| en_after_lines (project, ns, worst of 4 samples) | 0 or more | | | 0.086 | | |
| local_window (project, ns, worst of 3 samples) | 0 or more | | 0.402 | | | |
| local_match_slack (project, ns, worst of 3 samples) | 0 or more | | 1.807 | | | |
| local_share (project, VDD, worst of 3 samples) | 0 or more | | | 0.248 | | |
| model_t1st, model_eq1, model_speedup | | model not built | | | | |
| ctrl_checked, ctrl_failures, ctrl_reset_x | | controller bench not built | | | | |
| ctrl_route, ctrl_slack_slow, ctrl_slack_fast | | controller flow not built | | | | |

Status: the drawn array passes DRC and LVS (SIGNOFF PASS for signoff/cam_array.toml), both planted
faults of this stage are caught, and every transistor row is met. All 100 mlmargin runs give values.
The sleep figures are settled ones, averaged late in at least 2 us asleep beside the same average
1 us earlier; the drain's figure comes from its node voltages carried into 3 us asleep. The CI run
took 3704 s (62 minutes) on 8 cores and ended SIGNOFF OPEN for signoff/lamsearch.toml: what stands
open is the model, the controller's bench and flow, their faults and their rows, listed in
`signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VDDV inside is the header's gated rail |
| clk | in | 200 MHz, both edges used, duty 45 to 55 %; may stop high or low (see below) |
| rst | in | asynchronous, active high, at least 1.5 ns, released at a clock edge; empties the queue and the word pipelines and keeps the stored words |
| sleep | in | 1 requests power-down: the macro drains, isolates its outputs, blocks clk and turns the header off; the clock must run for 12 cycles after sleep rises |
| sreq, key[15:0] | in | search request and key, sampled at every clock edge; bits 3:0 are the first segment |
| we, waddr[3:0], wdata[15:0] | in | write request, sampled at rising edges; a write replaces a whole word |
| match[15:0] | out | match vector, one bit a word |
| hit | out | OR of match |
| mvalid | out | result strobe: match and hit belong to the oldest unanswered search |
| ready | out | 1: a request at this edge is accepted. 0 while asleep, waking, writing or full |

A search is accepted at an edge where sreq and ready are both 1, and a write at a rising edge where
we and ready are both 1. Results leave in order, each with mvalid high for one transition (half a
clock cycle), and are answered at the edge that ends the second transition after the key was shown
to the array. A request made while ready is 0 is refused: it gets no strobe and changes nothing. A
search accepted at the same edge as a write is answered from the old contents.

The clock can be stopped, high or low and for any time, while no search is in flight, because every
flip-flop holds its state statically. A search is in flight from the edge that accepts it until its
strobe. A stop with a search in flight must end within 1 us: the matched word's first-segment match
line floats low during it and reaches its sense's trip point after 1.75 us at ff_hot (extracted row). Power-down is
entered only while clk is low, once the macro has drained. After sleep rises, keep the clock running
for 12 cycles, which covers the longest drain (four queued slow keys and a pending write), and then
stop it low if it is to stop. A clock stopped high, or stopped earlier, leaves the macro awake.

## Running it

You need the tools of the IHP SG13G2 open PDK set-up: ngspice 45 with the kit's OSDI models under
`$PDK_ROOT`, Icarus Verilog 13 (with the ivlng library for ngspice's d_cosim), Python 3 with
KLayout's `klayout` module (the layout script; `$PYTHON_EXE` is used when it is set), and GNU make. The project's sign-off is the `signoff` command, which must be installed too. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list in `signoff/pending`.

```
make          # drawn array, its extracted column load, controller and bench models, netlists checked
make test     # controller and scoreboard tests, then signoff run on every configuration
```

`make test` took 62 minutes on 8 cores in the CI run of commit 2375a73, most of it in the
seventeen whole-macro transistor runs of 4 to 20 minutes each; on 2 cores it would take about
3.5 hours.
While you design, run one bench at one corner:

```
signoff sim signoff/lamsearch.toml search --corner tt
```

Three longer runs stay out of CI. The first two write doc/crossings.rst and doc/mismatch_200.rst, and
the design notes table all three:

```
make crossings   # each block's shortest bench at the crossings of the supply and temperature ranges
make mismatch    # 200 fixed-seed mismatch samples of the block margins
make inflight    # the clock stopped with a search in flight
```

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one analog block a file, hand-written SPICE; cam_core.spice connects them (generated by tools/gen_core.py) |
| layout/ | cam_array.py, the klayout.db script that draws cam_cell, cam_row and cam_array into build/layout/cam_array.gds |
| rtl/ | the input controller, cam_ctrl.sv |
| benches/ | ngspice decks, the whole-macro fixtures macro.inc and asleep.inc (generated by tools/gen_fixture.py), the d_cosim stimulus and scoreboard, and drain_asleep.py, which carries the drain run's state into a settled run asleep |
| tests/cases/ | scenarios of the whole-macro benches and the scoreboard's own cases |
| tests/ctrl/, tests/bench/ | Icarus tests of the controller and of the scoreboard |
| tests/macro/ | the controller with a behavioural core in the whole-macro scenarios, at the logic level |
| tests/faults/ | the planted faults, patches that signoff applies to a copy of the project |
| signoff/ | the sign-off configurations (lamsearch.toml for the macro, cam_array.toml for the drawn array), the locked limits and the pending list |
| doc/ | design notes, the review table, the block diagram, and the crossing and mismatch pages (generated by tools/crossings.py and tools/mismatch_record.py) |
| tools/ | generators for netlists, scenarios, the extracted column load of the row benches (col_load.py) and the layout pictures (layout_png.py, `make layout-png`) |
