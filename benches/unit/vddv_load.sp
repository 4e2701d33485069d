gated rail load of the core, small-signal capacitance of VDDV in power-down
* estimated wire loads, scaled in the crossing runs
.param wire=1
vdd vdd 0 {vdd}

* gated rail forced from outside, swept through the wake-up range
vvddv vddv 0 dc {vdd} ac 1

* core asleep with every search, write and clock input low
vsleep sleep 0 {vdd}
vidle idle 0 {vdd}
xcore 0 0 sleep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 idle 0 clkg init ready m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 hit mvalid vdd vddv 0 cam_core
.include spice/cam_core.spice

.control
set noaskquit
op
let supply = v(vdd)
echo "sweeping VDDV in power-down, 100 MHz"

* capacitance at each rail level from the reactive current
foreach fraction 0.05 0.25 0.5 0.75 0.95
  let level = $fraction * op1.supply
  alter vvddv dc = $&level
  ac lin 1 100meg 100meg
  let cap_pf = -imag(i(vvddv)) / (2 * pi * 100e6) * 1e12
  echo "VDDV at $fraction VDD: $&cap_pf pF"
end

* mean over the sweep stands in for charge over swing
let core_pf = (ac1.cap_pf + ac2.cap_pf + ac3.cap_pf + ac4.cap_pf + ac5.cap_pf) / 5
let rail_pf = core_pf + 5
echo "vddv_core_pf = $&core_pf"
echo "vddv_total_pf = $&rail_pf"
.endc
.end
