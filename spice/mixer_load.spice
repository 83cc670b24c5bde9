* receive mixer as a load, switches held on
.subckt mixer_load rf vdd vss

* i switch
xcci rf di cap_cmim w=30u l=30u  ; 1.35 pf, -j48 ohm against the 1 kohm branch
xsi di gi bbi vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; mixer-sized switch, on resistance small against 1 kohm
xrgi vdd gi vss rppd w=0.5u l=19u b=0  ; 10 kohm gate feed
xrbi bbi vss vss rppd w=2u l=7.5u b=0  ; baseband termination, 1 kohm
xcbi bbi vss cap_cmim w=7u l=7u  ; 74 ff baseband filter

* q switch
xccq rf dq cap_cmim w=30u l=30u  ; 1.35 pf, -j48 ohm against the 1 kohm branch
xsq dq gq bbq vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; mixer-sized switch, on resistance small against 1 kohm
xrgq vdd gq vss rppd w=0.5u l=19u b=0  ; 10 kohm gate feed
xrbq bbq vss vss rppd w=2u l=7.5u b=0  ; baseband termination, 1 kohm
xcbq bbq vss cap_cmim w=7u l=7u  ; 74 ff baseband filter
.ends
