* self-test squaring detector, common-gate pmos driven at its source
.subckt st_detector vdd vss in out en ibias sense

* enable
* holding one detector off also pulls the shared gate line through xrg, so both enables
* must be driven together
xmpu gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the detector gate to vdd while off

* gate from the shared bias line
* both detectors take their gate from one replica in lna_bias, so no mirror of their own
* adds to the pair's offset, and the decap holds the gate still at rf so the whole input
* swing appears across the source
* the decap returns to vss, because a gate that followed vdd took off the supply's rf ripple,
* which is in phase with rfout, and made the threshold drift with the supply impedance
xrg ibias gate vss rppd w=0.5u l=19.2u b=0 ; 10 kohm, 20 ns with xcg so the gate is back before the verdict
xcg gate vss cap_cmim w=36.8u l=36.8u ; 2 pf, keeps the drain step's miller kick on the gate near 1 mv

* input switch, on while sense is high
* the lna-side detector's cubic current returns into rfout and held the lna's iip3 at -14.4 dbm,
* so it is cut off from rfout outside the test. both sides of the switch sit at vdd through the
* dc block and their own resistors, because the reference input has no dc level near vdd
xcdc in sw_in cap_cmim w=52u l=52u ; 4 pf dc block, -j16 ohm, 5% of the drive lost against 0.2 pf
xrsw_in vdd sw_in vss rppd w=0.5u l=95u b=0 ; 50 kohm, no dc current
xmsw sw_out sw_gate sw_in vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 65 to 140 ohm on, some 7% of detector slope at ff_hot
xrsw_out vdd sw_out vss rppd w=0.5u l=95u b=0 ; 50 kohm, no dc current
xmsn_p sw_gate sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate driver
xmsn_n sw_gate sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate driver
* the decap holds the switch gate at rf, because through the driver's output resistance a gate
* that followed the channel made a lossy shunt that read the two detectors differently
xcsw sw_gate vss cap_cmim w=26u l=26u ; 1 pf, 65 ohm at 2.44 ghz

* stand-in load, on while the detector is cut off
* the detector's input holds 0.1 pf and 3 to 4 kohm that retune the tank. without a stand-in
* the gain moved by -0.8 to +0.7 db between receive and test over the corners, and with it by
* -0.06 to +0.09 db
xmld ld_in ld_gate sw_in vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; as xmsw
xrld vdd ld_in vss rppd w=0.5u l=95u b=0 ; 50 kohm, no dc current
xcld ld_in vss cap_cmim w=6.7u l=6.7u ; 69 ff, the detector input's susceptance behind its switch
xmln_p ld_gate sw_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate driver
xmln_n ld_gate sw_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate driver
xcldg ld_gate vss cap_cmim w=26u l=26u ; 1 pf, as xcsw

* detector, input coupled to the source
xcin sw_out src cap_cmim w=11.5u l=11.5u ; 0.2 pf, the coupling that sets the detector's drive
xrsrc vdd src vss rppd w=1u l=30.7u b=0 ; 8 kohm, gms*r near 0.6, five times the replica's 1.6 kohm at a fifth of its current
xmdet rect gate src vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u ; 40 um2 for 0.35 mV vt sigma, 2 uA in weak inversion

* load and filter
xrload rect vss vss rppd w=0.5u l=241u b=0 ; 125 kohm, 0.25 V quiescent at 2 uA
xcload rect vss cap_cmim w=7u l=7u ; 75 ff, first pole near 29 ns with the comparator and filter behind it

* ripple filter
* rf on the input reaches the first pole through the device's own capacitance, and the two
* detectors see it at different phases, so a second pole strips it
xrfilt rect out vss rppd w=0.5u l=115u b=0 ; 60 kohm, no dc current into the comparator gate
xcfilt out vss cap_cmim w=5u l=5u ; 37 ff, 6 ns with the comparator input, ripple down by 80 at 2.44 ghz

* wire loads
xw1 src vss cparasitic c=10f
xw2 gate vss cparasitic c=10f
xw3 rect vss cparasitic c=10f
xw4 out vss cparasitic c=5f
xw5 sw_out vss cparasitic c=5f
xw6 sw_gate vss cparasitic c=5f
xw7 ld_in vss cparasitic c=5f
xw8 ld_gate vss cparasitic c=5f
.ends st_detector
