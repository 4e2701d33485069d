* select clock and search-line settle pulse
.subckt en_gen clk init sck sckb en rsl rslb VDD VSS

* select clock tree, 17 drivers and the replica
xc1p c1 clk VDD VDD sg13_lv_pmos w=4u l=0.13u         $ kept small, clk is the shared core clock net
xc1n c1 clk VSS VSS sg13_lv_nmos w=2u l=0.13u
xc2p c2 c1 VDD VDD sg13_lv_pmos w=6u l=0.13u
xc2n c2 c1 VSS VSS sg13_lv_nmos w=3u l=0.13u
xc3p sckb c2 VDD VDD sg13_lv_pmos w=12u l=0.13u       $ 18 x 2.4 um of select gate and the wire
xc3n sckb c2 VSS VSS sg13_lv_nmos w=6u l=0.13u
xc4p sck c1 VDD VDD sg13_lv_pmos w=12u l=0.13u        $ one stage ahead of sckb, the select tolerates the skew
xc4n sck c1 VSS VSS sg13_lv_nmos w=6u l=0.13u
cwsck sck VSS {wire*14f}                            $ wire estimate, 69 um across the driver row
cwsckb sckb VSS {wire*14f}                          $ wire estimate

* replica driver
* rsl and rslb are the array's two edge columns, whose 16 cells hold their pass device on, the
* heaviest load a real line can see, with the wire of a real column.
xrep sck sckb VDD VSS init_n init_n rsl rslb VDD VSS sl_driver
xinp init_n init VDD VDD sg13_lv_pmos w=0.6u l=0.13u    $ init idles the replica, which holds en low
xinn init_n init VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ two replica-driver gates, init changes at edges only
* margin load: the replica line crosses the AOI22's threshold only after the real lines are
* at 0.9 VDD; gate capacitors, so the margin tracks the line's own devices
xcm1 VSS rsl VSS VSS sg13_lv_nmos w=3u l=1u     $ about 0.1 ns of margin at ff_hot, 0.2 ns at ss_cold
xcm2 VSS rslb VSS VSS sg13_lv_nmos w=3u l=1u

* en clock branch: clk itself and one inverter feed the AOI22
xk1p k1 clk VDD VDD sg13_lv_pmos w=3.2u l=0.13u       $ 6 um of AOI22 gate
xk1n k1 clk VSS VSS sg13_lv_nmos w=1.6u l=0.13u

* en = (clk and rsl) or (not clk and rslb): low from each clock edge until the replica line of
* the phase crosses the AOI22's threshold, which the margin load sets after the real lines have
* reached 0.9 VDD. One wide inverter drives the en wire.
xap1 an1 clk VDD VDD sg13_lv_pmos w=4u l=0.13u      $ (clk or rsl) in series with (k1 or rslb); 4 um:
* the series pair lifts en_n against 15 um of inverter gate and its Miller charge, so en falls
* 0.25 to 0.30 ns after the edge at ss_cold (1.2 um pairs against a 12/6 um inverter stalled
* en_n near 0.8 V at tt)
xap2 an1 rsl VDD VDD sg13_lv_pmos w=4u l=0.13u
xap3 en_n k1 an1 VDD sg13_lv_pmos w=4u l=0.13u
xap4 en_n rslb an1 VDD sg13_lv_pmos w=4u l=0.13u
xan1 en_n rsl an2 VSS sg13_lv_nmos w=2u l=0.13u    $ replica line next to the output, it arrives last
xan2 an2 clk VSS VSS sg13_lv_nmos w=2u l=0.13u
xan3 en_n rslb an3 VSS sg13_lv_nmos w=2u l=0.13u    $ 2 um series pairs, half the PMOS: en_n falls on the
xan4 an3 k1 VSS VSS sg13_lv_nmos w=2u l=0.13u      $ replica line's rise and sets en's rise
xeip en en_n VDD VDD sg13_lv_pmos w=10u l=0.13u      $ 25 fF of wire and 16 rows of gates, rising edge critical
xein en en_n VSS VSS sg13_lv_nmos w=5u l=0.13u       $ half the PMOS: en falls well ahead of the lines anyway
cwen en VSS {wire*25f}                              $ wire estimate, along the 16 row ends
.ends en_gen
