* ----------------------------------------------------------------------------
* gc_dly.sp -- RC-timed release delay
* ----------------------------------------------------------------------------

.subckt gc_dly ZC FIRE IB VDD12 VSS

* ----------------------------------------------------------------------------
* Bias and matched currents
* ----------------------------------------------------------------------------
* The ramp and the threshold both take one fifth of IB, so the delay is R C
* and the bias current drops out.
xp0   IB    IB    VDD12 VDD12 sg13_lv_pmos w=4u    l=1u    ng=1
xpc   RAMP  IB    VDD12 VDD12 sg13_lv_pmos w=0.8u  l=1u    ng=1   $ 1 uA ramp current
xpr   VR    IB    VDD12 VDD12 sg13_lv_pmos w=0.8u  l=1u    ng=1   $ 1 uA threshold current
xpt   TAIL  IB    VDD12 VDD12 sg13_lv_pmos w=0.8u  l=1u    ng=1   $ 1 uA comparator tail

* ----------------------------------------------------------------------------
* Timing capacitor and threshold resistor
* ----------------------------------------------------------------------------
xr    VR    VSS   VSS   rppd w=0.5u l=590u b=0                     $ 300 kOhm, 0.3 V threshold
xct   RAMP  VSS   cap_cmim w=6.3u l=6.3u                           $ 60 fF, trimmed for comparator delay
cvr   VR    VSS   2f  $ wire
crp   RAMP  VSS   2f  $ wire

* The ramp current flows through the reset switch while ZC is low, so its
* source stays in saturation and the ramp starts cleanly at the ZC rise
xrst  RAMP  ZCN   VSS   VSS   sg13_lv_nmos w=1u   l=0.13u ng=1   $ discharges the ramp in about 1 ns
xinz  ZCN   ZC    VDD12 VSS   sg13g2_inv_1

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
xma   DIODE RAMP  TAIL  VDD12 sg13_lv_pmos w=2u    l=0.5u  ng=1
xmb   CMP   VR    TAIL  VDD12 sg13_lv_pmos w=2u    l=0.5u  ng=1
xna   DIODE DIODE VSS   VSS   sg13_lv_nmos w=0.5u  l=0.5u  ng=1
xnb   CMP   DIODE VSS   VSS   sg13_lv_nmos w=0.5u  l=0.5u  ng=1
ccm   CMP   VSS   1f  $ wire

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
xi1   CMPN  CMP   VDD12 VSS   sg13g2_inv_1
xfn   ARMED CMPN  ZCN   VDD12 VSS sg13g2_nor2_1
xfo   FIRE  ARMED VDD12 VSS   sg13g2_buf_2

.ends
