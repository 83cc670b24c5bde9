tone_leakage: synthesizer tone that reaches the antenna port with the self-test off
.include spice/maavik_top.spice

vdd vdd_pin 0 {vdd}
.include benches/supply.inc
xdut vdd 0 rfin rfout tone st_en cmp_clk cmp_out maavik_top
xmixer rfout vdd 0 mixer_load
xcmp_load cmp_sense cmp_out vdd 0 sg13g2_buf_1
vst_en st_en 0 0
vcmp_clk cmp_clk 0 0

* the synthesizer's tone, 300 mv peak behind 50 ohm, and the antenna's 50 ohm
vtone tone_source 0 dc 0 ac 0.3
rtone tone_source tone 50
rant rfin 0 50

.control
ac lin 1 2.4g 2.4g
let low_dbm = 10*log10(mag(v(rfin))^2/(2*50)/1e-3)
ac lin 1 2.44g 2.44g
let centre_dbm = 10*log10(mag(v(rfin))^2/(2*50)/1e-3)
ac lin 1 2.4835g 2.4835g
let high_dbm = 10*log10(mag(v(rfin))^2/(2*50)/1e-3)
let leakage_2g400_dbm = real(ac1.low_dbm)
let leakage_2g440_dbm = real(ac2.centre_dbm)
let leakage_2g4835_dbm = real(high_dbm)
let tone_leakage_dbm = max(max(leakage_2g400_dbm, leakage_2g440_dbm), leakage_2g4835_dbm)
print leakage_2g400_dbm leakage_2g440_dbm leakage_2g4835_dbm tone_leakage_dbm
.endc
.end
