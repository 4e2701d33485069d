first-segment evaluate time, one row
* estimated wire loads, scaled in the crossing runs
.param wire=1

* supplies, bench buffers on their own
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock, 45 % high, rising at 2.75 ns
vclk clk_src 0 pulse(0 {vdd} 2.7n 50p 50p 2.2n 5n)
xclkbuf clk clk_src vbuf 0 sg13g2_buf_4

* select clock and settle pulse
xen clk 0 sck sckb en vdd 0 en_gen

* nibbles: phase a shows the stored nibble in every high half, phase b shows
* all bits flipped, bit 0 flipped, then idle in the low halves before it
vda0 da0_src 0 {1*vdd}
xbda0 da0 da0_src vbuf 0 sg13g2_buf_1
vdb0 db0_src 0 pwl(0 {0*vdd} 2.95n {0*vdd} 3n {0*vdd})
xbdb0 db0 db0_src vbuf 0 sg13g2_buf_1
vda1 da1_src 0 {0*vdd}
xbda1 da1 da1_src vbuf 0 sg13g2_buf_1
vdb1 db1_src 0 pwl(0 {1*vdd} 2.95n {1*vdd} 3n {0*vdd})
xbdb1 db1 db1_src vbuf 0 sg13g2_buf_1
vda2 da2_src 0 {1*vdd}
xbda2 da2 da2_src vbuf 0 sg13g2_buf_1
vdb2 db2_src 0 pwl(0 {0*vdd} 2.95n {0*vdd} 3n {1*vdd})
xbdb2 db2 db2_src vbuf 0 sg13g2_buf_1
vda3 da3_src 0 {0*vdd}
xbda3 da3 da3_src vbuf 0 sg13g2_buf_1
vdb3 db3_src 0 pwl(0 {1*vdd} 2.95n {1*vdd} 3n {0*vdd})
xbdb3 db3 db3_src vbuf 0 sg13g2_buf_1
vva va_src 0 {vdd}
xbva va va_src vbuf 0 sg13g2_buf_1
vvb vb_src 0 pwl(0 {vdd} 7.95n {vdd} 8n 0)
xbvb vb vb_src vbuf 0 sg13g2_buf_1

* first-segment drivers
xsl0 sck sckb da0 db0 va vb sl0 slb0 vdd 0 sl_driver
xsl1 sck sckb da1 db1 va vb sl1 slb1 vdd 0 sl_driver
xsl2 sck sckb da2 db2 va vb sl2 slb2 vdd 0 sl_driver
xsl3 sck sckb da3 db3 va vb sl3 slb3 vdd 0 sl_driver

* precharge in the low halves, released by en at the edge
vpw pw_src 0 pwl(0 {vdd} 2.85n {vdd} 2.9n 0 5.1n 0 5.15n {vdd} 7.85n {vdd} 7.9n 0 10.1n 0 10.15n {vdd} 12.85n {vdd} 12.9n 0)
xbpw pw pw_src vbuf 0 sg13g2_buf_1
xpre pre_n en pw vbuf 0 sg13g2_nand2_1

* column loads of the other 15 rows, about 1.6 fF a cell and 6.4 fF of wire
csl0 sl0 0 {23.6f+wire*6.4f}
cslb0 slb0 0 {23.6f+wire*6.4f}
csl1 sl1 0 {23.6f+wire*6.4f}
cslb1 slb1 0 {23.6f+wire*6.4f}
csl2 sl2 0 {23.6f+wire*6.4f}
cslb2 slb2 0 {23.6f+wire*6.4f}
csl3 sl3 0 {23.6f+wire*6.4f}
cslb3 slb3 0 {23.6f+wire*6.4f}

* row under test, second segment idle
xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 0 sl0 sl1 sl2 sl3 0 0 0 0 0 0 0 0 0 0 0 0 slb0 slb1 slb2 slb3 0 0 0 0 0 0 0 0 0 0 0 0 pre_n ml1s vdd vdd vdd 0 vdd 0 cam_row
* bit lines released high
rbl0 bl0 vdd 100k
rblb0 blb0 vdd 100k
rbl1 bl1 vdd 100k
rblb1 blb1 vdd 100k
rbl2 bl2 vdd 100k
rblb2 blb2 vdd 100k
rbl3 bl3 vdd 100k
rblb3 blb3 vdd 100k
rbl4 bl4 vdd 100k
rblb4 blb4 vdd 100k
rbl5 bl5 vdd 100k
rblb5 blb5 vdd 100k
rbl6 bl6 vdd 100k
rblb6 blb6 vdd 100k
rbl7 bl7 vdd 100k
rblb7 blb7 vdd 100k
rbl8 bl8 vdd 100k
rblb8 blb8 vdd 100k
rbl9 bl9 vdd 100k
rblb9 blb9 vdd 100k
rbl10 bl10 vdd 100k
rblb10 blb10 vdd 100k
rbl11 bl11 vdd 100k
rblb11 blb11 vdd 100k
rbl12 bl12 vdd 100k
rblb12 blb12 vdd 100k
rbl13 bl13 vdd 100k
rblb13 blb13 vdd 100k
rbl14 bl14 vdd 100k
rblb14 blb14 vdd 100k
rbl15 bl15 vdd 100k
rblb15 blb15 vdd 100k

* first-segment capture as the load on ml1s
xcap ml1s clk 0 ck ckb mlr1 vdd 0 ml_first

* stored word
.ic v(xrow.xb0.d)=1 v(xrow.xb0.db)=0 v(xrow.xb1.d)=0 v(xrow.xb1.db)=1 v(xrow.xb2.d)=1 v(xrow.xb2.db)=0 v(xrow.xb3.d)=0 v(xrow.xb3.db)=1 v(xrow.xb4.d)=0 v(xrow.xb4.db)=1 v(xrow.xb5.d)=0 v(xrow.xb5.db)=1 v(xrow.xb6.d)=0 v(xrow.xb6.db)=1 v(xrow.xb7.d)=0 v(xrow.xb7.db)=1
.ic v(xrow.xb8.d)=0 v(xrow.xb8.db)=1 v(xrow.xb9.d)=0 v(xrow.xb9.db)=1 v(xrow.xb10.d)=0 v(xrow.xb10.db)=1 v(xrow.xb11.d)=0 v(xrow.xb11.db)=1 v(xrow.xb12.d)=0 v(xrow.xb12.db)=1 v(xrow.xb13.d)=0 v(xrow.xb13.db)=1 v(xrow.xb14.d)=0 v(xrow.xb14.db)=1 v(xrow.xb15.d)=0 v(xrow.xb15.db)=1

* A shunt of 1 TOhm on every node: with some mismatch draws at ss_cold the operating point
* failed on nodes that only leakage holds; it adds 1 pA a volt, far below any leakage here
.options rshunt=1e12
.tran 5p 15.2n

* evaluate time after each rising edge
.meas tran tsl_flip when v(sl0)={0.5*vdd} rise=1 td=2.7n
.meas tran tml_flip when v(xrow.ml1)={0.1*vdd} fall=1 td=2.7n
.meas tran t1st_flip_ns param='(tml_flip-tsl_flip)*1e9'
.meas tran tsl_bit0 when v(sl0)={0.5*vdd} rise=1 td=7.7n
.meas tran tml_bit0 when v(xrow.ml1)={0.1*vdd} fall=1 td=7.7n
.meas tran t1st_bit0_ns param='(tml_bit0-tsl_bit0)*1e9'
.meas tran tsl_idle when v(sl0)={0.5*vdd} rise=1 td=12.7n
.meas tran tml_idle when v(xrow.ml1)={0.1*vdd} fall=1 td=12.7n
.meas tran t1st_idle_ns param='(tml_idle-tsl_idle)*1e9'
.meas tran t1st_ns param='max(max(t1st_flip_ns,t1st_bit0_ns),t1st_idle_ns)'

* line edge and en after the clock edge
.meas tran tclk when v(clk)={0.5*vdd} rise=1 td=7n
.meas tran tline when v(sl0)={0.9*vdd} rise=1 td=7n
.meas tran ten when v(en)={0.5*vdd} rise=1 td=7.8n
.meas tran sl_ns param='(tline-tclk)*1e9'
.meas tran en_ns param='(ten-tclk)*1e9'
.end
