* One-row fixture
* estimated wire loads, scaled in the crossing runs
.param wire=1

* supplies, bench buffers on their own
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock and init from the deck's clk_src and init_src, through kit buffers
xclkbuf clk clk_src vbuf 0 sg13g2_buf_4
xinitbuf init init_src vbuf 0 sg13g2_buf_1

* nibbles per phase from the deck's sources, through kit buffers
xbda0 da0 da0_src vbuf 0 sg13g2_buf_1
xbdb0 db0 db0_src vbuf 0 sg13g2_buf_1
xbda1 da1 da1_src vbuf 0 sg13g2_buf_1
xbdb1 db1 db1_src vbuf 0 sg13g2_buf_1
xbda2 da2 da2_src vbuf 0 sg13g2_buf_1
xbdb2 db2 db2_src vbuf 0 sg13g2_buf_1
xbda3 da3 da3_src vbuf 0 sg13g2_buf_1
xbdb3 db3 db3_src vbuf 0 sg13g2_buf_1
xbva va va_src vbuf 0 sg13g2_buf_1
xbvb vb vb_src vbuf 0 sg13g2_buf_1

* select clock and settle pulse, en loaded by the other 15 rows
xen clk init sck sckb en vdd 0 en_gen
cen en 0 40f

* first-segment drivers
xsl0 sck sckb da0 db0 va vb sl0 slb0 vdd 0 sl_driver
xsl1 sck sckb da1 db1 va vb sl1 slb1 vdd 0 sl_driver
xsl2 sck sckb da2 db2 va vb sl2 slb2 vdd 0 sl_driver
xsl3 sck sckb da3 db3 va vb sl3 slb3 vdd 0 sl_driver

* column loads of the other 15 rows, about 1.6 fF a cell and 6.4 fF of wire
csl0 sl0 0 {23.6f+wire*6.4f}
cslb0 slb0 0 {23.6f+wire*6.4f}
csl1 sl1 0 {23.6f+wire*6.4f}
cslb1 slb1 0 {23.6f+wire*6.4f}
csl2 sl2 0 {23.6f+wire*6.4f}
cslb2 slb2 0 {23.6f+wire*6.4f}
csl3 sl3 0 {23.6f+wire*6.4f}
cslb3 slb3 0 {23.6f+wire*6.4f}

* row under test; the deck drives or ties sl4 to sl15, slb4 to slb15, lml0 to lml2 and win
xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 0 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n ml1s lml0 lml1 lml2 win vdd 0 cam_row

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

* first-segment capture and the word's own precharge
xcap ml1s clk init ck ckb mlr1 vdd 0 ml_first
xprech mlr1 ck ckb en init ff1 ff2 pre_n vdd 0 self_prech

* stored word, 0x0005
.ic v(xrow.xb0.d)=1 v(xrow.xb0.db)=0 v(xrow.xb1.d)=0 v(xrow.xb1.db)=1 v(xrow.xb2.d)=1 v(xrow.xb2.db)=0 v(xrow.xb3.d)=0 v(xrow.xb3.db)=1 v(xrow.xb4.d)=0 v(xrow.xb4.db)=1 v(xrow.xb5.d)=0 v(xrow.xb5.db)=1 v(xrow.xb6.d)=0 v(xrow.xb6.db)=1 v(xrow.xb7.d)=0 v(xrow.xb7.db)=1
.ic v(xrow.xb8.d)=0 v(xrow.xb8.db)=1 v(xrow.xb9.d)=0 v(xrow.xb9.db)=1 v(xrow.xb10.d)=0 v(xrow.xb10.db)=1 v(xrow.xb11.d)=0 v(xrow.xb11.db)=1 v(xrow.xb12.d)=0 v(xrow.xb12.db)=1 v(xrow.xb13.d)=0 v(xrow.xb13.db)=1 v(xrow.xb14.d)=0 v(xrow.xb14.db)=1 v(xrow.xb15.d)=0 v(xrow.xb15.db)=1

* A shunt of 1 TOhm on every node: with some mismatch draws at ss_cold the operating point
* failed on nodes that only leakage holds; it adds 1 pA a volt, far below any leakage here
.options rshunt=1e12
