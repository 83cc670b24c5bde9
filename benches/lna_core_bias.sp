lna_core_bias: input device current set by the replica, core alone
xcore vdd 0 gate_in src out ibias lna_core

vdd vdd 0 {vdd}
iref vdd ibias 100u

* the source winding's series resistance and the antenna at the gate winding
rsrc src 0 0.197
rgate gate_in 0 50

* tank inductor's series resistance, with the drain current sensed on its way in
vsense vdd tank 0
rtank tank out 3.03

.control
op
let m1_drain_ma = i(vsense)*1e3
print m1_drain_ma
.endc
.end
