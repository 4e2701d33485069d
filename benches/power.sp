lamsearch-cam supply power: 40 random fast-mode keys after 8 warm-up keys
.param tclk=5n
.include benches/macro.inc
.include build/power/preset.ic
.model benchmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/power/macro_bench.vvp"] delay=50e-12
.save v(clk) v(vddv) i(vdd) i(vctlload)
* window of the 40 transitions in which the measured keys are on the search lines
.param first_edge=14
* start from the preset words with every other node at 0 V: the reset that opens the scenario
* settles the logic, and an operating point of the whole macro takes longer than the run
* the default reltol of 1e-3 halves the run time of the whole macro against 1e-4
.options reltol=1e-3
* steps stay under the 50 ps output delay of the co-simulation, so no output cuts a step
.tran 20p {32*tclk} 0 45p uic
.meas tran i_macro avg i(vdd) from={(first_edge+1)*tclk/2} to={(first_edge+41)*tclk/2}
.meas tran i_control avg i(vctlload) from={(first_edge+1)*tclk/2} to={(first_edge+41)*tclk/2}
.meas tran p_mw param='-vdd*(i_macro+i_control)*1e3'
.end
