* power controller, header and isolation
.subckt pwr_ctrl clk sleep rst idle ready_c mvalid_c hit_c mc0 mc1 mc2 mc3 mc4 mc5 mc6 mc7 mc8 mc9 mc10 mc11 mc12 mc13 mc14 mc15 clkg init iso_n ready mvalid hit match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 VDD VDDV VSS

* sleep and idle complements, static in power-down
xpsn sleep_n sleep VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ first step of the wake path
xnsn sleep_n sleep VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpin idle_n idle VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnin idle_n idle VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* power-down latch, pd = sleep and ((idle and not clk) or pd)
* pd may only be set while clk is low, so a clkg high phase is never cut short. clk sits next
* to the output in both networks, so a running clock in power-down only moves nodes that
* are already charged.
xpa1 pa_s sleep_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpa2 pa_i idle_n pa_s VDD sg13_lv_pmos w=0.3u l=0.13u
xpa3 pd_a clk pa_i VDD sg13_lv_pmos w=0.3u l=0.13u
xpa4 pd_a pd_n pa_s VDD sg13_lv_pmos w=0.3u l=0.13u
xna1 pd_a sleep_n VSS VSS sg13_lv_nmos w=1u l=0.13u   $ clears pd as soon as sleep falls
xna2 pd_a clk pa_m VSS sg13_lv_nmos w=0.15u l=0.13u
xna3 pd_a idle_n pa_m VSS sg13_lv_nmos w=0.15u l=0.13u
xna4 pa_m pd_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpd1 pd_n pd_a VDD VDD sg13_lv_pmos w=2u l=0.13u   $ clock gate, wake counter clears and pd driver
xnd1 pd_n pd_a VSS VSS sg13_lv_nmos w=1u l=0.13u
xpd2 pd pd_n VDD VDD sg13_lv_pmos w=4u l=0.13u       $ weak header gate; the long weak header has four times the gate
xnd2 pd pd_n VSS VSS sg13_lv_nmos w=6u l=0.13u       $ turns the weak header on; wide for its long gate, since every 0.1 ns counts at ss_cold

* clock block at the pin, clkg = clk and not pd
* clk sits next to the output so that a blocked clock only moves one internal node.
xpg1 clkg_n clk VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xpg2 clkg_n pd_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xng1 clkg_n clk ng1 VSS sg13_lv_nmos w=0.8u l=0.13u
xng2 ng1 pd_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xpg3 clkg clkg_n VDD VDD sg13_lv_pmos w=5u l=0.18u ng=2   $ core clock net, long to cut leakage while low
xng3 clkg clkg_n VSS VSS sg13_lv_nmos w=2u l=0.13u

* wake counter, two chains of set latches, one starting in each clock phase
* Each latch sets on a clock level and holds until pd. A runt phase right after pd falls can
* delay one chain by an edge, while the other still reaches its end at the second edge.
xplow11 low1_n pd_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum, all set-and-hold latches
xplow12 low1_n low1 plow1 VDD sg13_lv_pmos w=0.15u l=0.13u
xplow13 plow1 clkg_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xplow14 plow1 pd_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnlow11 low1_n low1 nlow1a VSS sg13_lv_nmos w=0.15u l=0.13u
xnlow12 low1_n clkg_n nlow1b VSS sg13_lv_nmos w=0.15u l=0.13u
xnlow13 nlow1b pd_n nlow1a VSS sg13_lv_nmos w=0.15u l=0.13u
xnlow14 nlow1a pd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xplow15 low1 low1_n VDD VDD sg13_lv_pmos w=0.3u l=0.18u
xnlow15 low1 low1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xplow21 low2_n pd_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xplow22 low2_n low2 plow2 VDD sg13_lv_pmos w=0.15u l=0.13u
xplow23 plow2 clkg VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xplow24 plow2 low1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnlow21 low2_n low2 nlow2a VSS sg13_lv_nmos w=0.15u l=0.13u
xnlow22 low2_n clkg nlow2b VSS sg13_lv_nmos w=0.15u l=0.13u
xnlow23 nlow2b low1 nlow2a VSS sg13_lv_nmos w=0.15u l=0.13u
xnlow24 nlow2a pd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xplow25 low2 low2_n VDD VDD sg13_lv_pmos w=0.3u l=0.18u
xnlow25 low2 low2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xplow31 low3_n pd_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xplow32 low3_n low3 plow3 VDD sg13_lv_pmos w=0.15u l=0.13u
xplow33 plow3 clkg_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xplow34 plow3 low2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnlow31 low3_n low3 nlow3a VSS sg13_lv_nmos w=0.15u l=0.13u
xnlow32 low3_n clkg_n nlow3b VSS sg13_lv_nmos w=0.15u l=0.13u
xnlow33 nlow3b low2 nlow3a VSS sg13_lv_nmos w=0.15u l=0.13u
xnlow34 nlow3a pd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xplow35 low3 low3_n VDD VDD sg13_lv_pmos w=0.3u l=0.18u
xnlow35 low3 low3_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xphigh11 high1_n pd_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xphigh12 high1_n high1 phigh1 VDD sg13_lv_pmos w=0.15u l=0.13u
xphigh13 phigh1 clkg VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xphigh14 phigh1 pd_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnhigh11 high1_n high1 nhigh1a VSS sg13_lv_nmos w=0.15u l=0.13u
xnhigh12 high1_n clkg nhigh1b VSS sg13_lv_nmos w=0.15u l=0.13u
xnhigh13 nhigh1b pd_n nhigh1a VSS sg13_lv_nmos w=0.15u l=0.13u
xnhigh14 nhigh1a pd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xphigh15 high1 high1_n VDD VDD sg13_lv_pmos w=0.3u l=0.18u
xnhigh15 high1 high1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xphigh21 high2_n pd_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xphigh22 high2_n high2 phigh2 VDD sg13_lv_pmos w=0.15u l=0.13u
xphigh23 phigh2 clkg_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xphigh24 phigh2 high1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnhigh21 high2_n high2 nhigh2a VSS sg13_lv_nmos w=0.15u l=0.13u
xnhigh22 high2_n clkg_n nhigh2b VSS sg13_lv_nmos w=0.15u l=0.13u
xnhigh23 nhigh2b high1 nhigh2a VSS sg13_lv_nmos w=0.15u l=0.13u
xnhigh24 nhigh2a pd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xphigh25 high2 high2_n VDD VDD sg13_lv_pmos w=0.3u l=0.18u
xnhigh25 high2 high2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xphigh31 high3_n pd_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xphigh32 high3_n high3 phigh3 VDD sg13_lv_pmos w=0.15u l=0.13u
xphigh33 phigh3 clkg VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xphigh34 phigh3 high2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnhigh31 high3_n high3 nhigh3a VSS sg13_lv_nmos w=0.15u l=0.13u
xnhigh32 high3_n clkg nhigh3b VSS sg13_lv_nmos w=0.15u l=0.13u
xnhigh33 nhigh3b high2 nhigh3a VSS sg13_lv_nmos w=0.15u l=0.13u
xnhigh34 nhigh3a pd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xphigh35 high3 high3_n VDD VDD sg13_lv_pmos w=0.3u l=0.18u
xnhigh35 high3 high3_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* awake = low3 or high3, then init and iso_n
xpw1 pw low3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpw2 awake_n high3 pw VDD sg13_lv_pmos w=0.3u l=0.13u
xnw1 awake_n low3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xnw2 awake_n high3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpi1 iso_pre awake_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xni1 iso_pre awake_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpi2 iso_b iso_pre VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xni2 iso_b iso_pre VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpi3 iso_n iso_b VDD VDD sg13_lv_pmos w=2u l=0.25u      $ 19 isolation gates and 16 word-line drivers, long to cut leakage while low
xni3 iso_n iso_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* init = rst or not awake, tapered into every flip-flop clear of the core
xpr1 pr rst VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpr2 init_n awake_n pr VDD sg13_lv_pmos w=0.6u l=0.13u
xnr1 init_n rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnr2 init_n awake_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpr3 init_a init_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xnr3 init_a init_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpr4 init_b init_a VDD VDD sg13_lv_pmos w=4u l=0.18u   $ long to cut leakage while init is held
xnr4 init_b init_a VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xpr5 init init_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2    $ about 90 flip-flop clears and wire, 200 fF
xnr5 init init_b VSS VSS sg13_lv_nmos w=4u l=0.13u

* header, weak on at once, strong once VDDV is well up
* Header and clamp are drawn as fingers of 4 um or less because the device model underestimates
* both drive and leakage of a single wide finger.
* The weak header's long channel keeps its current within 1.8 times between ff_hot and ss_cold
* (2.6 times at 0.13 um), so it is sized to the in-rush limit at ff_hot and still lifts the rail
* at ss_cold. The level sense trips where its PMOS turns off, near VDD - |Vtp|: at 0.45 VDD at
* ss_cold, where the strong header is needed early, and at 0.7 VDD at ff_hot, where the weak
* header has done most of the charge. A long pull-down ramps the strong header's gate, so that its
* turn-on and the clock edges of the wake add little at ff_hot.
xhw VDDV pd VDD VDD sg13_lv_pmos w=92u l=0.35u ng=23     $ 8.8 mA at ff_hot, 4.9 mA at ss_cold, VDDV at 0 V
xpv1 vlow VDDV VDD VDD sg13_lv_pmos w=0.6u l=0.13u    $ VDDV level sense
xnv1 vlow pd_n VSS VSS sg13_lv_nmos w=0.3u l=1u    $ weak, so the PMOS sets the trip; off in power-down
xps1 ps pd VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ minimum stack pull-up: strong_n only has to rise before xns3's slow ramp matters
xps2 strong_n vlow ps VDD sg13_lv_pmos w=0.3u l=0.13u   $ same as xps1, in series with it
xns1 strong_n vlow VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum: drives only the gates of xps3 and xns3
xns2 strong_n pd VSS VSS sg13_lv_nmos w=0.45u l=0.13u   $ turns the wider xps3 on promptly at power-down
xps3 sgate strong_n VDD VDD sg13_lv_pmos w=4u l=0.13u  $ turns the strong header off promptly
xpsoff sgate pd_n VDD VDD sg13_lv_pmos w=4u l=0.13u  $ turns it off one stage ahead of the clamp at power-down
xns3 sgate strong_n VSS VSS sg13_lv_nmos w=1.5u l=1u   $ slow turn-on; long, so the ramp varies less between corners
xhs VDDV sgate VDD VDD sg13_lv_pmos w=460u l=0.15u ng=115  $ drop under 40 mV at ss_cold; 0.15 um halves the leakage of 0.13 um at equal on-resistance

* clamp of the gated rail in power-down
* The clamp's gate rises slowly, so both headers are off before it conducts, and falls one stage
* ahead of the weak header's turn-on at wake.
xpcg clamp_g pd_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u   $ slow turn-on
xncg clamp_g pd_n VSS VSS sg13_lv_nmos w=1u l=0.13u   $ fast turn-off of the clamp's 16 um gate at wake
xcl VDDV clamp_g VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2   $ sized for 7 pF in 5 ns at ss_cold; the routed controller triples the rail capacitance

* output isolation
xpo0a ready_n ready_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ isolation nand2, then the pin driver
xpo0b ready_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno0a ready_n ready_c no0 VSS sg13_lv_nmos w=0.3u l=0.13u
xno0b no0 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo0c ready ready_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u   $ 5 fF and a pin, long to cut leakage while low in power-down
xno0c ready ready_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo1a mvalid_n mvalid_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo1b mvalid_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno1a mvalid_n mvalid_c no1 VSS sg13_lv_nmos w=0.3u l=0.13u
xno1b no1 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo1c mvalid mvalid_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno1c mvalid mvalid_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo2a hit_n hit_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo2b hit_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno2a hit_n hit_c no2 VSS sg13_lv_nmos w=0.3u l=0.13u
xno2b no2 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo2c hit hit_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno2c hit hit_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo3a match0_n mc0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo3b match0_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno3a match0_n mc0 no3 VSS sg13_lv_nmos w=0.3u l=0.13u
xno3b no3 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo3c match0 match0_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno3c match0 match0_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo4a match1_n mc1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo4b match1_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno4a match1_n mc1 no4 VSS sg13_lv_nmos w=0.3u l=0.13u
xno4b no4 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo4c match1 match1_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno4c match1 match1_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo5a match2_n mc2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo5b match2_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno5a match2_n mc2 no5 VSS sg13_lv_nmos w=0.3u l=0.13u
xno5b no5 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo5c match2 match2_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno5c match2 match2_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo6a match3_n mc3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo6b match3_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno6a match3_n mc3 no6 VSS sg13_lv_nmos w=0.3u l=0.13u
xno6b no6 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo6c match3 match3_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno6c match3 match3_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo7a match4_n mc4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo7b match4_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno7a match4_n mc4 no7 VSS sg13_lv_nmos w=0.3u l=0.13u
xno7b no7 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo7c match4 match4_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno7c match4 match4_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo8a match5_n mc5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo8b match5_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno8a match5_n mc5 no8 VSS sg13_lv_nmos w=0.3u l=0.13u
xno8b no8 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo8c match5 match5_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno8c match5 match5_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo9a match6_n mc6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo9b match6_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno9a match6_n mc6 no9 VSS sg13_lv_nmos w=0.3u l=0.13u
xno9b no9 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo9c match6 match6_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno9c match6 match6_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo10a match7_n mc7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo10b match7_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno10a match7_n mc7 no10 VSS sg13_lv_nmos w=0.3u l=0.13u
xno10b no10 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo10c match7 match7_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno10c match7 match7_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo11a match8_n mc8 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo11b match8_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno11a match8_n mc8 no11 VSS sg13_lv_nmos w=0.3u l=0.13u
xno11b no11 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo11c match8 match8_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno11c match8 match8_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo12a match9_n mc9 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo12b match9_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno12a match9_n mc9 no12 VSS sg13_lv_nmos w=0.3u l=0.13u
xno12b no12 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo12c match9 match9_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno12c match9 match9_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo13a match10_n mc10 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo13b match10_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno13a match10_n mc10 no13 VSS sg13_lv_nmos w=0.3u l=0.13u
xno13b no13 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo13c match10 match10_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno13c match10 match10_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo14a match11_n mc11 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo14b match11_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno14a match11_n mc11 no14 VSS sg13_lv_nmos w=0.3u l=0.13u
xno14b no14 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo14c match11 match11_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno14c match11 match11_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo15a match12_n mc12 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo15b match12_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno15a match12_n mc12 no15 VSS sg13_lv_nmos w=0.3u l=0.13u
xno15b no15 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo15c match12 match12_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno15c match12 match12_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo16a match13_n mc13 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo16b match13_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno16a match13_n mc13 no16 VSS sg13_lv_nmos w=0.3u l=0.13u
xno16b no16 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo16c match13 match13_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno16c match13 match13_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo17a match14_n mc14 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo17b match14_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno17a match14_n mc14 no17 VSS sg13_lv_nmos w=0.3u l=0.13u
xno17b no17 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo17c match14 match14_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno17c match14 match14_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo18a match15_n mc15 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo18b match15_n iso_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xno18a match15_n mc15 no18 VSS sg13_lv_nmos w=0.3u l=0.13u
xno18b no18 iso_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpo18c match15 match15_n VDD VDD sg13_lv_pmos w=0.4u l=0.18u
xno18c match15 match15_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends pwr_ctrl
