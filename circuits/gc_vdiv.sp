* ----------------------------------------------------------------------------
* gc_vdiv.sp -- compensated VOUT divider with range select
* ----------------------------------------------------------------------------

.subckt gc_vdiv VCTL RANGE VFB VDD12 VSS

* ----------------------------------------------------------------------------
* Resistor string
* ----------------------------------------------------------------------------
* Four equal units of about 670 kOhm. Two sit above VFB and two below, and
* the bottom one is shorted to VSS for the 3.0 V range (VFB = VCTL/3).
* The select switch is grounded, so its gate sees the full VDD12 and its
* 0.2 kOhm adds only 0.02% to the ratio. A switch in the tap, at 1.0 V,
* would hardly conduct. Each unit is 1900 um2 to keep the mismatch of the
* ratio near 0.1% (one sigma).

xrt1 VCTL top  VSS rhigh w=2u l=970u
xrt2 top  VFB  VSS rhigh w=2u l=970u
xrb1 VFB  bot  VSS rhigh w=2u l=970u
xrb2 bot  VSS  VSS rhigh w=2u l=970u

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* MIM across each unit. Every resistor unit puts about 0.22 pF of substrate
* capacitance on the nodes it joins, so the caps grow towards VCTL. The
* steps are a compromise between the two ranges (each within 0.12 pF).

xct1 VCTL top  cap_cmim w=39u l=39u   $ 2.27 pF
xct2 top  VFB  cap_cmim w=34u l=34u   $ 1.72 pF
xcb1 VFB  bot  cap_cmim w=29.5u l=29.5u $ 1.32 pF
xcb2 bot  VSS  cap_cmim w=27u l=27u   $ 1.1 pF

* ----------------------------------------------------------------------------
* Range select
* ----------------------------------------------------------------------------

xbn  rangeb RANGE  VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u
xbp  rangeb RANGE  VDD12 VDD12 sg13_lv_pmos w=0.45u l=0.13u
xsn  sel    rangeb VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u
xsp  sel    rangeb VDD12 VDD12 sg13_lv_pmos w=0.75u l=0.13u
xsw  bot    sel    VSS   VSS   sg13_lv_nmos w=10u   l=0.2u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_vfb VFB VSS 5f  $ wire
cw_bot bot VSS 3f  $ wire
cw_top top VSS 3f  $ wire

.ends gc_vdiv
