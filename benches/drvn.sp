* drvn -- gc_drvn driving gc_swn: delays, drive energy, VDD12-absent clamp

.param vdrv=3.0 absent=0
.param vlogic={vdd*(1-absent)}
.param vramp={absent ? 4 : vdrv}
.param vlow0={absent ? 0 : vdrv}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* In the absent run VDD12 stays at 0 V while VCTL and VDRV (both VOUT) ramp
* slowly to 4 V, fall back, and then step to 4 V in 50 ns.

vvdd  vdd12 0 dc {vlogic}
vctl  vctl  0 pwl(0 {vlow0} 4u {vramp} 5u {vramp} 6u {vlow0} 6.5u {vlow0} 6.55u {vramp})
vdrv  vdrv  0 pwl(0 {vlow0} 4u {vramp} 5u {vramp} 6u {vlow0} 6.5u {vlow0} 6.55u {vramp})

* ----------------------------------------------------------------------------
* Inputs, 200 Ohm sources with 300 ps edges
* ----------------------------------------------------------------------------
* Two releases (zc rises at 100 ns and 395 ns) around one hold cycle in which
* fire comes without arm; then guarded mode (active low) with low raised
* during a zc high phase; then ready low with zc low.

vsready sready 0 pwl(0 0 20n 0 20.3n {vlogic} 900n {vlogic} 900.3n 0)
vsact   sact   0 pwl(0 0 30n 0 30.3n {vlogic} 600n {vlogic} 600.3n 0)
vslow   slow   0 pwl(0 0 700n 0 700.3n {vlogic})
vszc    szc    0 pwl(0 0
+ 100n 0 100.3n {vlogic} 200n {vlogic} 200.3n 0
+ 247.5n 0 247.8n {vlogic} 321n {vlogic} 321.3n 0
+ 395n 0 395.3n {vlogic} 495n {vlogic} 495.3n 0
+ 690n 0 690.3n {vlogic} 760n {vlogic} 760.3n 0
+ 837.5n 0 837.8n {vlogic} 1000n {vlogic})
vsarm   sarm   0 pwl(0 0
+ 110n 0 110.3n {vlogic} 247.5n {vlogic} 247.8n 0
+ 405n 0 405.3n {vlogic} 542.5n {vlogic} 542.8n 0)
vsfire  sfire  0 pwl(0 0
+ 129n 0 129.3n {vlogic} 201n {vlogic} 201.3n 0
+ 276.5n 0 276.8n {vlogic} 322n {vlogic} 322.3n 0
+ 424n 0 424.3n {vlogic} 496n {vlogic} 496.3n 0)

rready  sready ready  200
ractive sact   active 200
rlow    slow   low    200
rzc     szc    zc     200
rarm    sarm   arm    200
rfire   sfire  fire   200

* ----------------------------------------------------------------------------
* Device under test and its switch
* ----------------------------------------------------------------------------

xdut fire zc arm active low ready gn vdd12 vctl vdrv 0 gc_drvn
xsw  vx gn 0 gc_swn
vvx  vxs 0 dc 0
rvx  vx vxs 50m

.control
set num_threads=1
option method=gear reltol=1e-4
save gn fire zc vdrv vctl vdd12 vdrv#branch vctl#branch vvdd#branch

foreach vd 3.0 2.0
  if $vd = 3.0
    set tag = ""
  else
    set tag = "_2v0"
  end
  alterparam vdrv=$vd
  alterparam absent=0
  reset
  tran 20p 1000n

  meas tran toff trig v(fire) val=0.6 rise=1 targ v(gn) val=0.8 fall=1
  meas tran ton  trig v(zc) val=0.6 fall=1 targ v(gn) val=0.8 rise=2
  meas tran tonh trig v(zc) val=0.6 fall=1 targ v(gn) val=$vd/2 rise=2
  meas tran toff2 trig v(fire) val=0.6 rise=3 targ v(gn) val=0.8 fall=2
  let turnoff_ns = toff*1e9
  let turnon_ns = ton*1e9
  let turnon_half_ns = tonh*1e9
  let turnoff_second_ns = toff2*1e9
  echo "turnoff{$tag}_ns = $&turnoff_ns"
  echo "turnoff_second{$tag}_ns = $&turnoff_second_ns"
  echo "turnon{$tag}_ns = $&turnon_ns"
  echo "turnon_half{$tag}_ns = $&turnon_half_ns"

* drive energy over one open and close cycle of the second release
  meas tran qdrv integ vdrv#branch from=415n to=540n
  let edrv_nj = -qdrv*$vd*1e9
  echo "edrv{$tag}_nj = $&edrv_nj"
  meas tran qctl integ vctl#branch from=415n to=540n
  meas tran qvdd integ vvdd#branch from=415n to=540n
  let qctl_pc = -qctl*1e12
  let qvdd_pc = -qvdd*1e12
  echo "qctl_cycle{$tag}_pc = $&qctl_pc"
  echo "qvdd_cycle{$tag}_pc = $&qvdd_pc"

* static current in quiet windows, switch closed and switch open
  meas tran ictl_on  avg vctl#branch from=340n to=390n
  meas tran ictl_off avg vctl#branch from=450n to=490n
  meas tran ivdd_on  avg vvdd#branch from=340n to=390n
  if ictl_off lt ictl_on
    let ictl_static_ua = -ictl_off*1e6
  else
    let ictl_static_ua = -ictl_on*1e6
  end
  let ivdd_static_ua = -ivdd_on*1e6
  echo "ictl_static{$tag}_ua = $&ictl_static_ua"
  echo "ivdd_static{$tag}_ua = $&ivdd_static_ua"

* logic states: before ready, hold cycle with fire but no arm, guarded
* mode with low high and zc high, zc low in guarded mode, ready low
  meas tran g_noready find v(gn) at=15n
  meas tran g_hold    find v(gn) at=310n
  meas tran g_guard   find v(gn) at=740n
  meas tran g_guardzc find v(gn) at=800n
  meas tran g_reset   find v(gn) at=990n
  let vhigh = $vd - 0.3
  let logic_errors = (g_noready gt 0.3) + (g_hold lt vhigh) + (g_guard gt 0.3) + (g_guardzc lt vhigh) + (g_reset gt 0.3)
  echo "logic_errors{$tag} = $&logic_errors"
end

alterparam vdrv=3.0
alterparam absent=1
reset
tran 1n 7u
meas tran gnmax max v(gn) from=0 to=6.5u
meas tran gnmaxstep max v(gn) from=6.5u to=7u
echo "gn_max_absent_ramp_v = $&gnmax"
echo "gn_max_absent_step_v = $&gnmaxstep"
.endc

.end
