gc_vcmp trip points, hysteresis, delay and current
* ----------------------------------------------------------------------------
* vcmp.sp -- VOUT comparator thresholds and delay
* ----------------------------------------------------------------------------

.param vlow  = 0.990
.param vmid  = 1.000
.param vhigh = 1.010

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
* each threshold.

vfbs  fbs 0 pwl(0 1.02 5u 1.02 25u 0.98 45u 1.02
+               46u 1.02 47u {vmid} 50u {vmid} 50.001u {vlow}
+               55u {vlow} 56u {vmid} 60u {vmid} 60.001u {vhigh} 65u {vhigh})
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

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Run 1: thresholds
* ----------------------------------------------------------------------------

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
* Run 2: delay 5 mV beyond each threshold
* ----------------------------------------------------------------------------

alterparam vlow  = $&steplo
alterparam vhigh = $&stephi
alterparam vmid  = $&stepmid
reset
tran 0.1n 65u 48u 2n
meas tran vrail find v(src) at=49u
let vhalf = vrail/2
meas tran trise when v(low)=vhalf rise=1 from=50u
meas tran tfall when v(low)=vhalf fall=1 from=60u
meas tran qref integ i(vmref) from=59.9u to=60.3u
let delay_rise_ns = 1e9*(trise - 50.0005e-6)
let delay_fall_ns = 1e9*(tfall - 60.0005e-6)
let delay_ns      = max(delay_rise_ns, delay_fall_ns)
let vref_charge_fc = 1e15*abs(qref)

echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "vref_charge_fc = $&vref_charge_fc"
.endc

.end
