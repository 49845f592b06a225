* ----------------------------------------------------------------------------
* gc_drvp.sp -- rectifier latch, level shifter and gate taper
* ----------------------------------------------------------------------------

.subckt gc_drvp PON PEN ZC GN GP VDD12 VCTL VDRV VSS

* ----------------------------------------------------------------------------
* Switch gate sense (VDD12)
* ----------------------------------------------------------------------------
* hv inverter, so GN may sit at 4 V. It trips near the hv nmos threshold
* (0.6 V at tt) and follows the switch threshold over corners.

xsensep gn_low GN VDD12 VDD12 sg13_hv_pmos w=4u l=0.5u
xsensen gn_low GN VSS   VSS   sg13_hv_nmos w=4u l=0.6u

* ----------------------------------------------------------------------------
* Rectifier latch (VDD12)
* ----------------------------------------------------------------------------
* pn is the inverted on latch: set by pon once pen, armed and gn_low hold,
* reset while pon is low. armed is set while zc is low and cleared as soon
* as the latch is set, so a body-diode tail cannot re-assert it.

xset   set_n   PEN armed gn_low VDD12 VSS sg13g2_nand3_1
xhold  hold    set_n pn         VDD12 VSS sg13g2_nand2_1
xpon   pn      PON hold         VDD12 VSS sg13g2_nand2_1
xclear clear_n armed pn         VDD12 VSS sg13g2_nand2_1
xarm   armed   ZC clear_n       VDD12 VSS sg13g2_nand2_1
xp     p       pn               VDD12 VSS sg13g2_inv_1

* ----------------------------------------------------------------------------
* Level shifter to VCTL
* ----------------------------------------------------------------------------
* Thin-oxide inputs under hv cascodes biased from VDD12. The taper takes
* shift_on, which falls through its nmos at turn-on, so the rectifier turns
* on at the fast edge and the body-diode interval stays short. Turn-off
* takes the pmos edge and has the larger margin.

xlsi1 shift_off_c pn        VSS  VSS  sg13_lv_nmos w=4u  l=0.13u
xlsi2 shift_on_c  p         VSS  VSS  sg13_lv_nmos w=4u  l=0.13u
xlsc1 shift_off   VDD12 shift_off_c VSS sg13_hv_nmos w=24u l=0.45u ng=2  $ wins against 3u pmos at 1.14 V
xlsc2 shift_on    VDD12 shift_on_c  VSS sg13_hv_nmos w=24u l=0.45u ng=2
xlsp1 shift_off   shift_on  VCTL VCTL sg13_hv_pmos w=3u  l=0.5u
xlsp2 shift_on    shift_off VCTL VCTL sg13_hv_pmos w=3u  l=0.5u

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
* Wide stages are m copies of a two-finger cell, since the kit's bulk
* resistance does not scale with ng.

xt1n  t1  shift_on  VSS  VSS  sg13_hv_nmos w=3u    l=0.6u
xt1p  t1  shift_on  VDRV VDRV sg13_hv_pmos w=6u    l=0.5u
xt2n  t2  t1        VSS  VSS  sg13_hv_nmos w=20u   l=0.6u  ng=2
xt2p  t2  t1        VDRV VDRV sg13_hv_pmos w=40u   l=0.5u  ng=4
xt3n  t3  t2        VSS  VSS  sg13_hv_nmos w=20u   l=0.6u  ng=2 m=7
xt3p  t3  t2        VDRV VDRV sg13_hv_pmos w=20u   l=0.5u  ng=2 m=14
* final stage: pmos turns the rectifier off in about 1 ns
xt4n  GP  t3        VSS  VSS  sg13_hv_nmos w=20u   l=0.6u  ng=2 m=50
xt4p  GP  t3        VDRV VDRV sg13_hv_pmos w=20u   l=0.5u  ng=2 m=100

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw1 shift_on  VSS 2f    $ wire
cw2 shift_off VSS 2f    $ wire
cw3 absent    VSS 2f    $ wire
cw4 gn_low    VSS 2f    $ wire
cw5 t1        VSS 5f    $ wire
cw6 t2        VSS 10f   $ wire
cw7 t3        VSS 50f   $ wire
cw8 GP        VSS 300f  $ wire, gate bus across the rectifier array

.ends gc_drvp
