detector_noise: noise across the comparator inputs with the switch on and no tone
.include spice/maavik_top.spice

vdd vdd_pin 0 {vdd}
.include benches/supply.inc
xdut vdd 0 rfin rfout tone st_en cmp_clk cmp_out maavik_top
xmixer rfout vdd 0 mixer_load
xcmp_load cmp_sense cmp_out vdd 0 sg13g2_buf_1
vant ant 0 dc 0 ac 1
rant ant rfin 50
rtone tone 0 50
vst_en st_en 0 {vdd}
vcmp_clk cmp_clk 0 0

.control
* everything the detectors pass lies well under 10 ghz, and the pair's flicker
* noise below 1 khz is common to both strobes of one test
noise v(xdut.det_lna, xdut.det_ref) vant dec 20 1k 10g
setplot noise1
wrdata detector_noise.txt onoise_spectrum
setplot noise2
let detector_noise_uv = onoise_total*1e6
print detector_noise_uv
.endc
.end
