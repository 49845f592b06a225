gc_dly testbench: release delay at 6.78 MHz and after a 30 ns low time
* ----------------------------------------------------------------------------
* dly.sp -- release delay testbench
* ----------------------------------------------------------------------------
* ZC comes through a kit buffer: three 6.78 MHz cycles, then one period of
* 117.5 ns high and only 30 ns low. FIRE drives a kit cell and 50 fF. The first
* rise has no measured period behind it and is not counted.

vdd   vdd   0    {vdd}
vsrc  zcs   0    pwl(0 0 10n 0 10.5n {vdd} 83.75n {vdd} 84.25n 0
+                    157.5n 0 158n {vdd} 231.25n {vdd} 231.75n 0
+                    305n 0 305.5n {vdd} 422.5n {vdd} 423n 0
+                    452.5n 0 453n {vdd} 526.25n {vdd} 526.75n 0)
xdrv  zc    zcs  vdd  0 sg13g2_buf_1
czc   zc    0    5f  $ wire
ib    ibn   0    5u
xd    zc    fire ibn  vdd 0 gc_dly
xl    firel fire vdd  0 sg13g2_buf_1
cl    fire  0    50f  $ wire

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(zc) v(fire) i(vdd) i(ib)
tran 20p 560n 0 0.2n

meas tran d2 trig v(zc) val=0.6 rise=2 targ v(fire) val=0.6 rise=1 td=150n
meas tran d3 trig v(zc) val=0.6 rise=3 targ v(fire) val=0.6 rise=1 td=300n
meas tran d4 trig v(zc) val=0.6 rise=4 targ v(fire) val=0.6 rise=1 td=450n
let d_ns = d3*1e9
let d_prev_ns = d2*1e9
let d_short_ns = d4*1e9
echo "delay_ns = $&d_ns"
echo "delay_previous_ns = $&d_prev_ns"
echo "delay_after_30ns_low_ns = $&d_short_ns"

* FIRE must stay low while ZC is low
meas tran fire_low max v(fire) from=86n to=157n
let fl = fire_low
echo "fire_max_zc_low_v = $&fl"

* three whole cycles, ZC high half the time
meas tran i_vdd avg i(vdd) from=10n to=452.5n
let vdd_ua = -i_vdd*1e6
let net_ua = vdd_ua - 5
echo "vdd12_ua = $&vdd_ua"
echo "vdd12_less_ib_ua = $&net_ua"
.endc

.end
