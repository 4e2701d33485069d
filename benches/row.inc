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
xen clk init sck sckb en rsl rslb vdd 0 en_gen
cen en 0 40f

* first-segment drivers
xsl0 sck sckb da0 db0 va vb sl0 slb0 vdd 0 sl_driver
xsl1 sck sckb da1 db1 va vb sl1 slb1 vdd 0 sl_driver
xsl2 sck sckb da2 db2 va vb sl2 slb2 vdd 0 sl_driver
xsl3 sck sckb da3 db3 va vb sl3 slb3 vdd 0 sl_driver

* column loads of the other 15 rows and the replica columns, from the extracted array
.include $ROOT/build/col_load.inc

* row under test; the deck drives or ties sl4 to sl15, slb4 to slb15, lml0 to lml2 and win
xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n ml1s lml0 lml1 lml2 win vdd 0 cam_row

* first-segment capture and the word's own precharge
xcap ml1s clk init ck ckb mlr1 vdd 0 ml_first
xprech mlr1 ck ckb en init ff1 ff2 pre_n vdd 0 self_prech

* write path
* It is placed last so that the blocks above keep their mismatch draws.

* strobes from the deck's wle_src and wen_src, and data levels, through kit buffers
xbwle wle wle_src vbuf 0 sg13g2_buf_1
xbwen wen wen_src vbuf 0 sg13g2_buf_1
vhi hi_src 0 {vdd}
xbhi hi hi_src vbuf 0 sg13g2_buf_1
vlo lo_src 0 0
xblo lo lo_src vbuf 0 sg13g2_buf_1

* word-line driver, isolation off
xwl wle clk hi wl vdd 0 wl_driver

* stored word 0x0005, left on the floating bit lines once wen falls, as in the macro
xbl0 hi wen bl0 blb0 vdd 0 bl_driver
xbl1 lo wen bl1 blb1 vdd 0 bl_driver
xbl2 hi wen bl2 blb2 vdd 0 bl_driver
xbl3 lo wen bl3 blb3 vdd 0 bl_driver
xbl4 lo wen bl4 blb4 vdd 0 bl_driver
xbl5 lo wen bl5 blb5 vdd 0 bl_driver
xbl6 lo wen bl6 blb6 vdd 0 bl_driver
xbl7 lo wen bl7 blb7 vdd 0 bl_driver
xbl8 lo wen bl8 blb8 vdd 0 bl_driver
xbl9 lo wen bl9 blb9 vdd 0 bl_driver
xbl10 lo wen bl10 blb10 vdd 0 bl_driver
xbl11 lo wen bl11 blb11 vdd 0 bl_driver
xbl12 lo wen bl12 blb12 vdd 0 bl_driver
xbl13 lo wen bl13 blb13 vdd 0 bl_driver
xbl14 lo wen bl14 blb14 vdd 0 bl_driver
xbl15 lo wen bl15 blb15 vdd 0 bl_driver


* A shunt of 1 TOhm on every node: with some mismatch draws at ss_cold the operating point
* failed on nodes that only leakage holds; it adds 1 pA a volt, far below any leakage here
.options rshunt=1e12
