comparator_offset: trip point of the comparator, with the reference-check offset on or off
.param check=1
.param source_ohm=60k

vdd vdd 0 {vdd}

* inputs ramp from -20 to +5 mv across 60 strobes, behind the detector filter's 60 kohm,
* with strobes 50 ns apart so that each kick has died before the next. The latch comes out of
* the operating point undecided and may settle high before the first strobe, so the trip is
* looked for from 20 ns on
vcm cm 0 0.25
vd plus cm pwl(0 -10m 3u 2.5m)
ed minus cm plus cm -1
rp plus inp {source_ohm}
rn minus inn {source_ohm}
cp inp 0 42f
cn inn 0 42f
vclk clk_source 0 pulse(0 {vdd} 25n 200p 200p 4.8n 50n)
xbuf_clk clk clk_source vdd 0 sg13g2_buf_4
ven en_source 0 {vdd*(1-check)}
xbuf_en st_en en_source vdd 0 sg13g2_buf_4
xcmp vdd 0 inp inn clk st_en out st_comparator
xload sense out vdd 0 sg13g2_buf_1

.control
tran 20p 3u
let difference = v(plus) - v(minus)
meas tran t_trip when v(out)=0.6 rise=1 td=20n
meas tran trip_v find difference at=t_trip
let trip_mv = trip_v*1e3
print trip_mv
.endc
.end
