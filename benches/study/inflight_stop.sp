clock stop with a search in flight, one row
.include benches/row.inc

* The word hits in a high half and the clock stops high in its t+2 for hold; init then
* clears the row, the word hits in a low half and the clock stops low in its t+2. ML1 and the
* matched local lines float low through each stop, with SL1 idle.
.param hold=10u
.param e1={8.225n+hold}
.param e2={e1+15n+hold}

* second-segment bits of chain 0 that the next key flips, shown in t+2
.param f4=0 f5=0 f6=0 f7=1

* clock, 45 % high, with the two stops
vclk clk_src 0 pwl(0 {vdd} 0.45n {vdd} 0.5n 0 3.2n 0 3.25n {vdd} 5.45n {vdd}
+ 5.5n 0 8.2n 0 8.25n {vdd} {e1-0.025n} {vdd} {e1+0.025n} 0 {e1+2.725n} 0
+ {e1+2.775n} {vdd} {e1+4.975n} {vdd} {e1+5.025n} 0 {e1+7.725n} 0 {e1+7.775n} {vdd} {e1+9.975n} {vdd}
+ {e1+10.025n} 0 {e1+12.725n} 0 {e1+12.775n} {vdd} {e1+14.975n} {vdd} {e1+15.025n} 0 {e2-0.025n} 0
+ {e2+0.025n} {vdd} {e2+2.225n} {vdd} {e2+2.275n} 0)

* word written through the bit lines, closed by the first clock fall, bit lines released at
* the next rise
vwle wle_src 0 pwl(0 {vdd} 0.7n {vdd} 0.75n 0)
vwen wen_src 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0)

* init released at the first edge, then again between the two searches
vinit init_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 {e1+1.975n} 0 {e1+2.025n} {vdd} {e1+5.025n} {vdd}
+ {e1+5.075n} 0)

* stored nibble, shown in phase a for the first search and in phase b for the second
vda0 da0_src 0 {vdd}
vda1 da1_src 0 0
vda2 da2_src 0 {vdd}
vda3 da3_src 0 0
vdb0 db0_src 0 {vdd}
vdb1 db1_src 0 0
vdb2 db2_src 0 {vdd}
vdb3 db3_src 0 0
vva va_src 0 pwl(0 0 1.775n 0 1.825n {vdd} 5.975n {vdd} 6.025n 0)
vvb vb_src 0 pwl(0 0 {e1+8.125n} 0 {e1+8.175n} {vdd} {e1+13.125n} {vdd} {e1+13.175n} 0)

* second-segment key one transition behind: the stored zeros in t+1, the next key in t+2
vda4 da4_src 0 pwl(0 0 5.975n 0 6.025n {f4*vdd} {e1+2.975n} {f4*vdd} {e1+3.025n} 0)
vdb4 db4_src 0 pwl(0 0 {e1+13.125n} 0 {e1+13.175n} {f4*vdd})
vda5 da5_src 0 pwl(0 0 5.975n 0 6.025n {f5*vdd} {e1+2.975n} {f5*vdd} {e1+3.025n} 0)
vdb5 db5_src 0 pwl(0 0 {e1+13.125n} 0 {e1+13.175n} {f5*vdd})
vda6 da6_src 0 pwl(0 0 5.975n 0 6.025n {f6*vdd} {e1+2.975n} {f6*vdd} {e1+3.025n} 0)
vdb6 db6_src 0 pwl(0 0 {e1+13.125n} 0 {e1+13.175n} {f6*vdd})
vda7 da7_src 0 pwl(0 0 5.975n 0 6.025n {f7*vdd} {e1+2.975n} {f7*vdd} {e1+3.025n} 0)
vdb7 db7_src 0 pwl(0 0 {e1+13.125n} 0 {e1+13.175n} {f7*vdd})
xbda4 da4 da4_src vbuf 0 sg13g2_buf_1
xbdb4 db4 db4_src vbuf 0 sg13g2_buf_1
xbda5 da5 da5_src vbuf 0 sg13g2_buf_1
xbdb5 db5 db5_src vbuf 0 sg13g2_buf_1
xbda6 da6 da6_src vbuf 0 sg13g2_buf_1
xbdb6 db6 db6_src vbuf 0 sg13g2_buf_1
xbda7 da7 da7_src vbuf 0 sg13g2_buf_1
xbdb7 db7 db7_src vbuf 0 sg13g2_buf_1
vs2zero s2zero_src 0 0
xbs2zero s2zero s2zero_src vbuf 0 sg13g2_buf_1

* second-segment drivers, always valid as in the core
xsl4 sck sckb da4 db4 vdd vdd sl4 slb4 vdd 0 sl_driver
xsl5 sck sckb da5 db5 vdd vdd sl5 slb5 vdd 0 sl_driver
xsl6 sck sckb da6 db6 vdd vdd sl6 slb6 vdd 0 sl_driver
xsl7 sck sckb da7 db7 vdd vdd sl7 slb7 vdd 0 sl_driver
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

* local and global match
xlg lml0 lml1 lml2 win pre_n mlr1 ff1 ff2 en ck ckb init mraw match vdd 0 lg_match
cmraw mraw 0 15f
cmatch match 0 5f

.save v(clk) v(ml1s) v(xrow.ml1) v(lml0) v(lml1) v(lml2) v(xlg.sense0) v(mraw) v(mlr1) v(match)
* Truncation error at trtol=1: at the default of 7 a 5 ns step across ML1's trip flipped the
* local lines with it.
.options trtol=1

* Solve with Sparse 1.3 in place of KLU. With KLU, Newton stopped converging on the clock
* buffer's inner node, a few microvolts from ground, in ML1's trip on the extracted row, and
* the step shrank to nothing: at ff_hot with a 5 ns bound and at tt with a 50 ns bound.
.options sparse

* Bound the step to hold/20000, 0.5 ns in a 10 us stop and 50 ns in a 1 ms stop. At ff_hot the
* figures then agree with a 1 ns bound within 1 ns. In a 1 ms stop a step of a few ns still
* crosses ML1's trip at tt and trips the local match with it; only steps of 0.5 ns or less
* through ML1's trip gave the local lines their own, later, time.
.param tmax={hold/20000}
.tran 5p {e2+2.5n} 0 {tmax}

* time from the edge that starts each stop to the sense of ML1 and the local match tripping;
* a time of hold or more means that nothing tripped during the stop
.meas tran stop_high when v(clk)={0.5*vdd} rise=1 td=8n
.meas tran trip_ml1_high when v(ml1s)={0.5*vdd} fall=1 td=8.5n
.meas tran trip_lml_high when v(mraw)={0.5*vdd} fall=1 td=8.5n
.meas tran ml1_high_us param='(trip_ml1_high-stop_high)*1e6'
.meas tran lml_high_us param='(trip_lml_high-stop_high)*1e6'
.meas tran stop_low when v(clk)={0.5*vdd} fall=1 td={e1+14.9n}
.meas tran trip_ml1_low when v(ml1s)={0.5*vdd} fall=1 td={e1+15.3n}
.meas tran trip_lml_low when v(mraw)={0.5*vdd} fall=1 td={e1+15.3n}
.meas tran ml1_low_us param='(trip_ml1_low-stop_low)*1e6'
.meas tran lml_low_us param='(trip_lml_low-stop_low)*1e6'

* levels at the end of each stop, and ML1 and lml0 where their senses trip
.meas tran ml1_end_high find v(xrow.ml1) at={e1-1n}
.meas tran lml_end_high find v(lml0) at={e1-1n}
.meas tran ml1_end_low find v(xrow.ml1) at={e2-1n}
.meas tran lml_end_low find v(lml0) at={e2-1n}
.meas tran ml1_trip_level find v(xrow.ml1) when v(ml1s)={0.5*vdd} fall=1 td=8.5n
.meas tran lml_trip_level find v(lml0) when v(xlg.sense0)={0.5*vdd} fall=1 td=8.5n

* captures after each stop
.meas tran mlr1_after_high find v(mlr1) at={e1+1.5n}
.meas tran match_after_high find v(match) at={e1+1.5n}
.meas tran mlr1_after_low find v(mlr1) at={e2+1.5n}
.meas tran match_after_low find v(match) at={e2+1.5n}
.end
