* ----------------------------------------------------------------------------
* gc_drvp.sp -- rectifier latch and driver, turn-off report
* ----------------------------------------------------------------------------

.subckt gc_drvp PON PEN ZC GN GP DONE TAIL VDD12 VCTL VDRV VSS

* ----------------------------------------------------------------------------
* Gate sense (VDD12)
* ----------------------------------------------------------------------------
* hv inverters, so GN may sit at 4 V and GP at VDRV. gn_low trips near the
* hv nmos threshold (0.6 V at tt) and follows the switch threshold over
* corners. gp_low falls as GP passes about 0.55 V on its way up.

xsensep gn_low GN VDD12 VDD12 sg13_hv_pmos w=4u l=0.5u
xsensen gn_low GN VSS   VSS   sg13_hv_nmos w=4u l=0.6u
xgpsp   gp_low GP VDD12 VDD12 sg13_hv_pmos w=1u l=0.5u
xgpsn   gp_low GP VSS   VSS   sg13_hv_nmos w=1u l=0.6u

* ----------------------------------------------------------------------------
* Rectifier latch (VDD12)
* ----------------------------------------------------------------------------
* pn is the inverted on latch: set by PON once PEN, armed and gn_low hold,
* reset while PON is low. armed is cleared as soon as the latch is set, so a
* body-diode tail cannot set it again. It is set again only once zc_late is
* low, a few ns after the ZC fall, so that the capture below sees the
* released state.

xset   set_n   PEN armed gn_low VDD12 VSS sg13g2_nand3_1
xhold  hold    set_n pn         VDD12 VSS sg13g2_nand2_1
xpon   pn      PON hold         VDD12 VSS sg13g2_nand2_1
xclear clear_n armed pn         VDD12 VSS sg13g2_nand2_1
xarm   armed   zc_late clear_n  VDD12 VSS sg13g2_nand2_1
xp     p       pn               VDD12 VSS sg13g2_inv_1

* ----------------------------------------------------------------------------
* ZC fall and clear delay
* ----------------------------------------------------------------------------
* zc_late follows the ZC rise at once and the ZC fall 2.5 to 4 ns late. The
* done and tail states clear on it, well after the capture at the ZC fall,
* which keeps hold time at every corner.

xzcb   zc_b    ZC               VDD12 VSS sg13g2_inv_1
xrzc   zc_b    zc_rc VSS rppd w=0.5u l=40u b=0          $ about 20 kOhm
xczc   zc_rc   VSS   cap_cmim w=10u l=10u               $ about 150 fF
xzcl   zc_late zc_b zc_rc       VDD12 VSS sg13g2_nand2_1

* ----------------------------------------------------------------------------
* Done and tail
* ----------------------------------------------------------------------------
* released is the done state: the latch has been set and cleared in this
* ZC-high phase. The tail window opens once GP has been high for about
* 1 ns, which blanks the PON edges of the turn-off itself and tracks the
* taper delay over corners and VDRV. Any PON high inside the window, up to
* the ZC fall, sets the tail latch.

xdone  released armed p          VDD12 VSS sg13g2_nor2_1
xrel   rel_zc  armed p zc_b     VDD12 VSS sg13g2_nor3_1
xrgp   gp_low  gp_rc VSS rppd w=0.5u l=24u b=0          $ about 12 kOhm
xcgp   gp_rc   VSS   cap_cmim w=8u l=8u                 $ about 100 fF
xgpup  gp_up   gp_low gp_rc     VDD12 VSS sg13g2_nor2_1
xtset  tset_n  rel_zc gp_up PON VDD12 VSS sg13g2_nand3_1
xtail  tail_seen   tset_n tail_seen_n   VDD12 VSS sg13g2_nand2_1
xtailn tail_seen_n tail_seen zc_late    VDD12 VSS sg13g2_nand2_1

* ----------------------------------------------------------------------------
* Capture at the ZC fall
* ----------------------------------------------------------------------------
* PEN low holds both outputs at 0

xdoneq DONE done_b zc_b released  PEN VDD12 VSS sg13g2_dfrbp_1
xtailq TAIL tail_b zc_b tail_seen PEN VDD12 VSS sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Level shifter to VCTL
* ----------------------------------------------------------------------------
* Thin-oxide inputs under hv cascodes biased from VDD12. The taper takes
* shift_on, which falls through its nmos at turn-on. Turn-off takes the
* pmos edge of xlsp2, widened to 4 um; at 6 um the cascode lost the fight at
* 1.14 V and ss_cold and turn-on took 0.9 ns longer.

xlsi1 shift_off_c pn        VSS  VSS  sg13_lv_nmos w=6u  l=0.13u
xlsi2 shift_on_c  p         VSS  VSS  sg13_lv_nmos w=6u  l=0.13u
xlsc1 shift_off   VDD12 shift_off_c VSS sg13_hv_nmos w=48u l=0.45u ng=4  $ wins against the pmos at 1.14 V
xlsc2 shift_on    VDD12 shift_on_c  VSS sg13_hv_nmos w=48u l=0.45u ng=4
xlsp1 shift_off   shift_on  VCTL VCTL sg13_hv_pmos w=3u  l=0.5u
xlsp2 shift_on    shift_off VCTL VCTL sg13_hv_pmos w=4u  l=0.5u

* ----------------------------------------------------------------------------
* VDD12-absent clamp
* ----------------------------------------------------------------------------
* Without VDD12 both shifter inputs are low. absent follows VCTL and holds
* shift_off low, so shift_on is high and the taper drives GP to VDRV. Below
* about 0.8 V of VDRV no pmos here is above threshold and GP lags VDRV by up
* to that much, while the rectifier itself is still near threshold.

xabp1 absent_mid VSS        VCTL VCTL sg13_hv_pmos w=0.3u l=20u  $ about 0.6 uA at 3 V with xabp2
xabp2 absent     VSS  absent_mid VCTL sg13_hv_pmos w=0.3u l=20u
xabn  absent     VDD12      VSS  VSS  sg13_hv_nmos w=2u   l=0.45u
xabc  VCTL absent cap_cmim w=5u l=5u
xclamp shift_off absent     VSS  VSS  sg13_hv_nmos w=6u   l=0.6u   $ overrides xlsp1 several times over

* ----------------------------------------------------------------------------
* Gate taper (VDRV)
* ----------------------------------------------------------------------------
* Six stages, each about 3.5 times the one before. The last pmos is 3.5
* times the nmos width, since turn-off must take GP up to VDRV - 0.7 V while
* turn-on only needs it 0.8 V down. A 6 mm pmos saved another 0.2 ns of
* turn-off but cost 0.2 ns of turn-on and 4% more gate charge. Wide stages
* are m copies of a two-finger cell, since the kit's bulk resistance does
* not scale with ng.

xt1n  t1  shift_on  VSS  VSS  sg13_hv_nmos w=3u    l=0.6u
xt1p  t1  shift_on  VDRV VDRV sg13_hv_pmos w=6u    l=0.5u
xt2n  t2  t1        VSS  VSS  sg13_hv_nmos w=10u   l=0.6u
xt2p  t2  t1        VDRV VDRV sg13_hv_pmos w=24u   l=0.5u  ng=2
xt3n  t3  t2        VSS  VSS  sg13_hv_nmos w=10u   l=0.6u  ng=2 m=3
xt3p  t3  t2        VDRV VDRV sg13_hv_pmos w=10u   l=0.5u  ng=2 m=8
xt4n  t4  t3        VSS  VSS  sg13_hv_nmos w=20u   l=0.6u  ng=2 m=5
xt4p  t4  t3        VDRV VDRV sg13_hv_pmos w=20u   l=0.5u  ng=2 m=12
xt5n  t5  t4        VSS  VSS  sg13_hv_nmos w=20u   l=0.6u  ng=2 m=18
xt5p  t5  t4        VDRV VDRV sg13_hv_pmos w=20u   l=0.5u  ng=2 m=40
xt6n  GP  t5        VSS  VSS  sg13_hv_nmos w=20u   l=0.6u  ng=2 m=70
xt6p  GP  t5        VDRV VDRV sg13_hv_pmos w=20u   l=0.5u  ng=2 m=250

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw1  shift_on  VSS 2f    $ wire
cw2  shift_off VSS 2f    $ wire
cw3  absent    VSS 2f    $ wire
cw4  gn_low    VSS 2f    $ wire
cw5  t1        VSS 5f    $ wire
cw6  t2        VSS 10f   $ wire
cw7  t3        VSS 15f   $ wire
cw8  t4        VSS 30f   $ wire
cw9  t5        VSS 60f   $ wire
cw10 GP        VSS 300f  $ wire, gate bus across the rectifier array
cw11 gp_low    VSS 2f    $ wire
cw12 zc_b      VSS 3f    $ wire
cw13 tail_seen VSS 2f    $ wire
cw14 released  VSS 2f    $ wire

.ends gc_drvp
