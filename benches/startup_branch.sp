startup_branch: current of every start-up device once the bias loops run
.include spice/maavik_top.spice
.include benches/receive_load.inc

* device probes need the schematic, because an extracted cell's devices carry other names
.param ramp=200n
vdd vdd_pin 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.include benches/supply.inc
vant ant 0 dc 0
rant ant rfin 50

.control
* fast ramp
save @n.xdut.xbias.xm8.nsg13_lv_pmos[ids] @n.xdut.xbias.xm9.nsg13_lv_nmos[ids] @n.xdut.xbias.xm10.nsg13_lv_pmos[ids] @n.xdut.xbias.xm25.nsg13_lv_pmos[ids] @n.xdut.xbias.xm26.nsg13_lv_nmos[ids] @n.xdut.xbias.xm27.nsg13_lv_pmos[ids]
tran 1n 4u uic
let last = length(time) - 1

* every start-up device once the loop runs
let sense = @n.xdut.xbias.xm8.nsg13_lv_pmos[ids]
let startup_sense_fast_na = abs(sense[last])*1e9
let hold = @n.xdut.xbias.xm9.nsg13_lv_nmos[ids]
let startup_hold_fast_na = abs(hold[last])*1e9
let inject = @n.xdut.xbias.xm10.nsg13_lv_pmos[ids]
let startup_inject_fast_na = abs(inject[last])*1e9
let detector_sense = @n.xdut.xbias.xm25.nsg13_lv_pmos[ids]
let startup_detector_sense_fast_na = abs(detector_sense[last])*1e9
let detector_hold = @n.xdut.xbias.xm26.nsg13_lv_nmos[ids]
let startup_detector_hold_fast_na = abs(detector_hold[last])*1e9
let detector_inject = @n.xdut.xbias.xm27.nsg13_lv_pmos[ids]
let startup_detector_inject_fast_na = abs(detector_inject[last])*1e9
print startup_sense_fast_na startup_hold_fast_na startup_inject_fast_na
print startup_detector_sense_fast_na startup_detector_hold_fast_na startup_detector_inject_fast_na

* slow ramp
alterparam ramp=1m
reset
save @n.xdut.xbias.xm8.nsg13_lv_pmos[ids] @n.xdut.xbias.xm9.nsg13_lv_nmos[ids] @n.xdut.xbias.xm10.nsg13_lv_pmos[ids] @n.xdut.xbias.xm25.nsg13_lv_pmos[ids] @n.xdut.xbias.xm26.nsg13_lv_nmos[ids] @n.xdut.xbias.xm27.nsg13_lv_pmos[ids]
tran 200n 1.004m uic
let last = length(time) - 1

* every start-up device once the loop runs
let sense = @n.xdut.xbias.xm8.nsg13_lv_pmos[ids]
let startup_sense_slow_na = abs(sense[last])*1e9
let hold = @n.xdut.xbias.xm9.nsg13_lv_nmos[ids]
let startup_hold_slow_na = abs(hold[last])*1e9
let inject = @n.xdut.xbias.xm10.nsg13_lv_pmos[ids]
let startup_inject_slow_na = abs(inject[last])*1e9
let detector_sense = @n.xdut.xbias.xm25.nsg13_lv_pmos[ids]
let startup_detector_sense_slow_na = abs(detector_sense[last])*1e9
let detector_hold = @n.xdut.xbias.xm26.nsg13_lv_nmos[ids]
let startup_detector_hold_slow_na = abs(detector_hold[last])*1e9
let detector_inject = @n.xdut.xbias.xm27.nsg13_lv_pmos[ids]
let startup_detector_inject_slow_na = abs(detector_inject[last])*1e9
print startup_sense_slow_na startup_hold_slow_na startup_inject_slow_na
print startup_detector_sense_slow_na startup_detector_hold_slow_na startup_detector_inject_slow_na
.endc
.end
