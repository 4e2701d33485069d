* 9T NAND-type CAM cell
.subckt cam_cell bl blb wl sl slb mt mb VDD VSS

* storage
xpu0 d db VDD VDD sg13_lv_pmos w=0.15u l=0.13u     $ minimum pull-up, loses to the access device on write
xpd0 d db VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ cell ratio 1.5 over the access device
xpu1 db d VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xpd1 db d VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* write access
xax0 bl wl d VSS sg13_lv_nmos w=0.2u l=0.13u       $ read never used, so only write strength counts
xax1 blb wl db VSS sg13_lv_nmos w=0.2u l=0.13u

* compare, b high when the bit matches
* Minimum-length PMOS pass devices give b the full rail on a match. A mismatched b stops near
* |Vtp|; the width is set so b leaves the rail fast enough that the ground-end bit does not
* conduct while the other bits turn on.
xps0 sl db b VDD sg13_lv_pmos w=0.4u l=0.13u
xps1 slb d b VDD sg13_lv_pmos w=0.4u l=0.13u

* match device
xm mt b mb VSS sg13_lv_nmos w=0.3u l=0.13u         $ minimum length for the highest Vtn against the weak low on b
.ends cam_cell
