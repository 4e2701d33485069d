Compare node delay of the first segment
.include model/decks/row_static.inc

* select clock and its complement through kit buffers, phase a from 1 ns
vsck sck_src 0 pwl(0 0 1n 0 1.05n {vdd})
vsckb sckb_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xbsck sck sck_src vbuf 0 sg13g2_buf_4
xbsckb sckb sckb_src vbuf 0 sg13g2_buf_4

* first-segment drivers: phase a shows key nibble 0x5, phase b idles
xsl0 sck sckb hi lo hi lo sl0 slb0 vdd 0 sl_driver
xsl1 sck sckb lo lo hi lo sl1 slb1 vdd 0 sl_driver
xsl2 sck sckb hi lo hi lo sl2 slb2 vdd 0 sl_driver
xsl3 sck sckb lo lo hi lo sl3 slb3 vdd 0 sl_driver

* loads of the drivers left out: select gates of 12 second-segment drivers and the issue driver
csck sck 0 41f
csckb sckb 0 41f

* ML1 precharged, as at the start of an evaluation
.ic v(xrow.ml1)={vdd} v(ml1s)=0

.tran 2p 3n
.meas tran tline0 when v(sl0)={0.5*vdd} rise=1
.meas tran tb0 when v(xrow.xb0_b)={0.5*vdd} rise=1
.meas tran tline1 when v(slb1)={0.5*vdd} rise=1
.meas tran tb1 when v(xrow.xb1_b)={0.5*vdd} rise=1
.meas tran tline2 when v(sl2)={0.5*vdd} rise=1
.meas tran tb2 when v(xrow.xb2_b)={0.5*vdd} rise=1
.meas tran tline3 when v(slb3)={0.5*vdd} rise=1
.meas tran tb3 when v(xrow.xb3_b)={0.5*vdd} rise=1
.meas tran t_compare_ns param='1e9*max(max(tb0 - tline0, tb1 - tline1), max(tb2 - tline2, tb3 - tline3))'
.meas tran t_line_skew_ns param='1e9*(max(max(tline0, tline1), max(tline2, tline3)) - tline0)'
.end
