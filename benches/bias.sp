gc_bias start-up with VDD12 ramps of 1 us to 1 ms
* ----------------------------------------------------------------------------
* bias.sp -- bias start-up, settling and ready
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Instances a to d see ramps of 1 us, 10 us, 100 us and 1 ms, all starting
* at 0.5 us, each through 1 Ohm into 100 nF. settle_us is zero when the core
* current is already inside its 5% band as VDD12 passes 95%, and inband_*
* gives the time from the start of the ramp.

vsrca srca 0 pwl(0 0 0.5u 0 1.5u {vdd})
rsrca srca vdda 1
cdeca vdda 0 100n
vsrcb srcb 0 pwl(0 0 0.5u 0 10.5u {vdd})
rsrcb srcb vddb 1
cdecb vddb 0 100n
vsrcc srcc 0 pwl(0 0 0.5u 0 100.5u {vdd})
rsrcc srcc vddc 1
cdecc vddc 0 100n
vsrcd srcd 0 pwl(0 0 0.5u 0 1000.5u {vdd})
rsrcd srcd vddd 1
cdecd vddd 0 100n
vctl  vctl 0 3.0

* ----------------------------------------------------------------------------
* Blocks under test, supply pins metered
* ----------------------------------------------------------------------------

vrefs refs 0 {vref}
rrefa refs vrefa 10k
rrefb refs vrefb 10k
rrefc refs vrefc 10k
rrefd refs vrefd 10k
vmeta vdda pina 0
xbiasa pina 0 vrefa readya znaa zpa dlya vca gc_bias
vmetb vddb pinb 0
xbiasb pinb 0 vrefb readyb znb zpb dlyb vcb gc_bias
xbiasc vddc 0 vrefc readyc znc zpc dlyc vcc gc_bias
xbiasd vddd 0 vrefd readyd znd zpd dlyd vcd gc_bias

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

xlznc  znc   znc   vddc vddc sg13_lv_pmos w=5u l=2u
xldlyc dlyc  dlyc  vddc vddc sg13_lv_pmos w=5u l=2u
xlvcc  vcc   vcc   vddc vddc sg13_lv_pmos w=5u l=2u
xlzpc  zpc   zpc   vctl vctl sg13_hv_pmos w=10u l=1u
xrlcn  rlcc  readyc 0    0    sg13_lv_nmos w=0.74u l=0.13u
xrlcp  rlcc  readyc vddc vddc sg13_lv_pmos w=1.12u l=0.13u
cwrc   readyc 0 20f

xlznd  znd   znd   vddd vddd sg13_lv_pmos w=5u l=2u
xldlyd dlyd  dlyd  vddd vddd sg13_lv_pmos w=5u l=2u
xlvcd  vcd   vcd   vddd vddd sg13_lv_pmos w=5u l=2u
xlzpd  zpd   zpd   vctl vctl sg13_hv_pmos w=10u l=1u
xrldn  rldd  readyd 0    0    sg13_lv_nmos w=0.74u l=0.13u
xrldp  rldd  readyd vddd vddd sg13_lv_pmos w=1.12u l=0.13u
cwrd   readyd 0 20f

.option method=gear reltol=1e-4
.save v(srca) v(vdda) v(vddb) v(readya) v(readyb) i(vmdlya) i(vmdlyb) i(vmeta) i(vmetb)
.save v(vddc) v(vddd) v(readyc) v(readyd)
.save v(xbiasa.kick) v(xbiasb.kick)
.save @n.xbiasa.xms3.nsg13_lv_nmos[ids] @n.xbiasb.xms3.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 2n 25u 0 10n

* ----------------------------------------------------------------------------
* Figures of the 1 us and 10 us instances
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

* A failed measure keeps its last value, so a READY that never reaches
* vhalf leaves its figures unset and unprinted.
meas tran rdya_max max v(readya)
meas tran rdyb_max max v(readyb)
set rosea = 0
set roseb = 0
if rdya_max > vhalf
  meas tran treadya when v(readya)=vhalf rise=1
  meas tran vrdya find v(vdda) at=treadya
  let aftera = treadya + 1u
  meas tran rdya_after min v(readya) from=$&aftera to=25u
  set rosea = 1
  set vrdya = "$&vrdya"
end
if rdyb_max > vhalf
  meas tran treadyb when v(readyb)=vhalf rise=1
  meas tran vrdyb find v(vddb) at=treadyb
  let afterb = treadyb + 1u
  meas tran rdyb_after min v(readyb) from=$&afterb to=25u
  set roseb = 1
  set vrdyb = "$&vrdyb"
end

* ----------------------------------------------------------------------------
* Report of the 1 us and 10 us instances
* ----------------------------------------------------------------------------

let settle_us        = 1e6*max(settlea, settleb)
let settle_1us_us    = 1e6*settlea
let settle_10us_us   = 1e6*settleb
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
if $rosea = 1
  let ready_1us_us = 1e6*(treadya - t95a)
  echo "ready_1us_us = $&ready_1us_us"
end
if $roseb = 1
  let ready_10us_us = 1e6*(treadyb - t95b)
  echo "ready_10us_us = $&ready_10us_us"
end
if $rosea = 1
  if $roseb = 1
    let ready_us = max(ready_1us_us, ready_10us_us)
    echo "ready_us = $&ready_us"
  end
end
echo "ready_early_v = $&ready_early_v"
echo "core_ua = $&core_ua"
echo "overshoot_pct = $&overshoot_pct"
echo "idd_ua = $&idd_ua"
echo "startup_na = $&startup_na"
echo "inband_1us_us = $&inband_1us_us"
echo "inband_10us_us = $&inband_10us_us"

* ----------------------------------------------------------------------------
* Slow ramps
* ----------------------------------------------------------------------------
* The 1 ms ramp needs a run of its own with a longer step. Figures of the
* first run are carried over as shell variables because its vectors are not
* visible from the new plot.

tran 20n 1.1m 0 100n

meas tran vrailc find v(vddc) at=1.1m
let vhalfc = vrailc/2
meas tran rdyc_max max v(readyc)
meas tran rdyd_max max v(readyd)
set rosec = 0
set rosed = 0
if rdyc_max > vhalfc
  meas tran treadyc when v(readyc)=vhalfc rise=1
  meas tran vrdyc find v(vddc) at=treadyc
  let afterc = treadyc + 1u
  meas tran rdyc_after min v(readyc) from=$&afterc to=1.1m
  set rosec = 1
end
if rdyd_max > vhalfc
  meas tran treadyd when v(readyd)=vhalfc rise=1
  meas tran vrdyd find v(vddd) at=treadyd
  let afterd = treadyd + 1u
  meas tran rdyd_after min v(readyd) from=$&afterd to=1.1m
  set rosed = 1
end

* ----------------------------------------------------------------------------
* Report of VDD12 at the READY rise
* ----------------------------------------------------------------------------

set roseall = 1
if $rosea = 1
  let vdd_at_ready_1us_v = $vrdya
  echo "vdd_at_ready_1us_v = $&vdd_at_ready_1us_v"
else
  set roseall = 0
end
if $roseb = 1
  let vdd_at_ready_10us_v = $vrdyb
  echo "vdd_at_ready_10us_v = $&vdd_at_ready_10us_v"
else
  set roseall = 0
end
if $rosec = 1
  let vdd_at_ready_100us_v = vrdyc
  echo "vdd_at_ready_100us_v = $&vdd_at_ready_100us_v"
else
  set roseall = 0
end
if $rosed = 1
  let vdd_at_ready_1ms_v = vrdyd
  echo "vdd_at_ready_1ms_v = $&vdd_at_ready_1ms_v"
else
  set roseall = 0
end
if $roseall = 1
  let vdd_at_ready_v = min(min(vdd_at_ready_1us_v, vdd_at_ready_10us_v), min(vdd_at_ready_100us_v, vdd_at_ready_1ms_v))
  echo "vdd_at_ready_v = $&vdd_at_ready_v"
end
.endc

.end
