* search-line driver
.subckt sl_driver sck sckb da db va vb sl slb VDD VSS

* input complements
xiap dab da VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ static ahead of the edge, minimum
xian dab da VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xibp dbb db VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xibn dbb db VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xivap vab va VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xivan vab va VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xivbp vbb vb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xivbn vbb vb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* set requests per phase, v and d for sl, v and not d for slb
* The requests are formed ahead of the select, so only the select and two gates sit between the
* clock and the line. They also delay a relaunched register by one gate, which helps hold.
xsap1 sap vab VDD VDD sg13_lv_pmos w=1.2u l=0.13u     $ series pair feeding the select
xsap2 sa dab sap VDD sg13_lv_pmos w=1.2u l=0.13u
xsan1 sa vab VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsan2 sa dab VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrap1 rap vab VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xrap2 ra da rap VDD sg13_lv_pmos w=1.2u l=0.13u
xran1 ra vab VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xran2 ra da VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsbp1 sbp vbb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xsbp2 sb dbb sbp VDD sg13_lv_pmos w=1.2u l=0.13u
xsbn1 sb vbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsbn2 sb dbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrbp1 rbp vbb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xrbp2 rb db rbp VDD sg13_lv_pmos w=1.2u l=0.13u
xrbn1 rb vbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrbn2 rb db VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* DDR select, phase a while sck is high
xtsan set sck sa VSS sg13_lv_nmos w=0.6u l=0.13u      $ 18 loads on sck, balanced against the gate it drives
xtsap set sckb sa VDD sg13_lv_pmos w=0.6u l=0.13u
xtsbn set sckb sb VSS sg13_lv_nmos w=0.6u l=0.13u
xtsbp set sck sb VDD sg13_lv_pmos w=0.6u l=0.13u
xtran setb sck ra VSS sg13_lv_nmos w=0.6u l=0.13u
xtrap setb sckb ra VDD sg13_lv_pmos w=0.6u l=0.13u
xtrbn setb sckb rb VSS sg13_lv_nmos w=0.6u l=0.13u
xtrbp setb sck rb VDD sg13_lv_pmos w=0.6u l=0.13u

* break-before-make pair
* Each NAND takes the other side's output-stage input, so a line starts to rise only once the
* opposite line's pull-down is on.
xap1 slx set VDD VDD sg13_lv_pmos w=1.6u l=0.13u      $ turns the line off, races the other side's rise
xap2 slx slbx VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xan1 slx set xa VSS sg13_lv_nmos w=2.4u l=0.13u       $ stacked pair into the output gate
xan2 xa slbx VSS VSS sg13_lv_nmos w=2.4u l=0.13u
xbp1 slbx setb VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xbp2 slbx slx VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xbn1 slbx setb xb VSS sg13_lv_nmos w=2.4u l=0.13u
xbn2 xb slx VSS VSS sg13_lv_nmos w=2.4u l=0.13u

* line drivers
xo1p sl slx VDD VDD sg13_lv_pmos w=4.8u l=0.13u      $ 16 cells and the column wire to 0.9 VDD
xo1n sl slx VSS VSS sg13_lv_nmos w=2u l=0.13u        $ falling line must beat the rising one
xo2p slb slbx VDD VDD sg13_lv_pmos w=4.8u l=0.13u
xo2n slb slbx VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends sl_driver
