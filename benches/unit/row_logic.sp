row logic unit test, first-segment capture, self-precharge and local and global match
* estimated wire loads, scaled in the crossing runs
.param wire=1
* supplies
vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* stimulus through kit buffers on the bench supply, edges at 2 ns + k * 2.5 ns
vclk clks 0 pulse(0 {vdd} 2n 40p 40p 2.46n 5n)
ven ens 0 pulse(0 {vdd} 2.4n 30p 30p 2.06n 2.5n)
vinit inits 0 pwl(0 {vdd} 5.7n {vdd} 5.74n 0)
vsl1 sl1s 0 pwl(0 0 9.8n 0 9.84n {vdd} 11.92n {vdd} 11.96n 0 19.8n 0 19.84n {vdd} 21.92n {vdd} 21.96n 0)
vsl2 sl2s 0 pwl(0 0 12.2n 0 12.24n {vdd})
vtop tops 0 pwl(0 0 12.2n 0 12.24n {vdd} 22.2n {vdd} 22.24n 0 24.7n 0 24.74n {vdd})
xbclk clk clks vb 0 sg13g2_buf_1
xben en ens vb 0 sg13g2_buf_4
xbinit init inits vb 0 sg13g2_buf_1
xbsl1 sl1 sl1s vb 0 sg13g2_buf_1
xbsl2 sl2 sl2s vb 0 sg13g2_buf_1
xbtop top sl2s vb 0 sg13g2_buf_1
xbtop2 top2 tops vb 0 sg13g2_buf_1

* en is shared by 16 rows, so the other 15 rows load it as a wire and gates
cen en 0 40f

* first-segment line of one word, precharge, keeper, sense and a four-bit chain
cml1 ml1 0 12f
xpml ml1 pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xpkm ml1 ml1s vdd vdd sg13_lv_pmos w=0.15u l=1u
xpsm ml1s ml1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnsm ml1s ml1 0 0 sg13_lv_nmos w=0.15u l=0.13u
xc1 ml1 sl1 c1 0 sg13_lv_nmos w=0.3u l=0.13u
xc2 c1 sl1 c2 0 sg13_lv_nmos w=0.3u l=0.13u
xc3 c2 sl1 c3 0 sg13_lv_nmos w=0.3u l=0.13u
xc4 c3 sl1 0 0 sg13_lv_nmos w=0.3u l=0.13u

* local chains, four series match devices each (0.3 um, the cell's), lines 0 and 1 always match
xl0a lml0 sl2 l0a 0 sg13_lv_nmos w=0.3u l=0.13u
xl0b l0a sl2 l0b 0 sg13_lv_nmos w=0.3u l=0.13u
xl0c l0b sl2 l0c 0 sg13_lv_nmos w=0.3u l=0.13u
xl0d l0c sl2 lft0 0 sg13_lv_nmos w=0.3u l=0.13u
xl1a lml1 sl2 l1a 0 sg13_lv_nmos w=0.3u l=0.13u
xl1b l1a sl2 l1b 0 sg13_lv_nmos w=0.3u l=0.13u
xl1c l1b sl2 l1c 0 sg13_lv_nmos w=0.3u l=0.13u
xl1d l1c sl2 lft1 0 sg13_lv_nmos w=0.3u l=0.13u

* line 2 misses the second key on its top bit, then shares charge with the next key
xl2a lml2 top2 l2a 0 sg13_lv_nmos w=0.3u l=0.13u
xl2b l2a top l2b 0 sg13_lv_nmos w=0.3u l=0.13u
xl2c l2b top l2c 0 sg13_lv_nmos w=0.3u l=0.13u
xl2d l2c top lft2 0 sg13_lv_nmos w=0.3u l=0.13u

* wire estimates of the row lines, and cell diffusion and gate overlap of the chain nodes
cw0 lml0 0 {wire*4.8f}
cw1 lml1 0 {wire*7.2f}
cw2 lml2 0 {wire*9.6f}
* the feet sit in the row beside each chain's ground-end cell, on the foot line
xft0 lft0 win 0 0 sg13_lv_nmos w=0.7u l=0.13u
xft1 lft1 win 0 0 sg13_lv_nmos w=0.7u l=0.13u
xft2 lft2 win 0 0 sg13_lv_nmos w=0.7u l=0.13u
cwin win 0 {wire*9.6f}
ci0a l0a 0 0.5f
ci0b l0b 0 0.5f
ci0c l0c 0 0.5f
ci1a l1a 0 0.5f
ci1b l1b 0 0.5f
ci1c l1c 0 0.5f
ci2a l2a 0 0.5f
ci2b l2b 0 0.5f
ci2c l2c 0 0.5f
cpre pre_n 0 5f

* row logic under test
xfirst ml1s clk init ck ckb mlr1 vdd 0 ml_first
xprech mlr1 ck ckb en init ff1 ff2 pre_n vdd 0 self_prech
xmatch lml0 lml1 lml2 win pre_n mlr1 ff1 ff2 en ck ckb init mraw match vdd 0 lg_match
cmraw mraw 0 15f
cmatch match 0 5f

.tran 5p 34n

* search 1 on SL1 in T3, all local lines match
.meas tran ml1_capture find v(mlr1) at=13n
.meas tran t_en_foot trig v(en) val={vdd/2} rise=5 targ v(win) val={vdd/2} rise=1
.meas tran t_en_sense trig v(en) val={vdd/2} rise=5 targ v(xmatch.sense0) val={vdd/2} rise=1
.meas tran t_edge_mraw trig v(clk) val={vdd/2} fall=3 targ v(mraw) val={vdd/2} rise=1
.meas tran match_first find v(match) at=18.5n

* self-precharge in T6, from en rising
.meas tran t_en_pre trig v(en) val={vdd/2} rise=7 targ v(pre_n) val={vdd/2} fall=1
.meas tran t_en_ml1_90 trig v(en) val={vdd/2} rise=7 targ v(ml1) val={0.9*vdd} rise=1
.meas tran t_en_lml0_90 trig v(en) val={vdd/2} rise=7 targ v(lml0) val={0.9*vdd} rise=1
.meas tran t_edge_pre_off trig v(clk) val={vdd/2} fall=4 targ v(pre_n) val={vdd/2} rise=2
.meas tran pre_n_min_busy min v(pre_n) from=12n to=16.95n
.meas tran pre_n_min_reuse min v(pre_n) from=20.5n to=26.95n

* search 2 reuses the nibble in T7, line 2 misses, then the next key shares charge
.meas tran lml2_min_share min v(lml2) from=24.5n to=27n
.meas tran match_second max v(match) from=27.6n to=29.4n
.meas tran mraw_max_idle max v(mraw) from=18n to=24.5n

* energy of the row logic over the run
.meas tran qrow integ i(vdut) from=7n to=32n
.meas tran e_row_fj param='-qrow*vdd*1e15'
.end
