Search-line drivers and en against the slowest real columns
* estimated wire loads, scaled in the crossing runs
.param wire=1

* supplies, bench buffers on their own
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock 45 % high, rising at 2.75 ns
vclk clk_src 0 pulse(0 {vdd} 2.7n 50p 50p 2.2n 5n)
xclkbuf clk clk_src vbuf 0 sg13g2_buf_4

* select clock and settle pulse, en shared by the 16 rows (wire inside en_gen, row gates here)
xen clk 0 sck sckb en vdd 0 en_gen
cen en 0 40f

* data levels
vhi hi_src 0 {vdd}
xbhi hi hi_src vbuf 0 sg13g2_buf_1
vlo lo_src 0 0
xblo lo lo_src vbuf 0 sg13g2_buf_1

* drivers and column wires
* Phase a shows 1 on even columns and phase b the complement, so every line switches at every
* edge.
xsl0 sck sckb hi lo hi hi sl0 slb0 vdd 0 sl_driver
cwsl0 sl0 0 {wire*6.4f}
cwslb0 slb0 0 {wire*6.4f}
xsl1 sck sckb lo hi hi hi sl1 slb1 vdd 0 sl_driver
cwsl1 sl1 0 {wire*6.4f}
cwslb1 slb1 0 {wire*6.4f}
xsl2 sck sckb hi lo hi hi sl2 slb2 vdd 0 sl_driver
cwsl2 sl2 0 {wire*6.4f}
cwslb2 slb2 0 {wire*6.4f}
xsl3 sck sckb lo hi hi hi sl3 slb3 vdd 0 sl_driver
cwsl3 sl3 0 {wire*6.4f}
cwslb3 slb3 0 {wire*6.4f}
xsl4 sck sckb hi lo hi hi sl4 slb4 vdd 0 sl_driver
cwsl4 sl4 0 {wire*6.4f}
cwslb4 slb4 0 {wire*6.4f}
xsl5 sck sckb lo hi hi hi sl5 slb5 vdd 0 sl_driver
cwsl5 sl5 0 {wire*6.4f}
cwslb5 slb5 0 {wire*6.4f}
xsl6 sck sckb hi lo hi hi sl6 slb6 vdd 0 sl_driver
cwsl6 sl6 0 {wire*6.4f}
cwslb6 slb6 0 {wire*6.4f}
xsl7 sck sckb lo hi hi hi sl7 slb7 vdd 0 sl_driver
cwsl7 sl7 0 {wire*6.4f}
cwslb7 slb7 0 {wire*6.4f}
xsl8 sck sckb hi lo hi hi sl8 slb8 vdd 0 sl_driver
cwsl8 sl8 0 {wire*6.4f}
cwslb8 slb8 0 {wire*6.4f}
xsl9 sck sckb lo hi hi hi sl9 slb9 vdd 0 sl_driver
cwsl9 sl9 0 {wire*6.4f}
cwslb9 slb9 0 {wire*6.4f}
xsl10 sck sckb hi lo hi hi sl10 slb10 vdd 0 sl_driver
cwsl10 sl10 0 {wire*6.4f}
cwslb10 slb10 0 {wire*6.4f}
xsl11 sck sckb lo hi hi hi sl11 slb11 vdd 0 sl_driver
cwsl11 sl11 0 {wire*6.4f}
cwslb11 slb11 0 {wire*6.4f}
xsl12 sck sckb hi lo hi hi sl12 slb12 vdd 0 sl_driver
cwsl12 sl12 0 {wire*6.4f}
cwslb12 slb12 0 {wire*6.4f}
xsl13 sck sckb lo hi hi hi sl13 slb13 vdd 0 sl_driver
cwsl13 sl13 0 {wire*6.4f}
cwslb13 slb13 0 {wire*6.4f}
xsl14 sck sckb hi lo hi hi sl14 slb14 vdd 0 sl_driver
cwsl14 sl14 0 {wire*6.4f}
cwslb14 slb14 0 {wire*6.4f}
xsl15 sck sckb lo hi hi hi sl15 slb15 vdd 0 sl_driver
cwsl15 sl15 0 {wire*6.4f}
cwslb15 slb15 0 {wire*6.4f}

* issue flag, the 17th driver on the select clock
xissue sck sckb hi hi hi lo issue issue_n vdd 0 sl_driver
cissue issue 0 {wire*10f}

* every column at its heaviest
* All 16 words are equal, so each column has 16 cells with their pass device on to one line and
* the match device's source and drain at ground, as on the replica. Columns 0, 1, 4, 5 and so on
* hold 1 (sl heavy), the others 0 (slb heavy), so at each edge heavy lines rise and fall on both
* sides of the driver. The cells are written through their access devices to fix their state.
xc0r0 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r1 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r2 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r3 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r4 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r5 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r6 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r7 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r8 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r9 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r10 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r11 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r12 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r13 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r14 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc0r15 vdd 0 vdd sl0 slb0 0 0 vdd 0 cam_cell
xc1r0 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r1 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r2 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r3 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r4 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r5 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r6 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r7 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r8 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r9 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r10 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r11 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r12 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r13 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r14 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc1r15 vdd 0 vdd sl1 slb1 0 0 vdd 0 cam_cell
xc2r0 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r1 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r2 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r3 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r4 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r5 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r6 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r7 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r8 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r9 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r10 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r11 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r12 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r13 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r14 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc2r15 0 vdd vdd sl2 slb2 0 0 vdd 0 cam_cell
xc3r0 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r1 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r2 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r3 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r4 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r5 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r6 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r7 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r8 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r9 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r10 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r11 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r12 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r13 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r14 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc3r15 0 vdd vdd sl3 slb3 0 0 vdd 0 cam_cell
xc4r0 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r1 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r2 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r3 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r4 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r5 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r6 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r7 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r8 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r9 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r10 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r11 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r12 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r13 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r14 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc4r15 vdd 0 vdd sl4 slb4 0 0 vdd 0 cam_cell
xc5r0 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r1 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r2 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r3 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r4 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r5 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r6 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r7 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r8 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r9 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r10 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r11 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r12 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r13 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r14 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc5r15 vdd 0 vdd sl5 slb5 0 0 vdd 0 cam_cell
xc6r0 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r1 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r2 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r3 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r4 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r5 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r6 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r7 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r8 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r9 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r10 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r11 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r12 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r13 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r14 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc6r15 0 vdd vdd sl6 slb6 0 0 vdd 0 cam_cell
xc7r0 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r1 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r2 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r3 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r4 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r5 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r6 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r7 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r8 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r9 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r10 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r11 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r12 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r13 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r14 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc7r15 0 vdd vdd sl7 slb7 0 0 vdd 0 cam_cell
xc8r0 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r1 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r2 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r3 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r4 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r5 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r6 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r7 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r8 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r9 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r10 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r11 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r12 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r13 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r14 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc8r15 vdd 0 vdd sl8 slb8 0 0 vdd 0 cam_cell
xc9r0 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r1 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r2 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r3 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r4 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r5 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r6 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r7 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r8 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r9 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r10 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r11 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r12 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r13 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r14 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc9r15 vdd 0 vdd sl9 slb9 0 0 vdd 0 cam_cell
xc10r0 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r1 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r2 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r3 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r4 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r5 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r6 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r7 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r8 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r9 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r10 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r11 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r12 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r13 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r14 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc10r15 0 vdd vdd sl10 slb10 0 0 vdd 0 cam_cell
xc11r0 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r1 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r2 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r3 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r4 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r5 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r6 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r7 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r8 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r9 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r10 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r11 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r12 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r13 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r14 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc11r15 0 vdd vdd sl11 slb11 0 0 vdd 0 cam_cell
xc12r0 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r1 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r2 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r3 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r4 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r5 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r6 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r7 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r8 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r9 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r10 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r11 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r12 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r13 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r14 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc12r15 vdd 0 vdd sl12 slb12 0 0 vdd 0 cam_cell
xc13r0 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r1 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r2 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r3 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r4 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r5 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r6 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r7 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r8 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r9 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r10 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r11 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r12 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r13 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r14 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc13r15 vdd 0 vdd sl13 slb13 0 0 vdd 0 cam_cell
xc14r0 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r1 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r2 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r3 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r4 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r5 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r6 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r7 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r8 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r9 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r10 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r11 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r12 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r13 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r14 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc14r15 0 vdd vdd sl14 slb14 0 0 vdd 0 cam_cell
xc15r0 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r1 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r2 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r3 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r4 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r5 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r6 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r7 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r8 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r9 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r10 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r11 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r12 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r13 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r14 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell
xc15r15 0 vdd vdd sl15 slb15 0 0 vdd 0 cam_cell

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
