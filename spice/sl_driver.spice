* search-line driver
.subckt sl_driver sck sckb da db va vb sl slb VDD VSS

* input complements
* The inverters sit ahead of the select, so they settle before the edge and the select is the
* only stage that starts at the clock.
xiap dab da VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xian dab da VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xibp dbb db VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xibn dbb db VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xivap vab va VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xivan vab va VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xivbp vbb vb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xivbn vbb vb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* DDR select, phase a while sck is high
xtdan dm sck da VSS sg13_lv_nmos w=0.4u l=0.13u
xtdap dm sckb da VDD sg13_lv_pmos w=0.4u l=0.13u
xtdbn dm sckb db VSS sg13_lv_nmos w=0.4u l=0.13u
xtdbp dm sck db VDD sg13_lv_pmos w=0.4u l=0.13u
xtcan dmb sck dab VSS sg13_lv_nmos w=0.4u l=0.13u
xtcap dmb sckb dab VDD sg13_lv_pmos w=0.4u l=0.13u
xtcbn dmb sckb dbb VSS sg13_lv_nmos w=0.4u l=0.13u
xtcbp dmb sck dbb VDD sg13_lv_pmos w=0.4u l=0.13u
xtvan vmb sck vab VSS sg13_lv_nmos w=0.4u l=0.13u
xtvap vmb sckb vab VDD sg13_lv_pmos w=0.4u l=0.13u
xtvbn vmb sckb vbb VSS sg13_lv_nmos w=0.4u l=0.13u
xtvbp vmb sck vbb VDD sg13_lv_pmos w=0.4u l=0.13u

* set requests, sl for v and d, slb for v and not d
xsp1 xs vmb VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xsp2 set dmb xs VDD sg13_lv_pmos w=1.6u l=0.13u
xsn1 set vmb VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xsn2 set dmb VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xrp1 xr vmb VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xrp2 setb dm xr VDD sg13_lv_pmos w=1.6u l=0.13u
xrn1 setb vmb VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xrn2 setb dm VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* break-before-make pair
* Each NAND takes the other side's output-stage input, so a line starts to rise only once the
* opposite line's pull-down is on.
xap1 slx set VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xap2 slx slbx VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xan1 slx set xa VSS sg13_lv_nmos w=1.6u l=0.13u
xan2 xa slbx VSS VSS sg13_lv_nmos w=1.6u l=0.13u
xbp1 slbx setb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xbp2 slbx slx VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xbn1 slbx setb xb VSS sg13_lv_nmos w=1.6u l=0.13u
xbn2 xb slx VSS VSS sg13_lv_nmos w=1.6u l=0.13u

* line drivers
xo1p sl slx VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ 16 rows and the column wire
xo1n sl slx VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xo2p slb slbx VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xo2n slb slbx VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends sl_driver
