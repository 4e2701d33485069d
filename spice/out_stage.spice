* output stage
.subckt out_stage mraw0 mraw1 mraw2 mraw3 mraw4 mraw5 mraw6 mraw7 mraw8 mraw9 mraw10 mraw11 mraw12 mraw13 mraw14 mraw15 issue clk init hit mvalid VDD VSS

* clock leaf
xpc1 ckb clk VDD VDD sg13_lv_pmos w=0.8u l=0.13u   $ five flip-flops, as the row leaf
xnc1 ckb clk VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xpc2 ck ckb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xnc2 ck ckb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* or16, four nor4 into a nand4
xp0a any0_n mraw0 p0a VDD sg13_lv_pmos w=0.8u l=0.13u   $ slow four-stack, rises early in the transition
xp0b p0a mraw1 p0b VDD sg13_lv_pmos w=0.8u l=0.13u
xp0c p0b mraw2 p0c VDD sg13_lv_pmos w=0.8u l=0.13u
xp0d p0c mraw3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xn00 any0_n mraw0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum
xn01 any0_n mraw1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn02 any0_n mraw2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn03 any0_n mraw3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xp1a any1_n mraw4 p1a VDD sg13_lv_pmos w=0.8u l=0.13u
xp1b p1a mraw5 p1b VDD sg13_lv_pmos w=0.8u l=0.13u
xp1c p1b mraw6 p1c VDD sg13_lv_pmos w=0.8u l=0.13u
xp1d p1c mraw7 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xn10 any1_n mraw4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn11 any1_n mraw5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn12 any1_n mraw6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn13 any1_n mraw7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xp2a any2_n mraw8 p2a VDD sg13_lv_pmos w=0.8u l=0.13u
xp2b p2a mraw9 p2b VDD sg13_lv_pmos w=0.8u l=0.13u
xp2c p2b mraw10 p2c VDD sg13_lv_pmos w=0.8u l=0.13u
xp2d p2c mraw11 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xn20 any2_n mraw8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn21 any2_n mraw9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn22 any2_n mraw10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn23 any2_n mraw11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xp3a any3_n mraw12 p3a VDD sg13_lv_pmos w=0.8u l=0.13u
xp3b p3a mraw13 p3b VDD sg13_lv_pmos w=0.8u l=0.13u
xp3c p3b mraw14 p3c VDD sg13_lv_pmos w=0.8u l=0.13u
xp3d p3c mraw15 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xn30 any3_n mraw12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn31 any3_n mraw13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn32 any3_n mraw14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn33 any3_n mraw15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpo0 any any0_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ nand4 into one flip-flop
xpo1 any any1_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo2 any any2_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo3 any any3_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno0 any any0_n no0 VSS sg13_lv_nmos w=0.6u l=0.13u
xno1 no0 any1_n no1 VSS sg13_lv_nmos w=0.6u l=0.13u
xno2 no1 any2_n no2 VSS sg13_lv_nmos w=0.6u l=0.13u
xno3 no2 any3_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* hit and the issue chain
xhit any ck ckb init hit VDD VSS detff
xiss1 issue ck ckb init issue1 VDD VSS detff
xiss2 issue1 ck ckb init issue2 VDD VSS detff
xiss3 issue2 ck ckb init mvalid VDD VSS detff
.ends out_stage
