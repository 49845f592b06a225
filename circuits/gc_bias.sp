* ----------------------------------------------------------------------------
* gc_bias.sp -- beta multiplier bias with start-up and ready
* ----------------------------------------------------------------------------

.subckt gc_bias VDD12 VSS VREF READY IBZN IBZP IBDLY IBVC

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

xmn1  vn  vn VSS  VSS sg13_lv_nmos w=2u l=2u    $ unit, about 5 uA
xmn2a vp  vn vr   VSS sg13_lv_nmos w=2u l=2u    $ K = 4 as four units
xmn2b vp  vn vr   VSS sg13_lv_nmos w=2u l=2u
xmn2c vp  vn vr   VSS sg13_lv_nmos w=2u l=2u
xmn2d vp  vn vr   VSS sg13_lv_nmos w=2u l=2u
xr1   vr  VSS VSS rppd w=1u l=80u               $ sets 5 uA at tt
xmp1  vn  vp VDD12 VDD12 sg13_lv_pmos w=4u l=2u
xmp2  vp  vp VDD12 VDD12 sg13_lv_pmos w=4u l=2u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* xms1 leaks about 0.2 uA into kick. Once the core runs, xms2 holds kick at
* VSS, so xms3 is off and the settled loop sees only its leakage.

xms1 kick VSS  VDD12 VDD12 sg13_lv_pmos w=0.15u l=20u  $ weak pull-up
xms2 kick vn   VSS   VSS   sg13_lv_nmos w=2u    l=2u   $ core copy
xms3 vp   kick VSS   VSS   sg13_lv_nmos w=0.5u  l=1u   $ pulls vp down

* ----------------------------------------------------------------------------
* Supply slew detector
* ----------------------------------------------------------------------------
* While VDD12 rises faster than about 0.07 V/us, the current through xcs,
* multiplied by 4 in xmsb, outruns the 0.3 uA of xmsr and pulls quiet low.
* After the ramp the diode current decays as C*n*Ut/t, so quiet returns
* about 0.8 us later. xmsb is drawn as fingers of the xmsa width because a
* plain 8:1 width ratio mirrored 17:1 in weak inversion.

xcs   VDD12 slew  cap_cmim w=26u l=26u                  $ 1 pF
xmsa  slew  slew  VSS   VSS   sg13_lv_nmos w=1u   l=1u
xmsb  quiet slew  VSS   VSS   sg13_lv_nmos w=4u   l=1u ng=4
xmsr  quiet vp    VDD12 VDD12 sg13_lv_pmos w=0.3u l=2u
xiqn  ramp  quiet VSS   VSS   sg13_lv_nmos w=0.3u l=0.5u
xiqp  ramp  quiet VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.5u

* ----------------------------------------------------------------------------
* Supply level detector
* ----------------------------------------------------------------------------
* The tap sits at 0.9 of VDD12 and meets VREF at about 1.11 V. The VREF side
* of the pair carries the mirror diode, so lcmp is pulled to VDD12 whenever
* VREF is above the tap, also while VREF is above VDD12 itself.

xlr0  VDD12 ltap  VSS rhigh w=0.5u l=80u b=0  $ 9:1 divider, about 2.5 MOhm
xlr1  ltap  lr1   VSS rhigh w=0.5u l=80u b=0
xlr2  lr1   lr2   VSS rhigh w=0.5u l=80u b=0
xlr3  lr2   lr3   VSS rhigh w=0.5u l=80u b=0
xlr4  lr3   lr4   VSS rhigh w=0.5u l=80u b=0
xlr5  lr4   lr5   VSS rhigh w=0.5u l=80u b=0
xlr6  lr5   lr6   VSS rhigh w=0.5u l=80u b=0
xlr7  lr6   lr7   VSS rhigh w=0.5u l=80u b=0
xlr8  lr7   lr8   VSS rhigh w=0.5u l=80u b=0
xlr9  lr8   VSS   VSS rhigh w=0.5u l=80u b=0

xlna  lcmp  ltap  ltail VSS   sg13_hv_nmos w=20u l=2u  $ large for offset
xlnb  lmir  VREF  ltail VSS   sg13_hv_nmos w=20u l=2u
xlpa  lcmp  lmir  VDD12 VDD12 sg13_lv_pmos w=2u  l=2u
xlpb  lmir  lmir  VDD12 VDD12 sg13_lv_pmos w=2u  l=2u
xlt   ltail vn    VSS   VSS   sg13_lv_nmos w=0.5u l=2u  $ quarter unit
xlgp  above lcmp  VDD12 VDD12 sg13_lv_pmos w=1u  l=1u
xlgn  above vn    VSS   VSS   sg13_lv_nmos w=0.5u l=2u  $ quarter unit
xlin  low   above VSS   VSS   sg13_lv_nmos w=0.3u l=0.5u
xlip  low   above VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.5u

* ----------------------------------------------------------------------------
* Ready
* ----------------------------------------------------------------------------
* held charges only while VDD12 exceeds about vn plus a PMOS threshold, the
* core runs (kick low) and the supply is quiet. Below the level, low holds
* held at VSS through the same gated path as the slew reset. Once held passes
* the inverter threshold, xmfb latches it and both resets are disabled, so
* supply noise in operation cannot drop READY.

xmd   chg   vn    VDD12 VDD12 sg13_lv_pmos w=0.5u l=1u  $ supply level gate
xmc   held  vp    chg   VDD12 sg13_lv_pmos w=0.4u l=2u  $ about 0.5 uA
xmrs  held  kick  VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u
xmrr  held  ramp  rr    VSS   sg13_lv_nmos w=0.5u l=0.5u
xmrl  held  low   rr    VSS   sg13_lv_nmos w=0.5u l=0.5u
xmrg  rr    heldb VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u
xmfb  held  heldb VDD12 VDD12 sg13_lv_pmos w=0.3u l=2u  $ latch, weak
xcr   held  VSS   cap_cmim w=12u l=12u                  $ 0.22 pF
xi1n  heldb held  VSS   VSS   sg13_lv_nmos w=0.74u l=0.13u
xi1p  heldb held  VDD12 VDD12 sg13_lv_pmos w=1.12u l=0.13u
xi2n  READY heldb VSS   VSS   sg13_lv_nmos w=1.48u l=0.13u
xi2p  READY heldb VDD12 VDD12 sg13_lv_pmos w=2.24u l=0.13u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

xozn  IBZN  vn VSS VSS sg13_lv_nmos w=2u l=2u
xodly IBDLY vn VSS VSS sg13_lv_nmos w=2u l=2u
xovc  IBVC  vn VSS VSS sg13_lv_nmos w=2u l=2u
xozp  zp_c  vn VSS VSS sg13_lv_nmos w=2u l=2u
* IBZP sits up to 4 V in the VOUT domain
xozpc IBZP  VDD12 zp_c VSS sg13_hv_nmos w=2u l=1u   $ hv cascode

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_vn   vn   VSS 10f  $ wire
cw_vp   vp   VSS 5f   $ wire
cw_kick kick VSS 2f   $ wire
cw_held  held  VSS 2f   $ wire
cw_slew  slew  VSS 2f   $ wire
cw_quiet quiet VSS 2f   $ wire
cw_lcmp  lcmp  VSS 2f   $ wire
cw_above above VSS 2f   $ wire

.ends gc_bias
