first-segment match-line margins, one row
.include benches/row.inc

* clock, 45 % high: falls at 0.475 ns, rises at 3.225 ns + k * 5 ns
vclk clk_src 0 pulse({vdd} 0 0.45n 50p 50p 2.7n 5n)

* init released at the first edge
vinit init_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* write the word, closed by the first clock fall, bit lines released at the next rise
* The word line is already open at the start, so the write holds the preset cells. Opened later,
* it would find the cells metastable and the chain nodes partly discharged.
vwle wle_src 0 pwl(0 {vdd} 0.7n {vdd} 0.75n 0)
vwen wen_src 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0)

* The word matches in the high half at 3.2 ns and is precharged by its own self_prech in the
* low half at 10.5 ns with bit 3 flipped on the lines, which leaves the chain below bit 3 at
* ground. In the high half at 13.2 ns it misses on bit 0 only.
vda0 da0_src 0 pwl(0 {vdd} 6.8n {vdd} 6.85n 0)
vda1 da1_src 0 0
vda2 da2_src 0 {vdd}
vda3 da3_src 0 0
vva va_src 0 pwl(0 0 1.8n 0 1.85n {vdd})
vdb0 db0_src 0 {vdd}
vdb1 db1_src 0 0
vdb2 db2_src 0 {vdd}
vdb3 db3_src 0 {vdd}
vvb vb_src 0 pwl(0 0 4.3n 0 4.35n {vdd})

* second segment idle: lines low, local lines high, feet off, each tied through 100 ohm
* Ideal 0 V sources here, across the extracted row's line capacitances, slowed ngspice ten times.
rtsl4 sl4 0 100
rtsl5 sl5 0 100
rtsl6 sl6 0 100
rtsl7 sl7 0 100
rtsl8 sl8 0 100
rtsl9 sl9 0 100
rtsl10 sl10 0 100
rtsl11 sl11 0 100
rtsl12 sl12 0 100
rtsl13 sl13 0 100
rtsl14 sl14 0 100
rtsl15 sl15 0 100
rtslb4 slb4 0 100
rtslb5 slb5 0 100
rtslb6 slb6 0 100
rtslb7 slb7 0 100
rtslb8 slb8 0 100
rtslb9 slb9 0 100
rtslb10 slb10 0 100
rtslb11 slb11 0 100
rtslb12 slb12 0 100
rtslb13 slb13 0 100
rtslb14 slb14 0 100
rtslb15 slb15 0 100
rtlml0 lml0 vdd 100
rtlml1 lml1 vdd 100
rtlml2 lml2 vdd 100
rtwin win 0 100

* loads of the blocks left out: select gates of 12 second-segment drivers and the issue
* driver, 3.2 fF a driver on each select clock, and lg_match's local precharge gates
csck sck 0 41f
csckb sckb 0 41f
xlpre0 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlpre1 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlpre2 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* start from the written word, flip-flops cleared and ML1 precharged
* The run starts with uic from these nodes and every other node at 0 V, which settles before the
* first clock fall. The operating point search failed on a few mismatch draws, and its transient
* fallback then stopped with a timestep too small.
.ic v(vdd)={vdd} v(vbuf)={vdd} v(clk)={vdd} v(init)={vdd}
.ic v(xrow.xb0.d)={vdd} v(xrow.xb0.db)=0 v(xrow.xb1.d)=0 v(xrow.xb1.db)={vdd}
.ic v(xrow.xb2.d)={vdd} v(xrow.xb2.db)=0 v(xrow.xb3.d)=0 v(xrow.xb3.db)={vdd}
.ic v(xrow.xb4.d)=0 v(xrow.xb4.db)={vdd} v(xrow.xb5.d)=0 v(xrow.xb5.db)={vdd}
.ic v(xrow.xb6.d)=0 v(xrow.xb6.db)={vdd} v(xrow.xb7.d)=0 v(xrow.xb7.db)={vdd}
.ic v(xrow.xb8.d)=0 v(xrow.xb8.db)={vdd} v(xrow.xb9.d)=0 v(xrow.xb9.db)={vdd}
.ic v(xrow.xb10.d)=0 v(xrow.xb10.db)={vdd} v(xrow.xb11.d)=0 v(xrow.xb11.db)={vdd}
.ic v(xrow.xb12.d)=0 v(xrow.xb12.db)={vdd} v(xrow.xb13.d)=0 v(xrow.xb13.db)={vdd}
.ic v(xrow.xb14.d)=0 v(xrow.xb14.db)={vdd} v(xrow.xb15.d)=0 v(xrow.xb15.db)={vdd}
.ic v(xcap.xcap.a)={vdd} v(xcap.xcap.b)={vdd} v(xcap.xcap.an)=0 v(xcap.xcap.bn)=0 v(mlr1)=0
.ic v(xprech.xff1.a)={vdd} v(xprech.xff1.b)={vdd} v(xprech.xff1.an)=0 v(xprech.xff1.bn)=0 v(ff1)=0
.ic v(xprech.xff2.a)={vdd} v(xprech.xff2.b)={vdd} v(xprech.xff2.an)=0 v(xprech.xff2.bn)=0 v(ff2)=0
.ic v(xrow.ml1)={vdd} v(ml1s)=0 v(xrow.n2)=0 v(xrow.n1)=0 v(xrow.n0)=0

.save v(clk) v(xrow.ml1) v(mlr1) v(pre_n)
* A 20 ps step bound moved miss_frac by 1e-4 against 5 ps, in 60 % of the time.
.param tmax=20p
.tran 5p 15.55n 0 {tmax} uic

* match at its capturing edge, lowest miss level through its capturing edge
.meas tran ml_match find v(xrow.ml1) when v(clk)={0.5*vdd} fall=1 td=4n
.meas tran ml_miss min v(xrow.ml1) from=13.1n to=15.55n
* The matched line settles microvolts below ground from coupling, so its magnitude is taken.
.meas tran match_frac param='abs(ml_match)/vdd'
.meas tran miss_frac param='ml_miss/vdd'
.end
