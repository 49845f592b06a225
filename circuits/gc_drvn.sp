* ----------------------------------------------------------------------------
* gc_drvn.sp -- switch latch, level shifter and gate taper
* ----------------------------------------------------------------------------

.subckt gc_drvn FIRE ZC ARM ACTIVE LOW READY GN VDD12 VCTL VDRV VSS

* ----------------------------------------------------------------------------
* Mode logic and open latch (VDD12)
* ----------------------------------------------------------------------------
* q is the open latch, set by fire & arm when active or by low when guarded,
* cleared while zc is low, forced while ready is low. The hold term folds
* s | q into one nand3 so that fire reaches q through four gates.

xfire  fire_n  FIRE ARM ACTIVE   VDD12 VSS sg13g2_nand3_1
xguard guard_n ACTIVE LOW        VDD12 VSS sg13g2_nand2b_1
xhold  hold_n  fire_n guard_n on VDD12 VSS sg13g2_nand3_1
xzc    keep_n  ZC hold_n         VDD12 VSS sg13g2_nand2_1
xready q       READY keep_n      VDD12 VSS sg13g2_nand2_1
xon    on      q                 VDD12 VSS sg13g2_inv_1
xoff   off     on                VDD12 VSS sg13g2_inv_1

* ----------------------------------------------------------------------------
* Level shifter to VCTL
* ----------------------------------------------------------------------------
* Thin-oxide inputs under hv cascodes biased from VDD12 keep the load on the
* logic small. The taper takes shift_on, which falls through its nmos at
* turn-off, so the slow pmos edge of the shifter only lands on turn-on.

xlsi1 shift_on_c  off       VSS  VSS  sg13_lv_nmos w=4u  l=0.13u
xlsi2 shift_off_c on        VSS  VSS  sg13_lv_nmos w=4u  l=0.13u
xlsc1 shift_on    VDD12 shift_on_c  VSS sg13_hv_nmos w=24u l=0.45u ng=2  $ wins against 3u pmos at 1.14 V
xlsc2 shift_off   VDD12 shift_off_c VSS sg13_hv_nmos w=24u l=0.45u ng=2
xlsp1 shift_on    shift_off VCTL VCTL sg13_hv_pmos w=3u  l=0.5u
xlsp2 shift_off   shift_on  VCTL VCTL sg13_hv_pmos w=3u  l=0.5u

* ----------------------------------------------------------------------------
* VDD12-absent clamp
* ----------------------------------------------------------------------------
* Without VDD12 both shifter inputs are low and the cross-coupled pair has
* no defined state. absent follows VCTL through a 0.6 uA pull-up (and the
* MIM coupling on fast VCTL steps) and then holds shift_on low, which keeps
* every taper stage driven and the switch open down to a few 100 mV of VDRV.

xabp1 absent_mid VSS        VCTL VCTL sg13_hv_pmos w=0.3u l=20u  $ about 0.6 uA at 3 V with xabp2
xabp2 absent     VSS  absent_mid VCTL sg13_hv_pmos w=0.3u l=20u
xabn  absent     VDD12      VSS  VSS  sg13_hv_nmos w=2u   l=0.45u
xabc  VCTL absent cap_cmim w=5u l=5u
xclamp shift_on  absent     VSS  VSS  sg13_hv_nmos w=6u   l=0.6u   $ overrides xlsp1 several times over

* ----------------------------------------------------------------------------
* Gate taper (VDRV)
* ----------------------------------------------------------------------------
* Wide stages are m copies of a two-finger cell, since the kit's bulk
* resistance does not scale with ng.

xt1n  t1  shift_on VSS  VSS  sg13_hv_nmos w=4u    l=0.6u
xt1p  t1  shift_on VDRV VDRV sg13_hv_pmos w=8u    l=0.5u
xt2n  t2  t1       VSS  VSS  sg13_hv_nmos w=24u   l=0.6u  ng=4
xt2p  t2  t1       VDRV VDRV sg13_hv_pmos w=48u   l=0.5u  ng=8
xt3n  t3  t2       VSS  VSS  sg13_hv_nmos w=20u   l=0.6u  ng=2 m=9
xt3p  t3  t2       VDRV VDRV sg13_hv_pmos w=20u   l=0.5u  ng=2 m=18
* final stage: nmos opens the switch in about 1 ns, pmos closes it
xt4n  GN  t3       VSS  VSS  sg13_hv_nmos w=20u   l=0.6u  ng=2 m=75
xt4p  GN  t3       VDRV VDRV sg13_hv_pmos w=20u   l=0.5u  ng=2 m=150

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw1 shift_on  VSS 2f    $ wire
cw2 shift_off VSS 2f    $ wire
cw3 absent    VSS 2f    $ wire
cw4 t1        VSS 5f    $ wire
cw5 t2        VSS 10f   $ wire
cw6 t3        VSS 50f   $ wire
cw7 GN        VSS 500f  $ wire, gate bus across the switch array

.ends gc_drvn
