Capacitance of ML1 and the chain nodes above the ground-end bit
.include model/decks/row_static.inc

* key nibble 0x4: the ground-end bit mismatches, so bits 3 to 1 tie their chain nodes to ML1
xbsl0 sl0 lo vbuf 0 sg13g2_buf_4
xbslb0 slb0 hi vbuf 0 sg13g2_buf_4
xbsl1 sl1 lo vbuf 0 sg13g2_buf_4
xbslb1 slb1 hi vbuf 0 sg13g2_buf_4
xbsl2 sl2 hi vbuf 0 sg13g2_buf_4
xbslb2 slb2 lo vbuf 0 sg13g2_buf_4
xbsl3 sl3 lo vbuf 0 sg13g2_buf_4
xbslb3 slb3 hi vbuf 0 sg13g2_buf_4

* ML1 taken down to 0.1 VDD and back by a source, 200 ps ramps
* The charge of the fall and of the rise differ by the current of the keeper and the leakage,
* which flows the same way in both, so their difference is the capacitance alone.
vforce xrow.ml1 0 pwl(0 {vdd} 1n {vdd} 1.2n {0.1*vdd} 2n {0.1*vdd} 2.2n {vdd} 3n {vdd})

.tran 2p 3n
.meas tran q_fall integ i(vforce) from=1n to=1.6n
.meas tran q_rise integ i(vforce) from=2n to=2.6n
.meas tran c_ml1_ff param='1e15*(q_fall - q_rise)/(2*0.9*vdd)'
.end
