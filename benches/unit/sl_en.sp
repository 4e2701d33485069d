Search-line drivers and en: en_gen with all 17 select-clock loads, every line switching
* estimated wire loads, scaled in the crossing runs
.param wire=1
* vdd at the corner; bench sources through kit buffers on their own supply
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
* clock 45 % high, rising at 2.75 ns
vclk clk_src 0 pulse(0 {vdd} 2.7n 50p 50p 2.2n 5n)
xclkbuf clk clk_src vbuf 0 sg13g2_buf_4
xen clk 0 sck sckb en vdd 0 en_gen
* en is shared by the 16 rows: wire inside en_gen, row gates here
cen en 0 40f
* phase a shows 1 on even columns, phase b the complement, so every line switches at every edge
vhi hi_src 0 {vdd}
xbhi hi hi_src vbuf 0 sg13g2_buf_1
vlo lo_src 0 0
xblo lo lo_src vbuf 0 sg13g2_buf_1
* column loads: 15 cells of about 1.6 fF and 6.4 fF of wire a line
xsl0 sck sckb hi lo hi hi sl0 slb0 vdd 0 sl_driver
csl0 sl0 0 {23.6f+wire*6.4f}
cslb0 slb0 0 {23.6f+wire*6.4f}
xsl1 sck sckb lo hi hi hi sl1 slb1 vdd 0 sl_driver
csl1 sl1 0 {23.6f+wire*6.4f}
cslb1 slb1 0 {23.6f+wire*6.4f}
xsl2 sck sckb hi lo hi hi sl2 slb2 vdd 0 sl_driver
csl2 sl2 0 {23.6f+wire*6.4f}
cslb2 slb2 0 {23.6f+wire*6.4f}
xsl3 sck sckb lo hi hi hi sl3 slb3 vdd 0 sl_driver
csl3 sl3 0 {23.6f+wire*6.4f}
cslb3 slb3 0 {23.6f+wire*6.4f}
xsl4 sck sckb hi lo hi hi sl4 slb4 vdd 0 sl_driver
csl4 sl4 0 {23.6f+wire*6.4f}
cslb4 slb4 0 {23.6f+wire*6.4f}
xsl5 sck sckb lo hi hi hi sl5 slb5 vdd 0 sl_driver
csl5 sl5 0 {23.6f+wire*6.4f}
cslb5 slb5 0 {23.6f+wire*6.4f}
xsl6 sck sckb hi lo hi hi sl6 slb6 vdd 0 sl_driver
csl6 sl6 0 {23.6f+wire*6.4f}
cslb6 slb6 0 {23.6f+wire*6.4f}
xsl7 sck sckb lo hi hi hi sl7 slb7 vdd 0 sl_driver
csl7 sl7 0 {23.6f+wire*6.4f}
cslb7 slb7 0 {23.6f+wire*6.4f}
xsl8 sck sckb hi lo hi hi sl8 slb8 vdd 0 sl_driver
csl8 sl8 0 {23.6f+wire*6.4f}
cslb8 slb8 0 {23.6f+wire*6.4f}
xsl9 sck sckb lo hi hi hi sl9 slb9 vdd 0 sl_driver
csl9 sl9 0 {23.6f+wire*6.4f}
cslb9 slb9 0 {23.6f+wire*6.4f}
xsl10 sck sckb hi lo hi hi sl10 slb10 vdd 0 sl_driver
csl10 sl10 0 {23.6f+wire*6.4f}
cslb10 slb10 0 {23.6f+wire*6.4f}
xsl11 sck sckb lo hi hi hi sl11 slb11 vdd 0 sl_driver
csl11 sl11 0 {23.6f+wire*6.4f}
cslb11 slb11 0 {23.6f+wire*6.4f}
xsl12 sck sckb hi lo hi hi sl12 slb12 vdd 0 sl_driver
csl12 sl12 0 {23.6f+wire*6.4f}
cslb12 slb12 0 {23.6f+wire*6.4f}
xsl13 sck sckb lo hi hi hi sl13 slb13 vdd 0 sl_driver
csl13 sl13 0 {23.6f+wire*6.4f}
cslb13 slb13 0 {23.6f+wire*6.4f}
xsl14 sck sckb hi lo hi hi sl14 slb14 vdd 0 sl_driver
csl14 sl14 0 {23.6f+wire*6.4f}
cslb14 slb14 0 {23.6f+wire*6.4f}
xsl15 sck sckb lo hi hi hi sl15 slb15 vdd 0 sl_driver
csl15 sl15 0 {23.6f+wire*6.4f}
cslb15 slb15 0 {23.6f+wire*6.4f}
xsl16 sck sckb hi lo hi hi sl16 slb16 vdd 0 sl_driver
csl16 sl16 0 {23.6f+wire*6.4f}
cslb16 slb16 0 {23.6f+wire*6.4f}
.tran 5p 18n
* third cycle: rising edge at 12.75 ns, falling edge at 15 ns; times from the clock pin's edge
.meas tran en_fall_r trig v(clk) val={vdd/2} rise=1 td=12.5n targ v(en) val={vdd/2} fall=1 td=12.5n
.meas tran sl_rise_r trig v(clk) val={vdd/2} rise=1 td=12.5n targ v(sl0) val={0.9*vdd} rise=1 td=12.5n
.meas tran slb_fall_r trig v(clk) val={vdd/2} rise=1 td=12.5n targ v(slb0) val={0.1*vdd} fall=1 td=12.5n
.meas tran en_rise_r trig v(clk) val={vdd/2} rise=1 td=12.5n targ v(en) val={vdd/2} rise=1 td=12.5n
.meas tran en_fall_f trig v(clk) val={vdd/2} fall=1 td=14.8n targ v(en) val={vdd/2} fall=1 td=14.8n
.meas tran sl_fall_f trig v(clk) val={vdd/2} fall=1 td=14.8n targ v(sl0) val={0.1*vdd} fall=1 td=14.8n
.meas tran slb_rise_f trig v(clk) val={vdd/2} fall=1 td=14.8n targ v(slb0) val={0.9*vdd} rise=1 td=14.8n
.meas tran en_rise_f trig v(clk) val={vdd/2} fall=1 td=14.8n targ v(en) val={vdd/2} rise=1 td=14.8n
.meas tran move_r trig v(clk) val={vdd/2} rise=1 td=12.5n targ v(slb0) val={vdd/2} fall=1 td=12.5n
.meas tran move_f trig v(clk) val={vdd/2} fall=1 td=14.8n targ v(sl0) val={vdd/2} fall=1 td=14.8n
* en is low this long before the first line, the falling one, crosses mid-rail
.meas tran lead_r param='move_r - en_fall_r'
.meas tran lead_f param='move_f - en_fall_f'
* en rises this long after the later of the pair has settled
.meas tran margin_r param='en_rise_r - max(sl_rise_r, slb_fall_r)'
.meas tran margin_f param='en_rise_f - max(sl_fall_f, slb_rise_f)'
.end
