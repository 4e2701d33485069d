lamsearch-cam sleep current: 20 ns in power-down with the clock running
.param tclk=5n
.include benches/macro.inc
.include build/sleep/preset.ic
.model benchmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/sleep/macro_bench.vvp"] delay=50e-12
.save v(clk) v(vddv) i(vdd)
* start from the preset words with every other node at 0 V: the reset that opens the scenario
* settles the logic, and an operating point of the whole macro takes longer than the run
* the default reltol of 1e-3 halves the run time of the whole macro against 1e-4
.options reltol=1e-3
* steps stay under the 50 ps output delay of the co-simulation, so no output cuts a step
.tran 20p 50n 0 45p uic
.meas tran i_sleep avg i(vdd) from=30n to=50n
.meas tran vddv_asleep max v(vddv) from=30n to=50n
.meas tran i_ua param='-i_sleep*1e6'
.end
