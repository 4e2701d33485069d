output stage unit test, or16 to hit and the issue chain to mvalid
* estimated wire loads, scaled in the crossing runs
.param wire=1
* supplies
vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* stimulus through kit buffers, edges at 2 ns + k * 2.5 ns
vclk clks 0 pulse(0 {vdd} 2n 40p 40p 2.46n 5n)
vinit inits 0 pwl(0 {vdd} 5.7n {vdd} 5.74n 0)
vm5 m5s 0 pwl(0 0 10.3n 0 10.34n {vdd} 12.2n {vdd} 12.24n 0)
vm15 m15s 0 pwl(0 0 17.8n 0 17.84n {vdd} 19.7n {vdd} 19.74n 0)
viss isss 0 pwl(0 0 7.3n 0 7.34n {vdd} 9.7n {vdd} 9.74n 0 12.3n 0 12.34n {vdd} 14.7n {vdd} 14.74n 0)
xbclk clk clks vb 0 sg13g2_buf_1
xbinit init inits vb 0 sg13g2_buf_1
xbm5 m5 m5s vb 0 sg13g2_buf_1
xbm15 m15 m15s vb 0 sg13g2_buf_1
xbiss issue isss vb 0 sg13g2_buf_1

* mraw column wires, idle rows held low
cm5 m5 0 {wire*10f}
cm15 m15 0 {wire*10f}

xdut 0 0 0 0 0 m5 0 0 0 0 0 0 0 0 0 m15 issue clk init hit mvalid vdd 0 out_stage

* next stage, isolation gate and wire
chit hit 0 5f
cmv mvalid 0 5f
xihit hito hit vdd vdd 0 sg13g2_and2_1
ximv mvo mvalid vdd vdd 0 sg13g2_and2_1

.tran 5p 27n

* hit one transition after each mraw, edges E4 (12 ns) and E7 (19.5 ns)
.meas tran tcq_hit_rise trig v(clk) val={vdd/2} rise=3 targ v(hit) val={vdd/2} rise=1
.meas tran tcq_hit_fall trig v(clk) val={vdd/2} fall=3 targ v(hit) val={vdd/2} fall=1
.meas tran hit_first find v(hit) at=13.5n
.meas tran hit_second find v(hit) at=21n
.meas tran hit_idle_max max v(hit) from=15.5n to=19.5n

* mvalid three edges after issue, issue shown in T2 and T4
.meas tran tcq_mvalid trig v(clk) val={vdd/2} fall=3 targ v(mvalid) val={vdd/2} rise=1
.meas tran mvalid_at_t5 find v(mvalid) at=15.5n
.meas tran mvalid_at_t6 find v(mvalid) at=18n
.meas tran mvalid_at_t7 find v(mvalid) at=20.5n
.meas tran mvalid_before max v(mvalid) from=6n to=14.4n
.end
