gm/id and ft of sg13_lv_nmos at l=0.13u against current density

* 3 um fingers as in the lna devices
xm1 d g 0 0 sg13_lv_nmos w=30u l=0.13u ng=10 as=6.6p ad=5.7p ps=40.4u pd=33.8u
vd d 0 {vdd/2}
vg g 0 0.5

.control
save v(g) @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[cgg] @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgdol]
dc vg 0.25 1.1 0.01
let id = @n.xm1.nsg13_lv_nmos[ids]
let gm = @n.xm1.nsg13_lv_nmos[gm]
let cgg = @n.xm1.nsg13_lv_nmos[cgg] + @n.xm1.nsg13_lv_nmos[cgsol] + @n.xm1.nsg13_lv_nmos[cgdol]
let jd = id / 30
let gmid = gm / id
let ft = gm / (2 * pi * cgg)
let vgs = v(g)
set wr_singlescale
set wr_vecnames
wrdata gmid_sweep.txt vgs jd gmid ft

* m1 at 15.7 ua/um, m2 at 33 ua/um
meas dc m1_gm_id find gmid when jd=15.7e-6
meas dc m1_ft_hz find ft when jd=15.7e-6
meas dc m2_gm_id find gmid when jd=33e-6
meas dc m2_ft_hz find ft when jd=33e-6
.endc
.end
