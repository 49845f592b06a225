* grabcurrent start-up from 0 V, whole circuit on transistors

.param ramp_us = 1
.param tx_start = 0
.include benches/loop.inc
.include circuits/gc_top.sp

vxsj   vxsm  vxsg  0

* The ramp node charges at 1 V/us from the first moment VOUT exceeds 1.5 V and
* holds its charge, so the rail stays on if VOUT dips under its new load.
bramp  0     ramp  i = {1e-12*1e6/ramp_us} * (v(vout) > 1.5)
cramp  ramp  0     1p
rramp  ramp  0     1e15
bsup   sup   0     v = {vdd} * min(1, max(0, v(ramp)))
rsup   sup   vdd12 1
csup   vdd12 0     100n

.ic v(vout)=0 v(ramp)=0
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vout) v(vdd12) v(xdut.low) v(xdut.active) v(xdut.gn) v(xdut.gp) i(vil)

* Run until three LOW rises have come 2 us or more after active, so that the
* post has two whole regulation cycles, and at most 45 us. A resume after
* the run has ended or failed would start it again from zero, so each step
* checks that its stop condition holds at the last point.
let tstop = 45u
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
write startup.raw
.endc
.end
