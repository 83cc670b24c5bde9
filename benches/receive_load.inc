* the blocks around the receive path in every small-signal bench
xdut vdd 0 rfin rfout tone st_en cmp_clk cmp_out maavik_top
xmixer rfout vdd 0 mixer_load
xcmp_load cmp_sense cmp_out vdd 0 sg13g2_buf_1
rtone tone 0 50
vst_en st_en 0 0
vcmp_clk cmp_clk 0 0
