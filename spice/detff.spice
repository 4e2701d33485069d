* double-edge flip-flop
.subckt detff d ck ckb rst q VDD VSS

* local clear, active low
xpr rstb rst VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum, rst moves only at init
xnr rstb rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum

* Releasing rst from 0.2 ns to 0.04 ns before a clk edge at the row leaf can leave a mid level on q for one transition, so init must fall with every d low or after the edge.

* latch a, transparent while ck is low
xpa1 pa d VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ stacked pair, twice the nmos for balance
xpa2 a ck pa VDD sg13_lv_pmos w=0.3u l=0.13u        $ as xpa1
xna3 a ckb na2 VSS sg13_lv_nmos w=0.15u l=0.13u     $ minimum, only sets the capture time
xna2 na2 d na1 VSS sg13_lv_nmos w=0.15u l=0.13u     $ as xna3
xna1 na1 rstb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum, cuts both pull-downs while clear holds a high
xpca a rstb VDD VDD sg13_lv_pmos w=0.15u l=0.3u     $ clear, long so it barely loads a

* hold latch a while ck is high
* The clock stops in either phase whenever the host gates it, so a closed latch node must not
* be left floating. The keeper inverter follows a while the latch is open, so closing it
* starts no fight; its pull-down shares xna1, so the clear wins.
xpai an a VDD VDD sg13_lv_pmos w=0.15u l=0.13u      $ minimum, loads a by two small gates
xnai an a VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ minimum, as xpai
xpak1 pka an VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum stacks, only leakage to hold against
xpak2 a ckb pka VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum, off while a is open, little clock load
xnak2 a ck nka VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum, as xpak2
xnak1 nka an na1 VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum, through xna1 so the clear wins

* latch b, transparent while ck is high
xpb1 pb d VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ as latch a
xpb2 b ckb pb VDD sg13_lv_pmos w=0.3u l=0.13u       $ as latch a
xnb3 b ck nb2 VSS sg13_lv_nmos w=0.15u l=0.13u      $ as latch a
xnb2 nb2 d nb1 VSS sg13_lv_nmos w=0.15u l=0.13u     $ as latch a
xnb1 nb1 rstb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ as latch a
xpcb b rstb VDD VDD sg13_lv_pmos w=0.15u l=0.3u     $ as latch a

* hold latch b while ck is low
xpbi bn b VDD VDD sg13_lv_pmos w=0.15u l=0.13u      $ as latch a
xnbi bn b VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ as latch a
xpbk1 pkb bn VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ as latch a
xpbk2 b ck pkb VDD sg13_lv_pmos w=0.15u l=0.13u    $ as latch a
xnbk2 b ckb nkb VSS sg13_lv_nmos w=0.15u l=0.13u   $ as latch a
xnbk1 nkb bn nb1 VSS sg13_lv_nmos w=0.15u l=0.13u  $ as latch a

* drive q from the closed latch
xpma1 pma a VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ stacked pair drives q, a few gates and short wire
xpma2 q ckb pma VDD sg13_lv_pmos w=0.6u l=0.13u     $ as xpma1, 0.8u gains 7 ps for more clock load
xnma2 q ck nma VSS sg13_lv_nmos w=0.3u l=0.13u      $ half the pmos stack
xnma1 nma a VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ as xnma2
xpmb1 pmb b VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ as side a
xpmb2 q ck pmb VDD sg13_lv_pmos w=0.6u l=0.13u      $ as side a
xnmb2 q ckb nmb VSS sg13_lv_nmos w=0.3u l=0.13u     $ as side a
xnmb1 nmb b VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ as side a
.ends detff
