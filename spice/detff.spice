* double-edge flip-flop
.subckt detff d ck ckb rst q VDD VSS

* latch a, transparent while ck is low
xpa1 pa d VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ stacked pair, twice the nmos for balance
xpa2 a ck pa VDD sg13_lv_pmos w=0.3u l=0.13u
xna2 a ckb na VSS sg13_lv_nmos w=0.15u l=0.13u     $ minimum, drives one node
xna1 na d VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpsa1 psa rst VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nor stack, rst on the rail side
xpsa2 sa a psa VDD sg13_lv_pmos w=0.3u l=0.13u
xnsa1 sa a VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
xnsa2 sa rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum
xpfa1 pfa sa VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ feedback, minimum
xpfa2 a ckb pfa VDD sg13_lv_pmos w=0.15u l=0.13u
xnfa2 a ck nfa VSS sg13_lv_nmos w=0.15u l=0.13u
xnfa1 nfa sa VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* latch b, transparent while ck is high
xpb1 pb d VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ as latch a
xpb2 b ckb pb VDD sg13_lv_pmos w=0.3u l=0.13u
xnb2 b ck nb VSS sg13_lv_nmos w=0.15u l=0.13u
xnb1 nb d VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpsb1 psb rst VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpsb2 sb b psb VDD sg13_lv_pmos w=0.3u l=0.13u
xnsb1 sb b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xnsb2 sb rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpfb1 pfb sb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xpfb2 b ck pfb VDD sg13_lv_pmos w=0.15u l=0.13u
xnfb2 b ckb nfb VSS sg13_lv_nmos w=0.15u l=0.13u
xnfb1 nfb sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* select the closed latch
xpma1 pma sa VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ stacked pair into the output inverter
xpma2 m ckb pma VDD sg13_lv_pmos w=0.3u l=0.13u
xnma2 m ck nma VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
xnma1 nma sa VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpmb1 pmb sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpmb2 m ck pmb VDD sg13_lv_pmos w=0.3u l=0.13u
xnmb2 m ckb nmb VSS sg13_lv_nmos w=0.15u l=0.13u
xnmb1 nmb sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output
xpq q m VDD VDD sg13_lv_pmos w=0.6u l=0.13u        $ drives a few gates and short wire
xnq q m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends detff
