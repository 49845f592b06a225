* zcdp_tail -- rectifier comparator and driver on a current ramp with a diode tail

* ----------------------------------------------------------------------------
* Release current
* ----------------------------------------------------------------------------
* 0.5 A flows through the closed switch, the switch opens at 100 ns, and the
* loop current then falls at 20 mA/ns through zero at 125 ns to -0.3 A. After the
* early turn-off the rest of the current passes the PMOS body diode, which
* holds VX 0.5 to 0.7 V above VOUT: PON comes back, and the rectifier must
* not turn on again before the next ZC fall.
.param slope = 20e6
.param t_open = 100n
.param t_zero = 125n
iloop  0     vx    pwl(0 0.5 {t_open} 0.5 {t_zero + 0.3/slope} -0.3 400n -0.3)

* ----------------------------------------------------------------------------
* Supplies, bias and logic inputs
* ----------------------------------------------------------------------------
vdd12  vdd12 0     {vdd}
vout   vouts 0     3.0
rout   vouts vout  10m
vmctl  vout  vctl  0
vmxs   vx    vxs   0
ibzp   ibzp  0     5u

* ZC rises at the current zero a quarter period before the opening, stays
* high through the release and falls only when VX goes below zero
vszc   szc   0     pwl(0 0 {t_open - 37n} 0 {t_open - 36.7n} {vdd} 250n {vdd} 250.3n 0)
rzc    szc   zc    200
vspen  spen  0     {vdd}
rpen   spen  pen   200

* Switch gate from its driver's supply, 2 ns edge, through 2 Ohm
vsgn   sgn   0     pwl(0 3.0 {t_open - 2n} 3.0 {t_open} 0)
rgn    sgn   gn    2

* ----------------------------------------------------------------------------
* Power stage, comparator and driver
* ----------------------------------------------------------------------------
xswn   vx    gn    0     gc_swn
xrectp vx    gp    voutp gc_rectp
vmrect voutp vout  0
xzcdp  vxs   vctl  pon   ibzp vdd12 0 gc_zcdp
xdrvp  pon   pen   zc    gn   gp    vdd12 vctl vout 0 gc_drvp

.option method=gear reltol=1e-4

.control
save v(vx) v(vout) v(gp) v(pon) i(vmrect)
tran 20p 300n

* Gate pulses, edges counted on the PMOS gate drive
let drive = v(vout) - v(gp)
let on = drive gt 0.7
let last = length(on) - 1
let before = last - 1
let rises = (on[1,$&last] - on[0,$&before]) gt 0.5
let gp_pulses = mean(rises) * length(rises)
echo "gp_pulses = $&gp_pulses"

meas tran t_off when drive=0.7 fall=1
let off_ns = (t_off - 125n) * 1e9
echo "rectifier_off_ns = $&off_ns"

* Reverse charge: current out of VOUT into VX while the gate is on
let reverse = (i(vmrect) lt 0) * on * (-i(vmrect))
meas tran q_rev integ reverse from=0 to=300n
let q_rev_nc = q_rev * 1e9
echo "reverse_charge_nc = $&q_rev_nc"

meas tran vx_tail max v(vx) from=120n to=130n
echo "tail_vx_v = $&vx_tail"
.endc
.end
