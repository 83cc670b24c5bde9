* constant-gm bias for the lna and the self-test detectors
.subckt lna_bias vdd vss ibias_lna ibias_det

* beta multiplier core
xm1 ngate ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 50 uA, moderate inversion like the lna input device
xm2 pgate ngate nsrc vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; k = 4 against xm1, so gm(xm1) = 1/r
xr1 nsrc vss vss rppd w=1u l=7.6u b=0 ; about 2 kohm, 50 uA per branch at tt
xm3 ngate pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 50 uA at low overdrive for headroom at ss_cold
xm4 pgate pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matched to xm3
xc1 vdd pgate cap_cmim w=15u l=15u ; 0.34 pF, ties pgate to vdd against supply steps
xw1 pgate vss cparasitic c=15f ; gate line to xm3, xm4, xm5
xw2 ngate vss cparasitic c=15f ; gate line to xm2, xm6, xm9
xw3 nsrc vss cparasitic c=5f ; short strap to xr1

* start-up
xm8 start ngate vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, its gate at ngate starves it once the loop runs
xm9 start ngate vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls start low once ngate conducts
xm10 pgate start ngate vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; injects from pgate into the xm1 diode while start is high
xw4 start vss cparasitic c=3f ; local node

* lna output, sourced
xm5 ibias_lna pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 100 uA, twice xm4
xw5 ibias_lna vss cparasitic c=20f ; run toward the lna replica

* detector gate line
* a replica of the detectors at five times their width and current sets their common gate
xm6 ibias_det ngate vss vss sg13_lv_nmos w=2.2u l=1u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; 10 uA, a fifth of xm1 plus narrow-width loss
xm7 ibias_det ibias_det srep vdd sg13_lv_pmos w=200u l=1u ng=40 as=39.5p ad=38p ps=226u pd=215u ; five detector devices, 2 uA each
xr7 vdd srep vss rppd w=5u l=30.7u b=0 ; 1.6 kohm, five of the detectors' 8 kohm source resistors
xw6 ibias_det vss cparasitic c=10f ; local part of the detector line

.ends
