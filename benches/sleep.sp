lamsearch-cam sleep current: the macro held asleep, clock stopped and running
.include benches/asleep.inc
.include build/sleep/preset.ic

* clock stopped low, with two bursts of 200 MHz at the pin a microsecond apart
* A clock running through the whole stop bounds every step of the run and costs an hour of
* analysis. Once asleep the clock reaches only the input buffers ahead of the gate, whose charge
* a cycle is the same in the tenth cycle of a burst as in a clock that never stopped.
.param burst1=2u burst2=3u cycles=10
vclk1 clk_src clk_mid pulse(0 {vdd} {burst1} {tedge} {tedge} {duty*tclk-tedge} {tclk} {cycles})
vclk2 clk_mid 0 pulse(0 {vdd} {burst2} {tedge} {tedge} {duty*tclk-tedge} {tclk} {cycles})
vrun clk_run 0 {vdd}
vhold clk_hold 0 0

* start from the stored words with every other node at 0 V, already in power-down
.save v(clk) v(vddv) i(vdd)
.tran 20p {burst2+cycles*tclk} 0 50n uic

* clock stopped: the half microsecond before each burst
.meas tran i_stopped_early avg i(vdd) from={burst1-0.5u} to={burst1}
.meas tran i_stopped_late avg i(vdd) from={burst2-0.5u} to={burst2}

* clock running: the last six cycles of each burst
.meas tran i_running_early avg i(vdd) from={burst1+(cycles-6)*tclk} to={burst1+cycles*tclk}
.meas tran i_running_late avg i(vdd) from={burst2+(cycles-6)*tclk} to={burst2+cycles*tclk}
.meas tran clk_high max v(clk) from={burst2} to={burst2+cycles*tclk}
.meas tran vddv_asleep max v(vddv) from=1u to={burst2+cycles*tclk}

* report in uA, the higher of the two clock states, and the change over the last microsecond
.meas tran stopped_ua param='-i_stopped_late*1e6'
.meas tran running_ua param='-i_running_late*1e6'
.meas tran stopped_early_ua param='-i_stopped_early*1e6'
.meas tran running_early_ua param='-i_running_early*1e6'
.meas tran i_ua param='max(stopped_ua, running_ua)'
.meas tran i_early_ua param='max(stopped_early_ua, running_early_ua)'
.meas tran settle_pct param='100*max(abs(stopped_ua-stopped_early_ua)/stopped_ua, abs(running_ua-running_early_ua)/running_ua)'
.end
