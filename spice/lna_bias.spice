* constant-gm bias for the lna and the self-test detectors
.subckt lna_bias vdd vss ibias_lna ibias_det

* cascode gate
* a copy of the clamp on the lna's cascode gate, so that the pair below sits at about m1's vds
xrcl vdd ncasc vss rppd w=0.5u l=40u b=0 ; 20 kohm, 11 ua into the clamp at 1.2 v
xmk2 ncasc ncasc nclamp vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; m2's kind, one finger
xmk1 nclamp nclamp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; m1's kind, one finger

* beta multiplier of m1's own kind
* the pair runs at m1's density of 15.7 ua/um, so the gm that the loop holds to 1/r is m1's gm
* per finger. both halves are cascoded from ncasc, because at l = 0.13 um a 0.2 v difference in
* vds moves the current by about 15%, which would let the supply set k instead of the widths
* each pair of fingers is drawn between two dummy fingers tied to its source, which lvs drops as
* shorted, so as and ps count the dummies' strips
xm1 nleft ngate vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=4.32p ad=1.14p ps=26.88u pd=6.76u ; 94 ua, two of m1's fingers like the replica
xm11 ngate ncasc nleft vss sg13_lv_nmos w=6u l=0.13u ng=2 as=4.32p ad=1.14p ps=26.88u pd=6.76u ; same density as xm1
xm2 nright ngate nsrc vss sg13_lv_nmos w=24u l=0.13u ng=8 as=17.28p ad=4.56p ps=107.52u pd=27.04u ; k = 4
xm12 pgate ncasc nright vss sg13_lv_nmos w=24u l=0.13u ng=8 as=17.28p ad=4.56p ps=107.52u pd=27.04u ; same density as xm2, so xm2's vds equals xm1's

* r1 is five short bars in series, because the bars' head resistance spreads less over process
* than the body (8% against 10%), which keeps m1's gm within 10% of typical. at 1.03 um each head
* holds three contact cuts, so the resistance that an rc extraction adds at the heads stays near
* what the model takes off them
xr1a nsrc r1a vss rppd w=1.03u l=0.5u b=0 ; 967 ohm in all, gm of xm1 near 1/r at 94 ua
xr1b r1a r1b vss rppd w=1.03u l=0.5u b=0
xr1c r1b r1c vss rppd w=1.03u l=0.5u b=0
xr1d r1c r1d vss rppd w=1.03u l=0.5u b=0
xr1e r1d vss vss rppd w=1.03u l=0.5u b=0

* pmos mirror, all three legs cascoded to the same vds so that neither the supply nor the
* replica's vgs enters the ratio
xm3 pleft pgate vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; 0.7 ua/um, low vsg for headroom at 1.08 v
xm13 ngate pcasc pleft vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; matched to xm3
xm4 pright pgate vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; matched to xm3
xm14 pgate pcasc pright vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; matched to xm3, low-voltage diode with xm4
xc1 vdd pgate cap_cmim w=15u l=15u ; 0.34 pf, ties pgate to vdd against supply steps

* pmos cascode gate, 0.2 v of vsd for the mirror legs
xm15 pcasc ncasc vss vss sg13_lv_nmos w=1u l=4.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 18 ua from the clamp voltage, so that it needs no start-up
xm16 pcasc pcasc pdrop vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; density of xm13
xr3 vdd pdrop vss rppd w=0.5u l=13u b=0 ; 6.7 kohm

* lna output
xm5 pout pgate vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; 1:1 with xm3, the replica is a copy of xm1
xm17 ibias_lna pcasc pout vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u ; matched to xm13

* detector loop
* a separate beta multiplier of long devices, because the detectors are sized for this loop's
* current over corners (5.9 to 17.9 ua in xm6), which a loop of m1's kind does not follow
xm21 ndet ndet vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 50 ua, moderate inversion
xm22 pdet ndet ndsrc vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; k = 4 against xm21
xr21 ndsrc vss vss rppd w=1u l=7.6u b=0 ; about 2 kohm, 50 ua per branch at tt
xm23 ndet pdet vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 50 ua at low overdrive for headroom at ss_cold
xm24 pdet pdet vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matched to xm23
xc21 vdd pdet cap_cmim w=15u l=15u ; 0.34 pf, ties pdet to vdd against supply steps

* detector gate line
* a replica of the detectors at five times their width and current sets their common gate
xm6 ibias_det ndet vss vss sg13_lv_nmos w=2.2u l=1u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; 10 ua, a fifth of xm21 plus narrow-width loss
xm7 ibias_det ibias_det srep vdd sg13_lv_pmos w=200u l=1u ng=40 as=39.5p ad=38p ps=226u pd=215u ; five detector devices, 2 ua each
xr7 vdd srep vss rppd w=5u l=30.7u b=0 ; 1.6 kohm, five of the detectors' 8 kohm source resistors

* start-up
* xm9 holds sense at ngate while the loop is off, so xm10 injects. once the loop runs, xm8 lifts
* sense to vdd and ngate rises above nclamp, so no device of the branch conducts. the detector
* loop has the same three devices
* on a fast ramp xm8's drain and xm10's gate lift sense with vdd before nclamp can turn xm9 on,
* which leaves xm10 nearly off. xc2 and xc22 hold the sense nodes low instead, so that the start
* does not rest on a few ff of wiring
xm8 sense pgate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.7 ua copy of the loop, far above xm9's leakage
xm9 sense nclamp ngate vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on while ngate is below the clamp's lower diode
xm10 ngate sense vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 3 ua into ngate at 1.08 v
xc2 sense vss cap_cmim w=5u l=5u ; 38 ff, starts within the ramp even with 10 ff more to vdd, and xm8 charges it in about 60 ns
xm25 dsense pdet vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.2 ua copy of the detector loop
xm26 dsense nclamp ndet vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, ndet runs close to nclamp
xm27 ndet dsense vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 3 ua into ndet at 1.08 v
xc22 dsense vss cap_cmim w=5u l=5u ; 38 ff, as xc2
.ends
