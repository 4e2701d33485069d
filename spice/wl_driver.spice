* word-line driver
.subckt wl_driver wle clk iso_n wl VDD VSS

* open only in the clock-high half
xp1 wl_n wle VDD VDD sg13_lv_pmos w=0.4u l=0.13u       $ nand3
xp2 wl_n clk VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xp3 wl_n iso_n VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xn3 wl_n clk n2 VSS sg13_lv_nmos w=0.6u l=0.13u        $ three-stack, clk next to the output
xn2 n2 wle n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xn1 n1 iso_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* word line
xpw wl wl_n VDD VDD sg13_lv_pmos w=2u l=0.13u          $ 32 access gates and wire in 0.3 ns
xnw wl wl_n VSS VSS sg13_lv_nmos w=1u l=0.13u          $ closes the row before the bit lines move
.ends wl_driver
