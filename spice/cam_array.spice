* 16 x 16 CAM array
.subckt cam_array bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n0 pre_n1 pre_n2 pre_n3 pre_n4 pre_n5 pre_n6 pre_n7 pre_n8 pre_n9 pre_n10 pre_n11 pre_n12 pre_n13 pre_n14 pre_n15 ml1s0 ml1s1 ml1s2 ml1s3 ml1s4 ml1s5 ml1s6 ml1s7 ml1s8 ml1s9 ml1s10 ml1s11 ml1s12 ml1s13 ml1s14 ml1s15 lml0_0 lml0_1 lml0_2 lml1_0 lml1_1 lml1_2 lml2_0 lml2_1 lml2_2 lml3_0 lml3_1 lml3_2 lml4_0 lml4_1 lml4_2 lml5_0 lml5_1 lml5_2 lml6_0 lml6_1 lml6_2 lml7_0 lml7_1 lml7_2 lml8_0 lml8_1 lml8_2 lml9_0 lml9_1 lml9_2 lml10_0 lml10_1 lml10_2 lml11_0 lml11_1 lml11_2 lml12_0 lml12_1 lml12_2 lml13_0 lml13_1 lml13_2 lml14_0 lml14_1 lml14_2 lml15_0 lml15_1 lml15_2 win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 rsl rslb VDD VSS

* rows
xr0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n0 ml1s0 lml0_0 lml0_1 lml0_2 win0 VDD VSS cam_row
xr1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl1 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n1 ml1s1 lml1_0 lml1_1 lml1_2 win1 VDD VSS cam_row
xr2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl2 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n2 ml1s2 lml2_0 lml2_1 lml2_2 win2 VDD VSS cam_row
xr3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n3 ml1s3 lml3_0 lml3_1 lml3_2 win3 VDD VSS cam_row
xr4 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl4 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n4 ml1s4 lml4_0 lml4_1 lml4_2 win4 VDD VSS cam_row
xr5 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl5 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n5 ml1s5 lml5_0 lml5_1 lml5_2 win5 VDD VSS cam_row
xr6 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl6 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n6 ml1s6 lml6_0 lml6_1 lml6_2 win6 VDD VSS cam_row
xr7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl7 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n7 ml1s7 lml7_0 lml7_1 lml7_2 win7 VDD VSS cam_row
xr8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n8 ml1s8 lml8_0 lml8_1 lml8_2 win8 VDD VSS cam_row
xr9 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl9 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n9 ml1s9 lml9_0 lml9_1 lml9_2 win9 VDD VSS cam_row
xr10 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl10 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n10 ml1s10 lml10_0 lml10_1 lml10_2 win10 VDD VSS cam_row
xr11 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl11 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n11 ml1s11 lml11_0 lml11_1 lml11_2 win11 VDD VSS cam_row
xr12 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl12 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n12 ml1s12 lml12_0 lml12_1 lml12_2 win12 VDD VSS cam_row
xr13 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl13 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n13 ml1s13 lml13_0 lml13_1 lml13_2 win13 VDD VSS cam_row
xr14 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl14 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n14 ml1s14 lml14_0 lml14_1 lml14_2 win14 VDD VSS cam_row
xr15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_n15 ml1s15 lml15_0 lml15_1 lml15_2 win15 VDD VSS cam_row

* replica columns at the array edges, every cell written and compared all the time;
* en_gen drives rsl and rslb, so en sees the wire of a real column
xra0 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra1 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra2 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra3 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra4 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra5 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra6 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra7 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra8 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra9 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra10 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra11 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra12 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra13 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra14 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xra15 VDD VSS VDD rsl VSS VSS VSS VDD VSS cam_cell
xrb0 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb1 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb2 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb3 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb4 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb5 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb6 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb7 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb8 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb9 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb10 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb11 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb12 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb13 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb14 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
xrb15 VSS VDD VDD VSS rslb VSS VSS VDD VSS cam_cell
.ends cam_array
