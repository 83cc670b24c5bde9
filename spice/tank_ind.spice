* shunt tank inductor, lumped
.subckt tank_ind a b
rl a m 3.03  ; q 10 at 2.44 ghz
ll m b 2.0n  ; loaded q 5.7 with the 500 ohm mixer and the cascode
cl a b 20f  ; interturn
.ends
