* ----------------------------------------------------------------------------
* gc_zcdn.sp -- switch zero-crossing comparator
* ----------------------------------------------------------------------------

.subckt gc_zcdn VXS ZC IB VDD12 VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xp0   IB   IB   VDD12 VDD12 sg13_lv_pmos w=4u    l=1u    ng=1
xpg   G    IB   VDD12 VDD12 sg13_lv_pmos w=1.6u  l=1u    ng=1   $ 2 uA into the gate reference
xm3   G    G    VSS   VSS   sg13_hv_nmos w=2.8u  l=0.6u  ng=1
* The input pair takes its gates through a low-pass filter, so that the kick
* of VXS through the input gate capacitance stays off the tail and output bias
xrg   G    GF   VSS   rppd w=0.5u l=20u b=0   $ about 100 kOhm
xcg   GF   VSS  cap_cmim w=10u l=10u            $ about 150 fF

* ----------------------------------------------------------------------------
* Common-gate input stage
* ----------------------------------------------------------------------------
* M1 sees VXS from -0.8 V to 4 V on its source, so it keeps the rated length
xm1   A    GF   VXS   VSS   sg13_hv_nmos w=10u   l=0.6u  ng=2   $ about 6 uA, near weak inversion
xm2   B    GF   VSS   VSS   sg13_hv_nmos w=10u   l=0.6u  ng=2   $ matched reference on VSS
* diode plus cross-coupled loads, gain about 8 without latching
xp1d  A    A    VDD12 VDD12 sg13_lv_pmos w=1u    l=0.3u  ng=1
xp1x  A    B    VDD12 VDD12 sg13_lv_pmos w=0.6u  l=0.3u  ng=1
xp2d  B    B    VDD12 VDD12 sg13_lv_pmos w=1u    l=0.3u  ng=1
xp2x  B    A    VDD12 VDD12 sg13_lv_pmos w=0.6u  l=0.3u  ng=1
* A follows VXS to about -0.7 V while VX sits on the body diode, so the lv
* gates on A see up to 1.9 V for about 2 ns per release
ca    A    VSS  2f  $ wire
cb    B    VSS  2f  $ wire

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------
* The current into A while ZC is high sets the falling trip near -1.6 mV. The
* smaller one into B while ZC is low holds the rising trip near +0.3 mV, so the
* window sits mostly below zero and the rising edge keeps its timing.
xpha  HA   IB   VDD12 VDD12 sg13_lv_pmos w=0.45u l=4u    ng=1   $ about 140 nA
xphb  HB   IB   VDD12 VDD12 sg13_lv_pmos w=0.15u l=10u   ng=1   $ about 20 nA
xsa   A    ZCN  HA    VDD12 sg13_lv_pmos w=0.3u  l=0.13u ng=1
xsb   B    ZC   HB    VDD12 sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
xmt   T    G    VSS   VSS   sg13_hv_nmos w=11u   l=0.6u  ng=2   $ about 7 uA tail
xn2a  L    A    T     VSS   sg13_lv_nmos w=1u    l=0.2u  ng=1
xn2b  R    B    T     VSS   sg13_lv_nmos w=1u    l=0.2u  ng=1
xp3d  L    L    VDD12 VDD12 sg13_lv_pmos w=1u    l=0.2u  ng=1
xp3x  L    R    VDD12 VDD12 sg13_lv_pmos w=0.5u  l=0.2u  ng=1
xp4d  R    R    VDD12 VDD12 sg13_lv_pmos w=1u    l=0.2u  ng=1
xp4x  R    L    VDD12 VDD12 sg13_lv_pmos w=0.5u  l=0.2u  ng=1
cl    L    VSS  1f  $ wire
cr    R    VSS  1f  $ wire

* ----------------------------------------------------------------------------
* Differential to single-ended
* ----------------------------------------------------------------------------
xp5a  D    R    VDD12 VDD12 sg13_lv_pmos w=2u    l=0.2u  ng=1
xp5b  O    L    VDD12 VDD12 sg13_lv_pmos w=2u    l=0.2u  ng=1
xn5a  D    D    VSS   VSS   sg13_lv_nmos w=1u    l=0.2u  ng=1
xn5b  O    D    VSS   VSS   sg13_lv_nmos w=1u    l=0.2u  ng=1
co    O    VSS  1f  $ wire

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* N6 is wider than its share of the P6 current needs, so it trips while O is
* still low, ahead of the mirror's own balance point
xp6   O2   IB   VDD12 VDD12 sg13_lv_pmos w=3u    l=1u    ng=1
xn6   O2   O    VSS   VSS   sg13_lv_nmos w=1.4u  l=0.2u  ng=1
co2   O2   VSS  1f  $ wire

* ----------------------------------------------------------------------------
* Fast reset on the body diode
* ----------------------------------------------------------------------------
* When VX falls from VOUT through zero, A drops below 0.35 V within a few
* hundred picoseconds while the gain stages are still saturated the other way.
* DIODE is latched until the main path agrees (O2 high), so that ZC cannot
* rise again while the gain stages recover.
xpk   DIODE A   VDD12 VDD12 sg13_lv_pmos w=0.3u  l=2u    ng=1   $ weak, 0.2 uA while A idles
xnk   DIODE A   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u  ng=1   $ trip near A = 0.35 V
cdi   DIODE VSS 1f  $ wire
xl1   HOLDN DIODE HOLD VDD12 VSS sg13g2_nor2_1
xl2   HOLD  O2    HOLDN VDD12 VSS sg13g2_nor2_1
xzc   ZCI   O2    HOLD VDD12 VSS sg13g2_nor2_1
x1    ZC    ZCI   VDD12 VSS   sg13g2_buf_2
x2    ZCN   ZCI   VDD12 VSS   sg13g2_inv_1

.ends
