* grabcurrent regulation through the guarded start, whole circuit on transistors

* ----------------------------------------------------------------------------
* Start below the lower threshold
* ----------------------------------------------------------------------------
* The transmitter starts with the control rail, before ready, as in a real
* start-up: a guarded state with no loop current would open the switch on
* every zc edge that the idle sense line gives. VOUT starts low enough that
* the guarded state, which rectifies on every cycle, takes more than 20
* turn-offs to reach the threshold, so the trim has settled before the
* first release. The 2.0 V range starts at the 1.55 V floor, since a start
* nearer its threshold left the guarded state waiting for turn-offs in
* bursts of regulation (ss_cold: active at 10.5 us). The run may take 32 us,
* because a regulation cycle at ss_cold takes 7 to 8 us at 3.0 V.
.param tx_start = 1u
.param guard_drop = {1.4*k*vset}
.param vstart     = {vset > 2.5 ? max(1.55, vset - guard_drop + iload*tx_start/1u) : 1.55}
.include benches/loop.inc
.include circuits/gc_top.sp

vxsj   vxsm  vxsg  0

vsup   sup   0     pwl(0 0 1u {vdd})
rsup   sup   vdd12 1
csup   vdd12 0     100n

.include benches/preset.inc
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vout) v(pre) v(vx) v(term) v(vdd12) v(xdut.gn) v(xdut.gp) v(xdut.low) v(xdut.active)
+ v(xdut.zc) v(xdut.tail) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3)
+ v(xdut.trim4) v(xdut.trim5) v(xdut.xzcdp.xr)
+ i(vil) i(vmout) i(vmload) i(vm12) i(vmctl) i(vmxs) i(vmdrv)

* Run until three LOW rises have come 2 us or more after active, which gives
* the post its two whole regulation cycles, and at most 32 us. A resume
* after the run has ended or failed would start it again from zero, so each
* step checks that its stop condition holds at the last point.
let tstop = 32u
let rises = 0
let running = 1
stop when v(xdut.active) > 0.9
tran 1n $&tstop 0 0.5n
let final = v(xdut.active)[length(time) - 1]
if final <= 0.9
  let running = 0
end
let settled = time[length(time) - 1] + 2u
while rises < 3
  if running < 0.5
    break
  end
  delete all
  stop when v(xdut.low) < 0.3
  resume
  let final = v(xdut.low)[length(time) - 1]
  if final >= 0.3
    let running = 0
    break
  end
  delete all
  stop when v(xdut.low) > 0.9
  resume
  let final = v(xdut.low)[length(time) - 1]
  if final <= 0.9
    let running = 0
    break
  end
  if time[length(time) - 1] > settled
    let rises = rises + 1
  end
end
delete all
write regulate.raw
.endc
.end
