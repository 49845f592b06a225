* turnoff -- rectifier turn-off chain against its current zero, at vset

* ----------------------------------------------------------------------------
* Release current
* ----------------------------------------------------------------------------
* 0.5 A flows through the closed switch, the switch opens once the bias has
* settled, and the loop current then falls at 20 mA/ns (the slope at the zero
* in the whole circuit) through zero 25 ns later. The chain from VXS to the
* PMOS gate is the product's own: gc_bias, gc_swn, gc_rectp, gc_zcdp and
* gc_drvp at VOUT = vset.
.param slope = 20e6
.param t_open = 4u
.param t_zero = {t_open + 25n}
iloop  0     vx    pwl(0 0.5 {t_open} 0.5 {t_zero + 0.3/slope} -0.3 {t_open + 300n} -0.3)

* ----------------------------------------------------------------------------
* Supplies, bias and logic inputs
* ----------------------------------------------------------------------------
vsup   sup   0     pwl(0 0 1u {vdd})
rsup   sup   vdd12 1
csup   vdd12 0     100n
vout   vouts 0     {vset}
rout   vouts vout  10m
vmctl  vout  vctl  0
vmxs   vx    vxs   0
xbias  vdd12 0     ready ibzn  ibzp ibdly ibvc gc_bias
* Bias outputs of the blocks not in this bench
vibzn  vdd12 ibzn  0
vibdly vdd12 ibdly 0
vibvc  vdd12 ibvc  0
cready ready 0     10f  $ wire

* ZC rises a quarter period before the opening and falls once VX is below zero
vszc   szc   0     pwl(0 0 {t_open - 37n} 0 {t_open - 36.7n} {vdd} {t_open + 150n} {vdd} {t_open + 150.3n} 0)
xbzc   zc    szc   vdd12 0     sg13g2_buf_1
vspen  spen  0     {vdd}
xbpen  pen   spen  vdd12 0     sg13g2_buf_1

* Switch gate from its driver's supply, 2 ns edge, through 2 Ohm
vsgn   sgn   0     pwl(0 {vset} {t_open - 2n} {vset} {t_open} 0)
rgn    sgn   gn    2

* ----------------------------------------------------------------------------
* Power stage, comparator and driver
* ----------------------------------------------------------------------------
xswn   vx    gn    0     gc_swn
xrectp vx    gp    voutp gc_rectp
vmrect voutp vout  0
cvx    vx    0     2p  $ wire, pad and bond of VX
xzcdp  vxs   vctl  pon   ibzp vdd12 0 gc_zcdp
xdrvp  pon   pen   zc    gn   gp    vdd12 vctl vout 0 gc_drvp

.csparam t_zero = {t_zero}
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vx) v(vout) v(gp) v(pon) i(vmrect)
tran 20p 4.2u 0 0.5n

* Turn-off: PMOS gate drive falls through 0.7 V
let drive = v(vout) - v(gp)
meas tran t_on when drive=0.7 rise=1
meas tran t_off when drive=0.7 fall=1
let checked = t_off - t_on
let off_ns = (t_off - t_zero) * 1e9
echo "rectifier_off_ns = $&off_ns"

* Reverse charge out of VOUT while the gate is on
let on = drive gt 0.7
let reverse = (i(vmrect) lt 0) * on * (-i(vmrect))
meas tran q_rev integ reverse from=0 to=4.2u
let q_rev_nc = q_rev * 1e9
echo "reverse_charge_nc = $&q_rev_nc"
.endc
.end
