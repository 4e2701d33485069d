First-segment evaluate time, one row of the extracted array

* supplies, bench buffers on their own
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* word lines open for the first 1.5 ns, writing the same word into every row
vwl wl_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
xwlbuf wl wl_src vbuf 0 sg13g2_buf_8

* bit lines from the rails through the buffers, word 0x0005
vhi hi_src 0 {vdd}
vlo lo_src 0 0
xbhi hi hi_src vbuf 0 sg13g2_buf_8
xblo lo lo_src vbuf 0 sg13g2_buf_8

* The first key at 3 ns matches bits 3 to 1 and misses bit 0 while the precharge is still on,
* so the chain nodes charge up as after a near miss; the lines idle at 4 ns, the precharge is
* released at 4.6 ns and the full match rises at 5 ns.
vpre pre_src 0 pwl(0 0 4.6n 0 4.65n {vdd})
xprebuf pre_n pre_src vbuf 0 sg13g2_buf_8
vva va_src 0 pwl(0 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd})
xvabuf va va_src vbuf 0 sg13g2_buf_1
vkey0 key0_src 0 pwl(0 0 4.2n 0 4.25n {vdd})
xkey0buf key0 key0_src vbuf 0 sg13g2_buf_1

* first-segment drivers in phase a, bits 0 and 2 on sl, 1 and 3 on slb
xsl0 vdd 0 key0 lo va 0 sl0 slb0 vdd 0 sl_driver
xsl1 vdd 0 lo lo va 0 sl1 slb1 vdd 0 sl_driver
xsl2 vdd 0 hi lo va 0 sl2 slb2 vdd 0 sl_driver
xsl3 vdd 0 lo lo va 0 sl3 slb3 vdd 0 sl_driver

* second segment idle, feet off, local lines held high
xarr hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo hi hi hi hi hi hi hi hi hi hi hi hi hi wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl sl0 sl1 sl2 sl3 0 0 0 0 0 0 0 0 0 0 0 0 slb0 slb1 slb2 slb3 0 0 0 0 0 0 0 0 0 0 0 0 pre_n pre_n pre_n pre_n pre_n pre_n pre_n pre_n pre_n pre_n pre_n pre_n pre_n pre_n pre_n pre_n ml1s0 ml1s1 ml1s2 ml1s3 ml1s4 ml1s5 ml1s6 ml1s7 ml1s8 ml1s9 ml1s10 ml1s11 ml1s12 ml1s13 ml1s14 ml1s15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 cam_array

* A shunt of 1 TOhm on every node: the idle cells' compare nodes are held only by leakage, and
* the operating point failed on them at ss_cold
.options rshunt=1e12

.save v(sl0) v(slb1) v(pre_n) v(xarr.xr0_ml1) v(xarr.xr15_ml1)
.tran 5p 7n 0 20p

* evaluate time of row 0 and of the far row
.meas tran tsl when v(sl0)={0.5*vdd} rise=1 td=4.9n
.meas tran tml when v(xarr.xr0_ml1)={0.1*vdd} fall=1 td=4.9n
.meas tran tml_far when v(xarr.xr15_ml1)={0.1*vdd} fall=1 td=4.9n
.meas tran row0_ns param='(tml-tsl)*1e9'
.meas tran row15_ns param='(tml_far-tsl)*1e9'
.meas tran t1st_ns param='max(row0_ns, row15_ns)'
.end
