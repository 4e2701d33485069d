Search-line drivers and en against the slowest real columns
* estimated wire loads of the blocks that stay schematics, scaled in the crossing runs
.param wire=1

* supplies, bench buffers on their own
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock 45 % high, rising at 2.75 ns
vclk clk_src 0 pulse(0 {vdd} 2.7n 50p 50p 2.2n 5n)
xclkbuf clk clk_src vbuf 0 sg13g2_buf_4

* select clock and settle pulse, en shared by the 16 rows (wire inside en_gen, row gates here)
xen clk 0 sck sckb en rsl rslb vdd 0 en_gen
cen en 0 40f

* data levels
vhi hi_src 0 {vdd}
xbhi hi hi_src vbuf 0 sg13g2_buf_1
vlo lo_src 0 0
xblo lo lo_src vbuf 0 sg13g2_buf_1

* drivers
* Phase a shows 1 on even columns and phase b the complement, so every line switches at every
* edge.
xsl0 sck sckb hi lo hi hi sl0 slb0 vdd 0 sl_driver
xsl1 sck sckb lo hi hi hi sl1 slb1 vdd 0 sl_driver
xsl2 sck sckb hi lo hi hi sl2 slb2 vdd 0 sl_driver
xsl3 sck sckb lo hi hi hi sl3 slb3 vdd 0 sl_driver
xsl4 sck sckb hi lo hi hi sl4 slb4 vdd 0 sl_driver
xsl5 sck sckb lo hi hi hi sl5 slb5 vdd 0 sl_driver
xsl6 sck sckb hi lo hi hi sl6 slb6 vdd 0 sl_driver
xsl7 sck sckb lo hi hi hi sl7 slb7 vdd 0 sl_driver
xsl8 sck sckb hi lo hi hi sl8 slb8 vdd 0 sl_driver
xsl9 sck sckb lo hi hi hi sl9 slb9 vdd 0 sl_driver
xsl10 sck sckb hi lo hi hi sl10 slb10 vdd 0 sl_driver
xsl11 sck sckb lo hi hi hi sl11 slb11 vdd 0 sl_driver
xsl12 sck sckb hi lo hi hi sl12 slb12 vdd 0 sl_driver
xsl13 sck sckb lo hi hi hi sl13 slb13 vdd 0 sl_driver
xsl14 sck sckb hi lo hi hi sl14 slb14 vdd 0 sl_driver
xsl15 sck sckb lo hi hi hi sl15 slb15 vdd 0 sl_driver

* valid flag, the 17th driver on the select clock
xvalid sck sckb hi hi hi lo valid valid_n vdd 0 sl_driver
cvalid valid 0 {wire*10f}

* array with every column at its heaviest
* All 16 words are equal and held through open word lines, so each column has 16 cells with
* their pass device on to one line. Columns 0, 1, 4, 5 and so on hold 1 (sl heavy), the others 0
* (slb heavy), so at each edge heavy lines rise and fall on both sides of the driver. The replica
* columns are the array's edge columns.
xarr vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ml1s0 ml1s1 ml1s2 ml1s3 ml1s4 ml1s5 ml1s6 ml1s7 ml1s8 ml1s9 ml1s10 ml1s11 ml1s12 ml1s13 ml1s14 ml1s15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl rslb vdd 0 cam_array

* latest and earliest lines
* Probes only: set a holds the lines that rise at the rising edge, set b those that fall there.
.func lo4(a, b, c, d) {min(min(a, b), min(c, d))}
.func hi4(a, b, c, d) {max(max(a, b), max(c, d))}
bloa loa 0 v=lo4(lo4(v(sl0), v(slb1), v(sl2), v(slb3)), lo4(v(sl4), v(slb5), v(sl6), v(slb7)), lo4(v(sl8), v(slb9), v(sl10), v(slb11)), lo4(v(sl12), v(slb13), v(sl14), v(slb15)))
bhia hia 0 v=hi4(hi4(v(sl0), v(slb1), v(sl2), v(slb3)), hi4(v(sl4), v(slb5), v(sl6), v(slb7)), hi4(v(sl8), v(slb9), v(sl10), v(slb11)), hi4(v(sl12), v(slb13), v(sl14), v(slb15)))
blob lob 0 v=lo4(lo4(v(slb0), v(sl1), v(slb2), v(sl3)), lo4(v(slb4), v(sl5), v(slb6), v(sl7)), lo4(v(slb8), v(sl9), v(slb10), v(sl11)), lo4(v(slb12), v(sl13), v(slb14), v(sl15)))
bhib hib 0 v=hi4(hi4(v(slb0), v(sl1), v(slb2), v(sl3)), hi4(v(slb4), v(sl5), v(slb6), v(sl7)), hi4(v(slb8), v(sl9), v(slb10), v(sl11)), hi4(v(slb12), v(sl13), v(slb14), v(sl15)))

.tran 5p 9n 0 20p

* falling edge at 5 ns and rising edge at 7.75 ns, times from the clock pin's edge
* The first rising edge starts from the operating point, so it is skipped.
.meas tran en_fall_r trig v(clk) val={vdd/2} rise=1 td=7.5n targ v(en) val={vdd/2} fall=1 td=7.5n
.meas tran en_rise_r trig v(clk) val={vdd/2} rise=1 td=7.5n targ v(en) val={vdd/2} rise=1 td=7.5n
.meas tran up_r trig v(clk) val={vdd/2} rise=1 td=7.5n targ v(loa) val={0.9*vdd} rise=1 td=7.5n
.meas tran down_r trig v(clk) val={vdd/2} rise=1 td=7.5n targ v(hib) val={0.1*vdd} fall=1 td=7.5n
.meas tran move_down_r trig v(clk) val={vdd/2} rise=1 td=7.5n targ v(lob) val={vdd/2} fall=1 td=7.5n
.meas tran move_up_r trig v(clk) val={vdd/2} rise=1 td=7.5n targ v(hia) val={vdd/2} rise=1 td=7.5n
.meas tran en_fall_f trig v(clk) val={vdd/2} fall=1 td=4.8n targ v(en) val={vdd/2} fall=1 td=4.8n
.meas tran en_rise_f trig v(clk) val={vdd/2} fall=1 td=4.8n targ v(en) val={vdd/2} rise=1 td=4.8n
.meas tran up_f trig v(clk) val={vdd/2} fall=1 td=4.8n targ v(lob) val={0.9*vdd} rise=1 td=4.8n
.meas tran down_f trig v(clk) val={vdd/2} fall=1 td=4.8n targ v(hia) val={0.1*vdd} fall=1 td=4.8n
.meas tran move_down_f trig v(clk) val={vdd/2} fall=1 td=4.8n targ v(loa) val={vdd/2} fall=1 td=4.8n
.meas tran move_up_f trig v(clk) val={vdd/2} fall=1 td=4.8n targ v(hib) val={vdd/2} rise=1 td=4.8n

* slowest line settled (0.9 VDD rising, 0.1 VDD falling) and en's rise after it, in ns
.meas tran settled_r_ns param='1e9*max(up_r, down_r)'
.meas tran settled_f_ns param='1e9*max(up_f, down_f)'
.meas tran margin_r_ns param='1e9*en_rise_r - settled_r_ns'
.meas tran margin_f_ns param='1e9*en_rise_f - settled_f_ns'
.meas tran margin_ns param='min(margin_r_ns, margin_f_ns)'

* en low this long before the first line crosses mid-rail, in ns
.meas tran lead_r_ns param='1e9*(min(move_down_r, move_up_r) - en_fall_r)'
.meas tran lead_f_ns param='1e9*(min(move_down_f, move_up_f) - en_fall_f)'
.meas tran lead_ns param='min(lead_r_ns, lead_f_ns)'
.end
