* self-test tone switch, attenuator and reference divider
.subckt st_switch vdd vss tone rfin ref en

* gate drive
xmi1p enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; drives shunt gate and second stage
xmi1n enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pmos width for a mid-rail trip
xmi2p ens enb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 1.6 pf series gate and its 2 pf decap in under 2 ns
xmi2n ens enb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; pull-down of series gate
* the series gate is held at rf by its own decap, because through the driver's on resistance
* the off switch's overlap capacitance made a lossy shunt at rfin that cost 0.13 to 0.19 db of noise figure
xcen ens vss cap_cmim w=36.8u l=36.8u ; 2 pf, 33 ohm at 2.44 ghz

* attenuator, unit rppd 2u x 2u (294 ohm) everywhere so every ratio is a unit count
* the shunt leg is as low as the tone allows: at 3 ohm it already draws two thirds of the
* current that 300 mv behind 50 ohm can give while keeping about 10 mv at rfin
xrser tone att vss rppd w=2u l=2u b=0 m=16 ; series leg, 18.4 ohm
xrsh att vss vss rppd w=2u l=2u b=0 m=98 ; shunt leg, 3.0 ohm stiff source for rfin

* series and shunt switches
xmser rfin ens att vss sg13_lv_nmos w=800u l=0.13u ng=200 as=153.2p ad=152p ps=884.6u pd=876u ; 0.9 ohm on at ss_cold, 1.1 at ss_hot, 0.5 pf off, rfin on the inner strips
xmsh att enb vss vss sg13_lv_nmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=228u pd=219u ; about 3 ohm to vss while off

* reference divider, 147 ohm under 42 ohm with the tracking switch
* the divider's top leg holds a switch of the series switch's type, always on, at 6.7 times
* its on resistance, so that the ratio drifts with ron as the rfin level does
* its gate is fed through an rc, because tied to vdd its channel capacitance put the tone on the
* supply, and through the tank onto rfout
xmtrack tone tg dt vss sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u ; 5.3 ohm at tt, ron of xmser times 6.7
xrtg vdd tg vss rppd w=0.5u l=38u b=0 ; 20 kohm, no dc current, so the gate sits at vdd like the series gate
xctg tg vss cap_cmim w=26u l=26u ; 1 pf, 65 ohm at 2.44 ghz against the gate's 0.2 pf
xrd1 dt ref vss rppd w=2u l=2u b=0 m=10 ; trim segment, 29 ohm, centres the threshold between the 17.5 db row at ss_cold and the 14.5 db row at ff_hot with the port open
xrd2 ref d2 vss rppd w=2u l=2u b=0 m=6 ; bottom segment
xrd3 d2 d3 vss rppd w=2u l=2u b=0 m=6 ; bottom segment
xrd4 d3 vss vss rppd w=2u l=2u b=0 m=6 ; bottom segment
.ends st_switch
