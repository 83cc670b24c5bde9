top: whole circuit in transient, receive gain and then one self-test command
.include spice/maavik_top.spice
.include benches/tester.inc

vdd vdd_pin 0 {vdd}
.include benches/supply.inc
.param frame=50n
.param tone_peak=0.3

* antenna, -40 dBm available for 146 rf periods, then quiet before the frame starts
* the second sine cancels the first exactly, because it starts a whole number of periods later
vant_on ant_mid 0 sin(0 6.325m 2.44g 0)
vant_off ant ant_mid sin(0 -6.325m 2.44g 59.836066n)
rant ant rfin 50

* trapezoidal at 36 steps a period of the tone, as in the self-test verdict. At tt the receive
* gain read 0.035 db above a run at 60 steps and reltol 1e-4, and the run took 112,000 newton
* iterations and 109 s of cpu, where gear at reltol 1e-4 and 40 steps took 204,000 and 255 s
* (drawn blocks extracted)
.option method=trap reltol=1e-3 klu

.control
save v(rfin) v(rfout) v(cmp_clk) v(pass_out) v(done_out) v(vdd) v(xdut.det_lna) v(xdut.det_ref)
tran 10p $&tester_end 0 11.38p

* receive gain over 80 whole periods
let omega = 2*pi*2.44e9
let rfin_cos = v(rfin)*cos(omega*time)
let rfin_sin = v(rfin)*sin(omega*time)
let rfout_cos = v(rfout)*cos(omega*time)
let rfout_sin = v(rfout)*sin(omega*time)
meas tran in_c integ rfin_cos from=24.590164n to=57.377049n
meas tran in_s integ rfin_sin from=24.590164n to=57.377049n
meas tran out_c integ rfout_cos from=24.590164n to=57.377049n
meas tran out_s integ rfout_sin from=24.590164n to=57.377049n
let gain_db = 20*log10(sqrt(out_c^2 + out_s^2)/sqrt(in_c^2 + in_s^2))
print gain_db

* the reference check with the switch off, then the verdict
let detector_difference = v(xdut.det_lna) - v(xdut.det_ref)
meas tran t_check when v(cmp_clk)=0.6 rise=1
meas tran check_v find detector_difference at=$&t_check
meas tran t_strobe when v(cmp_clk)=0.6 rise=2
meas tran difference_v find detector_difference at=$&t_strobe
let cmp_check_mv = check_v*1e3
let cmp_difference_mv = difference_v*1e3
meas tran pass_v find v(pass_out) at=$&tester_verdict
meas tran done_v find v(done_out) at=$&tester_verdict
let pass = pass_v gt 0.5*v(vdd)[0]
let done = done_v gt 0.5*v(vdd)[0]
print cmp_check_mv cmp_difference_mv pass done
.endc
.end
