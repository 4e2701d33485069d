* one CAM word
.subckt cam_row bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n ml1s lml0 lml1 lml2 win VDD VSS

* first segment, ML1 to ground through bits 3 to 0
xb3 bl3 blb3 wl sl3 slb3 ml1 n2 VDD VSS cam_cell
xb2 bl2 blb2 wl sl2 slb2 n2 n1 VDD VSS cam_cell
xb1 bl1 blb1 wl sl1 slb1 n1 n0 VDD VSS cam_cell
xb0 bl0 blb0 wl sl0 slb0 n0 VSS VDD VSS cam_cell

* ML1 precharge, keeper and sense
xpre ml1 pre_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ twice the match device
xkeep ml1 ml1s VDD VDD sg13_lv_pmos w=0.15u l=0.5u    $ weak, a few uA, loses to one matching chain
xsp ml1s ml1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xsn ml1s ml1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ML1 hold capacitor
* The gate capacitor holds ML1 above 0.75 VDD while a mismatched ground-end bit is still
* leaving the rail and the upper bits share their charge into the chain.
xhold VSS ml1 VSS VSS sg13_lv_nmos w=0.6u l=0.5u

* second segment, three local chains
xb7 bl7 blb7 wl sl7 slb7 lml0 ln0_0 VDD VSS cam_cell
xb6 bl6 blb6 wl sl6 slb6 ln0_0 ln0_1 VDD VSS cam_cell
xb5 bl5 blb5 wl sl5 slb5 ln0_1 ln0_2 VDD VSS cam_cell
xb4 bl4 blb4 wl sl4 slb4 ln0_2 lft0 VDD VSS cam_cell
xb11 bl11 blb11 wl sl11 slb11 lml1 ln1_0 VDD VSS cam_cell
xb10 bl10 blb10 wl sl10 slb10 ln1_0 ln1_1 VDD VSS cam_cell
xb9 bl9 blb9 wl sl9 slb9 ln1_1 ln1_2 VDD VSS cam_cell
xb8 bl8 blb8 wl sl8 slb8 ln1_2 lft1 VDD VSS cam_cell
xb15 bl15 blb15 wl sl15 slb15 lml2 ln2_0 VDD VSS cam_cell
xb14 bl14 blb14 wl sl14 slb14 ln2_0 ln2_1 VDD VSS cam_cell
xb13 bl13 blb13 wl sl13 slb13 ln2_1 ln2_2 VDD VSS cam_cell
xb12 bl12 blb12 wl sl12 slb12 ln2_2 lft2 VDD VSS cam_cell

* local feet, one beside each chain's ground-end cell
* A foot at the row end would hang each chain's ground end on a wire back to it; that wire,
* discharged in every evaluation, took a missed line's charge when the next key turned its chain
* on, down to 0.61 VDD at ff_hot. Beside the chain the node is one drain.
xft0 lft0 win VSS VSS sg13_lv_nmos w=0.7u l=0.13u     $ wide against the four-device chain
xft1 lft1 win VSS VSS sg13_lv_nmos w=0.7u l=0.13u
xft2 lft2 win VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends cam_row
