* self-test tone switch, attenuator and reference divider
.subckt st_switch vdd vss tone rfin ref en

* gate drive
xmi1p enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; drives shunt gate and second stage
xmi1n enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pmos width for a mid-rail trip
xmi2p ens enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; 0.8 pf series gate in about 1 ns
xmi2n ens enb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; pull-down of series gate

* attenuator, unit rppd 2u x 2u (294 ohm) everywhere so every ratio is a unit count
xrser tone att vss rppd w=2u l=2u b=0 m=6 ; series leg, 49 ohm
xrsh att vss vss rppd w=2u l=2u b=0 m=64 ; shunt leg, 4.6 ohm stiff source for rfin

* series and shunt switches
xmser rfin ens att vss sg13_lv_nmos w=400u l=0.13u ng=100 as=77.2p ad=76p ps=447u pd=438u ; 1.9 ohm on at ss_cold, 0.27 pf off, rfin on the inner strips
xmsh att enb vss vss sg13_lv_nmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=228u pd=219u ; about 3 ohm to vss while off

* reference divider, 98 ohm under 132 ohm with the tracking switch
* the divider's top leg holds a switch of the series switch's type, always on, at 7.4 times
* its on resistance, so that the ratio drifts with ron as the rfin level does
xmtrack tone vdd dt vss sg13_lv_nmos w=54u l=0.13u ng=14 as=11.4p ad=10.3p ps=67.6u pd=59.3u ; 11.8 ohm at tt, ron of xmser times 7.4
xrd1 dt d1 vss rppd w=2u l=2u b=0 m=9 ; top segment
xrd2 d1 d2 vss rppd w=2u l=2u b=0 m=9 ; top segment
xrd3 d2 d3 vss rppd w=2u l=2u b=0 m=9 ; top segment
xrd4 d3 ref vss rppd w=2u l=2u b=0 m=13 ; trim segment, 23 ohm, centres the threshold on 16.0 db
xrd5 ref d5 vss rppd w=2u l=2u b=0 m=9 ; bottom segment
xrd6 d5 d6 vss rppd w=2u l=2u b=0 m=9 ; bottom segment
xrd7 d6 vss vss rppd w=2u l=2u b=0 m=9 ; bottom segment

* wire loads
xw1 tone vss cparasitic c=30f
xw2 att vss cparasitic c=40f
xw3 rfin vss cparasitic c=30f
xw4 ref vss cparasitic c=10f
xw5 ens vss cparasitic c=20f
xw6 enb vss cparasitic c=20f
.ends st_switch
