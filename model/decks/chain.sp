Discharge current of a matching first-segment chain
.include model/decks/row_static.inc

* key nibble 0x5 held on the first segment
xbsl0 sl0 hi vbuf 0 sg13g2_buf_4
xbslb0 slb0 lo vbuf 0 sg13g2_buf_4
xbsl1 sl1 lo vbuf 0 sg13g2_buf_4
xbslb1 slb1 hi vbuf 0 sg13g2_buf_4
xbsl2 sl2 hi vbuf 0 sg13g2_buf_4
xbslb2 slb2 lo vbuf 0 sg13g2_buf_4
xbsl3 sl3 lo vbuf 0 sg13g2_buf_4
xbslb3 slb3 hi vbuf 0 sg13g2_buf_4

* ML1 set by a source; its current is the chain's less the keeper's and the precharge device's
vforce xrow.ml1 0 {vdd}

.dc vforce 0 {vdd} 0.005
.control
run
let i_discharge = -i(vforce)
wrdata chain.dat i_discharge
.endc
.end
