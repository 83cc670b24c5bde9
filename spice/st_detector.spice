* self-test squaring detector, common-gate pmos driven at its source
.subckt st_detector vdd vss in out en ibias

* enable
xmip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; light load on the en buffer
xmin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; mid-rail trip
xmen vb enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=4p ad=2p ps=10u pd=1u ; 5 mV drop at 20 uA
xmoff nd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; holds the sink mirror off
xmpu gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; pulls the detector gate to vdd while off

* bias current, mirrored from ibias and divided by ten
xmb nd ibias vb vdd sg13_lv_pmos w=4u l=1u ng=1 as=2p ad=2p ps=5u pd=5u ; 20 uA, wide for 0.7 % current mismatch
xmn1 nd nd vss vss sg13_lv_nmos w=10u l=8u ng=2 as=5p ad=2.5p ps=12u pd=1u ; long channel for low current mismatch
xmn2 gate nd vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; 2 uA into the replica

* replica sets the gate so the detector carries the same 2 uA
xrrep vdd srep vss rppd w=1u l=30.7u b=0 ; 8 kohm, copy of the source resistor
xmrep gate gate srep vdd sg13_lv_pmos w=40u l=1u ng=8 as=10p ad=12.5p ps=4u pd=15u ; 40 um2 weak inversion, twin of the detector

* detector, input coupled to the source
xcin in src cap_cmim w=16.3u l=16.3u ; 0.4 pf, 85 % of the input reaches the source
xrsrc vdd src vss rppd w=1u l=30.7u b=0 ; 8 kohm, gms*r near 0.6, 8 kohm input with the device
xmdet rect gate src vdd sg13_lv_pmos w=40u l=1u ng=8 as=10p ad=12.5p ps=4u pd=15u ; 40 um2 for 0.35 mV vt sigma, source on inner strips

* load and filter
xrload rect vss vss rppd w=0.5u l=241u b=0 ; 125 kohm, 0.21 V quiescent at 2 uA
xcload rect vss cap_cmim w=12.6u l=12.6u ; 0.24 pf, 30 ns with the load

* ripple filter
* the drain's overlap capacitance feeds a few mV of the rf input through to the
* first pole, and the two detectors see it at different phases, so a second pole strips it
xrfilt rect out vss rppd w=0.5u l=38.5u b=0 ; 20 kohm, no dc current into the comparator gate
xcfilt out vss cap_cmim w=14.1u l=14.1u ; 0.3 pf, 6 ns, ripple down by 90 at 2.44 ghz

* wire loads
xw1 src vss cparasitic c=10f
xw2 gate vss cparasitic c=10f
xw3 rect vss cparasitic c=10f
xw5 out vss cparasitic c=5f
xw4 nd vss cparasitic c=5f
.ends st_detector
