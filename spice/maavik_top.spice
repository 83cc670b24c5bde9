* maavik: receive path, bias and self-test, one level above the leaf blocks
.subckt maavik_top vdd vss rfin rfout tone st_en cmp_clk cmp_out

* logic drive into the analog blocks
xbuf_en st_en_buf st_en vdd vss sg13g2_buf_4
xbuf_clk cmp_clk_buf cmp_clk vdd vss sg13g2_buf_4

* receive path
* k is positive: the windings aid, so M adds to the degeneration and twice to the series resonance
* without adding winding loss
xxfmr rfin gate_in src vss vss xfmr
xcore vdd vss gate_in src rfout ibias_lna lna_core
xtank vdd rfout tank_ind
xbias vdd vss ibias_lna ibias_det lna_bias

* self-test
* the detectors stay biased, so that the reference check right after the command
* finds them settled. the lna-side detector reaches rfout only while st_en is high, because its
* cubic current held the lna's iip3 at -14.4 dbm, and the reference detector's switch stays on
xswitch vdd vss tone rfin ref st_en_buf st_switch
xdet_lna vdd vss rfout det_lna vdd ibias_det st_en_buf st_detector
xdet_ref vdd vss ref det_ref vdd ibias_det vdd st_detector
xcmp vdd vss det_lna det_ref cmp_clk_buf st_en_buf cmp_out st_comparator

* estimated wire loads
xw_rfin rfin vss cparasitic c=20f
xw_ibias ibias_lna vss cparasitic c=10f
xw_ibdet ibias_det vss cparasitic c=15f
xw_ref ref vss cparasitic c=5f
xw_detl det_lna vss cparasitic c=5f
xw_detr det_ref vss cparasitic c=5f
.ends maavik_top
