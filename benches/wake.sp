lamsearch-cam wake-up: three power-downs, released after a rising edge, after a falling edge and before a rising edge, 16 searches
.param tclk=5n
.include benches/macro.inc
.include build/wake/preset.ic
.model benchmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake/macro_bench.vvp"] delay=50e-12
.save v(clk) v(vdd) v(vddv) v(init) v(wake_supply)
* start from the preset words with every other node at 0 V: the reset that opens the scenario
* settles the logic, and an operating point of the whole macro takes longer than the run
* the default reltol of 1e-3 halves the run time of the whole macro against 1e-4
.options reltol=1e-3
* steps stay under the 50 ps output delay of the co-simulation, so no output cuts a step
.tran 20p {29*tclk} 0 45p uic
* gated rail in the last transition before each release
.meas tran vddv_release1 max v(vddv) from={5*tclk} to={5.5*tclk}
.meas tran vddv_release2 max v(vddv) from={13.5*tclk} to={14*tclk}
.meas tran vddv_release3 max v(vddv) from={22*tclk} to={22.4*tclk}

* gated rail at each release of init, as a fraction of VDD
* init is high from power-down to its release, so its first fall after each window's start is
* that release.
.meas tran vddv_init1 find par('v(vddv)/v(vdd)') when v(init)={vdd/2} fall=1 td={5*tclk}
.meas tran vddv_init2 find par('v(vddv)/v(vdd)') when v(init)={vdd/2} fall=1 td={13.5*tclk}
.meas tran vddv_init3 find par('v(vddv)/v(vdd)') when v(init)={vdd/2} fall=1 td={22*tclk}

* supply current while a wake is under way, from the fall of sleep to the release of init
* The probe reads zero outside the wakes, so its peak over the run is the in-rush and a
* measure over fixed windows needs no release times. The measure starts at 3 tclk, after the
* opening reset, whose init would otherwise open the window at power-up.
bwake wake_supply 0 v=-i(vdd)*u(v(init)-{vdd/2})*u({vdd/2}-v(sleep))
.meas tran inrush_peak max v(wake_supply) from={3*tclk} to={29*tclk}
.meas tran inrush_ma param='inrush_peak*1e3'
.end
