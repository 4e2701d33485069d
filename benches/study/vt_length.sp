sg13_lv threshold against channel length

* bias the gates, drains 50 mV off their source rail
vsup sup 0 {vdd}
vgate gn 0 0
egate gp sup gn 0 -1
vdn dn 0 0.05
vdp dp 0 {vdd-0.05}

* one NMOS and one PMOS a length, 1 um wide
vin0 dn dn0 0
xn0 dn0 gn 0 0 sg13_lv_nmos w=1u l=0.13u
vip0 dp0 dp 0
xp0 dp0 gp sup sup sg13_lv_pmos w=1u l=0.13u
vin1 dn dn1 0
xn1 dn1 gn 0 0 sg13_lv_nmos w=1u l=0.18u
vip1 dp1 dp 0
xp1 dp1 gp sup sup sg13_lv_pmos w=1u l=0.18u
vin2 dn dn2 0
xn2 dn2 gn 0 0 sg13_lv_nmos w=1u l=0.25u
vip2 dp2 dp 0
xp2 dp2 gp sup sup sg13_lv_pmos w=1u l=0.25u
vin3 dn dn3 0
xn3 dn3 gn 0 0 sg13_lv_nmos w=1u l=0.35u
vip3 dp3 dp 0
xp3 dp3 gp sup sup sg13_lv_pmos w=1u l=0.35u
vin4 dn dn4 0
xn4 dn4 gn 0 0 sg13_lv_nmos w=1u l=0.5u
vip4 dp4 dp 0
xp4 dp4 gp sup sup sg13_lv_pmos w=1u l=0.5u
vin5 dn dn5 0
xn5 dn5 gn 0 0 sg13_lv_nmos w=1u l=0.7u
vip5 dp5 dp 0
xp5 dp5 gp sup sup sg13_lv_pmos w=1u l=0.7u
vin6 dn dn6 0
xn6 dn6 gn 0 0 sg13_lv_nmos w=1u l=1.0u
vip6 dp6 dp 0
xp6 dp6 gp sup sup sg13_lv_pmos w=1u l=1.0u

* constant-current threshold, 100 nA x W/L
.dc vgate 0 1 1m
.meas dc vtn_l130n find v(gn) when i(vin0)=7.6923e-07 cross=1
.meas dc vtp_l130n find v(gn) when i(vip0)=7.6923e-07 cross=1
.meas dc vtn_l180n find v(gn) when i(vin1)=5.5556e-07 cross=1
.meas dc vtp_l180n find v(gn) when i(vip1)=5.5556e-07 cross=1
.meas dc vtn_l250n find v(gn) when i(vin2)=4.0000e-07 cross=1
.meas dc vtp_l250n find v(gn) when i(vip2)=4.0000e-07 cross=1
.meas dc vtn_l350n find v(gn) when i(vin3)=2.8571e-07 cross=1
.meas dc vtp_l350n find v(gn) when i(vip3)=2.8571e-07 cross=1
.meas dc vtn_l500n find v(gn) when i(vin4)=2.0000e-07 cross=1
.meas dc vtp_l500n find v(gn) when i(vip4)=2.0000e-07 cross=1
.meas dc vtn_l700n find v(gn) when i(vin5)=1.4286e-07 cross=1
.meas dc vtp_l700n find v(gn) when i(vip5)=1.4286e-07 cross=1
.meas dc vtn_l1000n find v(gn) when i(vin6)=1.0000e-07 cross=1
.meas dc vtp_l1000n find v(gn) when i(vip6)=1.0000e-07 cross=1
.end
