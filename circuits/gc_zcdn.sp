* ----------------------------------------------------------------------------
* gc_zcdn.sp -- switch zero-crossing comparator
* ----------------------------------------------------------------------------

.subckt gc_zcdn VXS ZC IB VDD12 VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Mirrors use 1 um PMOS fingers, so that the ratios hold over corners
xp0   IB    IB    VDD12 VDD12 sg13_lv_pmos w=5u    l=2u    ng=5
xpg   GC    IB    VDD12 VDD12 sg13_lv_pmos w=1u    l=2u    ng=1   $ 1 uA
xpt   GT    IB    VDD12 VDD12 sg13_lv_pmos w=1u    l=2u    ng=1   $ 1 uA
* input gate and cascode references, one finger of each input device
xsr   VSS   VDD12 R     VSS   sg13_hv_nmos w=3u    l=0.6u  ng=1
xng   G     G     R     VSS   sg13_lv_nmos w=5u    l=3u    ng=1
xngc  GC    GC    G     VSS   sg13_lv_nmos w=5u    l=0.5u  ng=1
xcg   G     VSS   cap_cmim w=12u l=12u
xcgc  GC    VSS   cap_cmim w=8u  l=8u
* The tails take their own reference. The -0.8 V step on VXS kicks G through
* the input gates, and a shared reference would switch every tail off.
xnt   GT    GT    VSS   VSS   sg13_lv_nmos w=4u    l=1u    ng=1

* ----------------------------------------------------------------------------
* Input pass devices
* ----------------------------------------------------------------------------
* gate on VDD12, so P stays below 0.7 V while VX sits at VOUT + 0.8 V
xsp   VXS   VDD12 P     VSS   sg13_hv_nmos w=30u   l=0.6u  ng=10  $ same density as xsr
xsn   VSS   VDD12 N     VSS   sg13_hv_nmos w=30u   l=0.6u  ng=10
cp    P     VSS   5f  $ wire
cn    N     VSS   5f  $ wire

* ----------------------------------------------------------------------------
* Common-gate stage
* ----------------------------------------------------------------------------
xm1   X1    G     P     VSS   sg13_lv_nmos w=50u   l=3u    ng=10  $ 10 uA, 150 um2 for 0.45 mV sigma
xm2   X2    G     N     VSS   sg13_lv_nmos w=50u   l=3u    ng=10
* cascodes hide the large input drains from D1 and D2
xc1   D1    GC    X1    VSS   sg13_lv_nmos w=10u   l=0.5u  ng=2
xc2   D2    GC    X2    VSS   sg13_lv_nmos w=10u   l=0.5u  ng=2
* rppd rather than rhigh: 1.5% against 5% sheet mismatch, and a flat level
* over corners (rhigh loads alone gave about 1 mV of offset sigma)
xr1   VDD12 D1    VSS   rppd  w=0.5u l=90u b=0   $ about 42 kOhm
xr2   VDD12 D2    VSS   rppd  w=0.5u l=90u b=0
cd1   D1    VSS   2f  $ wire
cd2   D2    VSS   2f  $ wire

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------
* The current into D1 while ZC is high sets the falling trip near -1.7 mV. The
* small one into D2 while ZC is low holds the rising trip near +0.3 mV, which
* keeps the chain from rising during its recovery after the body diode.
xpha  HA    IB    VDD12 VDD12 sg13_lv_pmos w=0.4u  l=3u    ng=1
xphb  HB    IB    VDD12 VDD12 sg13_lv_pmos w=0.15u l=8u    ng=1
xsa   D1    ZCN   HA    VDD12 sg13_lv_pmos w=0.3u  l=0.13u ng=1
xsb   D2    ZC    HB    VDD12 sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
xmt   T     GT    VSS   VSS   sg13_lv_nmos w=24u   l=1u    ng=6   $ 6 uA
xn2a  E2    D1    T     VSS   sg13_lv_nmos w=4u    l=1u    ng=2   $ 4 um2, 0.25 mV at the input
xn2b  E1    D2    T     VSS   sg13_lv_nmos w=4u    l=1u    ng=2
xr3   VDD12 E1    VSS   rhigh w=0.5u l=37u b=0
xr4   VDD12 E2    VSS   rhigh w=0.5u l=37u b=0
ce1   E1    VSS   1f  $ wire
ce2   E2    VSS   1f  $ wire

* ----------------------------------------------------------------------------
* Third stage
* ----------------------------------------------------------------------------
* O falls as VX rises, so that the rising edge is driven by xo
xmt3  T3    GT    VSS   VSS   sg13_lv_nmos w=12u   l=1u    ng=3   $ 3 uA
xn3a  L     E2    T3    VSS   sg13_lv_nmos w=1u    l=0.3u  ng=1
xn3b  O     E1    T3    VSS   sg13_lv_nmos w=1u    l=0.3u  ng=1
xl1   L     L     VDD12 VDD12 sg13_lv_pmos w=1u    l=0.3u  ng=1
xl2   O     L     VDD12 VDD12 sg13_lv_pmos w=1u    l=0.3u  ng=1
cl    L     VSS   1f  $ wire
co    O     VSS   1f  $ wire

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
xo    O2    O     VDD12 VDD12 sg13_lv_pmos w=2u    l=0.13u ng=1
xos   O2    GT    VSS   VSS   sg13_lv_nmos w=4u    l=1u    ng=1   $ 1 uA
co2   O2    VSS   1f  $ wire
xol   OL    O2    VDD12 VSS   sg13g2_inv_1

* ----------------------------------------------------------------------------
* Body-diode reset
* ----------------------------------------------------------------------------
* xnk is a small copy of xm1, so it pulls K low once P falls about 50 mV below
* the bias point. This forces ZC low within about 1 ns of the falling zero of a
* release, long before the gain stages come out of saturation. The dummy
* loads N alike, to keep the pass-device drops equal.
xpk   K     IB    VDD12 VDD12 sg13_lv_pmos w=2u    l=2u    ng=2   $ 2 uA
xnk   K     G     P     VSS   sg13_lv_nmos w=2.5u  l=3u    ng=1   $ 0.5 uA at rest
xnkd  VDD12 G     N     VSS   sg13_lv_nmos w=2.5u  l=3u    ng=1
ck    K     VSS   1f  $ wire
xik   DIODE K     VDD12 VSS   sg13g2_inv_1
* HOLD keeps ZC low after the diode until the main path has agreed once
xl3   HOLDN DIODE HOLD  VDD12 VSS sg13g2_nor2_1
xl4   HOLD  OL    HOLDN VDD12 VSS sg13g2_nor2_1
xzc   ZCI   OL    HOLD  DIODE VDD12 VSS sg13g2_nor3_1
x1    ZC    ZCI   VDD12 VSS   sg13g2_buf_4
x2    ZCN   ZCI   VDD12 VSS   sg13g2_inv_1

.ends
