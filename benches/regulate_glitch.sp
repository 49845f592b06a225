* grabcurrent regulation with a 5 mV glitch on VXS at each falling zero

.param vset = 3.0  iload = 0.012  k = 0.1
* Started as the regulate bench: VOUT below its lower threshold, so the
* guarded state trains the trim before the first release.
.param tx_start = 1u
.param guard_drop = {1.4*k*vset}
.param vstart     = {vset > 2.5 ? max(1.55, vset - guard_drop + iload*tx_start/1u) : 1.55}
.include benches/loop.inc
.include circuits/gc_top.sp

* 5 mV on the sense line, about 2 ns wide, centred on each falling zero of
* the loop current (C2 is then at its positive peak). The pulse is smooth in
* the loop current so that the time step cannot skip it.
bxs    vxsg  vxsm  v = 5m * exp(-(i(vil)/25m)^2) * (v(term, loopx) > 0)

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
+ i(vil) i(vmout) i(vmload) i(vm12) i(vmctl) i(vmxs) i(vmdrv) v(vxsg) v(vxsm)
tran 1n 32u 0 0.5n
write regulate.raw

* Glitches applied, and ZC rises against rising zeros of the loop current,
* both counted once the sequencer is active. ZC rises are counted 20 ns
* longer, so that a zero just before the end keeps its ZC rise.
let glitch = (v(vxsg) - v(vxsm)) gt 2.5m
let zc_high = v(xdut.zc) gt 0.6
let current_up = i(vil) gt 0
let last = length(glitch) - 1
let before = last - 1
let after = time[1,$&last]
let late = (after gt 6u) * (after lt 23.9u)
let late_zc = (after gt 6u) * (after lt 23.92u)
let glitch_rises = late * ((glitch[1,$&last] - glitch[0,$&before]) gt 0.5)
let zc_rises = late_zc * ((zc_high[1,$&last] - zc_high[0,$&before]) gt 0.5)
let zero_rises = late * ((current_up[1,$&last] - current_up[0,$&before]) gt 0.5)
let glitches = mean(glitch_rises) * length(glitch_rises)
let extra_zc = (mean(zc_rises) - mean(zero_rises)) * length(zc_rises)
echo "glitches = $&glitches"
echo "extra_zc_rises = $&extra_zc"
.endc
.end
