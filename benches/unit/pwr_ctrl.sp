power controller unit test, sleep entry and wake with the clock running
* supplies, the controller on its own source
vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* stimulus through kit buffers, clock rises at 2 ns + k * 5 ns
* idle rises just after a rising edge at 27.1 and 112.1 ns, so pd has to wait for the clock to fall.
* sleep falls just after a rising edge (57.3), just after a falling edge (80.1), just before a
* rising edge (101.7) and just before a falling edge (124.2).
vclk clks 0 pulse(0 {vdd} 2n 40p 40p 2.46n 5n)
vrst rsts 0 pwl(0 {vdd} 6n {vdd} 6.04n 0)
vsleep sleeps 0 pwl(0 0 21n 0 21.04n {vdd} 57.3n {vdd} 57.34n 0 66n 0 66.04n {vdd} 80.1n {vdd} 80.14n 0
+ 88n 0 88.04n {vdd} 101.7n {vdd} 101.74n 0 110n 0 110.04n {vdd} 124.2n {vdd} 124.24n 0)
vidle idles 0 pwl(0 0 27.1n 0 27.14n {vdd} 57.3n {vdd} 57.34n 0 68n 0 68.04n {vdd} 80.1n {vdd} 80.14n 0
+ 89.6n 0 89.64n {vdd} 101.7n {vdd} 101.74n 0 112.1n 0 112.14n {vdd} 124.2n {vdd} 124.24n 0)
xbclk clk clks vb 0 sg13g2_buf_1
xbrst rst rsts vb 0 sg13g2_buf_1
xbsleep sleep sleeps vb 0 sg13g2_buf_1

* controller outputs come from the gated rail and collapse with it
xbidle idle idles vddv 0 sg13g2_buf_1
xbrdy rdy vddv vddv 0 sg13g2_buf_1

xdut clk sleep rst idle rdy rdy rdy rdy 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clkg init iso_n ready mvalid hit m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 vdd vddv 0 pwr_ctrl

* gated rail, the core as measured by the vddv_load bench and the routed controller
* The 1.7 kOhm stands for the core's average search current and is left on during wake-up to be
* on the safe side. The controller's switched capacitance is charged once a cycle, half at rising
* edges through kit buffers and half at falling edges through kit inverters, beside its cells'
* rail capacitance and its leakage. The controller's figures match tools/gen_fixture.py.
.param cctl=12.4p cswitch=12.5p cidle=0.65p rctl=4.819Meg
cvddv vddv 0 2.1p
rvddv vddv 0 1.7k
cctl vddv 0 {cctl}
rctlleak vddv 0 {rctl}
xctlroot ctl_clock clkg vddv 0 sg13g2_buf_1

* controller clock tree and clock gates, switched by clkg whatever init is
xctlidle0 ctl_idle0 ctl_clock vddv 0 sg13g2_buf_4
xctlidle1 ctl_idle1 ctl_clock vddv 0 sg13g2_inv_4
cctlidle0 ctl_idle0 0 {cidle/2}
cctlidle1 ctl_idle1 0 {cidle/2}

* controller registers, clocked only once init is low, as in the fixture
xctlgate ctl_busy_clock init ctl_clock vddv 0 sg13g2_nor2b_2
xctlsw0 ctl_switch0 ctl_busy_clock vddv 0 sg13g2_buf_16
xctlsw1 ctl_switch1 ctl_busy_clock vddv 0 sg13g2_buf_16
xctlsw2 ctl_switch2 ctl_busy_clock vddv 0 sg13g2_inv_16
xctlsw3 ctl_switch3 ctl_busy_clock vddv 0 sg13g2_inv_16
cctlsw0 ctl_switch0 0 {(cswitch-cidle)/4}
cctlsw1 ctl_switch1 0 {(cswitch-cidle)/4}
cctlsw2 ctl_switch2 0 {(cswitch-cidle)/4}
cctlsw3 ctl_switch3 0 {(cswitch-cidle)/4}

* next stages, core clock net, flip-flop clears, isolation fan-out and output pins
cclkg clkg 0 60f
cinit init 0 200f
ciso iso_n 0 40f
cready ready 0 5f
cmv mvalid 0 5f
chit hit 0 5f
cm0 m0 0 5f
cm1 m1 0 5f
cm2 m2 0 5f
cm3 m3 0 5f
cm4 m4 0 5f
cm5 m5 0 5f
cm6 m6 0 5f
cm7 m7 0 5f
cm8 m8 0 5f
cm9 m9 0 5f
cm10 m10 0 5f
cm11 m11 0 5f
cm12 m12 0 5f
cm13 m13 0 5f
cm14 m14 0 5f
cm15 m15 0 5f

* replica of both header devices at full drain voltage, for their share of the sleep current
* The sizes are those of xhw and xhs in spice/pwr_ctrl.spice and change with them.
vrep vrepd 0 {vdd}
xrepw 0 vrepd vrepd vrepd sg13_lv_pmos w=92u l=0.35u ng=23
xreps 0 vrepd vrepd vrepd sg13_lv_pmos w=460u l=0.15u ng=115

* supply current while a wake is under way, from the fall of sleep to the release of init
bwake wake_supply 0 v=-i(vdut)*u(v(init)-{vdd/2})*u({vdd/2}-v(sleep))

.tran 10p 134n

* awake, rail drop at the search current
.meas tran vddv_drop_avg avg par('v(vdd)-v(vddv)') from=10n to=20n
.meas tran vddv_drop_max max par('v(vdd)-v(vddv)') from=10n to=20n
.meas tran t_power_on_init trig v(rst) val={vdd/2} fall=1 targ v(init) val={vdd/2} fall=1

* power-down entry with idle just after a rising edge, last clkg high phase
.meas tran t_pd_clear trig v(sleep) val={vdd/2} fall=1 targ v(xdut.pd) val={vdd/2} fall=1
.meas tran clkg_last_high trig v(clkg) val={vdd/2} rise=6 targ v(clkg) val={vdd/2} fall=6
.meas tran t_pd_set trig v(idle) val={vdd/2} rise=1 targ v(xdut.pd) val={vdd/2} rise=1

* power-down
.meas tran vddv_asleep_max max v(vddv) from=36n to=56n
.meas tran clkg_asleep_max max v(clkg) from=36n to=56n
.meas tran ready_asleep_max max v(ready) from=36n to=56n
.meas tran init_asleep_min min v(init) from=36n to=56n
.meas tran i_sleep_avg avg i(vdut) from=36n to=56n
.meas tran i_sleep_ua param='-i_sleep_avg*1e6'
.meas tran i_header_leak_ua find par('-i(vrep)*1e6') at=50n

* wake, sleep falling just after a rising edge
.meas tran t_vddv_95 trig v(sleep) val={vdd/2} fall=1 targ v(vddv) val={0.95*vdd} rise=1 td=57.3n
.meas tran i_inrush_peak max v(wake_supply) from=57n to=66n
.meas tran i_inrush_ma param='i_inrush_peak*1e3'
.meas tran t_wake_init trig v(sleep) val={vdd/2} fall=1 targ v(init) val={vdd/2} fall=2
.meas tran wake_margin param='t_wake_init-t_vddv_95'
.meas tran wake_cycles param='t_wake_init/5n'
.meas tran vddv_init_frac find par('v(vddv)/v(vdd)') when v(init)={vdd/2} fall=2
.meas tran t_wake_ready trig v(sleep) val={vdd/2} fall=1 targ v(ready) val={vdd/2} rise=1 td=57n

* wake, sleep falling just after a falling edge
.meas tran t_vddv_95_b trig v(sleep) val={vdd/2} fall=2 targ v(vddv) val={0.95*vdd} rise=1 td=80.1n
.meas tran i_inrush_peak_b max v(wake_supply) from=80n to=88n
.meas tran i_inrush_ma_b param='i_inrush_peak_b*1e3'
.meas tran t_wake_init_b trig v(sleep) val={vdd/2} fall=2 targ v(init) val={vdd/2} fall=3
.meas tran wake_margin_b param='t_wake_init_b-t_vddv_95_b'
.meas tran wake_cycles_b param='t_wake_init_b/5n'
.meas tran vddv_init_frac_b find par('v(vddv)/v(vdd)') when v(init)={vdd/2} fall=3

* wake, sleep falling just before a rising edge
.meas tran t_vddv_95_c trig v(sleep) val={vdd/2} fall=3 targ v(vddv) val={0.95*vdd} rise=1 td=101.7n
.meas tran i_inrush_peak_c max v(wake_supply) from=101.5n to=110n
.meas tran i_inrush_ma_c param='i_inrush_peak_c*1e3'
.meas tran t_wake_init_c trig v(sleep) val={vdd/2} fall=3 targ v(init) val={vdd/2} fall=4
.meas tran wake_margin_c param='t_wake_init_c-t_vddv_95_c'
.meas tran wake_cycles_c param='t_wake_init_c/5n'
.meas tran vddv_init_frac_c find par('v(vddv)/v(vdd)') when v(init)={vdd/2} fall=4

* wake, sleep falling just before a falling edge
.meas tran t_vddv_95_d trig v(sleep) val={vdd/2} fall=4 targ v(vddv) val={0.95*vdd} rise=1 td=124.2n
.meas tran i_inrush_peak_d max v(wake_supply) from=124n to=132n
.meas tran i_inrush_ma_d param='i_inrush_peak_d*1e3'
.meas tran t_wake_init_d trig v(sleep) val={vdd/2} fall=4 targ v(init) val={vdd/2} fall=5
.meas tran wake_margin_d param='t_wake_init_d-t_vddv_95_d'
.meas tran wake_cycles_d param='t_wake_init_d/5n'
.meas tran vddv_init_frac_d find par('v(vddv)/v(vdd)') when v(init)={vdd/2} fall=5
.end
