detff unit test, row of four flip-flops on one clock leaf
* estimated wire loads, scaled in the crossing runs
.param wire=1
* supplies, the row on its own source so its energy can be read
vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* stimulus through kit buffers on the bench supply, eleven cycles before the stop rows start
vclk clks 0 pulse(0 {vdd} 2n 40p 40p 2.46n 5n 11)
vrst rsts 0 pwl(0 {vdd} 5.7n {vdd} 5.74n 0 47.8n 0 47.84n {vdd} 49.3n {vdd} 49.34n 0)
vd ds 0 pwl(0 0 8.25n 0 8.29n {vdd} 10.75n {vdd} 10.79n 0 13.25n 0 13.29n {vdd}
+ 18.25n {vdd} 18.29n 0 20.75n 0 20.79n {vdd} 35.75n {vdd} 35.79n 0 45.75n 0 45.79n {vdd})
xbclk clk clks vb 0 sg13g2_buf_1
xbrst rst rsts vb 0 sg13g2_buf_1
xbd d ds vb 0 sg13g2_buf_1
xbd4 d4 ds vb 0 sg13g2_inv_1

* row: capture, two chained flip-flops and the match flip-flop
xfirst d clk rst ck ckb mlr1 vdd 0 ml_first
xff1 mlr1 ck ckb rst ff1 vdd 0 detff
xff2 ff1 ck ckb rst ff2 vdd 0 detff
xff4 d4 ck ckb rst q4 vdd 0 detff
cw1 mlr1 0 {wire*3f}
cw2 ff1 0 {wire*3f}
cw3 ff2 0 {wire*3f}
cw4 q4 0 {wire*3f}
xl3 l3 ff2 vdd 0 sg13g2_inv_1
xl4 l4 q4 vdd 0 sg13g2_inv_1

* hold rows on their own supply, clock high for 55 % of the cycle on one and low on the other
vhold vh 0 {vdd}
vclkh clkhs 0 pulse(0 {vdd} 2n 40p 40p 2.71n 5n 11)
vclkl clkls 0 pulse(0 {vdd} 2n 40p 40p 2.21n 5n 11)
vdh dhs 0 pulse(0 {vdd} 2.4n 40p 40p 2.71n 5n 11)
vdl dls 0 pulse(0 {vdd} 2.4n 40p 40p 2.21n 5n 11)
xbclkh clkh clkhs vb 0 sg13g2_buf_1
xbclkl clkl clkls vb 0 sg13g2_buf_1
xbdh dh dhs vb 0 sg13g2_buf_1
xbdhn dhn dhs vb 0 sg13g2_inv_1
xbdl dl dls vb 0 sg13g2_buf_1
xbdln dln dls vb 0 sg13g2_inv_1

* data flips 0.4 ns after each edge, so every closed latch holds against the opposite input
xhigh dh clkh rst ckh ckbh qh0 vh 0 ml_first
xhigh1 dhn ckh ckbh rst qh1 vh 0 detff
xlow dl clkl rst ckl ckbl ql1 vh 0 ml_first
xlow0 dln ckl ckbl rst ql0 vh 0 detff
cwh0 qh0 0 {wire*3f}
cwh1 qh1 0 {wire*3f}
cwl0 ql0 0 {wire*3f}
cwl1 ql1 0 {wire*3f}
xlh0 lh0 qh0 vh 0 sg13g2_inv_1
xlh1 lh1 qh1 vh 0 sg13g2_inv_1
xll0 ll0 ql0 vh 0 sg13g2_inv_1
xll1 ll1 ql1 vh 0 sg13g2_inv_1

* clock stopped for 10 us high, then for 10 us low, on a row of its own
* d changes 0.4 ns after the edge that closes the latch, so each closed latch holds against
* the opposite input for the whole stop
vstop vs 0 {vdd}
vclks clkss 0 pwl(0 0 55n 0 55.04n {vdd} 57.5n {vdd} 57.54n 0 60n 0 60.04n {vdd}
+ 10.06u {vdd} 10.06004u 0 10.0625u 0 10.06254u {vdd} 10.065u {vdd} 10.06504u 0
+ 20.065u 0 20.06504u {vdd} 20.0675u {vdd} 20.06754u 0 20.07u 0 20.07004u {vdd})
vds dss 0 pwl(0 0 52n 0 52.04n {vdd} 60.4n {vdd} 60.44n 0 10.063u 0 10.06304u {vdd}
+ 10.0654u {vdd} 10.06544u 0)
xbclks clkst clkss vb 0 sg13g2_buf_1
xbds dst dss vb 0 sg13g2_buf_1
xbdsn dstn dss vb 0 sg13g2_inv_1
xstop1 dst clkst rst cks ckbs qs1 vs 0 ml_first
xstop0 dstn cks ckbs rst qs0 vs 0 detff
cws1 qs1 0 {wire*3f}
cws0 qs0 0 {wire*3f}
xls1 ls1 qs1 vs 0 sg13g2_inv_1
xls0 ls0 qs0 vs 0 sg13g2_inv_1

* The step is bounded at 2 ns so the two 10 us stops cost a few thousand points; the
* source corners still place a time point at every edge.
.tran 5p 20.072u 0 2n

* clock to q, both edges, both polarities
.meas tran tcq_fall_edge_qrise trig v(clk) val={vdd/2} fall=2 targ v(mlr1) val={vdd/2} rise=1
.meas tran tcq_rise_edge_qfall trig v(clk) val={vdd/2} rise=3 targ v(mlr1) val={vdd/2} fall=1
.meas tran tcq_fall_edge_qfall trig v(clk) val={vdd/2} fall=4 targ v(mlr1) val={vdd/2} fall=2
.meas tran tcq_rise_edge_qrise trig v(clk) val={vdd/2} rise=5 targ v(mlr1) val={vdd/2} rise=3

* no glitch on edges where d holds
.meas tran q_high_min min v(mlr1) from=23n to=36.5n
.meas tran q_low_max max v(mlr1) from=38n to=47n
.meas tran ff2_high_min min v(ff2) from=28n to=41n

* asynchronous clear, q held low from release to the next edge with d high, and recapture
.meas tran q_in_reset find v(mlr1) at=49.2n
.meas tran q_max_released max v(mlr1) from=49.3n to=49.6n
.meas tran q_after_reset find v(mlr1) at=50.3n

* dynamic hold for 2.75 ns, latch a while clkh is high, latch b while clkl is low
.meas tran hold_a_high_end find v(xhigh.xcap.a) at=14.75n
.meas tran hold_a_low_end find v(xhigh1.a) at=14.75n
.meas tran hold_b_low_end find v(xlow.xcap.b) at=17n
.meas tran hold_b_high_end find v(xlow0.b) at=17n
.meas tran hold_q0_max_a max v(qh0) from=12.9n to=14.75n
.meas tran hold_q1_min_a min v(qh1) from=12.9n to=14.75n
.meas tran hold_q0_max_b max v(ql0) from=15.15n to=17n
.meas tran hold_q1_min_b min v(ql1) from=15.15n to=17n

* energy a cycle a flip-flop, row clock included
.meas tran qtoggle integ i(vdut) from=7n to=22n
.meas tran qclock integ i(vdut) from=26.9n to=36.9n
.meas tran e_toggle_fj param='-qtoggle*vdd/12*1e15'
.meas tran e_clock_only_fj param='-qclock*vdd/8*1e15'
* clock leaf delays and slew
.meas tran d_clk_ckb_r trig v(clk) val={vdd/2} rise=3 targ v(ckb) val={vdd/2} fall=3
.meas tran d_ckb_ck_r trig v(ckb) val={vdd/2} fall=3 targ v(ck) val={vdd/2} rise=3
.meas tran d_clk_ckb_f trig v(clk) val={vdd/2} fall=4 targ v(ckb) val={vdd/2} rise=4
.meas tran d_ckb_ck_f trig v(ckb) val={vdd/2} rise=4 targ v(ck) val={vdd/2} fall=4
.meas tran slew_clk trig v(clk) val={0.2*vdd} rise=3 targ v(clk) val={0.8*vdd} rise=3
.meas tran slew_ck trig v(ck) val={0.2*vdd} rise=3 targ v(ck) val={0.8*vdd} rise=3

* held through each stop, then the new data after the restart
.meas tran s_high_q1 find v(qs1) at=10.0599u
.meas tran s_high_q0 find v(qs0) at=10.0599u
.meas tran s_high_q1_next find v(qs1) at=10.0615u
.meas tran s_high_q0_next find v(qs0) at=10.0615u
.meas tran s_low_q1 find v(qs1) at=20.0649u
.meas tran s_low_q0 find v(qs0) at=20.0649u
.meas tran s_low_q1_next find v(qs1) at=20.0665u
.meas tran s_low_q0_next find v(qs0) at=20.0665u
* each level's distance from the wrong rail, the least of the eight, as a share of vdd
.meas tran stop_hold_frac param='min(min(min(s_high_q1, vdd-s_high_q0), min(vdd-s_high_q1_next, s_high_q0_next)), min(min(s_low_q1, vdd-s_low_q0), min(vdd-s_low_q1_next, s_low_q0_next)))/vdd'
.end
