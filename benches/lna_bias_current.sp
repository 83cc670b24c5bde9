lna_bias_current: current that the bias cell delivers into a replica diode, bias cell alone
xbias vdd 0 ibias_lna ibias_det lna_bias

* the supply ramps up so that the cell starts by itself
vdd vdd 0 pwl(0 0 200n {vdd})

* replica of the input device, two 3 um fingers, diode connected behind a current sense
vsense ibias_lna rdiode 0
xmr rdiode rdiode 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

.control
save vsense#branch
tran 2n 4u
meas tran ibias_a avg vsense#branch from=3.5u to=4u
let ibias_ua = ibias_a*1e6
print ibias_ua
.endc
.end
