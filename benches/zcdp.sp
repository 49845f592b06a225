gc_zcdp testbench: trip over the trim code, delay, turn-on and pin currents
* ----------------------------------------------------------------------------
* zcdp.sp -- rectifier current comparator testbench
* ----------------------------------------------------------------------------
* One comparator is run at VCTL = 3.0 V, 2.0 V and 1.5 V in turn, so every
* figure comes from the same mismatch draw. Trips are static (DC sweeps of VX
* with GP at 0 V) and are given in rectifier current through the on
* resistance of gc_rectp itself at 150 mA. Each DC sweep costs an operating
* point of about 0.3 s, so the code range is sampled rather than swept.

.param vc    = 3.0
.param code  = 32
.param vst   = 0.1
.param ttrip = 64n
.param tgp   = {ttrip + 8n}
.param tend  = {tgp + 40n}

* ----------------------------------------------------------------------------
* Supplies and bias, every pin metered
* ----------------------------------------------------------------------------
vctl   vctls  0      {vc}
vmctl  vctls  ctl    0
vdd    vdd    0      {vdd}
vmdd   vdd    vdd12  0
vmss   vss    0      0
vrefb  refb   0      1.0
rrefb  refb   vref   10k
xbias  vdd    0      vref   ready  vdd    ibn    vdd    vdd    gc_bias
vmib   ib     ibn    0
cready ready  0      10f  $ wire

* ----------------------------------------------------------------------------
* VX and GP
* ----------------------------------------------------------------------------
* VX flies to VCTL + 0.8 V on the body diode with GP still at VCTL, GP falls
* 2 ns later, VX steps to vst above VCTL and falls at 1.2 mV/ns through the
* trip. GP rises 8 ns after the static trip, as gc_drvp would after PON,
* and VX then swings to -0.8 V and settles near 0 V.
vx     xsrc   0      dc {vc} pwl(0 -6m 20n -6m 22n {vc+0.8} 30n {vc+0.8}
+                    31n {vc+vst} {tgp+2n} {vc+vst-1.2e6*(tgp+2n-31n)}
+                    {tgp+4n} -0.8 {tgp+7n} -0.8 {tgp+8n} -6m)
rx     xsrc   xm     1
vmx    xm     xs     0
vgp    gps    0      dc 0 pwl(0 {vc} 24n {vc} 25n 0 {tgp} 0 {tgp+1n} {vc})
rgp    gps    gpm    2
vmgp   gpm    gp     0

* ----------------------------------------------------------------------------
* Trim code through kit buffers
* ----------------------------------------------------------------------------
vt0    s0     0      {vdd*(code-2*floor(code/2))}
vt1    s1     0      {vdd*(floor(code/2)-2*floor(code/4))}
vt2    s2     0      {vdd*(floor(code/4)-2*floor(code/8))}
vt3    s3     0      {vdd*(floor(code/8)-2*floor(code/16))}
vt4    s4     0      {vdd*(floor(code/16)-2*floor(code/32))}
vt5    s5     0      {vdd*floor(code/32)}
xbt0   trim0  s0     vdd    0      sg13g2_buf_1
xbt1   trim1  s1     vdd    0      sg13g2_buf_1
xbt2   trim2  s2     vdd    0      sg13g2_buf_1
xbt3   trim3  s3     vdd    0      sg13g2_buf_1
xbt4   trim4  s4     vdd    0      sg13g2_buf_1
xbt5   trim5  s5     vdd    0      sg13g2_buf_1
ct0    trim0  0      10f  $ wire
ct1    trim1  0      10f  $ wire
ct2    trim2  0      10f  $ wire
ct3    trim3  0      10f  $ wire
ct4    trim4  0      10f  $ wire
ct5    trim5  0      10f  $ wire

* ----------------------------------------------------------------------------
* Comparator and its gc_drvp load
* ----------------------------------------------------------------------------
xd     xs     ctl    gp     pon    trim0  trim1  trim2  trim3  trim4  trim5
+      ib     vdd12  vss    gc_zcdp
xl     nl     pon    vdd    0      sg13g2_buf_1
cl     pon    0      20f  $ wire

* ----------------------------------------------------------------------------
* gc_rectp on resistance at 150 mA, gate at 0 V
* ----------------------------------------------------------------------------
vro    ro     0      {vc}
iro    0      rd     0.15
xro    rd     0      ro     gc_rectp

.csparam vdd = {vdd}
.option method=gear reltol=1e-4

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Static trip at each VCTL
* ----------------------------------------------------------------------------
* Codes 0 and 63 (32 at 1.5 V) are found by a coarse and a fine sweep. The
* other codes are swept over 3 steps either side of the line through them,
* in eighths of a step. They are the codes on both sides of the carries of
* the three upper bits, where a binary trim loses monotonicity first. A
* failed measure ends the run.
foreach supply 3.0 2.0 1.5
  alterparam vc = $supply
  reset
  op
  let ok = 0
  let ok = 1 + 0*v(rd)
  if ok = 0
    echo "ERROR: no operating point at VCTL $supply V"
    quit 1
  end
  let ron = (v(rd) - $supply)/0.15
  set ron = "$&ron"
  if $supply = 1.5
    set ends = ( 32 )
    set inner = ( )
  else
    set ends = ( 0 63 )
    set inner = ( 7 8 15 16 23 24 31 32 39 40 47 48 55 56 )
  end

  foreach c $ends $inner
    let b0 = $c - 2*floor($c/2)
    let b1 = floor($c/2) - 2*floor($c/4)
    let b2 = floor($c/4) - 2*floor($c/8)
    let b3 = floor($c/8) - 2*floor($c/16)
    let b4 = floor($c/16) - 2*floor($c/32)
    let b5 = floor($c/32)
    alter vt0 dc = b0*vdd
    alter vt1 dc = b1*vdd
    alter vt2 dc = b2*vdd
    alter vt3 dc = b3*vdd
    alter vt4 dc = b4*vdd
    alter vt5 dc = b5*vdd
    if $?step
      let hi = $supply + $trip0 + ($c + 3)*$step
      let lo = $supply + $trip0 + ($c - 3)*$step
      let st = -$step/8
    else
      let hi = $supply + 0.3
      let lo = $supply - 0.2
      let st = -10m
    end
    dc vx $&hi $&lo $&st
    let ok = 0
    meas dc vtrip when v(pon)=0.6 fall=1
    let ok = 1 + 0*vtrip
    if ok = 0
      echo "ERROR: no trip at code $c, VCTL $supply V"
      quit 1
    end
    if $?step
      let trip = vtrip - $supply
    else
      let hi = vtrip + 10m
      let lo = vtrip - 10m
      dc vx $&hi $&lo -0.2m
      let ok = 0
      meas dc vfine when v(pon)=0.6 fall=1
      let ok = 1 + 0*vfine
      if ok = 0
        echo "ERROR: no fine trip at code $c, VCTL $supply V"
        quit 1
      end
      let trip = vfine - $supply
    end
    set trip$c = "$&trip"
    if $c = 63
      let step = ($trip63 - $trip0)/63
      set step = "$&step"
    end
  end
  unset step

  if $supply = 1.5
    let trip_ma = $trip32/$ron*1e3
    echo "trip_1v5_c32_ma = $&trip_ma"
    let ron_mohm = $ron*1e3
    echo "rect_ron_1v5_mohm = $&ron_mohm"
  else
    if $supply = 3.0
      set tag = ""
      set trip32v3 = $trip32
    else
      set tag = "_2v"
      set trip32v2 = $trip32
    end
    let t0 = $trip0/$ron*1e3
    let t16 = $trip16/$ron*1e3
    let t32 = $trip32/$ron*1e3
    let t48 = $trip48/$ron*1e3
    let t63 = $trip63/$ron*1e3
    echo "trip{$tag}_c0_ma = $&t0"
    echo "trip{$tag}_c16_ma = $&t16"
    echo "trip{$tag}_c32_ma = $&t32"
    echo "trip{$tag}_c48_ma = $&t48"
    echo "trip{$tag}_c63_ma = $&t63"

    * steps across the carries and the mean step
    let s8 = $trip8 - $trip7
    let s16 = $trip16 - $trip15
    let s24 = $trip24 - $trip23
    let s32 = $trip32 - $trip31
    let s40 = $trip40 - $trip39
    let s48 = $trip48 - $trip47
    let s56 = $trip56 - $trip55
    let carry = vector(7)
    let carry[0] = s8
    let carry[1] = s16
    let carry[2] = s24
    let carry[3] = s32
    let carry[4] = s40
    let carry[5] = s48
    let carry[6] = s56
    let cmin = vecmin(carry)/$ron*1e3
    let cmax = vecmax(carry)/$ron*1e3
    let mean_step = ($trip63 - $trip0)/63/$ron*1e3
    echo "carry_step{$tag}_min_ma = $&cmin"
    echo "carry_step{$tag}_max_ma = $&cmax"
    echo "step{$tag}_mean_ma = $&mean_step"
    let ron_mohm = $ron*1e3
    echo "rect_ron{$tag}_mohm = $&ron_mohm"
  end
end

* ----------------------------------------------------------------------------
* Turn-on, delay and PON low at code 32
* ----------------------------------------------------------------------------
* The ramp starts 40 mV above the static trip of code 32 and crosses it at
* ttrip. GP rises 8 ns later, after PON has fallen.
foreach supply 3.0 2.0
  if $supply = 3.0
    set tag = ""
    set trip = $trip32v3
  else
    set tag = "_2v"
    set trip = $trip32v2
  end
  let start = $trip + 0.04
  let tx = 31n + 0.04/1.2e6
  set tx = "$&tx"
  let stop = tx + 48n
  set stop = "$&stop"
  alterparam vc = $supply
  alterparam vst = $&start
  alterparam ttrip = $tx
  reset
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  alter vt5 dc = vdd
  save v(pon) i(vmctl) i(vmdd) i(vmx) i(vmgp) i(vmib) i(vmss)
  tran 20p $stop 0 0.2n

  let ok = 0
  meas tran ton when v(pon)=0.6 rise=1
  meas tran toff when v(pon)=0.6 fall=1
  let ok = 1 + 0*ton + 0*toff
  if ok = 0
    echo "ERROR: PON did not switch at VCTL $supply V"
    quit 1
  end
  let tg = $tx + 8n
  if toff > tg
    echo "ERROR: PON fell after GP rose at VCTL $supply V"
    quit 1
  end
  let on_ns = (ton - 20n - 2n*($supply + 0.006)/($supply + 0.806))*1e9
  let off_ns = (toff - $tx)*1e9
  echo "turn_on{$tag}_ns = $&on_ns"
  echo "delay{$tag}_ns = $&off_ns"

  * GP rise, VX at -0.8 V and near 0 V
  let from = tg
  meas tran pz max v(pon) from=$&from to=$stop

  * Pin currents from the end of the body-diode interval to the end of the
  * run. During the interval the diode detector carries 1/2400 of the
  * rectifier current, over 100 uA on this bench.
  meas tran i_ctl avg i(vmctl) from=32n to=$stop
  meas tran i_dd avg i(vmdd) from=32n to=$stop
  meas tran i_xs avg i(vmx) from=32n to=$stop
  meas tran i_gp avg i(vmgp) from=32n to=$stop
  meas tran i_ib avg i(vmib) from=32n to=$stop
  meas tran i_ss avg i(vmss) from=32n to=$stop
  let ok = 0
  let ok = 1 + 0*pz + 0*i_ctl + 0*i_dd + 0*i_xs + 0*i_gp + 0*i_ib + 0*i_ss
  if ok = 0
    echo "ERROR: a level or current measure failed at VCTL $supply V"
    quit 1
  end
  let vctl_ua = i_ctl*1e6
  let vdd12_ua = i_dd*1e6
  let vxs_ua = i_xs*1e6
  let gp_ua = i_gp*1e6
  let ib_ua = -i_ib*1e6
  let vss_ua = -i_ss*1e6
  let total_ua = vctl_ua + vdd12_ua + vxs_ua
  let sum_err_ua = vctl_ua + vdd12_ua + vxs_ua + gp_ua + ib_ua + vss_ua
  echo "pon_max_off{$tag}_v = $&pz"
  echo "vctl{$tag}_ua = $&vctl_ua"
  echo "vdd12{$tag}_ua = $&vdd12_ua"
  echo "vxs{$tag}_ua = $&vxs_ua"
  echo "gp{$tag}_ua = $&gp_ua"
  echo "ib{$tag}_ua = $&ib_ua"
  echo "vss{$tag}_ua = $&vss_ua"
  echo "supply_total{$tag}_ua = $&total_ua"
  echo "sum_error{$tag}_ua = $&sum_err_ua"
end
.endc

.end
