detff setup time, d arriving ever closer to each edge
* estimated wire loads, scaled in the crossing runs
.param wire=1
* supplies
vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* clock and clear through kit buffers on the bench supply, rising edges at 7 ns + k * 5 ns
vclk clks 0 pulse(0 {vdd} 7n 40p 40p 2.46n 5n 14)
vrst rsts 0 pwl(0 {vdd} 4n {vdd} 4.04n 0)
xbclk clk clks vb 0 sg13g2_buf_1
xbrst rst rsts vb 0 sg13g2_buf_1

* data pulses that reach their level 200 ps to 20 ps before the edge under test and leave 0.8 ns
* after it, so the other edge always captures the resting level with time to spare
vdra dras 0 pwl(0 0 6.8n 0 6.84n {vdd} 7.8n {vdd} 7.84n 0 11.84n 0 11.88n {vdd} 12.8n {vdd} 12.84n 0
+ 16.86n 0 16.9n {vdd} 17.8n {vdd} 17.84n 0 21.88n 0 21.92n {vdd} 22.8n {vdd} 22.84n 0 26.89n 0
+ 26.93n {vdd} 27.8n {vdd} 27.84n 0 31.9n 0 31.94n {vdd} 32.8n {vdd} 32.84n 0 36.91n 0
+ 36.95n {vdd} 37.8n {vdd} 37.84n 0 41.92n 0 41.96n {vdd} 42.8n {vdd} 42.84n 0 46.93n 0
+ 46.97n {vdd} 47.8n {vdd} 47.84n 0 51.94n 0 51.98n {vdd} 52.8n {vdd} 52.84n 0 56.95n 0
+ 56.99n {vdd} 57.8n {vdd} 57.84n 0 61.96n 0 62n {vdd} 62.8n {vdd} 62.84n 0 66.97n 0
+ 67.01n {vdd} 67.8n {vdd} 67.84n 0 71.98n 0 72.02n {vdd} 72.8n {vdd} 72.84n 0)
vdrf drfs 0 pwl(0 {vdd} 6.8n {vdd} 6.84n 0 7.8n 0 7.84n {vdd} 11.84n {vdd} 11.88n 0 12.8n 0 12.84n {vdd}
+ 16.86n {vdd} 16.9n 0 17.8n 0 17.84n {vdd} 21.88n {vdd} 21.92n 0 22.8n 0 22.84n {vdd}
+ 26.89n {vdd} 26.93n 0 27.8n 0 27.84n {vdd} 31.9n {vdd} 31.94n 0 32.8n 0 32.84n {vdd}
+ 36.91n {vdd} 36.95n 0 37.8n 0 37.84n {vdd} 41.92n {vdd} 41.96n 0 42.8n 0 42.84n {vdd}
+ 46.93n {vdd} 46.97n 0 47.8n 0 47.84n {vdd} 51.94n {vdd} 51.98n 0 52.8n 0 52.84n {vdd}
+ 56.95n {vdd} 56.99n 0 57.8n 0 57.84n {vdd} 61.96n {vdd} 62n 0 62.8n 0 62.84n {vdd}
+ 66.97n {vdd} 67.01n 0 67.8n 0 67.84n {vdd} 71.98n {vdd} 72.02n 0 72.8n 0 72.84n {vdd})
vdfr dfrs 0 pwl(0 0 9.3n 0 9.34n {vdd} 10.3n {vdd} 10.34n 0 14.34n 0 14.38n {vdd} 15.3n {vdd} 15.34n 0
+ 19.36n 0 19.4n {vdd} 20.3n {vdd} 20.34n 0 24.38n 0 24.42n {vdd} 25.3n {vdd} 25.34n 0 29.39n 0
+ 29.43n {vdd} 30.3n {vdd} 30.34n 0 34.4n 0 34.44n {vdd} 35.3n {vdd} 35.34n 0 39.41n 0
+ 39.45n {vdd} 40.3n {vdd} 40.34n 0 44.42n 0 44.46n {vdd} 45.3n {vdd} 45.34n 0 49.43n 0
+ 49.47n {vdd} 50.3n {vdd} 50.34n 0 54.44n 0 54.48n {vdd} 55.3n {vdd} 55.34n 0 59.45n 0
+ 59.49n {vdd} 60.3n {vdd} 60.34n 0 64.46n 0 64.5n {vdd} 65.3n {vdd} 65.34n 0 69.47n 0
+ 69.51n {vdd} 70.3n {vdd} 70.34n 0 74.48n 0 74.52n {vdd} 75.3n {vdd} 75.34n 0)
vdff dffs 0 pwl(0 {vdd} 9.3n {vdd} 9.34n 0 10.3n 0 10.34n {vdd} 14.34n {vdd} 14.38n 0 15.3n 0 15.34n {vdd}
+ 19.36n {vdd} 19.4n 0 20.3n 0 20.34n {vdd} 24.38n {vdd} 24.42n 0 25.3n 0 25.34n {vdd}
+ 29.39n {vdd} 29.43n 0 30.3n 0 30.34n {vdd} 34.4n {vdd} 34.44n 0 35.3n 0 35.34n {vdd}
+ 39.41n {vdd} 39.45n 0 40.3n 0 40.34n {vdd} 44.42n {vdd} 44.46n 0 45.3n 0 45.34n {vdd}
+ 49.43n {vdd} 49.47n 0 50.3n 0 50.34n {vdd} 54.44n {vdd} 54.48n 0 55.3n 0 55.34n {vdd}
+ 59.45n {vdd} 59.49n 0 60.3n 0 60.34n {vdd} 64.46n {vdd} 64.5n 0 65.3n 0 65.34n {vdd}
+ 69.47n {vdd} 69.51n 0 70.3n 0 70.34n {vdd} 74.48n {vdd} 74.52n 0 75.3n 0 75.34n {vdd})
xbdra dra dras vb 0 sg13g2_buf_1
xbdrf drf drfs vb 0 sg13g2_buf_1
xbdfr dfr dfrs vb 0 sg13g2_buf_1
xbdff dff dffs vb 0 sg13g2_buf_1

* four flip-flops on one row clock leaf, as in a word
xra dra clk rst ck ckb qra vdd 0 ml_first
xrf drf ck ckb rst qrf vdd 0 detff
xfr dfr ck ckb rst qfr vdd 0 detff
xff dff ck ckb rst qff vdd 0 detff
cwra qra 0 {wire*3f}
cwrf qrf 0 {wire*3f}
cwfr qfr 0 {wire*3f}
cwff qff 0 {wire*3f}
xlra lra qra vdd 0 sg13g2_inv_1
xlrf lrf qrf vdd 0 sg13g2_inv_1
xlfr lfr qfr vdd 0 sg13g2_inv_1
xlff lff qff vdd 0 sg13g2_inv_1

.tran 5p 77n 0 20p

* offsets at the pins: the source offset plus the clock buffer's delay less the data buffer's
.meas tran skew_ra trig v(dra) val={vdd/2} rise=1 td=6n targ v(clk) val={vdd/2} rise=1 td=6n
.meas tran src_ra trig v(dras) val={vdd/2} rise=1 td=6n targ v(clks) val={vdd/2} rise=1 td=6n
.meas tran skew_rf trig v(drf) val={vdd/2} fall=1 td=6n targ v(clk) val={vdd/2} rise=1 td=6n
.meas tran src_rf trig v(drfs) val={vdd/2} fall=1 td=6n targ v(clks) val={vdd/2} rise=1 td=6n
.meas tran skew_fr trig v(dfr) val={vdd/2} rise=1 td=8.5n targ v(clk) val={vdd/2} fall=1 td=8.5n
.meas tran src_fr trig v(dfrs) val={vdd/2} rise=1 td=8.5n targ v(clks) val={vdd/2} fall=1 td=8.5n
.meas tran skew_ff trig v(dff) val={vdd/2} fall=1 td=8.5n targ v(clk) val={vdd/2} fall=1 td=8.5n
.meas tran src_ff trig v(dffs) val={vdd/2} fall=1 td=8.5n targ v(clks) val={vdd/2} fall=1 td=8.5n

* captured level 1.5 ns after each edge under test
.meas tran qra1 find v(qra) at=8.5n
.meas tran qra2 find v(qra) at=13.5n
.meas tran qra3 find v(qra) at=18.5n
.meas tran qra4 find v(qra) at=23.5n
.meas tran qra5 find v(qra) at=28.5n
.meas tran qra6 find v(qra) at=33.5n
.meas tran qra7 find v(qra) at=38.5n
.meas tran qra8 find v(qra) at=43.5n
.meas tran qra9 find v(qra) at=48.5n
.meas tran qra10 find v(qra) at=53.5n
.meas tran qra11 find v(qra) at=58.5n
.meas tran qra12 find v(qra) at=63.5n
.meas tran qra13 find v(qra) at=68.5n
.meas tran qra14 find v(qra) at=73.5n
.meas tran qrf1 find v(qrf) at=8.5n
.meas tran qrf2 find v(qrf) at=13.5n
.meas tran qrf3 find v(qrf) at=18.5n
.meas tran qrf4 find v(qrf) at=23.5n
.meas tran qrf5 find v(qrf) at=28.5n
.meas tran qrf6 find v(qrf) at=33.5n
.meas tran qrf7 find v(qrf) at=38.5n
.meas tran qrf8 find v(qrf) at=43.5n
.meas tran qrf9 find v(qrf) at=48.5n
.meas tran qrf10 find v(qrf) at=53.5n
.meas tran qrf11 find v(qrf) at=58.5n
.meas tran qrf12 find v(qrf) at=63.5n
.meas tran qrf13 find v(qrf) at=68.5n
.meas tran qrf14 find v(qrf) at=73.5n
.meas tran qfr1 find v(qfr) at=11n
.meas tran qfr2 find v(qfr) at=16n
.meas tran qfr3 find v(qfr) at=21n
.meas tran qfr4 find v(qfr) at=26n
.meas tran qfr5 find v(qfr) at=31n
.meas tran qfr6 find v(qfr) at=36n
.meas tran qfr7 find v(qfr) at=41n
.meas tran qfr8 find v(qfr) at=46n
.meas tran qfr9 find v(qfr) at=51n
.meas tran qfr10 find v(qfr) at=56n
.meas tran qfr11 find v(qfr) at=61n
.meas tran qfr12 find v(qfr) at=66n
.meas tran qfr13 find v(qfr) at=71n
.meas tran qfr14 find v(qfr) at=76n
.meas tran qff1 find v(qff) at=11n
.meas tran qff2 find v(qff) at=16n
.meas tran qff3 find v(qff) at=21n
.meas tran qff4 find v(qff) at=26n
.meas tran qff5 find v(qff) at=31n
.meas tran qff6 find v(qff) at=36n
.meas tran qff7 find v(qff) at=41n
.meas tran qff8 find v(qff) at=46n
.meas tran qff9 find v(qff) at=51n
.meas tran qff10 find v(qff) at=56n
.meas tran qff11 find v(qff) at=61n
.meas tran qff12 find v(qff) at=66n
.meas tran qff13 find v(qff) at=71n
.meas tran qff14 find v(qff) at=76n

* least offset of the unbroken run of good captures from 200 ps down, in ps at the pins
* (1000 when even 200 ps failed)
.meas tran runra14 param='qra14 > vdd/2 ? 20 : 30'
.meas tran runra13 param='qra13 > vdd/2 ? runra14 : 40'
.meas tran runra12 param='qra12 > vdd/2 ? runra13 : 50'
.meas tran runra11 param='qra11 > vdd/2 ? runra12 : 60'
.meas tran runra10 param='qra10 > vdd/2 ? runra11 : 70'
.meas tran runra9 param='qra9 > vdd/2 ? runra10 : 80'
.meas tran runra8 param='qra8 > vdd/2 ? runra9 : 90'
.meas tran runra7 param='qra7 > vdd/2 ? runra8 : 100'
.meas tran runra6 param='qra6 > vdd/2 ? runra7 : 110'
.meas tran runra5 param='qra5 > vdd/2 ? runra6 : 120'
.meas tran runra4 param='qra4 > vdd/2 ? runra5 : 140'
.meas tran runra3 param='qra3 > vdd/2 ? runra4 : 160'
.meas tran runra2 param='qra2 > vdd/2 ? runra3 : 200'
.meas tran runra1 param='qra1 > vdd/2 ? runra2 : 1000'
.meas tran setup_ra param='runra1 + (skew_ra - src_ra)*1e12'
.meas tran runrf14 param='qrf14 < vdd/2 ? 20 : 30'
.meas tran runrf13 param='qrf13 < vdd/2 ? runrf14 : 40'
.meas tran runrf12 param='qrf12 < vdd/2 ? runrf13 : 50'
.meas tran runrf11 param='qrf11 < vdd/2 ? runrf12 : 60'
.meas tran runrf10 param='qrf10 < vdd/2 ? runrf11 : 70'
.meas tran runrf9 param='qrf9 < vdd/2 ? runrf10 : 80'
.meas tran runrf8 param='qrf8 < vdd/2 ? runrf9 : 90'
.meas tran runrf7 param='qrf7 < vdd/2 ? runrf8 : 100'
.meas tran runrf6 param='qrf6 < vdd/2 ? runrf7 : 110'
.meas tran runrf5 param='qrf5 < vdd/2 ? runrf6 : 120'
.meas tran runrf4 param='qrf4 < vdd/2 ? runrf5 : 140'
.meas tran runrf3 param='qrf3 < vdd/2 ? runrf4 : 160'
.meas tran runrf2 param='qrf2 < vdd/2 ? runrf3 : 200'
.meas tran runrf1 param='qrf1 < vdd/2 ? runrf2 : 1000'
.meas tran setup_rf param='runrf1 + (skew_rf - src_rf)*1e12'
.meas tran runfr14 param='qfr14 > vdd/2 ? 20 : 30'
.meas tran runfr13 param='qfr13 > vdd/2 ? runfr14 : 40'
.meas tran runfr12 param='qfr12 > vdd/2 ? runfr13 : 50'
.meas tran runfr11 param='qfr11 > vdd/2 ? runfr12 : 60'
.meas tran runfr10 param='qfr10 > vdd/2 ? runfr11 : 70'
.meas tran runfr9 param='qfr9 > vdd/2 ? runfr10 : 80'
.meas tran runfr8 param='qfr8 > vdd/2 ? runfr9 : 90'
.meas tran runfr7 param='qfr7 > vdd/2 ? runfr8 : 100'
.meas tran runfr6 param='qfr6 > vdd/2 ? runfr7 : 110'
.meas tran runfr5 param='qfr5 > vdd/2 ? runfr6 : 120'
.meas tran runfr4 param='qfr4 > vdd/2 ? runfr5 : 140'
.meas tran runfr3 param='qfr3 > vdd/2 ? runfr4 : 160'
.meas tran runfr2 param='qfr2 > vdd/2 ? runfr3 : 200'
.meas tran runfr1 param='qfr1 > vdd/2 ? runfr2 : 1000'
.meas tran setup_fr param='runfr1 + (skew_fr - src_fr)*1e12'
.meas tran runff14 param='qff14 < vdd/2 ? 20 : 30'
.meas tran runff13 param='qff13 < vdd/2 ? runff14 : 40'
.meas tran runff12 param='qff12 < vdd/2 ? runff13 : 50'
.meas tran runff11 param='qff11 < vdd/2 ? runff12 : 60'
.meas tran runff10 param='qff10 < vdd/2 ? runff11 : 70'
.meas tran runff9 param='qff9 < vdd/2 ? runff10 : 80'
.meas tran runff8 param='qff8 < vdd/2 ? runff9 : 90'
.meas tran runff7 param='qff7 < vdd/2 ? runff8 : 100'
.meas tran runff6 param='qff6 < vdd/2 ? runff7 : 110'
.meas tran runff5 param='qff5 < vdd/2 ? runff6 : 120'
.meas tran runff4 param='qff4 < vdd/2 ? runff5 : 140'
.meas tran runff3 param='qff3 < vdd/2 ? runff4 : 160'
.meas tran runff2 param='qff2 < vdd/2 ? runff3 : 200'
.meas tran runff1 param='qff1 < vdd/2 ? runff2 : 1000'
.meas tran setup_ff param='runff1 + (skew_ff - src_ff)*1e12'
.meas tran setup_ps param='max(max(setup_ra, setup_rf), max(setup_fr, setup_ff))'
.end
