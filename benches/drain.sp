lamsearch-cam drain: power-down behind four slow keys and a write, clock stopped low while asleep, sleep withdrawn in flight
.param tclk=5n
.include benches/macro.inc
.include build/drain/preset.ic
.model benchmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/drain/macro_bench.vvp"] delay=50e-12
.save v(clk) v(vddv) i(vdd)
* start from the preset words with every other node at 0 V: the reset that opens the scenario
* settles the logic, and an operating point of the whole macro takes longer than the run
* the default reltol of 1e-3 halves the run time of the whole macro against 1e-4
.options reltol=1e-3

.control
* keep every node voltage 86 ns in, asleep with the clock stopped low since 65 ns
* The current takes microseconds to settle, which the co-simulation's 45 ps step bound makes
* far too slow to run here, so benches/drain_asleep.py carries these voltages into a settled run.
stop when time > 86n

* run the scenario, its steps under the 50 ps output delay of the co-simulation
tran 20p 130n 0 45p uic
wrnodev drained.ic
delete all
resume

* check the stop asleep, from 65 to 87.5 ns
meas tran clk_stopped max v(clk) from=66n to=87n
meas tran vddv_asleep max v(vddv) from=75n to=87n
meas tran i_window avg i(vdd) from=75n to=87n
let window_ua = -i_window*1e6
echo "i_window_ua = $&window_ua"
rusage time
.endc
.end
