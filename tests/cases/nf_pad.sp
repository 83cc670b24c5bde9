matched 4:1 resistive pad, 6.02 dB of loss, for the noise figure measurement
vant ant 0 dc 0 ac 1
rant ant rfin 50 noisy=0
r1 rfin mid 16.6667
r2 mid 0 66.6667
r3 mid rfout 16.6667
rload rfout 0 50 noisy=0
.control
noise v(rfout) vant lin 5 2.4g 2.4835g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
