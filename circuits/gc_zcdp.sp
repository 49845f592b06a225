* ----------------------------------------------------------------------------
* gc_zcdp.sp -- rectifier current comparator
* ----------------------------------------------------------------------------

.subckt gc_zcdp VXS VCTL PON IB VDD12 VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xp0   IB    IB    VCTL  VCTL  sg13_hv_pmos w=8u    l=0.5u  ng=2
* The input pair takes its gates through a low-pass filter, so that the kick
* of VXS through the input gate capacitance stays off the bias
xrg   IB    GF    VSS   rppd w=0.5u l=20u b=0                      $ about 10 kOhm, 1.5 ns with xcg
xcg   GF    VCTL  cap_cmim w=10u l=10u                             $ about 150 fF
xpn   NB    IB    VCTL  VCTL  sg13_hv_pmos w=3.2u  l=0.5u  ng=1   $ 2 uA from VCTL
xnb   NB    NB    VSS   VSS   sg13_hv_nmos w=2.8u  l=0.6u  ng=1
xnv   PV    NB    VSS   VSS   sg13_hv_nmos w=2.8u  l=0.6u  ng=1   $ 2 uA for the VDD12 side
xpv   PV    PV    VDD12 VDD12 sg13_lv_pmos w=1.6u  l=1u    ng=1

* ----------------------------------------------------------------------------
* Rectifier replica and common-gate input stage
* ----------------------------------------------------------------------------
* A 1.2 um slice of a gc_rectp finger with its gate at 0 V. The input
* current of M1 flows through it, so M1 sees VXS less I x R_on x N, with
* N = 40000 and 6.25 uA: 230 mA against the slice's own R_on, 200 mA
* against gc_rectp with its metal. The trip sits above 150 mA because the
* chain behind it (this comparator and gc_drvp) takes 7 to 8.5 ns. Both
* n-wells sit on VCTL. With M1's well on the replica node the release step
* kicked the common gate by 0.35 V through the well capacitance and the
* turn-off came 3 ns late at ss_cold; on VCTL the kick is about 0.06 V.
xmr   XR    VSS   VXS   VXS   sg13_hv_pmos w=1.2u  l=0.5u  ng=1
xm1   A     GF    XR    VCTL  sg13_hv_pmos w=10u   l=0.5u  ng=2   $ 6.25 uA at 5 uA IB
xm2   B     GF    VCTL  VCTL  sg13_hv_pmos w=10u   l=0.5u  ng=2
* Diode plus cross-coupled loads. They sit low enough for the lv input pair
* of the gain stage at 1.14 V and cold, and the diode holds A under 1 V when
* the body diode drives M1 hard.
xn1d  A     A     VSS   VSS   sg13_lv_nmos w=1u    l=0.5u  ng=1
xn1x  A     B     VSS   VSS   sg13_lv_nmos w=0.6u  l=0.5u  ng=1
xn2d  B     B     VSS   VSS   sg13_lv_nmos w=1u    l=0.5u  ng=1
xn2x  B     A     VSS   VSS   sg13_lv_nmos w=0.6u  l=0.5u  ng=1
ca    A     VSS   2f  $ wire
cb    B     VSS   2f  $ wire

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
xpt   T     PV    VDD12 VDD12 sg13_lv_pmos w=4u    l=1u    ng=1   $ 5 uA tail
xq2a  L     A     T     VDD12 sg13_lv_pmos w=1.5u  l=0.2u  ng=1
xq2b  R     B     T     VDD12 sg13_lv_pmos w=1.5u  l=0.2u  ng=1
xn3d  L     L     VSS   VSS   sg13_lv_nmos w=0.5u  l=0.2u  ng=1
xn3x  L     R     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.2u  ng=1
xn4d  R     R     VSS   VSS   sg13_lv_nmos w=0.5u  l=0.2u  ng=1
xn4x  R     L     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.2u  ng=1
cl    L     VSS   1f  $ wire
cr    R     VSS   1f  $ wire

* ----------------------------------------------------------------------------
* Differential to single-ended and output
* ----------------------------------------------------------------------------
xn5a  D     R     VSS   VSS   sg13_lv_nmos w=0.6u  l=0.2u  ng=1
xn5b  O     L     VSS   VSS   sg13_lv_nmos w=0.6u  l=0.2u  ng=1
xp5a  D     D     VDD12 VDD12 sg13_lv_pmos w=1.2u  l=0.2u  ng=1
xp5b  O     D     VDD12 VDD12 sg13_lv_pmos w=1.2u  l=0.2u  ng=1
co    O     VSS   1f  $ wire
x1    PONN  O     VDD12 VSS   sg13g2_inv_1
x2    PON   PONN  VDD12 VSS   sg13g2_inv_2

.ends
