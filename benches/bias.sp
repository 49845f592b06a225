gc_bias start-up with VDD12 ramps of 1 us and 10 us
* ----------------------------------------------------------------------------
* bias.sp -- bias start-up, settling and ready
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Instance a sees a 1 us ramp, instance b a 10 us ramp, both starting at
* 0.5 us, each through 1 Ohm into 100 nF. settle_us is zero when the core
* current is already inside its 5% band as VDD12 passes 95%, and inband_*
* gives the time from the start of the ramp.

vsrca srca 0 pwl(0 0 0.5u 0 1.5u {vdd})
rsrca srca vdda 1
cdeca vdda 0 100n
vsrcb srcb 0 pwl(0 0 0.5u 0 10.5u {vdd})
rsrcb srcb vddb 1
cdecb vddb 0 100n
vctl  vctl 0 3.0

* ----------------------------------------------------------------------------
* Blocks under test, supply pins metered
* ----------------------------------------------------------------------------

vrefs refs 0 {vref}
rrefa refs vrefa 10k
rrefb refs vrefb 10k
vmeta vdda pina 0
xbiasa pina 0 vrefa readya znaa zpa dlya vca gc_bias
vmetb vddb pinb 0
xbiasb pinb 0 vrefb readyb znb zpb dlyb vcb gc_bias

* ----------------------------------------------------------------------------
* Consumer diodes and ready loads
* ----------------------------------------------------------------------------

xlzna  znaa  znaa  vdda vdda sg13_lv_pmos w=5u l=2u
vmdlya dlyma dlya  0
xldlya dlyma dlyma vdda vdda sg13_lv_pmos w=5u l=2u
xlvca  vca   vca   vdda vdda sg13_lv_pmos w=5u l=2u
xlzpa  zpa   zpa   vctl vctl sg13_hv_pmos w=10u l=1u
xrlan  rlaa  readya 0    0    sg13_lv_nmos w=0.74u l=0.13u
xrlap  rlaa  readya vdda vdda sg13_lv_pmos w=1.12u l=0.13u
cwra   readya 0 20f

xlznb  znb   znb   vddb vddb sg13_lv_pmos w=5u l=2u
vmdlyb dlymb dlyb  0
xldlyb dlymb dlymb vddb vddb sg13_lv_pmos w=5u l=2u
xlvcb  vcb   vcb   vddb vddb sg13_lv_pmos w=5u l=2u
xlzpb  zpb   zpb   vctl vctl sg13_hv_pmos w=10u l=1u
xrlbn  rlbb  readyb 0    0    sg13_lv_nmos w=0.74u l=0.13u
xrlbp  rlbb  readyb vddb vddb sg13_lv_pmos w=1.12u l=0.13u
cwrb   readyb 0 20f

.option method=gear reltol=1e-4
.save v(srca) v(vdda) v(vddb) v(readya) v(readyb) i(vmdlya) i(vmdlyb) i(vmeta) i(vmetb)
.save v(xbiasa.kick) v(xbiasb.kick)
.save @n.xbiasa.xms3.nsg13_lv_nmos[ids] @n.xbiasb.xms3.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 2n 25u 0 10n

* ----------------------------------------------------------------------------
* Figures of each instance
* ----------------------------------------------------------------------------

meas tran vrail find v(srca) at=25u
let vhalf = vrail/2
let v95 = 0.95*vrail
meas tran t95a when v(vdda)=v95 rise=1
meas tran t95b when v(vddb)=v95 rise=1
meas tran ifina avg i(vmdlya) from=22u to=25u
meas tran ifinb avg i(vmdlyb) from=22u to=25u
let erra = abs(i(vmdlya)-ifina) - 0.05*ifina
let errb = abs(i(vmdlyb)-ifinb) - 0.05*ifinb
meas tran tlasta when erra=0 fall=last
meas tran tlastb when errb=0 fall=last
meas tran treadya when v(readya)=vhalf rise=1
meas tran treadyb when v(readyb)=vhalf rise=1
meas tran imaxa max i(vmdlya) from=t95a to=25u
meas tran imaxb max i(vmdlyb) from=t95b to=25u
meas tran rdya_early max v(readya) from=0 to=t95a
meas tran rdyb_early max v(readyb) from=0 to=t95b
meas tran idda avg i(vmeta) from=22u to=25u
meas tran iddb avg i(vmetb) from=22u to=25u
meas tran kicka avg @n.xbiasa.xms3.nsg13_lv_nmos[ids] from=22u to=25u
meas tran kickb avg @n.xbiasb.xms3.nsg13_lv_nmos[ids] from=22u to=25u

let settlea = tlasta - t95a
let settleb = tlastb - t95b
if settlea < 0
  let settlea = 0
end
if settleb < 0
  let settleb = 0
end

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------

let settle_us        = 1e6*max(settlea, settleb)
let settle_1us_us    = 1e6*settlea
let settle_10us_us   = 1e6*settleb
let ready_1us_us     = 1e6*(treadya - t95a)
let ready_10us_us    = 1e6*(treadyb - t95b)
let ready_us         = max(ready_1us_us, ready_10us_us)
let ready_early_v    = max(rdya_early, rdyb_early)
let core_ua          = 1e6*ifina
let overshoot_pct    = 100*(max(imaxa/ifina, imaxb/ifinb) - 1)
let idd_ua           = 1e6*idda
let startup_na       = 1e9*max(abs(kicka), abs(kickb))
let inband_1us_us    = 1e6*(tlasta - 0.5e-6)
let inband_10us_us   = 1e6*(tlastb - 0.5e-6)
echo "settle_us = $&settle_us"
echo "settle_1us_us = $&settle_1us_us"
echo "settle_10us_us = $&settle_10us_us"
echo "ready_us = $&ready_us"
echo "ready_1us_us = $&ready_1us_us"
echo "ready_10us_us = $&ready_10us_us"
echo "ready_early_v = $&ready_early_v"
echo "core_ua = $&core_ua"
echo "overshoot_pct = $&overshoot_pct"
echo "idd_ua = $&idd_ua"
echo "startup_na = $&startup_na"
echo "inband_1us_us = $&inband_1us_us"
echo "inband_10us_us = $&inband_10us_us"
.endc

.end
