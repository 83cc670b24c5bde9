* gate-source transformer, lumped model of the drawn coil
.subckt xfmr g1 g2 s1 s2 sub

* gate winding
rp g1 gp 4.96  ; q 10 at 2.44 ghz seen from g1, substrate and capacitance included
lg gp g2 4.7n  ; lg + ls + 2m = 5.97 nh resonates cgs,total, the dc block and the 0.55 pf at rfin

* source winding
rs s1 sp 0.197  ; q 10 at 2.44 ghz seen from s1
ls sp s2 0.139n  ; ls + m = 0.70 nh, with m1's wt gives re zin of 50 ohm

* k > 0: gate current g1 to g2 and source current s1 to s2 aid, so m = 0.56 nh adds
* 2m to the resonant inductance and m to the degeneration without adding winding loss
kgs lg ls 0.7  ; stacked windings, 5.75:1 turns

* winding and interwinding capacitance
cp g1 g2 15f  ; interturn, gate winding
cs s1 s2 5f  ; interturn, source winding
cm1 g1 s1 20f  ; half the overlap at each end
cm2 g2 s2 20f

* substrate
coxp g1 xp 60f  ; gate winding oxide
csubp xp sub 10f
rsubp xp sub 400
coxs s1 xs 20f  ; source winding oxide
csubs xs sub 5f
rsubs xs sub 400
.ends
