startup: bias start-up from a 200 ns and a 1 ms supply ramp
.include spice/maavik_top.spice
.include benches/receive_load.inc

* the dc value is the conducting operating point that sets the 5% band
.param ramp=200n
vdd vdd_pin 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.include benches/supply.inc
vant ant 0 dc 0
rant ant rfin 50

.control
op
let iref = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
print iref > reference.txt

save v(vdd_pin) @n.xdut.xcore.xm1.nsg13_lv_nmos[ids] @n.xdut.xbias.xm10.nsg13_lv_nmos[ids]
tran 1n 4u uic
let ilna = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
wrdata ramp_fast.txt v(vdd_pin) ilna
let last = length(time) - 1
let ibranch = @n.xdut.xbias.xm10.nsg13_lv_nmos[ids]
let startup_branch_fast_na = ibranch[last]*1e9
print startup_branch_fast_na

alterparam ramp=1m
reset
save v(vdd_pin) @n.xdut.xcore.xm1.nsg13_lv_nmos[ids] @n.xdut.xbias.xm10.nsg13_lv_nmos[ids]
tran 200n 1.004m uic
let ilna = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
wrdata ramp_slow.txt v(vdd_pin) ilna
let last = length(time) - 1
let ibranch = @n.xdut.xbias.xm10.nsg13_lv_nmos[ids]
let startup_branch_slow_na = ibranch[last]*1e9
print startup_branch_slow_na
.endc
.end
