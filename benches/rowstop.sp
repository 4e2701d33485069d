row clock stop, idle, then searches
.include benches/row.inc

* restart edges: e1 ends the 10 us high stop, e2 the 10 us low stop
.param hold=10u
.param e1={3.225n+hold}
.param e2={e1+25n+hold}

* clock, 45 % high; stops high from 3.2 ns and low from e1+25n, each for hold
vclk clk_src 0 pwl(0 {vdd} 0.45n {vdd} 0.5n 0 3.2n 0 3.25n {vdd} {e1-0.025n} {vdd}
+ {e1+0.025n} 0 {e1+2.725n} 0 {e1+2.775n} {vdd} {e1+4.975n} {vdd} {e1+5.025n} 0 {e1+7.725n} 0
+ {e1+7.775n} {vdd} {e1+9.975n} {vdd} {e1+10.025n} 0 {e1+12.725n} 0 {e1+12.775n} {vdd} {e1+14.975n} {vdd}
+ {e1+15.025n} 0 {e1+17.725n} 0 {e1+17.775n} {vdd} {e1+19.975n} {vdd} {e1+20.025n} 0 {e1+22.725n} 0
+ {e1+22.775n} {vdd} {e1+24.975n} {vdd} {e1+25.025n} 0 {e2-0.025n} 0 {e2+0.025n} {vdd} {e2+2.225n} {vdd}
+ {e2+2.275n} 0 {e2+4.975n} 0 {e2+5.025n} {vdd} {e2+7.225n} {vdd} {e2+7.275n} 0 {e2+9.975n} 0
+ {e2+10.025n} {vdd} {e2+12.225n} {vdd} {e2+12.275n} 0 {e2+14.975n} 0 {e2+15.025n} {vdd} {e2+17.225n} {vdd}
+ {e2+17.275n} 0 {e2+19.975n} 0 {e2+20.025n} {vdd} {e2+22.225n} {vdd} {e2+22.275n} 0)

* init released at the first edge
vinit init_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* write the word, closed by the first clock fall, bit lines released at the next rise
* The word line is already open at the operating point, so the cells and the chain nodes start
* settled, as long after a write. Opened later, it would find the cells metastable and the chain
* nodes partly discharged.
vwle wle_src 0 pwl(0 {vdd} 0.7n {vdd} 0.75n 0)
vwen wen_src 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0)

* After each stop the word sees a full match in the first transition, then four transitions
* later a first-segment match that misses on bit 4 (the ground end of local chain 0), then
* four transitions later a miss on bit 0. After the high stop the keys come in the low halves
* (phase b), after the low stop in the high halves (phase a).
vva va_src 0 pwl(0 0 {e1+25.375n} 0 {e1+25.425n} {vdd} {e2+2.625n} {vdd} {e2+2.675n} 0 {e2+7.625n} 0
+ {e2+7.675n} {vdd} {e2+12.625n} {vdd} {e2+12.675n} 0 {e2+17.625n} 0 {e2+17.675n} {vdd})
vda0 da0_src 0 pwl(0 {vdd} {e2+17.625n} {vdd} {e2+17.675n} 0)
vda1 da1_src 0 0
vda2 da2_src 0 {vdd}
vda3 da3_src 0 0
vvb vb_src 0 pwl(0 0 3.575n 0 3.625n {vdd} {e1+3.125n} {vdd} {e1+3.175n} 0 {e1+8.125n} 0
+ {e1+8.175n} {vdd} {e1+13.125n} {vdd} {e1+13.175n} 0 {e1+18.125n} 0 {e1+18.175n} {vdd} {e1+23.125n} {vdd}
+ {e1+23.175n} 0)
vdb0 db0_src 0 pwl(0 {vdd} {e1+18.125n} {vdd} {e1+18.175n} 0)
vdb1 db1_src 0 0
vdb2 db2_src 0 {vdd}
vdb3 db3_src 0 0

* second-segment key one transition behind, the stored zeros except bit 4 of the miss
vda4 da4_src 0 pwl(0 0 {e1+10.375n} 0 {e1+10.425n} {vdd} {e1+15.375n} {vdd} {e1+15.425n} 0)
vdb4 db4_src 0 pwl(0 0 {e2+10.375n} 0 {e2+10.425n} {vdd} {e2+15.375n} {vdd} {e2+15.425n} 0)
vs2zero s2zero_src 0 0
xbda4 da4 da4_src vbuf 0 sg13g2_buf_1
xbdb4 db4 db4_src vbuf 0 sg13g2_buf_1
xbs2zero s2zero s2zero_src vbuf 0 sg13g2_buf_1

* second-segment drivers, always valid as in the core
xsl4 sck sckb da4 db4 vdd vdd sl4 slb4 vdd 0 sl_driver
xsl5 sck sckb s2zero s2zero vdd vdd sl5 slb5 vdd 0 sl_driver
xsl6 sck sckb s2zero s2zero vdd vdd sl6 slb6 vdd 0 sl_driver
xsl7 sck sckb s2zero s2zero vdd vdd sl7 slb7 vdd 0 sl_driver
xsl8 sck sckb s2zero s2zero vdd vdd sl8 slb8 vdd 0 sl_driver
xsl9 sck sckb s2zero s2zero vdd vdd sl9 slb9 vdd 0 sl_driver
xsl10 sck sckb s2zero s2zero vdd vdd sl10 slb10 vdd 0 sl_driver
xsl11 sck sckb s2zero s2zero vdd vdd sl11 slb11 vdd 0 sl_driver
xsl12 sck sckb s2zero s2zero vdd vdd sl12 slb12 vdd 0 sl_driver
xsl13 sck sckb s2zero s2zero vdd vdd sl13 slb13 vdd 0 sl_driver
xsl14 sck sckb s2zero s2zero vdd vdd sl14 slb14 vdd 0 sl_driver
xsl15 sck sckb s2zero s2zero vdd vdd sl15 slb15 vdd 0 sl_driver

* select gates of the issue driver, left out
csck sck 0 3.2f
csckb sckb 0 3.2f

* local and global match of the row, on the row's own local chains
xlg lml0 lml1 lml2 win pre_n mlr1 ff1 ff2 en ck ckb init mraw match vdd 0 lg_match
cmraw mraw 0 15f
cmatch match 0 5f

.save v(clk) v(sl0) v(xrow.ml1) v(mlr1) v(ff1) v(ff2) v(match) v(lml0)
* The step is bounded at 10 ns so that each stop costs about a thousand points; the source
* corners still put a time point at every edge. With 20 ns stops, a 20 ps bound moved T1st
* after the stops by 3 ps and clock to mlr1 by 0.1 ps.
.param tmax=10n
.tran 5p {e2+24n} 0 {tmax}

* state at the end of each stop, as a share of vdd from the wrong rail
.meas tran end_high_mlr1 find v(mlr1) at={e1-1n}
.meas tran end_high_ff1 find v(ff1) at={e1-1n}
.meas tran end_high_ff2 find v(ff2) at={e1-1n}
.meas tran end_high_match find v(match) at={e1-1n}
.meas tran end_high_ml1 find v(xrow.ml1) at={e1-1n}
.meas tran end_high_lml find v(lml0) at={e1-1n}
.meas tran end_low_mlr1 find v(mlr1) at={e2-1n}
.meas tran end_low_ff1 find v(ff1) at={e2-1n}
.meas tran end_low_ff2 find v(ff2) at={e2-1n}
.meas tran end_low_match find v(match) at={e2-1n}
.meas tran end_low_ml1 find v(xrow.ml1) at={e2-1n}
.meas tran end_low_lml find v(lml0) at={e2-1n}
.meas tran hold_high_frac param='min(min(min(vdd-end_high_mlr1, vdd-end_high_ff1), min(vdd-end_high_ff2, vdd-end_high_match)), min(end_high_ml1, end_high_lml))/vdd'
.meas tran hold_low_frac param='min(min(min(vdd-end_low_mlr1, vdd-end_low_ff1), min(vdd-end_low_ff2, vdd-end_low_match)), min(end_low_ml1, end_low_lml))/vdd'

* mlr1 and match sampled 1.5 ns into each of the ten transitions after each restart; mlr1
* must read 0 1 1 1 0 1 1 1 0 0 and match must be high in the fourth transition only
.meas tran mlr1_high0 find v(mlr1) at={e1+1.5n}
.meas tran match_high0 find v(match) at={e1+1.5n}
.meas tran mlr1_high1 find v(mlr1) at={e1+4.25n}
.meas tran match_high1 find v(match) at={e1+4.25n}
.meas tran mlr1_high2 find v(mlr1) at={e1+6.5n}
.meas tran match_high2 find v(match) at={e1+6.5n}
.meas tran mlr1_high3 find v(mlr1) at={e1+9.25n}
.meas tran match_high3 find v(match) at={e1+9.25n}
.meas tran mlr1_high4 find v(mlr1) at={e1+11.5n}
.meas tran match_high4 find v(match) at={e1+11.5n}
.meas tran mlr1_high5 find v(mlr1) at={e1+14.25n}
.meas tran match_high5 find v(match) at={e1+14.25n}
.meas tran mlr1_high6 find v(mlr1) at={e1+16.5n}
.meas tran match_high6 find v(match) at={e1+16.5n}
.meas tran mlr1_high7 find v(mlr1) at={e1+19.25n}
.meas tran match_high7 find v(match) at={e1+19.25n}
.meas tran mlr1_high8 find v(mlr1) at={e1+21.5n}
.meas tran match_high8 find v(match) at={e1+21.5n}
.meas tran mlr1_high9 find v(mlr1) at={e1+24.25n}
.meas tran match_high9 find v(match) at={e1+24.25n}
.meas tran errors_high param='(mlr1_high0>vdd/2)+(match_high0>vdd/2)+(mlr1_high1<vdd/2)+(match_high1>vdd/2)+(mlr1_high2<vdd/2)+(match_high2>vdd/2)+(mlr1_high3<vdd/2)+(match_high3<vdd/2)+(mlr1_high4>vdd/2)+(match_high4>vdd/2)+(mlr1_high5<vdd/2)+(match_high5>vdd/2)+(mlr1_high6<vdd/2)+(match_high6>vdd/2)+(mlr1_high7<vdd/2)+(match_high7>vdd/2)+(mlr1_high8>vdd/2)+(match_high8>vdd/2)+(mlr1_high9>vdd/2)+(match_high9>vdd/2)'
.meas tran mlr1_low0 find v(mlr1) at={e2+1.5n}
.meas tran match_low0 find v(match) at={e2+1.5n}
.meas tran mlr1_low1 find v(mlr1) at={e2+3.75n}
.meas tran match_low1 find v(match) at={e2+3.75n}
.meas tran mlr1_low2 find v(mlr1) at={e2+6.5n}
.meas tran match_low2 find v(match) at={e2+6.5n}
.meas tran mlr1_low3 find v(mlr1) at={e2+8.75n}
.meas tran match_low3 find v(match) at={e2+8.75n}
.meas tran mlr1_low4 find v(mlr1) at={e2+11.5n}
.meas tran match_low4 find v(match) at={e2+11.5n}
.meas tran mlr1_low5 find v(mlr1) at={e2+13.75n}
.meas tran match_low5 find v(match) at={e2+13.75n}
.meas tran mlr1_low6 find v(mlr1) at={e2+16.5n}
.meas tran match_low6 find v(match) at={e2+16.5n}
.meas tran mlr1_low7 find v(mlr1) at={e2+18.75n}
.meas tran match_low7 find v(match) at={e2+18.75n}
.meas tran mlr1_low8 find v(mlr1) at={e2+21.5n}
.meas tran match_low8 find v(match) at={e2+21.5n}
.meas tran mlr1_low9 find v(mlr1) at={e2+23.75n}
.meas tran match_low9 find v(match) at={e2+23.75n}
.meas tran errors_low param='(mlr1_low0>vdd/2)+(match_low0>vdd/2)+(mlr1_low1<vdd/2)+(match_low1>vdd/2)+(mlr1_low2<vdd/2)+(match_low2>vdd/2)+(mlr1_low3<vdd/2)+(match_low3<vdd/2)+(mlr1_low4>vdd/2)+(match_low4>vdd/2)+(mlr1_low5<vdd/2)+(match_low5>vdd/2)+(mlr1_low6<vdd/2)+(match_low6>vdd/2)+(mlr1_low7<vdd/2)+(match_low7>vdd/2)+(mlr1_low8>vdd/2)+(match_low8>vdd/2)+(mlr1_low9>vdd/2)+(match_low9>vdd/2)'
.meas tran errors param='errors_high+errors_low'

* evaluate time of the first search after each stop, and clock to mlr1
.meas tran tsl_high when v(sl0)={0.5*vdd} rise=1 td={e1-0.1n}
.meas tran tml_high when v(xrow.ml1)={0.1*vdd} fall=1 td={e1-0.1n}
.meas tran t1st_high_ns param='(tml_high-tsl_high)*1e9'
.meas tran tsl_low when v(sl0)={0.5*vdd} rise=1 td={e2-0.1n}
.meas tran tml_low when v(xrow.ml1)={0.1*vdd} fall=1 td={e2-0.1n}
.meas tran t1st_low_ns param='(tml_low-tsl_low)*1e9'
.meas tran tcq_high trig v(clk) val={0.5*vdd} rise=1 td={e1} targ v(mlr1) val={0.5*vdd} rise=1 td={e1}
.meas tran tcq_low trig v(clk) val={0.5*vdd} fall=1 td={e2} targ v(mlr1) val={0.5*vdd} rise=1 td={e2}
.meas tran tcq_high_ns param='tcq_high*1e9'
.meas tran tcq_low_ns param='tcq_low*1e9'

* lowest missed local line and lowest ML1 on the bit-0 miss, as a share of vdd
.meas tran lml_high min v(lml0) from={e1+12.75n} to={e1+15n}
.meas tran lml_low min v(lml0) from={e2+12.25n} to={e2+15n}
.meas tran ml1_high min v(xrow.ml1) from={e1+20n} to={e1+22.75n}
.meas tran ml1_low min v(xrow.ml1) from={e2+20n} to={e2+22.25n}
.meas tran lml_miss_frac param='min(lml_high, lml_low)/vdd'
.meas tran ml1_miss_frac param='min(ml1_high, ml1_low)/vdd'
.end
