* select clock and search-line settle pulse
.subckt en_gen clk init sck sckb en VDD VSS

* select clock tree, 17 drivers and the replica
xc1p c1 clk VDD VDD sg13_lv_pmos w=2u l=0.13u
xc1n c1 clk VSS VSS sg13_lv_nmos w=1u l=0.13u
xc2p c2 c1 VDD VDD sg13_lv_pmos w=3u l=0.13u
xc2n c2 c1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xc3p sckb c2 VDD VDD sg13_lv_pmos w=6u l=0.13u
xc3n sckb c2 VSS VSS sg13_lv_nmos w=3u l=0.13u
xc4p sck c1 VDD VDD sg13_lv_pmos w=6u l=0.13u       $ one stage ahead of sckb, the select tolerates the skew
xc4n sck c1 VSS VSS sg13_lv_nmos w=3u l=0.13u
cwsck sck VSS 20f                                   $ wire estimate, 100 um across the driver row
cwsckb sckb VSS 20f                                 $ wire estimate

* replica driver and column
xrep sck sckb VDD VSS VDD VDD rsl rslb VDD VSS sl_driver
xrc0 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc1 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc2 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc3 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc4 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc5 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc6 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc7 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc8 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc9 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc10 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc11 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc12 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc13 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc14 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
xrc15 VDD VDD VSS rsl rslb VSS VSS VDD VSS cam_cell
cwrsl rsl VSS 6.4f                                  $ wire estimate, as a column
cwrslb rslb VSS 6.4f                                $ wire estimate

* settle detect, low until the line chosen by sck has risen
xdp1 dpa sck VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdp2 dpa rsl VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdp3 busy sckb dpa VDD sg13_lv_pmos w=0.6u l=0.13u
xdp4 busy rslb dpa VDD sg13_lv_pmos w=0.6u l=0.13u
xdn1 busy sck dn1 VSS sg13_lv_nmos w=0.3u l=0.13u
xdn2 dn1 rsl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdn3 busy sckb dn2 VSS sg13_lv_nmos w=0.3u l=0.13u
xdn4 dn2 rslb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* settle margin, delays the rise of en only
xg1p g1 busy VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg1n g1 busy VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg2p g2 g1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg2n g2 g1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg3p g3 g2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg3n g3 g2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg4p busyd g3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg4n busyd g3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* en = not (busy or busyd or init)
xnp1 np1 busy VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xnp2 np2 busyd np1 VDD sg13_lv_pmos w=1.2u l=0.13u
xnp3 enx init np2 VDD sg13_lv_pmos w=1.2u l=0.13u
xnn1 enx busy VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnn2 enx busyd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnn3 enx init VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xe1p en1 enx VDD VDD sg13_lv_pmos w=1u l=0.13u
xe1n en1 enx VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xe2p en en1 VDD VDD sg13_lv_pmos w=4u l=0.13u       $ 32 gate inputs over 16 rows
xe2n en en1 VSS VSS sg13_lv_nmos w=2u l=0.13u
cwen en VSS 10f                                     $ wire estimate, 50 um along the row ends
.ends en_gen
