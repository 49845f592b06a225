gc_zcdp testbench: rectifier trip level, delay and pin currents
* ----------------------------------------------------------------------------
* zcdp.sp -- rectifier current comparator testbench
* ----------------------------------------------------------------------------
* Each release: VX flies to VCTL + 0.8 V (body diode), settles to VCTL + 100 mV
* (0.5 A in 193 mOhm at 2.0 V) and falls at 1.2 mV/ns through the trip, then
* swings to -0.8 V. A second release falls from VCTL + 110 mV to VCTL - 10 mV
* at 0.067 mV/ns for the static trip level. IB comes from a gc_bias of its own,
* so the bias current moves with the corner as it does in gc_top. Every pin
* of the 3.0 V comparator has its own meter.

.param vc1 = 3.0
.param vc2 = 2.0

* ----------------------------------------------------------------------------
* VCTL = 3.0 V, every pin metered
* ----------------------------------------------------------------------------
vctl1  vctl1  0      {vc1}
vmc1   vctl1  ctl1   0
vddm   vdd    vddd1  0
vdd    vdd    0      {vdd}
vx1    x1s    0      pwl(0 -6m 20n -6m 22n {vc1+0.8} 30n {vc1+0.8} 31n {vc1+0.1}
+                        124.33n {vc1-0.012} 126n -0.8 129n -0.8 130n -6m
+                        170n -6m 172n {vc1+0.8} 180n {vc1+0.8} 181n {vc1+0.11}
+                        1981n {vc1-0.01} 1982n -0.8 1985n -0.8 1986n -6m)
rx1    x1s    x1     1
vmx1   x1     xs1    0
xb1    vdd    0      rdy1  vdd   ib1n  vdd   vdd   gc_bias
vmi1   ib1    ib1n   0
vms1   vss1   0      0
xd1    xs1    ctl1   pon1   ib1   vddd1  vss1  gc_zcdp
xl1    nl1    pon1   vdd    0     sg13g2_buf_1
cl1    pon1   0      100f  $ wire

* ----------------------------------------------------------------------------
* VCTL = 2.0 V
* ----------------------------------------------------------------------------
vctl2  ctl2   0      {vc2}
vx2    x2s    0      pwl(0 -6m 20n -6m 22n {vc2+0.8} 30n {vc2+0.8} 31n {vc2+0.1}
+                        124.33n {vc2-0.012} 126n -0.8 129n -0.8 130n -6m
+                        170n -6m 172n {vc2+0.8} 180n {vc2+0.8} 181n {vc2+0.11}
+                        1981n {vc2-0.01} 1982n -0.8 1985n -0.8 1986n -6m)
rx2    x2s    xs2    1
xb2    vdd    0      rdy2  vdd   ib2   vdd   vdd   gc_bias
xd2    xs2    ctl2   pon2   ib2   vdd    0     gc_zcdp
xl2    nl2    pon2   vdd    0     sg13g2_buf_1
cl2    pon2   0      100f  $ wire

* ----------------------------------------------------------------------------
* gc_rectp on resistance at 150 mA, gate at VSS, for the trip in mA
* ----------------------------------------------------------------------------
vro1   ro1    0      {vc1}
iro1   0      rd1    0.15
xro1   rd1    0      ro1   gc_rectp
vro2   ro2    0      {vc2}
iro2   0      rd2    0.15
xro2   rd2    0      ro2   gc_rectp

.csparam vc1 = {vc1}
.csparam vc2 = {vc2}
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(rd1) v(rd2) v(pon1) v(pon2) v(xs1) v(xs2) v(xd1.xr) v(xd2.xr) i(vx2) i(vmc1) i(vddm) i(vmx1) i(vmi1) i(vms1)
tran 20p 2000n 0 0.2n

* static trip at 0.067 mV/ns, VXS - VCTL when PON falls
let ts1 = 0
let ts2 = 0
meas tran ts1 when v(pon1)=0.6 fall=2
meas tran ts2 when v(pon2)=0.6 fall=2
let trip1_mv = (0.11 - 0.12*(ts1 - 181n)/1800n)*1e3
let trip2_mv = (0.11 - 0.12*(ts2 - 181n)/1800n)*1e3
echo "trip_mv = $&trip1_mv"
echo "trip_2v_mv = $&trip2_mv"
* trip in rectifier current, against gc_rectp itself
let vr1 = 0
let vr2 = 0
meas tran vr1 avg v(rd1) from=100n to=150n
meas tran vr2 avg v(rd2) from=100n to=150n
let rect_mohm = (vr1 - vc1)/0.15*1e3
let rect_2v_mohm = (vr2 - vc2)/0.15*1e3
echo "rect_ron_mohm = $&rect_mohm"
echo "rect_ron_2v_mohm = $&rect_2v_mohm"
let trip_ma = trip1_mv/rect_mohm*1e3
let trip_2v_ma = trip2_mv/rect_2v_mohm*1e3
echo "trip_ma = $&trip_ma"
echo "trip_2v_ma = $&trip_2v_ma"

* the replica scaled to the rectifier (48 mm against 1.2 um) at the trip
let rrep = 0
let irep = 0
let vrep = v(xs1) - v(xd1.xr)
let ixs = i(vmx1)
meas tran rrep find vrep at=$&ts1
meas tran irep find ixs at=$&ts1
let ron_mohm = rrep/irep/40000*1e3
let trip_rep_ma = trip1_mv/ron_mohm*1e3
echo "replica_ron_mohm = $&ron_mohm"
echo "trip_replica_ma = $&trip_rep_ma"
let rrep2 = 0
let irep2 = 0
let vrep2 = v(xs2) - v(xd2.xr)
let ixs2 = -i(vx2)
meas tran rrep2 find vrep2 at=$&ts2
meas tran irep2 find ixs2 at=$&ts2
let ron2_mohm = rrep2/irep2/40000*1e3
let trip_rep2_ma = trip2_mv/ron2_mohm*1e3
echo "replica_ron_2v_mohm = $&ron2_mohm"
echo "trip_replica_2v_ma = $&trip_rep2_ma"

* delay on the 1.2 mV/ns ramp, from the static trip
let tf1 = 0
let tf2 = 0
meas tran tf1 when v(pon1)=0.6 fall=1
meas tran tf2 when v(pon2)=0.6 fall=1
let tx1 = 31n + (0.1 - trip1_mv*1e-3)/1.2e6
let tx2 = 31n + (0.1 - trip2_mv*1e-3)/1.2e6
let d1_ns = (tf1 - tx1)*1e9
let d2_ns = (tf2 - tx2)*1e9
echo "delay_ns = $&d1_ns"
echo "delay_2v_ns = $&d2_ns"

* turn-on, from VXS passing VCTL on its way up to PON rising
let tr1 = 0
let tr2 = 0
meas tran tr1 when v(pon1)=0.6 rise=1
meas tran tr2 when v(pon2)=0.6 rise=1
let on1_ns = (tr1 - 20n - 2n*(vc1+0.006)/(vc1+0.806))*1e9
let on2_ns = (tr2 - 20n - 2n*(vc2+0.006)/(vc2+0.806))*1e9
echo "turn_on_ns = $&on1_ns"
echo "turn_on_2v_ns = $&on2_ns"

* PON low while VX sits near 0 V
let pz = 1.2
meas tran pz max v(pon1) from=131n to=170n
let pz_v = pz
echo "pon_max_vx_low_v = $&pz_v"

* pin currents over the whole run (finding 7)
meas tran i_ctl avg i(vmc1) from=0 to=2000n
meas tran i_dd avg i(vddm) from=0 to=2000n
meas tran i_xs avg i(vmx1) from=0 to=2000n
meas tran i_ib avg i(vmi1) from=0 to=2000n
meas tran i_ss avg i(vms1) from=0 to=2000n
let vctl_ua = i_ctl*1e6
let vdd12_ua = i_dd*1e6
let vxs_ua = i_xs*1e6
let ib_ua = -i_ib*1e6
let vss_ua = -i_ss*1e6
let total_ua = vctl_ua + vdd12_ua + vxs_ua
let sum_err_ua = vctl_ua + vdd12_ua + vxs_ua + ib_ua + vss_ua
echo "vctl_ua = $&vctl_ua"
echo "vdd12_ua = $&vdd12_ua"
echo "vxs_ua = $&vxs_ua"
echo "ib_ua = $&ib_ua"
echo "vss_ua = $&vss_ua"
echo "supply_total_ua = $&total_ua"
echo "sum_error_ua = $&sum_err_ua"
.endc

.end
