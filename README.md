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

All figures below are from the schematic (every block on transistors, estimated wire loads on the
long lines; the array is not drawn yet) with the controller acting through d_cosim. They come from
the clean-clone CI run of commit cfa29bf (`signoff run signoff/lamsearch.toml`, ended SIGNOFF OPEN).

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| function_tt: searches right (of 16) | 16 | 16 | | | | |
| search_correct (of 16) | 16 | 16 | 16 | 16 | 16 | 16 |
| search_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| search_rate (Msearch/s) | 400 or more | 400.00 | 400.00 | 400.00 | 400.00 | 400.00 |
| search_slow (keys) | 4 | 4 | 4 | 4 | 4 | 4 |
| t1st (ns) | 1.2 at most | 0.509 | 0.949 | 0.408 | 0.823 | 0.430 |
| ml_match_low (VDD, worst of 20 samples) | 0.25 at most | 7.5e-6 | 2.0e-4 | 4.6e-5 | 9.5e-6 | 3.1e-6 |
| ml_miss_high (VDD, worst of 20 samples) | 0.75 or more | 0.898 | 0.925 | 0.872 | 0.940 | 0.816 |
| power (mW, controller excluded) | 1.0 at most | 0.778 | | | | |
| wake_cycles | 4 at most | 3.644 | 3.718 | 3.606 | 3.672 | 3.634 |
| wake_correct (of 16) | 16 | 16 | 16 | 16 | 16 | 16 |
| wake_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| sleep_current (uA) | 2 at most | | | 1.26 | | |
| hazard_errors (own row) | 0 | 0 | 0 | 0 | 0 | 0 |
| hazard_correct (own row, of 16) | 16 | 16 | 16 | 16 | 16 | 16 |
| rate500_correct, stretch (of 16, 4 ns clock) | 16 | 16 | | | | |
| rate500, stretch (Msearch/s) | 500 or more | 500.00 | | | | |
| model_t1st, model_eq1, model_speedup | | model not built | | | | |
| ctrl_checked, ctrl_failures, ctrl_reset_x | | controller bench not built | | | | |
| ctrl_route, ctrl_slack_slow, ctrl_slack_fast | | controller flow not built | | | | |

Status: every figure is inside its limit, with no run voided, and the CI run took 60 minutes.
The drawn array, the real-number model, the controller's self-checking bench and flow, and the
planted faults are not built; they and their rows stand in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VDDV inside is the header's gated rail |
| clk | in | 200 MHz, both edges used, duty 45 to 55 % |
| rst | in | asynchronous, active high, at least 1.5 ns, released at a clock edge; empties the queue and the word pipelines and keeps the stored words |
| sleep | in | 1 requests power-down: the macro drains, isolates its outputs, blocks clk and turns the header off |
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

## Running it

You need the tools of the IHP SG13G2 open PDK set-up: ngspice 45 with the kit's OSDI models under
`$PDK_ROOT`, Icarus Verilog 13 (with the ivlng library for ngspice's d_cosim), Python 3 and GNU
make. The project's sign-off is the `signoff` command, which must be installed too. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list in `signoff/pending`.

```
make          # controller and bench models for d_cosim, generated netlists checked
make test     # controller and scoreboard tests, then signoff run on every configuration
```

`make test` took 60 minutes on 8 cores in the last CI run, most of it in the seventeen
whole-macro transistor runs of 17 to 23 minutes each.
While you design, run one bench at one corner:

```
signoff sim signoff/lamsearch.toml search --corner tt
```

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one analog block a file, hand-written SPICE; cam_core.spice connects them (generated by tools/gen_core.py) |
| rtl/ | the input controller, cam_ctrl.sv |
| benches/ | ngspice decks, the whole-macro fixture (generated by tools/gen_fixture.py), the d_cosim stimulus and scoreboard |
| tests/cases/ | scenarios of the whole-macro benches and the scoreboard's own cases |
| tests/ctrl/, tests/bench/ | Icarus tests of the controller and of the scoreboard |
| tests/macro/ | the controller with a behavioural core in the whole-macro scenarios, at the logic level |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the review table and the block diagram |
| tools/ | generators for netlists and scenarios |
