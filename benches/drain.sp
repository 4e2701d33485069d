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
* steps stay under the 50 ps output delay of the co-simulation, so no output cuts a step
.tran 20p {26*tclk} 0 45p uic

* asleep with the clock stopped low from 65 to 87.5 ns
* The window starts 10 ns after power-down, once the clamp has emptied the gated rail.
.meas tran clk_stopped max v(clk) from=66n to=87n
.meas tran vddv_asleep max v(vddv) from=75n to=87n
.meas tran i_sleep avg i(vdd) from=75n to=87n
.meas tran i_ua param='-i_sleep*1e6'
.end
