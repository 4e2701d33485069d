* word self-precharge
.subckt self_prech mlr1 ck ckb en init ff1 ff2 pre_n VDD VSS

* busy history of the word
xff1 mlr1 ck ckb init ff1 VDD VSS detff
xff2 ff1 ck ckb init ff2 VDD VSS detff

* all three set
xpn1 busy_n mlr1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ nand3, settles while en is low
xpn2 busy_n ff1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xpn3 busy_n ff2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnn1 busy_n mlr1 nn1 VSS sg13_lv_nmos w=0.3u l=0.13u    $ three-stack
xnn2 nn1 ff1 nn2 VSS sg13_lv_nmos w=0.3u l=0.13u
xnn3 nn2 ff2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpb busy busy_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u     $ drives one aoi input
xnb busy busy_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* pre_n = not (init or busy and en)
* en sits next to the output so that the precharge starts one stack delay after en rises.
xpp1 pp init VDD VDD sg13_lv_pmos w=1.2u l=0.13u       $ series with the pair, ends the precharge at the edge
xpp2 pre_n busy pp VDD sg13_lv_pmos w=0.6u l=0.13u
xpp3 pre_n en pp VDD sg13_lv_pmos w=0.6u l=0.13u       $ small, en is shared by 16 rows
xnp1 pre_n en np VSS sg13_lv_nmos w=0.6u l=0.13u       $ two-stack into four pmos gates and wire
xnp2 np busy VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnp3 pre_n init VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ forced precharge, not timed
.ends self_prech
