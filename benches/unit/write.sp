write path unit test, word-line and bit-line drivers into one column of cells
* estimated wire loads, scaled in the crossing runs
.param wire=1
* supplies, the bit-line driver on the gated rail
vdut vdd 0 {vdd}
vdutv vddv 0 {vdd}
vbench vb 0 {vdd}

* stimulus through kit buffers, clock rises at 2 ns + k * 5 ns
vclk clks 0 pulse(0 {vdd} 2n 40p 40p 2.46n 5n)
vwle wles 0 pwl(0 0 4.6n 0 4.64n {vdd} 9.6n {vdd} 9.64n 0 14.6n 0 14.64n {vdd} 19.6n {vdd} 19.64n 0)
viso isos 0 pwl(0 {vdd} 19.7n {vdd} 19.74n 0)
vwen wens 0 pwl(0 0 7.05n 0 7.09n {vdd} 12.05n {vdd} 12.09n 0 17.05n 0 17.09n {vdd} 27.05n {vdd} 27.09n 0)
vwd wds 0 pwl(0 0 17.05n 0 17.09n {vdd})
xbclk clk clks vb 0 sg13g2_buf_1
xbwle wle wles vb 0 sg13g2_buf_1
xbiso iso_n isos vb 0 sg13g2_buf_1
xbwen wen wens vb 0 sg13g2_buf_1
xbwd wd wds vb 0 sg13g2_buf_1

* drivers under test
xwl wle clk iso_n wl vdd 0 wl_driver
xbl wd wen bl blb vddv 0 bl_driver

* word line, 16 cells of two access gates and a wire estimate
cwl wl 0 {wire*10f}
xwa0 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa1 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa2 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa3 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa4 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa5 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa6 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa7 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa8 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa9 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa10 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa11 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa12 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa13 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa14 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa15 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa16 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa17 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa18 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa19 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa20 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa21 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa22 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa23 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa24 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa25 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa26 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa27 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa28 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa29 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u
xwa30 0 wl 0 0 sg13_lv_nmos w=0.3u l=0.13u

* the written cell on the far end, 6T storage on VDD, starts at d = 1
xacc d wl bl 0 sg13_lv_nmos w=0.3u l=0.13u
xaccb db wl blb 0 sg13_lv_nmos w=0.3u l=0.13u
xpu d db vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd d db 0 0 sg13_lv_nmos w=0.4u l=0.13u
xpub db d vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpdb db d 0 0 sg13_lv_nmos w=0.4u l=0.13u
.ic v(d)={vdd} v(db)=0

* bit lines, 15 more access junctions each and a wire estimate
cbl bl 0 {wire*10f}
cblb blb 0 {wire*10f}
xjb0 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjb1 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjb2 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjb3 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjb4 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjb5 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjb6 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjb7 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjb8 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjb9 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjb10 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjb11 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjb12 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjb13 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjb14 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjc0 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjc1 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjc2 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjc3 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjc4 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjc5 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjc6 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjc7 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjc8 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjc9 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjc10 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjc11 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjc12 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xjc13 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u
xjc14 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u

.tran 5p 27n

* write 0 in the cycle from 7 ns, write 1 in the cycle from 17 ns, isolated from 19.7 ns
.meas tran t_clk_wl trig v(clk) val={vdd/2} rise=2 targ v(wl) val={vdd/2} rise=1
.meas tran t_wl_rise trig v(wl) val={0.1*vdd} rise=1 targ v(wl) val={0.9*vdd} rise=1
.meas tran t_write0 trig v(clk) val={vdd/2} rise=2 targ v(d) val={vdd/2} fall=1
.meas tran t_write1 trig v(clk) val={vdd/2} rise=4 targ v(d) val={vdd/2} rise=1
.meas tran t_wl_close trig v(clk) val={vdd/2} fall=2 targ v(wl) val={vdd/2} fall=1
.meas tran d_after_write0 find v(d) at=12n
.meas tran d_after_write1 find v(d) at=27n
.meas tran wl_max_isolated max v(wl) from=20.5n to=27n
.meas tran wl_max_wle_low max v(wl) from=11n to=16.5n
.end
