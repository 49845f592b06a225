* grabcurrent regulation from VOUT = vset, whole circuit on transistors

* The transmitter starts once the control rail and the bias are up, so the
* loop fills with the rectifier already in its guarded state. VOUT starts
* above vset by the charge the load takes before that.
.param tx_start = 3u
.include benches/loop.inc
.include circuits/gc_top.sp

vxsj   vxsm  vxsg  0

vsup   sup   0     pwl(0 0 1u {vdd})
rsup   sup   vdd12 1
csup   vdd12 0     100n

.ic v(vout)={vset + iload*tx_start/1u}
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vout) v(vx) v(term) v(vdd12) v(xdut.gn) v(xdut.gp) v(xdut.low) v(xdut.active)
+ i(vil) i(vmout) i(vmload) i(vm12) i(vmctl) i(vmxs) i(vmdrv)
tran 1n 20u 0 0.5n
write regulate.raw
.endc
.end
