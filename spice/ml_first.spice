* first-segment capture and row clock
.subckt ml_first ml1s clk init ck ckb mlr1 VDD VSS

* row clock leaf
xpc1 ckb clk VDD VDD sg13_lv_pmos w=0.8u l=0.13u   $ drives ckb of four flip-flops and the second stage
xnc1 ckb clk VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xpc2 ck ckb VDD VDD sg13_lv_pmos w=1.2u l=0.13u    $ drives ck of four flip-flops
xnc2 ck ckb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
cwck ck VSS {wire*3f}                              $ wire estimate, row clock
cwckb ckb VSS {wire*3f}                            $ wire estimate, row clock

* match line capture
xcap ml1s ck ckb init mlr1 VDD VSS detff
.ends ml_first
