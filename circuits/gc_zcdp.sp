* ----------------------------------------------------------------------------
* gc_zcdp.sp -- rectifier current comparator with trip trim
* ----------------------------------------------------------------------------

.subckt gc_zcdp VXS VCTL GP PON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IB VDD12 VSS

* ----------------------------------------------------------------------------
* Rectifier replicas
* ----------------------------------------------------------------------------
* Three 1.2 um slices of a gc_rectp finger in series, 120000 times its
* resistance. The sense stack has its gate on GP and its n-well on XR.
xrx1  X1    GP    VXS   XR    sg13_hv_pmos w=1.2u  l=0.5u  ng=1
xrx2  X2    GP    X1    XR    sg13_hv_pmos w=1.2u  l=0.5u  ng=1
xrx3  XR    GP    X2    XR    sg13_hv_pmos w=1.2u  l=0.5u  ng=1
xry1  Y1    VSS   VCTL  VCTL  sg13_hv_pmos w=1.2u  l=0.5u  ng=1
xry2  Y2    VSS   Y1    VCTL  sg13_hv_pmos w=1.2u  l=0.5u  ng=1
xry3  YR    VSS   Y2    VCTL  sg13_hv_pmos w=1.2u  l=0.5u  ng=1
* GP couples into XR through the sense gates at every edge. A MOS capacitor
* on YR, a third larger than the sense gates, turns that kick into common
* mode, and its excess holds PON low while GP rises behind a turn-off.
xyd   YR    GP    YR    YR    sg13_hv_pmos w=4.8u  l=0.5u  ng=1
cxr   XR    VSS   2f  $ wire
cyr   YR    VSS   2f  $ wire

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* xp0 sits on YR with xm2, so that both see the same source. Its current
* adds to the reference side of the trip. It is large because the trim
* reference xpn mirrors from it.
xp0   IB    IB    YR    VCTL  sg13_hv_pmos w=20u   l=2u    ng=5
xrg   IB    GF    VSS   rppd w=0.5u l=20u b=0                      $ about 10 kOhm
xcg   GF    VCTL  cap_cmim w=10u l=10u                             $ about 150 fF
* trim reference, about 0.6 uA, long because its mismatch scales every step
xpn   NR    IB    YR    VCTL  sg13_hv_pmos w=11.5u l=8u    ng=2
xnr   NR    VCTL  NB    VSS   sg13_hv_nmos w=1u    l=0.6u  ng=1
xnb   NB    NB    VSS   VSS   sg13_lv_nmos w=2u    l=8u    m=4
* second-stage tail reference, kept off NB so that tail swings do not move it
xnq   PQ    NB    VSS   VSS   sg13_lv_nmos w=2u    l=8u    m=1
xpq1  PQ    PQ    VDD12 VDD12 sg13_lv_pmos w=0.5u  l=2u    ng=1
xpq2  NQ    PQ    VDD12 VDD12 sg13_lv_pmos w=0.5u  l=2u    ng=1
xnqd  NQ    NQ    VSS   VSS   sg13_lv_nmos w=0.15u l=8u    m=1

* ----------------------------------------------------------------------------
* Common-gate stage
* ----------------------------------------------------------------------------
* xm1 runs at twice the current of xm2 into half the load. The difference,
* less xp0 and xpn on YR, sets code 0 near -250 mA.
xm1   A     GF    XR    VCTL  sg13_hv_pmos w=10u   l=1u    ng=6   $ 1 um long to halve the pair offset
xm2   B     GF    YR    VCTL  sg13_hv_pmos w=5u    l=1u    ng=3
xra   A     VR    VSS   rhigh w=0.5u l=40u b=0 m=2
xrb   B     VR    VSS   rhigh w=0.5u l=40u b=0
* common-mode level for the second-stage inputs
xvr   VR    VR    VSS   VSS   sg13_lv_nmos w=2u    l=0.5u  ng=1
* clamps hold A and B near 1 V when the body diode drives xm1 hard
xca1  A     A     CA    VSS   sg13_hv_nmos w=0.5u  l=0.6u  m=2
xca2  CA    CA    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.5u  m=2
xcb1  B     B     CB    VSS   sg13_hv_nmos w=0.5u  l=0.6u  ng=1
xcb2  CB    CB    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.5u  ng=1
cca   A     VSS   4f  $ wire
ccb   B     VSS   2f  $ wire

* ----------------------------------------------------------------------------
* Second stage and output
* ----------------------------------------------------------------------------
xqt   QT    NQ    VSS   VSS   sg13_lv_nmos w=0.15u l=8u    m=36  $ 5.4 uA
xqa   M     A     QT    VSS   sg13_lv_nmos w=0.5u  l=0.2u  ng=1
xqb   O     B     QT    VSS   sg13_lv_nmos w=0.5u  l=0.2u  ng=1
xmd   M     M     VDD12 VDD12 sg13_lv_pmos w=0.3u  l=0.13u ng=1
xmo   O     M     VDD12 VDD12 sg13_lv_pmos w=0.3u  l=0.13u ng=1
co    O     VSS   0.5f  $ wire
* small first inverter, so that O carries little load
xo1n  PONN  O     VSS   VSS   sg13_lv_nmos w=0.2u  l=0.13u ng=1
xo1p  PONN  O     VDD12 VDD12 sg13_lv_pmos w=0.4u  l=0.13u ng=1
cpn   PONN  VSS   0.5f  $ wire
xo2   PON   PONN  VDD12 VSS   sg13g2_inv_1

* ----------------------------------------------------------------------------
* Trim current
* ----------------------------------------------------------------------------
* Every leg conducts at all times and is steered either to DC or to VDD12,
* so that a code change leaves NB undisturbed. Each unit is 0.15 uA, or
* 16 mA of rectifier current. The units are 2 um wide because all copies
* of a leg share one width error, which at 0.15 um cut the smallest step
* at a carry to a quarter of the mean.
xi0   TB0   TRIM0 VDD12 VSS   sg13g2_inv_1
xi1   TB1   TRIM1 VDD12 VSS   sg13g2_inv_1
xi2   TB2   TRIM2 VDD12 VSS   sg13g2_inv_1
xi3   TB3   TRIM3 VDD12 VSS   sg13g2_inv_1
xi4   TB4   TRIM4 VDD12 VSS   sg13g2_inv_1
xi5   TB5   TRIM5 VDD12 VSS   sg13g2_inv_1
xd0   D0    NB    VSS   VSS   sg13_lv_nmos w=2u    l=8u    m=1
xd1   D1    NB    VSS   VSS   sg13_lv_nmos w=2u    l=8u    m=2
xd2   D2    NB    VSS   VSS   sg13_lv_nmos w=2u    l=8u    m=4
xd3   D3    NB    VSS   VSS   sg13_lv_nmos w=2u    l=8u    m=8
xd4   D4    NB    VSS   VSS   sg13_lv_nmos w=2u    l=8u    m=16
xd5   D5    NB    VSS   VSS   sg13_lv_nmos w=2u    l=8u    m=32
xs0   DC    TRIM0 D0    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=1
xs1   DC    TRIM1 D1    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=2
xs2   DC    TRIM2 D2    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=4
xs3   DC    TRIM3 D3    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=8
xs4   DC    TRIM4 D4    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=16
xs5   DC    TRIM5 D5    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=32
xu0   VDD12 TB0   D0    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=1
xu1   VDD12 TB1   D1    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=2
xu2   VDD12 TB2   D2    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=4
xu3   VDD12 TB3   D3    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=8
xu4   VDD12 TB4   D4    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=16
xu5   VDD12 TB5   D5    VSS   sg13_lv_nmos w=0.5u  l=0.13u m=32

* ----------------------------------------------------------------------------
* Trim enable
* ----------------------------------------------------------------------------
* While GP is high the sense stack is off and only its body diode reaches XR.
* The trim current then goes to VDD12, so that the turn-on trip does not
* depend on the code. EN follows the sense gates: the weak pull-down lets EN
* fall only once GP is near VCTL, after the stack has turned off, to avoid a
* step on XR while the stack still conducts.
xge   EN    GP    VCTL  VCTL  sg13_hv_pmos w=4u    l=0.5u  ng=1
xgn   EN    GP    VSS   VSS   sg13_hv_nmos w=0.3u  l=8u    ng=1
xelp  ENB   EN    VDD12 VDD12 sg13_hv_pmos w=1u    l=0.5u  ng=1
xeln  ENB   EN    VSS   VSS   sg13_hv_nmos w=1u    l=0.6u  ng=1
xeli  ENL   ENB   VDD12 VSS   sg13g2_inv_1
* wide, so that DC stays above 0.35 V with VDD12 at 1.14 V and 0 C
xdc   XR    ENL   DC    VSS   sg13_hv_nmos w=20u   l=0.6u  ng=4
xdu   VDD12 ENB   DC    VSS   sg13_hv_nmos w=20u   l=0.6u  ng=4

* ----------------------------------------------------------------------------
* Body-diode detector and keeper
* ----------------------------------------------------------------------------
* While GP is high the sense stack passes only a few uA once VX is 0.6 V
* above VCTL, too little to see the diode tail behind an early turn-off.
* xtd, one gc_rectp finger with its gate on GP, carries 1/2400 of the
* rectifier current. While EN is low, xts passes it to xtdd, and xtm pulls
* B down, so PON rises once VX is about 0.4 V above VCTL (5 to 15 mA in the
* rectifier). Pulling B rather than driving XR keeps xm1 out of the hundreds
* of uA that a turn-on would give it. xts stays off while GP is low, since
* VXS then sits within 0.2 V of VCTL.
xtd   T     GP    VXS   VCTL  sg13_hv_pmos w=20u   l=0.5u  ng=2
xts   TD    EN    T     VCTL  sg13_hv_pmos w=2u    l=0.5u  ng=1
xtdd  TD    TD    VSS   VSS   sg13_hv_nmos w=2u    l=0.6u  ng=1
xtm   B     TD    VSS   VSS   sg13_hv_nmos w=2u    l=0.6u  ng=1
* About 2 uA into XR while GP is high holds XR 60 mV below YR instead of
* letting it drift to VSS, so that a tail or a turn-on has little to charge.
* The current is steered to VSS while GP is low, to leave the trip alone.
xkn   KN    NB    VSS   VSS   sg13_lv_nmos w=2u    l=8u    m=1
xkc   KR    VCTL  KN    VSS   sg13_hv_nmos w=1u    l=0.6u  ng=1
xkd   KR    KR    VCTL  VCTL  sg13_hv_pmos w=1u    l=2u    ng=1
xk    K     KR    VCTL  VCTL  sg13_hv_pmos w=10u   l=2u    ng=5
xk1   XR    EN    K     VCTL  sg13_hv_pmos w=1u    l=0.5u  ng=1
xk2   VSS   GP    K     VCTL  sg13_hv_pmos w=1u    l=0.5u  ng=1

.ends
