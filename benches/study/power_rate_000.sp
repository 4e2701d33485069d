lamsearch-cam supply power with the clock running and no searches
.param tclk=5n
.include benches/macro.inc
.include build/power_rate_000/preset.ic
.model benchmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/power_rate_000/macro_bench.vvp"] delay=50e-12
.save v(clk) v(vddv) i(vdd) i(vctlload)

* the power bench's window of 40 transitions, the clock running with no request
.param first_edge=14 transitions=40
* uic start and reltol of 1e-3 as in the power bench
.options reltol=1e-3
.tran 20p {32*tclk} 0 45p uic

* macro supply less the controller's load on the gated rail
.meas tran i_macro avg i(vdd) from={(first_edge+1)*tclk/2} to={(first_edge+transitions+1)*tclk/2}
.meas tran i_control avg i(vctlload) from={(first_edge+1)*tclk/2} to={(first_edge+transitions+1)*tclk/2}
.meas tran p_mw param='-vdd*(i_macro+i_control)*1e3'
.meas tran p_control_mw param='vdd*i_control*1e3'
.end
