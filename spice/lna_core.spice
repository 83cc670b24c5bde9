* cascode common-source lna core
.subckt lna_core vdd vss gate_in src out ibias

* dc block
xcb gate_in gate cap_cmim w=63u l=63u  ; 6.0 pf, -j11 ohm in band

* gate bias from replica
* the replica's gate is its cascode's drain, so its vds is casc less one of m2's vgs, as m1's is
xmr rdrain ibias vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=1.14p ps=6.76u pd=6.76u  ; 2 of m1's 3 um fingers, 94 ua gives 6.5 ma
* the replica sits in m1's last run of active, between dummy gates held off at vss
xmd src vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.57p ad=0.57p ps=3.38u pd=3.38u  ; one finger, the dummy that parts m1's source from the replica's
xmrc ibias casc rdrain vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; one of m2's fingers at m2's density
xcr ibias vss cap_cmim w=36u l=36u  ; 1.9 pf, shorts replica noise above 100 mhz
xrb ibias gate vss rppd w=0.5u l=38u b=0  ; 20 kohm, its noise stays off the gate

* input device and cascode
xm1 mid gate src vss sg13_lv_nmos w=414u l=0.13u ng=138 as=79.15p ad=78.7p ps=469.7u pd=466.4u  ; gmid sweep: 6.5 ma at 15.7 ua/um, gm/id 11, ft 23 ghz
xcgs gate src cap_cmim w=14u l=14u  ; 0.29 pf pad, cgs,total about 1 pf
xm2 out casc mid vss sg13_lv_nmos w=195u l=0.13u ng=65 as=37.5p ad=37.5p ps=223u pd=223u  ; gmid sweep: 33 ua/um, ft 36 ghz, half of m1's drain load

* cascode gate, held to vss at rf so that supply ripple does not reach the cascode
* the clamp holds casc, and with it m1's vds, below the replica's vgs plus one of m2's vgs, which
* the replica's cascode needs. at 1.08 v the clamp stays off and casc sits near vdd
xrc vdd casc vss rppd w=0.5u l=40u b=0  ; 20 kohm, 4 mhz corner with xcc
xmk2 casc casc cclamp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; m2's kind, one finger
xmk1 cclamp cclamp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; m1's kind, one finger
xcc casc vss cap_cmim w=36u l=36u  ; 1.9 pf

* supply decoupling
* the series resistor damps the resonance with the 1 nh bond wire to a q near 1, because an
* undamped bank gave an 8 db gain peak at 0.9 ghz; the tank returns little rf current to vdd
xcd1 vdd dmp cap_cmim w=103.65u l=46.31u  ; 7.3 pf each, 29 pf bank, each under the 5625 um2 that one mim may cover
xcd2 vdd dmp cap_cmim w=103.65u l=46.31u
xcd3 vdd dmp cap_cmim w=103.65u l=46.31u
xcd4 vdd dmp cap_cmim w=103.65u l=46.31u
xrd dmp vss vss rppd w=50u l=1u b=0  ; 6.6 ohm, sqrt(1 nh / 29 pf) = 5.9 ohm

* tank capacitor, across the tank inductor so that the tank current circulates on chip
* the tank is set to 2.53 ghz because the input network tilts the gain downwards,
* which puts the gain peak at 2.47 ghz
xct out vdd cap_cmim w=32u l=32u  ; 1.54 pf with tank_ind and the load
.ends
