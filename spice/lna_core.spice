* cascode common-source lna core
.subckt lna_core vdd vss gate_in src out ibias

* dc block
xcb gate_in gate cap_cmim w=63u l=63u  ; 6.0 pf, -j11 ohm in band

* gate bias from replica
xmr ibias ibias vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 2 of m1's 3 um fingers, 100 ua gives 6.5 ma
xcr ibias vss cap_cmim w=36u l=36u  ; 1.9 pf, shorts replica noise above 100 mhz
xrb ibias gate vss rppd w=0.5u l=38u b=0  ; 20 kohm, its noise stays off the gate

* input device and cascode
xm1 mid gate src vss sg13_lv_nmos w=414u l=0.13u ng=138 as=79.6p ad=78.7p ps=473u pd=466.4u  ; gmid sweep: 6.5 ma at 15.7 ua/um, gm/id 11, ft 23 ghz
xcgs gate src cap_cmim w=14u l=14u  ; 0.29 pf pad, cgs,total about 1 pf
xm2 out vdd mid vss sg13_lv_nmos w=195u l=0.13u ng=65 as=37.5p ad=37.5p ps=223u pd=223u  ; gmid sweep: 33 ua/um, ft 36 ghz, half of m1's drain load

* tank capacitor
* the tank is set to 2.53 ghz because the input network tilts the gain downwards,
* which puts the gain peak at 2.47 ghz
xct out vss cap_cmim w=32u l=32u  ; 1.54 pf with tank_ind and the load

* wire loads
xwg gate vss cparasitic c=15f
xwi gate_in vss cparasitic c=10f
xws src vss cparasitic c=15f
xwm mid vss cparasitic c=5f
xwo out vss cparasitic c=20f
.ends
