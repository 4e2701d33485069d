Row logic, local evaluation and its margins on one row
* estimated wire loads, scaled in the crossing runs
.param wire=1

* supplies, bench buffers on their own
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock 45 % high, rising at 2.725 + 5k ns and falling at 4.975 + 5k ns (source mid-levels),
* five cycles after a first high half for the write that ends at 0.475 ns
* Each search's local evaluation falls in a high half, so it gets the short 2.25 ns transition.
vclk clk_src 0 pwl(0 {vdd} 0.45n {vdd} 0.5n 0 2.7n 0 2.75n {vdd} 4.95n {vdd} 5n 0 7.7n 0 7.75n {vdd}
+ 9.95n {vdd} 10n 0 12.7n 0 12.75n {vdd} 14.95n {vdd} 15n 0 17.7n 0 17.75n {vdd} 19.95n {vdd} 20n 0
+ 22.7n 0 22.75n {vdd} 24.95n {vdd} 25n 0)
xbclk clk clk_src vbuf 0 sg13g2_buf_4

* init released in the high half from 2.725 ns, with every flip-flop input low
vinit init_src 0 pwl(0 {vdd} 3.8n {vdd} 3.85n 0)
xbinit init init_src vbuf 0 sg13g2_buf_1

* write the word, closed by the first clock fall, bit lines released at the next rise
* The word line is already open at the start, so the write holds the preset cells. Opened at
* 2.725 ns instead, it finds the cells metastable.
vwle wle_src 0 pwl(0 {vdd} 0.7n {vdd} 0.75n 0)
vwen wen_src 0 pwl(0 {vdd} 2.7n {vdd} 2.75n 0)

* select clock and settle pulse, en shared by the 16 rows (wire inside en_gen, row gates here)
xen clk init sck sckb en rsl rslb vdd 0 en_gen
cen en 0 40f

* data levels
vhi hi_src 0 {vdd}
xbhi hi hi_src vbuf 0 sg13g2_buf_1
vlo lo_src 0 0
xblo lo lo_src vbuf 0 sg13g2_buf_1

* first segment: the stored nibble in the low halves from 4.975 and 14.975 ns, idle otherwise
vv1b v1b_src 0 pwl(0 0 3.0n 0 3.05n {vdd} 8.0n {vdd} 8.05n 0 13.0n 0 13.05n {vdd} 18.0n {vdd} 18.05n 0)
xbv1b v1b v1b_src vbuf 0 sg13g2_buf_1

* second segment, launched 0.3 ns after the edge before the half that shows them
* Key 0 misses on each chain's ground-end bit, so the upper nodes start precharged and the last
* gate rises with the lines. Key 1 (from 7.725 ns) matches and is held, key 2 (from 17.725 ns)
* misses on each chain's top bit, and key 3 (from 19.975 ns) matches again, turning the top
* devices on over three discharged nodes with the foot off.
vdage dage_src 0 pwl(0 0 5.25n 0 5.3n {vdd})
xbdage dage dage_src vbuf 0 sg13g2_buf_1
vdbge dbge_src 0 pwl(0 0 8.0n 0 8.05n {vdd})
xbdbge dbge dbge_src vbuf 0 sg13g2_buf_1
vdatop datop_src 0 pwl(0 0 15.25n 0 15.3n {vdd} 20.25n {vdd} 20.3n 0)
xbdatop datop datop_src vbuf 0 sg13g2_buf_1

* search-line drivers, 16 columns and the valid flag
xsl0 sck sckb lo hi lo v1b sl0 slb0 vdd 0 sl_driver
xsl1 sck sckb lo lo lo v1b sl1 slb1 vdd 0 sl_driver
xsl2 sck sckb lo hi lo v1b sl2 slb2 vdd 0 sl_driver
xsl3 sck sckb lo lo lo v1b sl3 slb3 vdd 0 sl_driver
xsl4 sck sckb dage dbge hi hi sl4 slb4 vdd 0 sl_driver
xsl5 sck sckb lo lo hi hi sl5 slb5 vdd 0 sl_driver
xsl6 sck sckb hi hi hi hi sl6 slb6 vdd 0 sl_driver
xsl7 sck sckb datop lo hi hi sl7 slb7 vdd 0 sl_driver
xsl8 sck sckb dage dbge hi hi sl8 slb8 vdd 0 sl_driver
xsl9 sck sckb lo lo hi hi sl9 slb9 vdd 0 sl_driver
xsl10 sck sckb hi hi hi hi sl10 slb10 vdd 0 sl_driver
xsl11 sck sckb datop lo hi hi sl11 slb11 vdd 0 sl_driver
xsl12 sck sckb dage dbge hi hi sl12 slb12 vdd 0 sl_driver
xsl13 sck sckb lo lo hi hi sl13 slb13 vdd 0 sl_driver
xsl14 sck sckb hi hi hi hi sl14 slb14 vdd 0 sl_driver
xsl15 sck sckb datop lo hi hi sl15 slb15 vdd 0 sl_driver
xvalid sck sckb hi hi hi lo valid valid_n vdd 0 sl_driver
cvalid valid 0 {wire*10f}

* column loads of the other 15 rows and the replica columns, from the extracted array
.include $ROOT/build/col_load.inc

* row under test
xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n ml1s lml0 lml1 lml2 win vdd 0 cam_row

* row logic under test
xfirst ml1s clk init ck ckb mlr1 vdd 0 ml_first
xprech mlr1 ck ckb en init ff1 ff2 pre_n vdd 0 self_prech
xmatch lml0 lml1 lml2 win pre_n mlr1 ff1 ff2 en ck ckb init mraw match vdd 0 lg_match
cpre pre_n 0 {wire*5f}
cmraw mraw 0 15f
cmatch match 0 5f

* write path
* It is placed last so that the blocks above keep their mismatch draws.

* strobes through kit buffers
xbwle wle wle_src vbuf 0 sg13g2_buf_1
xbwen wen wen_src vbuf 0 sg13g2_buf_1

* word-line driver, isolation off
xwl wle clk hi wl vdd 0 wl_driver

* stored word 0x5555, left on the floating bit lines once wen falls, as in the macro
xbl0 hi wen bl0 blb0 vdd 0 bl_driver
xbl1 lo wen bl1 blb1 vdd 0 bl_driver
xbl2 hi wen bl2 blb2 vdd 0 bl_driver
xbl3 lo wen bl3 blb3 vdd 0 bl_driver
xbl4 hi wen bl4 blb4 vdd 0 bl_driver
xbl5 lo wen bl5 blb5 vdd 0 bl_driver
xbl6 hi wen bl6 blb6 vdd 0 bl_driver
xbl7 lo wen bl7 blb7 vdd 0 bl_driver
xbl8 hi wen bl8 blb8 vdd 0 bl_driver
xbl9 lo wen bl9 blb9 vdd 0 bl_driver
xbl10 hi wen bl10 blb10 vdd 0 bl_driver
xbl11 lo wen bl11 blb11 vdd 0 bl_driver
xbl12 hi wen bl12 blb12 vdd 0 bl_driver
xbl13 lo wen bl13 blb13 vdd 0 bl_driver
xbl14 hi wen bl14 blb14 vdd 0 bl_driver
xbl15 lo wen bl15 blb15 vdd 0 bl_driver


* trip-point probe, idle until 25.2 ns
* Once the last transient figure is taken and the clock has stopped, each local line is forced
* through 1 ohm down a 1.5 ns ramp and back up. The sense lags the ramp by about the same amount
* both ways, so the mean of the line levels at its two mid-rail crossings is its static trip
* point (1 to 5 mV below a .dc sweep of the sense and its loads, at all five corners). The
* forcing sources are bench probes and carry no current before 25.2 ns.
vramp ramp 0 pwl(0 {vdd} 25.3n {vdd} 26.8n {0.3*vdd} 28.3n {vdd})
bforce0 0 lml0 i='(time > 25.2n ? 1 : 0)*(v(ramp) - v(lml0))'
bforce1 0 lml1 i='(time > 25.2n ? 1 : 0)*(v(ramp) - v(lml1))'
bforce2 0 lml2 i='(time > 25.2n ? 1 : 0)*(v(ramp) - v(lml2))'

* mraw as the match-time probe sees it: a match that never reaches mraw reads as arriving at
* 25 ns, after its capture, so the slack comes out negative instead of voiding the run
vlate late 0 pwl(0 0 25n 0 25.05n {vdd})
bmraw mraw_seen 0 v='max(v(mraw), v(late))'

* hold the chain nodes precharged until search 1
* Each second-segment chain node above a missed ground-end bit is forced through 1 ohm to its
* local line until 7 ns. Charged through the chain from 0 V, they would still be 0.2 V below
* their settled level at search 1 and the local senses would gain 22 ps; held at the line's
* level, the senses lose 36 ps against the settled level at ss_cold, on the safe side.
bhold0_0 0 xrow.ln0_0 i='(time < 7n ? 1 : 0)*(v(lml0) - v(xrow.ln0_0))'
bhold0_1 0 xrow.ln0_1 i='(time < 7n ? 1 : 0)*(v(lml0) - v(xrow.ln0_1))'
bhold0_2 0 xrow.ln0_2 i='(time < 7n ? 1 : 0)*(v(lml0) - v(xrow.ln0_2))'
bhold1_0 0 xrow.ln1_0 i='(time < 7n ? 1 : 0)*(v(lml1) - v(xrow.ln1_0))'
bhold1_1 0 xrow.ln1_1 i='(time < 7n ? 1 : 0)*(v(lml1) - v(xrow.ln1_1))'
bhold1_2 0 xrow.ln1_2 i='(time < 7n ? 1 : 0)*(v(lml1) - v(xrow.ln1_2))'
bhold2_0 0 xrow.ln2_0 i='(time < 7n ? 1 : 0)*(v(lml2) - v(xrow.ln2_0))'
bhold2_1 0 xrow.ln2_1 i='(time < 7n ? 1 : 0)*(v(lml2) - v(xrow.ln2_1))'
bhold2_2 0 xrow.ln2_2 i='(time < 7n ? 1 : 0)*(v(lml2) - v(xrow.ln2_2))'

* start from the written word, flip-flops cleared, lines at key 0 and match lines precharged
* The run starts with uic from these nodes and every other node at 0 V, which settles before the
* first clock fall. The operating point search failed on a few mismatch draws, and its transient
* fallback then stopped with a timestep too small.
.ic v(xrow.xb0.d)={vdd} v(xrow.xb0.db)=0 v(xrow.xb1.d)=0 v(xrow.xb1.db)={vdd}
.ic v(xrow.xb2.d)={vdd} v(xrow.xb2.db)=0 v(xrow.xb3.d)=0 v(xrow.xb3.db)={vdd}
.ic v(xrow.xb4.d)={vdd} v(xrow.xb4.db)=0 v(xrow.xb5.d)=0 v(xrow.xb5.db)={vdd}
.ic v(xrow.xb6.d)={vdd} v(xrow.xb6.db)=0 v(xrow.xb7.d)=0 v(xrow.xb7.db)={vdd}
.ic v(xrow.xb8.d)={vdd} v(xrow.xb8.db)=0 v(xrow.xb9.d)=0 v(xrow.xb9.db)={vdd}
.ic v(xrow.xb10.d)={vdd} v(xrow.xb10.db)=0 v(xrow.xb11.d)=0 v(xrow.xb11.db)={vdd}
.ic v(xrow.xb12.d)={vdd} v(xrow.xb12.db)=0 v(xrow.xb13.d)=0 v(xrow.xb13.db)={vdd}
.ic v(xrow.xb14.d)={vdd} v(xrow.xb14.db)=0 v(xrow.xb15.d)=0 v(xrow.xb15.db)={vdd}
.ic v(xfirst.xcap.a)={vdd} v(xfirst.xcap.b)={vdd} v(xfirst.xcap.an)=0 v(xfirst.xcap.bn)=0 v(mlr1)=0
.ic v(xprech.xff1.a)={vdd} v(xprech.xff1.b)={vdd} v(xprech.xff1.an)=0 v(xprech.xff1.bn)=0 v(ff1)=0
.ic v(xprech.xff2.a)={vdd} v(xprech.xff2.b)={vdd} v(xprech.xff2.an)=0 v(xprech.xff2.bn)=0 v(ff2)=0
.ic v(xmatch.xout.a)={vdd} v(xmatch.xout.b)={vdd} v(xmatch.xout.an)=0 v(xmatch.xout.bn)=0 v(match)=0
.ic v(vdd)={vdd} v(vbuf)={vdd} v(clk)={vdd} v(init)={vdd}
.ic v(xrow.ml1)={vdd} v(ml1s)=0 v(xrow.n2)=0 v(xrow.n1)=0 v(xrow.n0)=0
.ic v(lml0)={vdd} v(lml1)={vdd} v(lml2)={vdd}
.ic v(sl4)=0 v(slb4)={vdd} v(xrow.xb4.b)=0 v(xsl4.slx)={vdd} v(xsl4.slbx)=0
.ic v(sl5)=0 v(slb5)={vdd} v(xrow.xb5.b)={vdd} v(xsl5.slx)={vdd} v(xsl5.slbx)=0
.ic v(sl6)={vdd} v(slb6)=0 v(xrow.xb6.b)={vdd} v(xsl6.slx)=0 v(xsl6.slbx)={vdd}
.ic v(sl7)=0 v(slb7)={vdd} v(xrow.xb7.b)={vdd} v(xsl7.slx)={vdd} v(xsl7.slbx)=0
.ic v(sl8)=0 v(slb8)={vdd} v(xrow.xb8.b)=0 v(xsl8.slx)={vdd} v(xsl8.slbx)=0
.ic v(sl9)=0 v(slb9)={vdd} v(xrow.xb9.b)={vdd} v(xsl9.slx)={vdd} v(xsl9.slbx)=0
.ic v(sl10)={vdd} v(slb10)=0 v(xrow.xb10.b)={vdd} v(xsl10.slx)=0 v(xsl10.slbx)={vdd}
.ic v(sl11)=0 v(slb11)={vdd} v(xrow.xb11.b)={vdd} v(xsl11.slx)={vdd} v(xsl11.slbx)=0
.ic v(sl12)=0 v(slb12)={vdd} v(xrow.xb12.b)=0 v(xsl12.slx)={vdd} v(xsl12.slbx)=0
.ic v(sl13)=0 v(slb13)={vdd} v(xrow.xb13.b)={vdd} v(xsl13.slx)={vdd} v(xsl13.slbx)=0
.ic v(sl14)={vdd} v(slb14)=0 v(xrow.xb14.b)={vdd} v(xsl14.slx)=0 v(xsl14.slbx)={vdd}
.ic v(sl15)=0 v(slb15)={vdd} v(xrow.xb15.b)={vdd} v(xsl15.slx)={vdd} v(xsl15.slbx)=0

* A shunt of 1 TOhm on every node gives the nodes that only leakage holds a path to ground
.options rshunt=1e12
.tran 5p 28.4n 0 20p uic

* edges: search 1 evaluates in 7.725 to 9.975 ns and is captured at 12.725 ns
* Clock edges are counted from 0.3 ns: the clock dips and recovers while the start settles.
.meas tran ml1_capture find v(mlr1) at=9.5n
.meas tran t_en trig v(clk) val={vdd/2} td=0.3n rise=2 targ v(en) val={vdd/2} rise=1 td=7.8n
.meas tran t_sense0 trig v(clk) val={vdd/2} td=0.3n rise=2 targ v(xmatch.sense0) val={vdd/2} rise=1 td=7.8n
.meas tran t_sense1 trig v(clk) val={vdd/2} td=0.3n rise=2 targ v(xmatch.sense1) val={vdd/2} rise=1 td=7.8n
.meas tran t_sense2 trig v(clk) val={vdd/2} td=0.3n rise=2 targ v(xmatch.sense2) val={vdd/2} rise=1 td=7.8n
.meas tran t_close trig v(clk) val={vdd/2} td=0.3n rise=2 targ v(win) val={vdd/2} fall=1 td=9.9n
.meas tran t_mraw trig v(clk) val={vdd/2} td=0.3n rise=2 targ v(mraw_seen) val={vdd/2} rise=1 td=9.9n
.meas tran t_capture trig v(clk) val={vdd/2} td=0.3n rise=2 targ v(clk) val={vdd/2} td=0.3n rise=3
.meas tran match_first find v(match) at=13.5n

* local evaluation from en, the slowest of the three lines, in ns
.meas tran t_en_sense0_ns param='1e9*(t_sense0 - t_en)'
.meas tran t_en_sense1_ns param='1e9*(t_sense1 - t_en)'
.meas tran t_en_sense2_ns param='1e9*(t_sense2 - t_en)'
.meas tran t_en_sense_ns param='max(max(t_en_sense0_ns, t_en_sense1_ns), t_en_sense2_ns)'

* slowest sense against the foot turning off at the end of its transition, in ns
.meas tran window_slack_ns param='1e9*(t_close - t_en) - t_en_sense_ns'

* slowest sense through the and3 and nor2 to the match flip-flop's capturing edge, in ns
* The nor2 also waits for the slot (ff1 and not ff2), which opens at the edge that closes the
* window. The setup of 0.20 ns from the clock pin is the match flip-flop's at ss_cold, the
* largest of the corners (data through a kit buffer into 15 fF, clock to q pushed out by 10 %).
.param setup_match=0.20
.meas tran match_slack_ns param='1e9*(t_capture - t_mraw) - setup_match'

* self-precharge after search 1, from en rising at 12.725 ns
.meas tran t_en_pre trig v(en) val={vdd/2} rise=1 td=12.8n targ v(pre_n) val={vdd/2} fall=1 td=12.8n
.meas tran t_en_ml1_90 trig v(en) val={vdd/2} rise=1 td=12.8n targ v(xrow.ml1) val={0.9*vdd} rise=1 td=12.8n
.meas tran t_en_lml2_90 trig v(en) val={vdd/2} rise=1 td=12.8n targ v(lml2) val={0.9*vdd} rise=1 td=12.8n

* search 2 misses on every top bit in 17.725 to 19.975 ns, then key 3 shares charge
.meas tran lml0_low min v(lml0) from=19.9n to=22.8n
.meas tran lml1_low min v(lml1) from=19.9n to=22.8n
.meas tran lml2_low min v(lml2) from=19.9n to=22.8n
.meas tran match_second max v(match) from=23.3n to=24.3n

* trip points of the three senses
.meas tran trip0_down find v(lml0) when v(xmatch.sense0)={vdd/2} rise=1 td=25.3n
.meas tran trip0_up find v(lml0) when v(xmatch.sense0)={vdd/2} fall=1 td=26.8n
.meas tran trip1_down find v(lml1) when v(xmatch.sense1)={vdd/2} rise=1 td=25.3n
.meas tran trip1_up find v(lml1) when v(xmatch.sense1)={vdd/2} fall=1 td=26.8n
.meas tran trip2_down find v(lml2) when v(xmatch.sense2)={vdd/2} rise=1 td=25.3n
.meas tran trip2_up find v(lml2) when v(xmatch.sense2)={vdd/2} fall=1 td=26.8n
.meas tran trip0 param='(trip0_down + trip0_up)/2'
.meas tran trip1 param='(trip1_down + trip1_up)/2'
.meas tran trip2 param='(trip2_down + trip2_up)/2'

* missed lines against their own sense's trip point, and their lowest level, in VDD
.meas tran share_margin param='min(min(lml0_low - trip0, lml1_low - trip1), lml2_low - trip2)/vdd'
.meas tran share_low param='min(min(lml0_low, lml1_low), lml2_low)/vdd'
.meas tran trip_high param='max(max(trip0, trip1), trip2)/vdd'
.end
