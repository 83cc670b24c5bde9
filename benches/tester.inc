* the whole circuit with its sequencer, driven by the tester and the synthesizer tone
xdut vdd 0 rfin rfout tone st_en cmp_clk cmp_out maavik_top
xmixer rfout vdd 0 mixer_load

* tester clock, 100 MHz unless the bench sets tester_period
* the verdict is latched 36 periods after the frame starts, and the run ends 0.2 periods later
.param tester_period=10n
.csparam tester_verdict={frame+36*tester_period}
.csparam tester_end={frame+36.2*tester_period}

* tester: 50 ohm drivers with 200 ps edges, opcode 8'hA5 after the start bit, the frame
* starting at the bench's parameter frame, the tone peak at its parameter tone_peak
vclk clk_source 0 pulse(0 {vdd} {tester_period/2} 200p 200p {tester_period/2-200p} {tester_period})
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 {1.2*tester_period} 0 {1.2*tester_period+200p} {vdd})
rrst rst_source rst_n 50
crst rst_n 0 20f
vsdi sdi_source 0 pwl(0 0 {frame+tester_period} 0 {frame+tester_period+200p} {vdd}
+ {frame+3*tester_period} {vdd} {frame+3*tester_period+200p} 0 {frame+4*tester_period} 0 {frame+4*tester_period+200p} {vdd}
+ {frame+5*tester_period} {vdd} {frame+5*tester_period+200p} 0 {frame+7*tester_period} 0 {frame+7*tester_period+200p} {vdd}
+ {frame+8*tester_period} {vdd} {frame+8*tester_period+200p} 0 {frame+9*tester_period} 0 {frame+9*tester_period+200p} {vdd}
+ {frame+10*tester_period} {vdd} {frame+10*tester_period+200p} 0)
rsdi sdi_source sdi 50
csdi sdi 0 20f

* synthesizer tone behind 50 ohm, starting with the start bit of the command
vtone tone_source 0 sin(0 {tone_peak} 2.44g {frame+tester_period})
rtone tone_source tone 50

* sequencer
* the input bridges switch at one threshold, because an x between in_low and in_high
* reaches icarus as an extra posedge on every clock
abridge_in [clk rst_n sdi cmp_out] [clk_d rst_n_d sdi_d cmp_out_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
asequencer [clk_d rst_n_d sdi_d cmp_out_d] [st_en_d cmp_clk_d pass_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/st_sequencer.vvp"] delay=50p
abridge_out [st_en_d cmp_clk_d pass_d done_d] [st_en cmp_clk pass_out done_out] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
