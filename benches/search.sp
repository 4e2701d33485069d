lamsearch-cam search: 12 words preset, 4 written, 16 keys (12 fast, 4 slow)
.param tclk=5n
.include benches/macro.inc
* 45 % duty: the high half is the 2.25 ns transition of the timing budget
.param duty=0.45
.include build/search/preset.ic
.model benchmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/search/macro_bench.vvp"] delay=50e-12
.save v(clk) v(clkg) v(vdd) v(vddv)
* start from the preset words with every other node at 0 V: the reset that opens the scenario
* settles the logic, and an operating point of the whole macro takes longer than the run
* the default reltol of 1e-3 halves the run time of the whole macro against 1e-4
.options reltol=1e-3
* steps stay under the 50 ps output delay of the co-simulation, so no output cuts a step
.tran 20p {25*tclk} 0 45p uic
* gated-rail drop over the writes and searches, clock-edge dips included
.meas tran vddv_min min v(vddv) from={4*tclk} to={25*tclk}
.meas tran vdd_level avg v(vdd) from={4*tclk} to={25*tclk}
.meas tran vddv_drop_mv param='(vdd_level-vddv_min)*1e3'
* lag of clkg behind the clk pin, from a quarter period past a source edge so both edges follow it
.meas tran clkg_lag_rise trig v(clk) val={vdd/2} rise=1 td={10.25*tclk} targ v(clkg) val={vdd/2} rise=1 td={10.25*tclk}
.meas tran clkg_lag_fall trig v(clk) val={vdd/2} fall=1 td={10.25*tclk} targ v(clkg) val={vdd/2} fall=1 td={10.25*tclk}
.end
