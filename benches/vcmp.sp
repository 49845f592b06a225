gc_vcmp trip points, hysteresis, delay and current
* ----------------------------------------------------------------------------
* vcmp.sp -- VOUT comparator thresholds and delay
* ----------------------------------------------------------------------------

.param vlow  = 0.990
.param vmid  = 1.000
.param vhigh = 1.010
.param vrange = 1.500

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vsrc  src 0 pwl(0 0 0.5u 0 1.5u {vdd})
rsrc  src vdd 1
cdec  vdd 0 100n
xbias vdd 0 vrefp ready ibzn ibzp ibdly ibvc gc_bias
vctl  vctl 0 3.0
xlzn  ibzn  ibzn  vdd  vdd  sg13_lv_pmos w=5u  l=2u
xldly ibdly ibdly vdd  vdd  sg13_lv_pmos w=5u  l=2u
xlzp  ibzp  ibzp  vctl vctl sg13_hv_pmos w=10u l=1u

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The first run sweeps VFB slowly through both thresholds (2 mV/us). The
* second starts from the middle of the measured band and steps 5 mV beyond
* each threshold. It then holds VFB at 1.5 V for 5 us, as it sits after
* RANGE falls from 3.0 V to 2.0 V, and repeats both steps.

vfbs  fbs 0 pwl(0 1.02 5u 1.02 25u 0.98 45u 1.02
+               46u 1.02 47u {vmid} 50u {vmid} 50.001u {vlow}
+               55u {vlow} 56u {vmid} 60u {vmid} 60.001u {vhigh} 65u {vhigh}
+               66u {vhigh} 66.02u {vrange} 71u {vrange} 72u {vmid}
+               75u {vmid} 75.001u {vlow} 80u {vlow} 81u {vmid}
+               85u {vmid} 85.001u {vhigh} 90u {vhigh})
rfb   fbs vfb 10k
vrefs refs 0 {vref}
vmref refs refm 0
rref  refm vrefp 10k

* ----------------------------------------------------------------------------
* Block under test and its load
* ----------------------------------------------------------------------------

vmdd  vdd vddc 0
xcmp  vfb vrefp low ibvc vddc 0 gc_vcmp
xldn  lowb low 0   0   sg13_lv_nmos w=0.74u l=0.13u
xldp  lowb low vdd vdd sg13_lv_pmos w=1.12u l=0.13u
cwl   low 0 50f

.option method=gear reltol=1e-4
.save v(vfb) v(low) v(src) v(refs) v(vrefp) i(vmdd) i(vmref) v(ready)
+     v(xcmp.tail) v(xcmp.vnb) v(xcmp.f1)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Run 1: thresholds
* ----------------------------------------------------------------------------
* A failed measure keeps its last value, and run 2 steps from the
* thresholds of run 1, so every measure is checked before it is used.

tran 2n 45u 0 20n
meas tran vrail find v(src) at=4u
let vhalf = vrail/2
meas tran tup when v(low)=vhalf rise=1 from=5u
meas tran tdn when v(low)=vhalf fall=1 from=25u
meas tran vtrlo find v(vfb) at=tup
meas tran vtrhi find v(vfb) at=tdn
meas tran ilow avg i(vmdd) from=20u to=24u
meas tran ihigh avg i(vmdd) from=40u to=44u
meas tran vref_v find v(refs) at=4u
let ok = 0
let ok = 1 + 0*(vrail + tup + tdn + vtrlo + vtrhi + ilow + ihigh + vref_v)
if ok = 0
  echo "ERROR: run 1 gave no thresholds"
  quit 1
end
let trip_lo_pct   = 100*(vtrlo/vref_v - 1)
let trip_hi_pct   = 100*(vtrhi/vref_v - 1)
let hysteresis_mv = 1000*(vtrhi - vtrlo)
let offset_mv     = 1000*((vtrhi + vtrlo)/2 - vref_v)
let current_ua    = 1e6*max(ilow, ihigh)
let steplo = vtrlo - 0.005
let stephi = vtrhi + 0.005
let stepmid = (vtrlo + vtrhi)/2
echo "trip_lo_pct = $&trip_lo_pct"
echo "trip_hi_pct = $&trip_hi_pct"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "current_ua = $&current_ua"

* ----------------------------------------------------------------------------
* Run 2: delay, VFB at 1.5 V, delay again
* ----------------------------------------------------------------------------
* No lv device has a terminal on VFB. The lv tail source xmnt is the one
* that follows VFB, so its terminals are reported too.

alterparam vlow  = $&steplo
alterparam vhigh = $&stephi
alterparam vmid  = $&stepmid
reset
tran 0.1n 90u 48u 2n
meas tran vrail find v(src) at=49u
let vhalf = vrail/2
meas tran trise when v(low)=vhalf rise=1 from=50u
meas tran tfall when v(low)=vhalf fall=1 from=60u
meas tran qref integ i(vmref) from=59.9u to=60.3u
let ok = 0
let ok = 1 + 0*(vrail + trise + tfall + qref)
if ok = 0
  echo "ERROR: run 2 gave no delay"
  quit 1
end
let delay_rise_ns = 1e9*(trise - 50.0005e-6)
let delay_fall_ns = 1e9*(tfall - 60.0005e-6)
let delay_ns      = max(delay_rise_ns, delay_fall_ns)
let vref_charge_fc = 1e15*abs(qref)
echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "vref_charge_fc = $&vref_charge_fc"

let pair_gs = v(vfb) - v(xcmp.tail)
let pair_gd = v(vfb) - v(xcmp.f1)
let tail_gd = v(xcmp.tail) - v(xcmp.vnb)
meas tran vfb_hold find v(vfb) at=71u
meas tran low_hold max v(low) from=66u to=72u
meas tran gs_hold max pair_gs from=66u to=72u
meas tran gd_hold max pair_gd from=66u to=72u
meas tran tail_hold max v(xcmp.tail) from=66u to=72u
meas tran tailg_hold max tail_gd from=66u to=72u
meas tran vnb_hold max v(xcmp.vnb) from=66u to=72u
meas tran low_back max v(low) from=72u to=75u
meas tran trise2 when v(low)=vhalf rise=1 from=75u
meas tran tfall2 when v(low)=vhalf fall=1 from=85u
let ok = 0
let ok = 1 + 0*(vfb_hold + low_hold + gs_hold + gd_hold + tail_hold
+               + tailg_hold + vnb_hold + low_back + trise2 + tfall2)
if ok = 0
  echo "ERROR: the 1.5 V case gave no figures"
  quit 1
end
let vfb_1v5_low      = (low_hold gt vhalf) + (low_back gt vhalf)
let vfb_1v5_lv_max_v = 0
let vfb_1v5_tail_lv_max_v = max(max(tail_hold, abs(tailg_hold)), vnb_hold)
let vfb_1v5_hv_max_v = max(max(vfb_hold, gs_hold), gd_hold)
let vfb_1v5_delay_rise_ns = 1e9*(trise2 - 75.0005e-6)
let vfb_1v5_delay_fall_ns = 1e9*(tfall2 - 85.0005e-6)
echo "vfb_1v5_v = $&vfb_hold"
echo "vfb_1v5_low = $&vfb_1v5_low"
echo "vfb_1v5_lv_max_v = $&vfb_1v5_lv_max_v"
echo "vfb_1v5_tail_lv_max_v = $&vfb_1v5_tail_lv_max_v"
echo "vfb_1v5_hv_max_v = $&vfb_1v5_hv_max_v"
echo "vfb_1v5_delay_rise_ns = $&vfb_1v5_delay_rise_ns"
echo "vfb_1v5_delay_fall_ns = $&vfb_1v5_delay_fall_ns"
.endc

.end
