first-segment evaluate time, one row
.include benches/row.inc

* clock, 45 % high: falls at 0.475 ns, rises at 3.225 ns + k * 5 ns
vclk clk_src 0 pulse({vdd} 0 0.45n 50p 50p 2.7n 5n)

* init released at the first edge
vinit init_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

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

* second segment idle: lines low, local lines high, feet off
vtsl4 sl4 0 0
vtsl5 sl5 0 0
vtsl6 sl6 0 0
vtsl7 sl7 0 0
vtsl8 sl8 0 0
vtsl9 sl9 0 0
vtsl10 sl10 0 0
vtsl11 sl11 0 0
vtsl12 sl12 0 0
vtsl13 sl13 0 0
vtsl14 sl14 0 0
vtsl15 sl15 0 0
vtslb4 slb4 0 0
vtslb5 slb5 0 0
vtslb6 slb6 0 0
vtslb7 slb7 0 0
vtslb8 slb8 0 0
vtslb9 slb9 0 0
vtslb10 slb10 0 0
vtslb11 slb11 0 0
vtslb12 slb12 0 0
vtslb13 slb13 0 0
vtslb14 slb14 0 0
vtslb15 slb15 0 0
vtlml0 lml0 vdd 0
vtlml1 lml1 vdd 0
vtlml2 lml2 vdd 0
vtwin win 0 0

* loads of the blocks left out: select gates of 12 second-segment drivers and the issue
* driver, 3.2 fF a driver on each select clock, and lg_match's local precharge gates
csck sck 0 41f
csckb sckb 0 41f
xlpre0 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlpre1 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlpre2 vdd pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u

.save v(clk) v(en) v(sl0) v(xrow.ml1) v(mlr1) v(pre_n)
* A 20 ps step bound moved T1st by 1 ps against 5 ps, in 60 % of the time.
.param tmax=20p
.tran 5p 35.5n 0 {tmax}

* evaluate time of each reuse after the word's own precharge
.meas tran tsl_flip when v(sl0)={0.5*vdd} rise=1 td=13.1n
.meas tran tml_flip when v(xrow.ml1)={0.1*vdd} fall=1 td=13.1n
.meas tran t1st_flip_ns param='(tml_flip-tsl_flip)*1e9'
.meas tran tsl_bit0 when v(sl0)={0.5*vdd} rise=1 td=23.1n
.meas tran tml_bit0 when v(xrow.ml1)={0.1*vdd} fall=1 td=23.1n
.meas tran t1st_bit0_ns param='(tml_bit0-tsl_bit0)*1e9'
.meas tran tsl_idle when v(sl0)={0.5*vdd} rise=1 td=33.1n
.meas tran tml_idle when v(xrow.ml1)={0.1*vdd} fall=1 td=33.1n
.meas tran t1st_idle_ns param='(tml_idle-tsl_idle)*1e9'
.meas tran t1st_ns param='max(max(t1st_flip_ns,t1st_bit0_ns),t1st_idle_ns)'

* line edge and en after the clock edge
.meas tran tclk when v(clk)={0.5*vdd} rise=1 td=23.1n
.meas tran tline when v(sl0)={0.9*vdd} rise=1 td=23.1n
.meas tran ten when v(en)={0.5*vdd} rise=1 td=23.1n
.meas tran sl_ns param='(tline-tclk)*1e9'
.meas tran en_ns param='(ten-tclk)*1e9'
.end
