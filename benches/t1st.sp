first-segment evaluate time, one row
.include benches/row.inc

* clock, 45 % high: falls at 0.475 ns, rises at 3.225 ns + k * 5 ns
vclk clk_src 0 pulse({vdd} 0 0.45n 50p 50p 2.7n 5n)

* init released at the first edge
vinit init_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* write the word, closed by the first clock fall, bit lines released at the next rise
* The word line is already open at the operating point, so the cells and the chain nodes start
* settled, as long after a write. Opened later, it would find the cells metastable and the chain
* nodes partly discharged.
vwle wle_src 0 pwl(0 {vdd} 0.7n {vdd} 0.75n 0)
vwen wen_src 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0)

* The word hits at 3.2 ns and is precharged by its own self_prech three transitions later,
* then hits again at 13.2, 23.2 and 33.2 ns. Phase a shows the stored nibble in those
* high halves and idles in between; phase b shows, through t+1 and the precharge, all bits
* flipped, then bit 0 flipped, then idle.
vda0 da0_src 0 {vdd}
vda1 da1_src 0 0
vda2 da2_src 0 {vdd}
vda3 da3_src 0 0
vva va_src 0 pulse(0 {vdd} 1.8n 50p 50p 4.95n 10n)
vdb0 db0_src 0 0
vdb1 db1_src 0 pwl(0 {vdd} 14.3n {vdd} 14.35n 0)
vdb2 db2_src 0 pwl(0 0 14.3n 0 14.35n {vdd})
vdb3 db3_src 0 pwl(0 {vdd} 14.3n {vdd} 14.35n 0)
vvb vb_src 0 pwl(0 0 4.3n 0 4.35n {vdd} 24.3n {vdd} 24.35n 0)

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

* ML1 as the evaluate-time probe sees it: one that never reaches 0.1 VDD in the last search
* reads as reaching it at 35.35 ns, so the time comes out long instead of voiding the run
vlate late 0 pwl(0 {vdd} 35.3n {vdd} 35.4n 0)
bml1 ml1_seen 0 v='min(v(xrow.ml1), v(late))'

.save v(clk) v(en) v(sl0) v(xrow.ml1) v(ml1_seen) v(mlr1) v(pre_n)
* A 20 ps step bound moved T1st by 1 ps against 5 ps, in 60 % of the time.
.param tmax=20p
.tran 5p 35.5n 0 {tmax}

* evaluate time of each reuse after the word's own precharge
.meas tran tsl_flip when v(sl0)={0.5*vdd} rise=1 td=13.1n
.meas tran tml_flip when v(ml1_seen)={0.1*vdd} fall=1 td=13.1n
.meas tran t1st_flip_ns param='(tml_flip-tsl_flip)*1e9'
.meas tran tsl_bit0 when v(sl0)={0.5*vdd} rise=1 td=23.1n
.meas tran tml_bit0 when v(ml1_seen)={0.1*vdd} fall=1 td=23.1n
.meas tran t1st_bit0_ns param='(tml_bit0-tsl_bit0)*1e9'
.meas tran tsl_idle when v(sl0)={0.5*vdd} rise=1 td=33.1n
.meas tran tml_idle when v(ml1_seen)={0.1*vdd} fall=1 td=33.1n
.meas tran t1st_idle_ns param='(tml_idle-tsl_idle)*1e9'
.meas tran t1st_ns param='max(max(t1st_flip_ns,t1st_bit0_ns),t1st_idle_ns)'

* line edge and en after the clock edge
.meas tran tclk when v(clk)={0.5*vdd} rise=1 td=23.1n
.meas tran tline when v(sl0)={0.9*vdd} rise=1 td=23.1n
.meas tran ten when v(en)={0.5*vdd} rise=1 td=23.1n
.meas tran sl_ns param='(tline-tclk)*1e9'
.meas tran en_ns param='(ten-tclk)*1e9'
.end
