* bit-line driver
.subckt bl_driver wd wen bl blb VDD VSS

* data and enable phases
xpd wd_n wd VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnd wd_n wd VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpe wen_n wen VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ drives two tristate pmos
xne wen_n wen VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bl = wd while wen
xpt1 pt wd_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u       $ restores the high side of the cell
xpt2 bl wen_n pt VDD sg13_lv_pmos w=1.2u l=0.13u
xnt2 bl wen nt VSS sg13_lv_nmos w=1.5u l=0.13u         $ overpowers the cell pull-up through the access device
xnt1 nt wd_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* blb = not wd while wen
xpc1 pc wd VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xpc2 blb wen_n pc VDD sg13_lv_pmos w=1.2u l=0.13u
xnc2 blb wen nc VSS sg13_lv_nmos w=1.5u l=0.13u
xnc1 nc wd VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends bl_driver
