* local and global match
.subckt lg_match lml0 lml1 lml2 win pre_n mlr1 ff1 ff2 en ck ckb init mraw match VDD VSS

* local lines, precharge and keeper
xpr0 lml0 pre_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u    $ line and chain to 0.9 VDD within the precharge window
xpr1 lml1 pre_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpr2 lml2 pre_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpk0 lml0 sense0 VDD VDD sg13_lv_pmos w=0.15u l=1u     $ weak: a chain of four 0.3 um devices must win at ss_cold
xpk1 lml1 sense1 VDD VDD sg13_lv_pmos w=0.15u l=1u
xpk2 lml2 sense2 VDD VDD sg13_lv_pmos w=0.15u l=1u

* sense, high on a local match
xps0 sense0 lml0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ low trip point against charge sharing
xns0 sense0 lml0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xps1 sense1 lml1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xns1 sense1 lml1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xps2 sense2 lml2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xns2 sense2 lml2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* window, mlr1 and not ff1 and en
xpf1 ff1_n ff1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnf1 ff1_n ff1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpw1 win_n mlr1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u     $ nand3
xpw2 win_n ff1_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpw3 win_n en VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnw3 win_n en nw2 VSS sg13_lv_nmos w=0.45u l=0.13u      $ en next to the output, it arrives last
xnw2 nw2 ff1_n nw1 VSS sg13_lv_nmos w=0.45u l=0.13u
xnw1 nw1 mlr1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
xpwi win win_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u      $ drives the three feet in the row and their line
xnwi win win_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* and3 of the senses, gated by ff1 and not ff2
xpa1 all_n sense0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ nand3
xpa2 all_n sense1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpa3 all_n sense2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xna1 all_n sense0 na1 VSS sg13_lv_nmos w=0.45u l=0.13u
xna2 na1 sense1 na2 VSS sg13_lv_nmos w=0.45u l=0.13u
xna3 na2 sense2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
xpf2 ff2_n ff2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnf2 ff2_n ff2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpg1 slot_n ff1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u     $ nand2, settles while en is low
xpg2 slot_n ff2_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xng1 slot_n ff1 ng1 VSS sg13_lv_nmos w=0.3u l=0.13u
xng2 ng1 ff2_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpm1 pm all_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u       $ nor2 into the column wire to the or16
xpm2 mraw slot_n pm VDD sg13_lv_pmos w=1.2u l=0.13u
xnm1 mraw all_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnm2 mraw slot_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* result capture
xout mraw ck ckb init match VDD VSS detff
.ends lg_match
