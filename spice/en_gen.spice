* select clock and search-line settle pulse
.subckt en_gen clk init sck sckb en VDD VSS

* select clock tree, 17 drivers and the replica
xc1p c1 clk VDD VDD sg13_lv_pmos w=4u l=0.13u         $ kept small, clk is the shared core clock net
xc1n c1 clk VSS VSS sg13_lv_nmos w=2u l=0.13u
xc2p c2 c1 VDD VDD sg13_lv_pmos w=6u l=0.13u
xc2n c2 c1 VSS VSS sg13_lv_nmos w=3u l=0.13u
xc3p sckb c2 VDD VDD sg13_lv_pmos w=12u l=0.13u       $ 18 x 2.4 um of select gate and the wire
xc3n sckb c2 VSS VSS sg13_lv_nmos w=6u l=0.13u
xc4p sck c1 VDD VDD sg13_lv_pmos w=12u l=0.13u        $ one stage ahead of sckb, the select tolerates the skew
xc4n sck c1 VSS VSS sg13_lv_nmos w=6u l=0.13u
cwsck sck VSS 20f                                   $ wire estimate, 100 um across the driver row
cwsckb sckb VSS 20f                                 $ wire estimate

* replica driver and column
* Each replica line carries 16 cells held with their pass device on, the heaviest a real line
* can see. The cells are written through their access devices so their state is fixed at power-up.
xrep sck sckb VDD VSS VDD VDD rsl rslb VDD VSS sl_driver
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
cwrsl rsl VSS 6.4f                                  $ wire estimate, as a column
cwrslb rslb VSS 6.4f                                $ wire estimate

* en clock branch
* en takes clk itself for the rising edge and one light inverter for the falling edge, so it
* turns off one or two gates after clk, well ahead of the select tree.
xk1p k1 clk VDD VDD sg13_lv_pmos w=1.6u l=0.13u       $ small load on the shared clock net
xk1n k1 clk VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* settle detect, a weak pull-down trips high on the replica line
xr1p rsln rsl VDD VDD sg13_lv_pmos w=1.2u l=0.13u     $ strong pull-up against the minimum pull-down
xr1n rsln rsl VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum, trips late on the replica line
xr2p rslbn rslb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xr2n rslbn rslb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* settled and not init
xs1p s1p init VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ series pair, only sets the settle margin
xs1q rset rsln s1p VDD sg13_lv_pmos w=0.6u l=0.13u
xs1n rset rsln VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum
xs1i rset init VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum
xs2p s2p init VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xs2q rsetb rslbn s2p VDD sg13_lv_pmos w=0.6u l=0.13u
xs2n rsetb rslbn VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xs2i rsetb init VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* busy per phase, high from the edge and while init holds
xd1p nrsl rset VDD VDD sg13_lv_pmos w=1u l=0.13u      $ drives one input pair of the en gate
xd1n nrsl rset VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd2p nrslb rsetb VDD VDD sg13_lv_pmos w=1u l=0.13u
xd2n nrslb rsetb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* en, low from each clk edge until the line chosen by the clock has settled
xep1 ep1 nrsl VDD VDD sg13_lv_pmos w=8u l=0.13u       $ series pair, 32 um of gate and the wire over 16 rows
xep2 en k1 ep1 VDD sg13_lv_pmos w=8u l=0.13u
xep3 ep2 nrslb VDD VDD sg13_lv_pmos w=4u l=0.13u      $ half of xep1, keeps the load on clk down
xep4 en clk ep2 VDD sg13_lv_pmos w=4u l=0.13u
xen1 en k1 en1 VSS sg13_lv_nmos w=6u l=0.13u         $ series pair, turns en off ahead of the lines
xen2 en nrsl en1 VSS sg13_lv_nmos w=6u l=0.13u
xen3 en1 clk VSS VSS sg13_lv_nmos w=6u l=0.13u
xen4 en1 nrslb VSS VSS sg13_lv_nmos w=6u l=0.13u
cwen en VSS 25f                                     $ wire estimate, along the 16 row ends
.ends en_gen
