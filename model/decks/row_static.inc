* One extracted row holding word 0x0005
* The word line stays open with the bit lines driven, so the cells sit at the written levels
* from the operating point onwards.

* supplies, bench buffers on their own
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* data levels and word line through kit buffers
vhi hi_src 0 {vdd}
xbhi hi hi_src vbuf 0 sg13g2_buf_1
vlo lo_src 0 0
xblo lo lo_src vbuf 0 sg13g2_buf_1
xbwl wl hi_src vbuf 0 sg13g2_buf_4

* bit lines
xbl0 hi hi bl0 blb0 vdd 0 bl_driver
xbl1 lo hi bl1 blb1 vdd 0 bl_driver
xbl2 hi hi bl2 blb2 vdd 0 bl_driver
xbl3 lo hi bl3 blb3 vdd 0 bl_driver
xbl4 lo hi bl4 blb4 vdd 0 bl_driver
xbl5 lo hi bl5 blb5 vdd 0 bl_driver
xbl6 lo hi bl6 blb6 vdd 0 bl_driver
xbl7 lo hi bl7 blb7 vdd 0 bl_driver
xbl8 lo hi bl8 blb8 vdd 0 bl_driver
xbl9 lo hi bl9 blb9 vdd 0 bl_driver
xbl10 lo hi bl10 blb10 vdd 0 bl_driver
xbl11 lo hi bl11 blb11 vdd 0 bl_driver
xbl12 lo hi bl12 blb12 vdd 0 bl_driver
xbl13 lo hi bl13 blb13 vdd 0 bl_driver
xbl14 lo hi bl14 blb14 vdd 0 bl_driver
xbl15 lo hi bl15 blb15 vdd 0 bl_driver

* second segment idle: lines low, local lines high, feet off
xbsl4 sl4 lo vbuf 0 sg13g2_buf_1
xbsl5 sl5 lo vbuf 0 sg13g2_buf_1
xbsl6 sl6 lo vbuf 0 sg13g2_buf_1
xbsl7 sl7 lo vbuf 0 sg13g2_buf_1
xbsl8 sl8 lo vbuf 0 sg13g2_buf_1
xbsl9 sl9 lo vbuf 0 sg13g2_buf_1
xbsl10 sl10 lo vbuf 0 sg13g2_buf_1
xbsl11 sl11 lo vbuf 0 sg13g2_buf_1
xbsl12 sl12 lo vbuf 0 sg13g2_buf_1
xbsl13 sl13 lo vbuf 0 sg13g2_buf_1
xbsl14 sl14 lo vbuf 0 sg13g2_buf_1
xbsl15 sl15 lo vbuf 0 sg13g2_buf_1
xbslb4 slb4 lo vbuf 0 sg13g2_buf_1
xbslb5 slb5 lo vbuf 0 sg13g2_buf_1
xbslb6 slb6 lo vbuf 0 sg13g2_buf_1
xbslb7 slb7 lo vbuf 0 sg13g2_buf_1
xbslb8 slb8 lo vbuf 0 sg13g2_buf_1
xbslb9 slb9 lo vbuf 0 sg13g2_buf_1
xbslb10 slb10 lo vbuf 0 sg13g2_buf_1
xbslb11 slb11 lo vbuf 0 sg13g2_buf_1
xbslb12 slb12 lo vbuf 0 sg13g2_buf_1
xbslb13 slb13 lo vbuf 0 sg13g2_buf_1
xbslb14 slb14 lo vbuf 0 sg13g2_buf_1
xbslb15 slb15 lo vbuf 0 sg13g2_buf_1
xblml0 lml0 hi vbuf 0 sg13g2_buf_1
xblml1 lml1 hi vbuf 0 sg13g2_buf_1
xblml2 lml2 hi vbuf 0 sg13g2_buf_1
xbwin win lo vbuf 0 sg13g2_buf_1

* precharge off
xbpre pre_n hi vbuf 0 sg13g2_buf_1

* column loads of the other 15 rows and the replica columns, from the extracted array
.include $ROOT/build/col_load.inc

* row under test
xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n ml1s lml0 lml1 lml2 win vdd 0 cam_row

* A shunt of 1 TOhm on every node gives the nodes that only leakage holds a path to ground
.options rshunt=1e12
