* ----------------------------------------------------------------------------
* gc_vcmp.sp -- VOUT comparator with 1% hysteresis
* ----------------------------------------------------------------------------

.subckt gc_vcmp VFB VREF LOW IB VDD12 VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xmpb  IB   IB   VDD12 VDD12 sg13_lv_pmos w=10u l=2u   $ takes the 5 uA
xmpn  vnb  IB   VDD12 VDD12 sg13_lv_pmos w=1u  l=2u   $ 0.5 uA
xmnb  vnb  vnb  VSS   VSS   sg13_lv_nmos w=1u  l=4u
xmnc  vpc  vnb  VSS   VSS   sg13_lv_nmos w=0.5u l=4u
xmpd  vpc  vpc  VDD12 VDD12 sg13_lv_pmos w=0.5u l=4u  $ cascode gate below VDD12

* ----------------------------------------------------------------------------
* Input pair, folded
* ----------------------------------------------------------------------------
* An NMOS pair at 1.0 V leaves no room for a PMOS load on a 1.14 V rail,
* so the drains fold at f1 and f2, about 0.15 V below VDD12.
* VFB sits at 1.5 V for up to 1 ms after RANGE falls, above the lv oxide
* rating, so the pair is hv. Its area is set for the offset of the hv
* threshold mismatch.

xmnt  tail vnb  VSS   VSS   sg13_lv_nmos w=2u  l=4u ng=2 $ 1.1 uA, two units
xmn1  f1   VFB  tail  VSS   sg13_hv_nmos w=16u l=4u   $ weak inversion, offset
xmn2  f2   VREF tail  VSS   sg13_hv_nmos w=16u l=4u
xmpf1 f1   IB   VDD12 VDD12 sg13_lv_pmos w=4u  l=4u   $ 1.1 uA, area for offset
xmpf2 f2   IB   VDD12 VDD12 sg13_lv_pmos w=4u  l=4u
xmpc1 d1   vpc  f1    VDD12 sg13_lv_pmos w=4u  l=0.5u
xmpc2 d2   vpc  f2    VDD12 sg13_lv_pmos w=4u  l=0.5u
xmn3  d1   d1   VSS   VSS   sg13_lv_nmos w=2u  l=2u
xmn4  d2   d2   VSS   VSS   sg13_lv_nmos w=2u  l=2u

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------
* A sink of about 5% of the tail is steered onto the fold node that holds
* the present state. Each threshold then sits I_h*n*Ut/(I_t/2) from VREF,
* set by a ratio of two vnb mirrors and free of the fold-to-tail balance.

xmnh1 hys  vnb  h1    VSS   sg13_lv_nmos w=1u l=4u   $ nine units in series
xmnh2 h1   vnb  h2    VSS   sg13_lv_nmos w=1u l=4u
xmnh3 h2   vnb  h3    VSS   sg13_lv_nmos w=1u l=4u
xmnh4 h3   vnb  h4    VSS   sg13_lv_nmos w=1u l=4u
xmnh5 h4   vnb  h5    VSS   sg13_lv_nmos w=1u l=4u
xmnh6 h5   vnb  h6    VSS   sg13_lv_nmos w=1u l=4u
xmnh7 h6   vnb  h7    VSS   sg13_lv_nmos w=1u l=4u
xmnh8 h7   vnb  h8    VSS   sg13_lv_nmos w=1u l=4u
xmnh9 h8   vnb  VSS   VSS   sg13_lv_nmos w=1u l=4u
xmh1  f1   o9   hys   VSS   sg13_lv_nmos w=0.5u  l=0.13u
xmh2  f2   LOW  hys   VSS   sg13_lv_nmos w=0.5u  l=0.13u

* ----------------------------------------------------------------------------
* Current comparator
* ----------------------------------------------------------------------------
* The mirror gain of 2 and the small PMOS pair are set for delay. Their
* mismatch is divided only by the gain of the diode-loaded fold (about 2).

xmn7  o7   d1   VSS   VSS   sg13_lv_nmos w=4u    l=2u ng=2
xmn8  o8   d2   VSS   VSS   sg13_lv_nmos w=4u    l=2u ng=2
xmp7  o7   o7   VDD12 VDD12 sg13_lv_pmos w=1u    l=1u
xmp8  o8   o7   VDD12 VDD12 sg13_lv_pmos w=1u    l=1u

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* xi1 is skewed to trip near the o7 level, where xmn7 and xmn8 see equal
* drain voltages, which removes most of the systematic offset.

xi1n  o9   o8   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
xi1p  o9   o8   VDD12 VDD12 sg13_lv_pmos w=1u    l=0.13u
xi2n  LOW  o9   VSS   VSS   sg13_lv_nmos w=1.48u l=0.13u
xi2p  LOW  o9   VDD12 VDD12 sg13_lv_pmos w=2.24u l=0.13u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_tail tail VSS 3f  $ wire
cw_f1   f1   VSS 3f  $ wire
cw_f2   f2   VSS 3f  $ wire
cw_d1   d1   VSS 3f  $ wire
cw_d2   d2   VSS 3f  $ wire
cw_o8   o8   VSS 2f  $ wire

.ends gc_vcmp
