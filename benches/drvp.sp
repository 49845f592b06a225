* drvp -- gc_drvp driving gc_rectp: delays, single pulse, done and tail, VDD12-absent clamp

.param vdrv=3.0 absent=0
.param vlogic={vdd*(1-absent)}
.param vramp={absent ? 4 : vdrv}
.param vlow0={absent ? 0 : vdrv}
.param vgn={vdrv*(1-absent)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvdd  vdd12 0 dc {vlogic}
vctl  vctl  0 pwl(0 {vlow0} 4u {vramp} 5u {vramp} 6u {vlow0} 6.5u {vlow0} 6.55u {vramp})
vdrv  vdrv  0 pwl(0 {vlow0} 4u {vramp} 5u {vramp} 6u {vlow0} 6.5u {vlow0} 6.55u {vramp})

* ----------------------------------------------------------------------------
* Inputs, 200 Ohm sources with 300 ps edges
* ----------------------------------------------------------------------------
* Releases at zc rises of 100, 395 and 690 ns. The first re-asserts pon for
* 10 ns from 6 ns after its fall, as the body-diode tail does. The second
* bounces pon for 0.5 ns, 1 ns after its fall, inside the blanking. The
* third raises pon before GN has fallen, so GP waits for the switch. A hold
* cycle at 247.5 ns pulses pon while GN is high, and the release at 985 ns
* runs with pen low; neither may turn the rectifier on. DONE and TAIL are
* read at the zc rise after each of them, the last at 1110 ns.

vspen  spen  0 pwl(0 0 20n 0 20.3n {vlogic} 990n {vlogic} 990.3n 0)
vszc   szc   0 pwl(0 0
+ 100n 0 100.3n {vlogic} 200n {vlogic} 200.3n 0
+ 247.5n 0 247.8n {vlogic} 321n {vlogic} 321.3n 0
+ 395n 0 395.3n {vlogic} 495n {vlogic} 495.3n 0
+ 690n 0 690.3n {vlogic} 790n {vlogic} 790.3n 0
+ 985n 0 985.3n {vlogic} 1085n {vlogic} 1085.3n 0
+ 1110n 0 1110.3n {vlogic})
vspon  spon  0 pwl(0 0
+ 134n 0 134.3n {vlogic} 170n {vlogic} 170.3n 0
+ 176n 0 176.3n {vlogic} 186n {vlogic} 186.3n 0
+ 280n 0 280.3n {vlogic} 290n {vlogic} 290.3n 0
+ 429n 0 429.3n {vlogic} 465n {vlogic} 465.3n 0
+ 466n 0 466.3n {vlogic} 466.5n {vlogic} 466.8n 0
+ 718n 0 718.3n {vlogic} 760n {vlogic} 760.3n 0
+ 1019n 0 1019.3n {vlogic} 1055n {vlogic} 1055.3n 0)

rpen  spen  pen  200
rzc   szc   zc   200
rpon  spon  pon  200

* switch gate: 2 ns edges through 2 Ohm, as from the gc_drvn taper
vsgn  sgn   0 pwl(0 {vgn}
+ 129n {vgn} 131n 0 202n 0 204n {vgn}
+ 424n {vgn} 426n 0 497n 0 499n {vgn}
+ 721n {vgn} 723n 0 792n 0 794n {vgn}
+ 1016n {vgn} 1018n 0 1087n 0 1089n {vgn})
rgn   sgn   gn   2
cgn   gn    0    200p

* ----------------------------------------------------------------------------
* Device under test and its rectifier
* ----------------------------------------------------------------------------
* VX held just above VOUT, as while the body diode conducts.

xdut  pon pen zc gn gp done tail vdd12 vctl vdrv 0 gc_drvp
xbdone done_seq done vdd12 0 sg13g2_buf_1
xbtail tail_seq tail vdd12 0 sg13g2_buf_1
cdone done 0 10f  $ wire
ctail tail 0 10f  $ wire
xrect vx gp vout gc_rectp
vvout vout 0 dc {vlow0}
vvx   vxs  vout dc 0.1
rvx   vx   vxs  50m

.control
set num_threads=1
option method=gear reltol=1e-4
save gp gn pon zc done tail vdrv vdd12 vdrv#branch vctl#branch vvdd#branch xdut.gp_up xdut.zc_b xdut.released

foreach vd 3.0 2.0 1.5
  set tag = ""
  if $vd = 2.0
    set tag = "_2v0"
  end
  if $vd = 1.5
    set tag = "_1v5"
  end
  alterparam vdrv=$vd
  alterparam absent=0
  reset
  tran 20p 1125n

  let von = $vd - 0.8
  meas tran ton  trig v(pon) val=0.6 rise=1 targ v(gp) val=von fall=1
  meas tran tonh trig v(pon) val=0.6 rise=1 targ v(gp) val=$vd/2 fall=1
  let voff = $vd - 0.7
  meas tran toff trig v(pon) val=0.6 fall=1 targ v(gp) val=voff rise=1
  meas tran toff2 trig v(pon) val=0.6 fall=4 targ v(gp) val=voff rise=2
  let turnon_ns = ton*1e9
  let turnon_half_ns = tonh*1e9
  let turnoff_ns = toff*1e9
  let turnoff_second_ns = toff2*1e9
  echo "turnon{$tag}_ns = $&turnon_ns"
  echo "turnon_half{$tag}_ns = $&turnon_half_ns"
  echo "turnoff{$tag}_ns = $&turnoff_ns"
  echo "turnoff_second{$tag}_ns = $&turnoff_second_ns"

* dead time when pon comes first: GN through 0.8 V to GP through VDRV - 0.8 V
  meas tran tdead trig v(gn) val=0.8 fall=3 targ v(gp) val=von fall=3
  let deadtime_ns = tdead*1e9
  echo "deadtime{$tag}_ns = $&deadtime_ns"

* GP pulses: falls through VDRV/2, counted in each release window
  let low = v(gp) lt $vd/2
  let last = length(low) - 1
  let before = last - 1
  let fall = (low[1,$&last] - low[0,$&before]) gt 0.5
  let when = time[1,$&last]
  let win1 = (when gt 100n) and (when lt 240n)
  let win2 = (when gt 390n) and (when lt 540n)
  let win3 = (when gt 685n) and (when lt 835n)
  let gp_pulses = mean(fall*win1)*length(fall)
  let gp_pulses_second = mean(fall*win2)*length(fall)
  let gp_pulses_early_pon = mean(fall*win3)*length(fall)
  let gp_pulses_blocked = mean(fall)*length(fall) - gp_pulses - gp_pulses_second - gp_pulses_early_pon
  echo "gp_pulses{$tag} = $&gp_pulses"
  echo "gp_pulses_second{$tag} = $&gp_pulses_second"
  echo "gp_pulses_early_pon{$tag} = $&gp_pulses_early_pon"
  echo "gp_pulses_blocked{$tag} = $&gp_pulses_blocked"

* tail window opening, from the releasing PON fall and from GP up
  meas tran tblank trig v(pon) val=0.6 fall=1 targ v(xdut.gp_up) val=0.6 td=170n rise=1
  meas tran tgpup trig v(gp) val=voff td=170n rise=1 targ v(xdut.gp_up) val=0.6 td=170n rise=1
  let blanking_ns = tblank*1e9
  let blanking_after_gp_ns = tgpup*1e9
  echo "blanking{$tag}_ns = $&blanking_ns"
  echo "blanking_after_gp{$tag}_ns = $&blanking_after_gp_ns"

* capture at the ZC fall of 200 ns, then the clear of done behind it
  meas tran tcapture trig v(zc) val=0.6 fall=1 targ v(done) val=0.6 rise=1
  meas tran tclear trig v(xdut.zc_b) val=0.6 rise=1 targ v(xdut.released) val=0.6 fall=1
  let capture_ns = tcapture*1e9
  let clear_after_capture_ns = tclear*1e9
  echo "capture{$tag}_ns = $&capture_ns"
  echo "clear_after_capture{$tag}_ns = $&clear_after_capture_ns"

* DONE and TAIL at the zc rise after each case
  let half = v(vdd12)[0]/2
  meas tran done1 find v(done) at=247.8n
  meas tran tail1 find v(tail) at=247.8n
  meas tran done2 find v(done) at=395.3n
  meas tran tail2 find v(tail) at=395.3n
  meas tran done3 find v(done) at=690.3n
  meas tran tail3 find v(tail) at=690.3n
  meas tran done4 find v(done) at=985.3n
  meas tran tail4 find v(tail) at=985.3n
  meas tran done5 find v(done) at=1110.3n
  meas tran tail5 find v(tail) at=1110.3n
  let done_tail = done1 gt half
  let tail_tail = tail1 gt half
  let done_hold = done2 gt half
  let tail_hold = tail2 gt half
  let done_bounce = done3 gt half
  let tail_bounce = tail3 gt half
  let done_early_pon = done4 gt half
  let tail_early_pon = tail4 gt half
  let done_pen_low = done5 gt half
  let tail_pen_low = tail5 gt half
  echo "done_tail{$tag} = $&done_tail"
  echo "tail_tail{$tag} = $&tail_tail"
  echo "done_hold{$tag} = $&done_hold"
  echo "tail_hold{$tag} = $&tail_hold"
  echo "done_bounce{$tag} = $&done_bounce"
  echo "tail_bounce{$tag} = $&tail_bounce"
  echo "done_early_pon{$tag} = $&done_early_pon"
  echo "tail_early_pon{$tag} = $&tail_early_pon"
  echo "done_pen_low{$tag} = $&done_pen_low"
  echo "tail_pen_low{$tag} = $&tail_pen_low"

* drive energy over one on and off cycle, static supply currents
  meas tran qdrv integ vdrv#branch from=420n to=480n
  let edrv_nj = -qdrv*$vd*1e9
  echo "edrv{$tag}_nj = $&edrv_nj"
  meas tran qctl integ vctl#branch from=420n to=480n
  meas tran qvdd integ vvdd#branch from=420n to=480n
  let qctl_pc = -qctl*1e12
  let qvdd_pc = -qvdd*1e12
  echo "qctl_cycle{$tag}_pc = $&qctl_pc"
  echo "qvdd_cycle{$tag}_pc = $&qvdd_pc"
  meas tran ictl_on  avg vctl#branch from=440n to=460n
  meas tran ictl_off avg vctl#branch from=340n to=390n
  meas tran ivdd_off avg vvdd#branch from=340n to=390n
  if ictl_off lt ictl_on
    let ictl_static_ua = -ictl_off*1e6
  else
    let ictl_static_ua = -ictl_on*1e6
  end
  let ivdd_static_ua = -ivdd_off*1e6
  echo "ictl_static{$tag}_ua = $&ictl_static_ua"
  echo "ivdd_static{$tag}_ua = $&ivdd_static_ua"
end

alterparam vdrv=3.0
alterparam absent=1
reset
tran 1n 7u
let drop = v(vdrv) - v(gp)
let dropabove = drop*(v(vdrv) gt 1)
meas tran gpdrop max drop from=0 to=6.5u
meas tran gpdropabove max dropabove from=0 to=6.5u
meas tran gpdropstep max drop from=6.5u to=7u
echo "gp_drop_absent_ramp_v = $&gpdrop"
echo "gp_drop_absent_ramp_above_1v_v = $&gpdropabove"
echo "gp_drop_absent_step_v = $&gpdropstep"
.endc

.end
