* ----------------------------------------------------------------------------
* gc_dly.sp -- period-tracking release delay
* ----------------------------------------------------------------------------

.subckt gc_dly ZC FIRE IB VDD12 VSS

* One capacitor integrates a fixed current over a whole ZC period (rise to
* rise) while its twin, holding the previous period, is compared with a fire
* ramp of the same current on a smaller capacitor. FIRE therefore follows the
* period times CF/CM, and the bias current, R and C corners drop out.

* ----------------------------------------------------------------------------
* Ramp currents
* ----------------------------------------------------------------------------
xp0   IB    IB    VDD12 VDD12 sg13_lv_pmos w=4u    l=2u    ng=1
* period and fire ramp sources are equal and long, so their ratio holds
xpm   IM    IB    VDD12 VDD12 sg13_lv_pmos w=1.92u l=8u    ng=1   $ 0.6 uA
xpf   RAMP  IB    VDD12 VDD12 sg13_lv_pmos w=1.92u l=8u    ng=1   $ 0.6 uA
xpt   TAIL  IB    VDD12 VDD12 sg13_lv_pmos w=0.96u l=2u    ng=1   $ 1.2 uA
xpo   CMPN  IB    VDD12 VDD12 sg13_lv_pmos w=0.64u l=2u    ng=1   $ 0.8 uA

* ----------------------------------------------------------------------------
* Period capacitors
* ----------------------------------------------------------------------------
xs1   IM    Q     C1    VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xs2   IM    QN    C2    VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xc1   C1    VSS   cap_cmim w=14u l=14u                             $ 0.3 V per period
xc2   C2    VSS   cap_cmim w=14u l=14u
xr1   C1    RST1  VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xr2   C2    RST2  VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xh1   C1    SEL   HOLD  VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xh2   C2    SELN  HOLD  VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Fire ramp
* ----------------------------------------------------------------------------
* Trimmed with the comparator delay for 26 ns from ZC to FIRE
xcf   RAMP  VSS   cap_cmim w=4.25u l=4.25u
* The ramp current flows through the reset switch while ZC is low, so its
* source stays in saturation and the ramp starts cleanly at the ZC rise
xrst  RAMP  ZCN   VSS   VSS   sg13_lv_nmos w=1u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Sequencing
* ----------------------------------------------------------------------------
* Q toggles at each ZC rise and picks the integrating capacitor. The other one
* is compared while ZC is high and reset while ZC is low. SEL changes only at
* the ZC fall, so that HOLD follows the integrating capacitor through the low
* time and needs no switching at the rise.
xinz  ZCN   ZC    VDD12 VSS   sg13g2_inv_1
xtie  ONE   VDD12 VSS   sg13g2_tiehi
xtog  Q     QN    ZC    QN    ONE   VDD12 VSS sg13g2_dfrbp_1
xsel  SEL   SELN  ZCN   Q     ONE   VDD12 VSS sg13g2_dfrbp_1
xrs1  RST1  ZC    Q     VDD12 VSS   sg13g2_nor2_1
xrs2  RST2  ZC    QN    VDD12 VSS   sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* Pair and mirror are sized for offset: 3 mV moves FIRE by 0.25 ns
xma   DIODE RAMP  TAIL  VDD12 sg13_lv_pmos w=4u    l=0.5u  ng=1
xmb   CMP   HOLD  TAIL  VDD12 sg13_lv_pmos w=4u    l=0.5u  ng=1
xna   DIODE DIODE VSS   VSS   sg13_lv_nmos w=1u    l=1u    ng=1
xnb   CMP   DIODE VSS   VSS   sg13_lv_nmos w=1u    l=1u    ng=1
xno   CMPN  CMP   VSS   VSS   sg13_lv_nmos w=1u    l=1u    ng=1

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
xfn   ARMED CMPN  ZCN   VDD12 VSS sg13g2_nor2_1
xfo   FIRE  ARMED VDD12 VSS   sg13g2_buf_2

.ends
