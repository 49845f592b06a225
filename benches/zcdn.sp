gc_zcdn testbench: trip points, ramp delays, current and recovery
* ----------------------------------------------------------------------------
* zcdn.sp -- switch zero-crossing comparator testbench
* ----------------------------------------------------------------------------
* Every input is the VX node of a 25 mOhm switch, modelled as a source behind
* 1 Ohm. Each comparator has its own 5 uA bias sink and its next-stage load.

* ----------------------------------------------------------------------------
* Static trip points, 0.02 mV/ns triangle
* ----------------------------------------------------------------------------
vdds  vdds 0   {vdd}
vxs   xs0  0   pwl(0 -4m 400n 4m 800n -4m)
rxs   xs0  xs  1
ibs   ibs  0   5u
xs    xs   zcs ibs vdds 0 gc_zcdn
xls   nls  zcs vdds 0 sg13g2_buf_1
cls   zcs  0   100f  $ wire

* ----------------------------------------------------------------------------
* Ramps through zero at 0.25, 0.5 and 1 mV/ns, rising then falling
* ----------------------------------------------------------------------------
vdd   vdd  0   {vdd}

vx1   xa0  0   pwl(0 -10m 40n 0 80n 10m 200n 10m 240n 0 280n -10m)
rx1   xa0  xa  1
iba   iba  0   5u
xa    xa   zca iba vdd 0 gc_zcdn
xla   nla  zca vdd 0 sg13g2_buf_1
cla   zca  0   100f  $ wire

vx2   xb0  0   pwl(0 -10m 20n 0 40n 10m 200n 10m 220n 0 240n -10m)
rx2   xb0  xb  1
ibb   ibb  0   5u
xb    xb   zcb ibb vdd 0 gc_zcdn
xlb   nlb  zcb vdd 0 sg13g2_buf_1
clb   zcb  0   100f  $ wire

vx3   xc0  0   pwl(0 -10m 10n 0 20n 10m 200n 10m 210n 0 220n -10m)
rx3   xc0  xc  1
ibc   ibc  0   5u
xc    xc   zcc ibc vdd 0 gc_zcdn
xlc   nlc  zcc vdd 0 sg13g2_buf_1
clc   zcc  0   100f  $ wire

* ----------------------------------------------------------------------------
* Release: slow zero, VX at 4 V then 3 V, body diode at -0.8 V, slow zero
* ----------------------------------------------------------------------------
* VX leaves -0.8 V at 306 ns and the next rising zero is at 381 ns.
vx4   xd0  0   pwl(0 -10m 20n 0 30n 5m 32n 4 42n 4 44n 3 300n 3 302n -0.8
+                  305n -0.8 306n -6m 343n -10m 361n -10m 381n 0 401n 10m)
rx4   xd0  xd  1
ibd   ibd  0   5u
xd    xd   zcd ibd vdd 0 gc_zcdn
xld   nld  zcd vdd 0 sg13g2_buf_1
cld   zcd  0   100f  $ wire

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(zcs) v(zca) v(zcb) v(zcc) v(zcd) v(xd) i(vdds) i(vxs)
tran 20p 800n 0 0.1n

meas tran t_up when v(zcs)=0.6 rise=1
meas tran t_dn when v(zcs)=0.6 fall=1
let up_mv = (-4m + 0.02e6*t_up)*1e3
let dn_mv = (4m - 0.02e6*(t_dn - 400n))*1e3
let hys_mv = up_mv - dn_mv
let off_mv = (up_mv + dn_mv)/2
echo "trip_up_mv = $&up_mv"
echo "trip_down_mv = $&dn_mv"
echo "hysteresis_mv = $&hys_mv"
echo "offset_mv = $&off_mv"

meas tran ra when v(zca)=0.6 rise=1
meas tran fa when v(zca)=0.6 fall=1
meas tran rb when v(zcb)=0.6 rise=1
meas tran fb when v(zcb)=0.6 fall=1
meas tran rc when v(zcc)=0.6 rise=1
meas tran fc when v(zcc)=0.6 fall=1
let d_ns = (rb - 20n)*1e9
let d_rise_025 = (ra - 40n)*1e9
let d_rise_1 = (rc - 10n)*1e9
let d_fall_025 = (fa - 240n)*1e9
let d_fall_05 = (fb - 220n)*1e9
let d_fall_1 = (fc - 210n)*1e9
echo "delay_ns = $&d_ns"
echo "delay_rise_025_ns = $&d_rise_025"
echo "delay_rise_1_ns = $&d_rise_1"
echo "delay_fall_025_ns = $&d_fall_025"
echo "delay_fall_05_ns = $&d_fall_05"
echo "delay_fall_1_ns = $&d_fall_1"

* mean current over whole triangle, ZC high about half of it
meas tran i_vdd avg i(vdds) from=0 to=800n
meas tran i_vxs avg i(vxs) from=0 to=800n
let vdd_ua = -i_vdd*1e6
let vxs_ua = -i_vxs*1e6
let sum_ua = vdd_ua + vxs_ua
echo "vdd12_ua = $&vdd_ua"
echo "vxs_ua = $&vxs_ua"
echo "vdd12_vxs_sum_ua = $&sum_ua"

* release sequence
meas tran zc_high min v(zcd) from=33n to=300n
meas tran zc_diode max v(zcd) from=303n to=305n
meas tran tfd when v(zcd)=0.6 fall=1
meas tran trd when v(zcd)=0.6 rise=2
let hi_v = zc_high
let lo_v = zc_diode
let fall_ns = (tfd - 301.58n)*1e9
let rec_ns = (trd - 381n)*1e9
echo "zc_min_vx_high_v = $&hi_v"
echo "zc_max_vx_diode_v = $&lo_v"
echo "fall_after_release_ns = $&fall_ns"
echo "recovery_delay_ns = $&rec_ns"
.endc

.end
