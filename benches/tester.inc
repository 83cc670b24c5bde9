* the whole circuit with its sequencer, driven by a 100 MHz tester and the synthesizer tone
xdut vdd 0 rfin rfout tone st_en cmp_clk cmp_out maavik_top
xmixer rfout vdd 0 mixer_load

* tester: 50 ohm drivers with 200 ps edges, opcode 8'hA5 after the start bit, the frame
* starting at the bench's parameter frame, the tone peak at its parameter tone_peak
vclk clk_source 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 12n 0 12.2n {vdd})
rrst rst_source rst_n 50
crst rst_n 0 20f
vsdi sdi_source 0 pwl(0 0 {frame+10n} 0 {frame+10.2n} {vdd} {frame+30n} {vdd} {frame+30.2n} 0
+ {frame+40n} 0 {frame+40.2n} {vdd} {frame+50n} {vdd} {frame+50.2n} 0 {frame+70n} 0 {frame+70.2n} {vdd}
+ {frame+80n} {vdd} {frame+80.2n} 0 {frame+90n} 0 {frame+90.2n} {vdd} {frame+100n} {vdd} {frame+100.2n} 0)
rsdi sdi_source sdi 50
csdi sdi 0 20f

* synthesizer tone behind 50 ohm, starting with the start bit of the command
vtone tone_source 0 sin(0 {tone_peak} 2.44g {frame+10n})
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
