gc_vdiv ratio, current and step response in both ranges
* ----------------------------------------------------------------------------
* vdiv.sp -- divider ratio, current and step response
* ----------------------------------------------------------------------------

.param vset = 3.0
.param rng  = 1

* ----------------------------------------------------------------------------
* Supplies, range and bias
* ----------------------------------------------------------------------------
* VCTL steps by 30 mV at 40 us with a 1 ns edge. The divider needs some
* 20 us to settle after the select switch moves with VDD12.

vsrc  src 0 pwl(0 0 0.5u 0 1.5u {vdd})
rsrc  src vdd 1
cdec  vdd 0 100n
vctls ctls 0 pwl(0 {vset} 40u {vset} 40.001u {vset+0.03} 50u {vset+0.03})
vmctl ctls ctlm 0
rctl  ctlm vctl 1
vrng  rngs 0 {rng*vdd}
rrng  rngs range 1k
xbias vdd 0 vrefp ready ibzn ibzp ibdly ibvc gc_bias
xlzn  ibzn  ibzn  vdd  vdd  sg13_lv_pmos w=5u  l=2u
xldly ibdly ibdly vdd  vdd  sg13_lv_pmos w=5u  l=2u
vzp   vzp 0 3.0
xlzp  ibzp  ibzp  vzp  vzp  sg13_hv_pmos w=10u l=1u

* ----------------------------------------------------------------------------
* Divider and its comparator load
* ----------------------------------------------------------------------------

xdiv  vctl range vfb vdd 0 gc_vdiv
vrefs refs 0 {vref}
rref  refs vrefp 10k
xcmp  vfb vrefp low ibvc vdd 0 gc_vcmp
cwl   low 0 50f

.option method=gear reltol=1e-4
.save v(vfb) v(vctl) i(vmctl) v(low)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* 3.0 V range
* ----------------------------------------------------------------------------

tran 1n 50u 0 20n
meas tran vfb3 avg v(vfb) from=38u to=39.99u
meas tran vctl3 avg v(vctl) from=38u to=39.99u
meas tran ictl3 avg i(vmctl) from=38u to=39.99u
let step3 = 0.03/3
let v63 = vfb3 + 0.632*step3
meas tran t63 when v(vfb)=v63 rise=1 from=40u
meas tran vfb20 find v(vfb) at=40.021u
meas tran vfbend find v(vfb) at=50u
let ratio_err_3v_pct  = 100*(3*vfb3/vctl3 - 1)
let current_ua        = 1e6*ictl3
let tau_3v_ns         = 1e9*(t63 - 40.0005e-6)
let step20_3v_pct     = 100*(vfb20 - vfb3)/step3
let step10us_3v_pct    = 100*(vfbend - vfb3)/step3
echo "ratio_err_3v_pct = $&ratio_err_3v_pct"
echo "current_ua = $&current_ua"
echo "tau_3v_ns = $&tau_3v_ns"
echo "step20_3v_pct = $&step20_3v_pct"
echo "step10us_3v_pct = $&step10us_3v_pct"
set tau3 = $&tau_3v_ns

* ----------------------------------------------------------------------------
* 2.0 V range
* ----------------------------------------------------------------------------

alterparam vset = 2.0
alterparam rng  = 0
reset
tran 1n 50u 0 20n
meas tran vfb2 avg v(vfb) from=38u to=39.99u
meas tran vctl2 avg v(vctl) from=38u to=39.99u
let step2 = 0.03/2
let v63 = vfb2 + 0.632*step2
meas tran t63 when v(vfb)=v63 rise=1 from=40u
meas tran vfb20 find v(vfb) at=40.021u
meas tran vfbend find v(vfb) at=50u
let ratio_err_2v_pct  = 100*(2*vfb2/vctl2 - 1)
let tau_2v_ns         = 1e9*(t63 - 40.0005e-6)
let step20_2v_pct     = 100*(vfb20 - vfb2)/step2
let step10us_2v_pct    = 100*(vfbend - vfb2)/step2
echo "ratio_err_2v_pct = $&ratio_err_2v_pct"
echo "tau_2v_ns = $&tau_2v_ns"
echo "step20_2v_pct = $&step20_2v_pct"
echo "step10us_2v_pct = $&step10us_2v_pct"
let tau_ns = max($tau3, tau_2v_ns)
echo "tau_ns = $&tau_ns"
.endc

.end
