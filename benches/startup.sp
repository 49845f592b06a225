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
tran 1n 45u 0 0.5n
write startup.raw
.endc
.end
