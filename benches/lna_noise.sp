lna_noise: noise figure with the self-test switch off
.include spice/maavik_top.spice
.include benches/receive_load.inc

* the source resistor is noiseless, its own share is taken at 290 K in the post script
vdd vdd_pin 0 {vdd}
.include benches/supply.inc
vant ant 0 dc 0 ac 1
rant ant rfin 50 noisy=0

.control
noise v(rfout) vant lin 18 2.4g 2.4835g
setplot noise1
wrdata noise.txt inoise_spectrum

* datasheet curve, wider than the band
noise v(rfout) vant lin 91 2.0g 2.9g
setplot noise3
wrdata noise_wide.txt inoise_spectrum
.endc
.end
