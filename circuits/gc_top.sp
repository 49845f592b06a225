* ----------------------------------------------------------------------------
* gc_top.sp -- regulating rectifier, whole hierarchy
* ----------------------------------------------------------------------------
* The sequencer runs in Verilator through d_cosim. Kit buffers sit on both
* sides of its bridges, so no bridge drives or loads an analog node.

.subckt gc_top VX VXS VOUT VCTL VDRV VSS VDD12 VREF RANGE

* ----------------------------------------------------------------------------
* Power stage
* ----------------------------------------------------------------------------
xswn     VX gn VSS                                          gc_swn
xrectp   VX gp VOUT                                         gc_rectp

xdrvn    fire zc arm active low ready gn VDD12 VCTL VDRV VSS gc_drvn
xdrvp    pon pen zc gn gp done tail VDD12 VCTL VDRV VSS      gc_drvp

* ----------------------------------------------------------------------------
* Current sensing and release timing
* ----------------------------------------------------------------------------
xzcdn    VXS zc ibzn VDD12 VSS                              gc_zcdn
xzcdp    VXS VCTL gp pon trim0 trim1 trim2 trim3 trim4 trim5 ibzp VDD12 VSS gc_zcdp
xdly     zc fire ibdly VDD12 VSS                            gc_dly

* ----------------------------------------------------------------------------
* Output regulation and bias
* ----------------------------------------------------------------------------
xvdiv    VCTL RANGE vfb VDD12 VSS                           gc_vdiv
xvcmp    vfb VREF low ibvc VDD12 VSS                        gc_vcmp
xbias    VDD12 VSS VREF ready ibzn ibzp ibdly ibvc          gc_bias

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
xinzc    seq_zc zc VDD12 VSS                                sg13g2_buf_1
xinlow   seq_low low VDD12 VSS                              sg13g2_buf_1
xinrdy   seq_ready ready VDD12 VSS                          sg13g2_buf_1
xindone  seq_done done VDD12 VSS                            sg13g2_buf_1
xintail  seq_tail tail VDD12 VSS                            sg13g2_buf_1

* d_cosim packs the vectors MSB first:
* sense = {ready, low, zc, done, tail}, control = {pen, active, arm, trim[5:0]}
aseqin   [seq_ready seq_low seq_zc seq_done seq_tail]
+        [d_ready d_low d_zc d_done d_tail]                 seq_adc
aseq     [d_ready d_low d_zc d_done d_tail]
+        [d_pen d_active d_arm d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] seq_logic
aseqout  [d_pen d_active d_arm d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+        [seq_pen seq_active seq_arm seq_t5 seq_t4 seq_t3 seq_t2 seq_t1 seq_t0] seq_dac

xoutarm  arm seq_arm VDD12 VSS                              sg13g2_buf_1
xoutact  active seq_active VDD12 VSS                        sg13g2_buf_1
xoutpen  pen seq_pen VDD12 VSS                              sg13g2_buf_1
xoutt5   trim5 seq_t5 VDD12 VSS                             sg13g2_buf_1
xoutt4   trim4 seq_t4 VDD12 VSS                             sg13g2_buf_1
xoutt3   trim3 seq_t3 VDD12 VSS                             sg13g2_buf_1
xoutt2   trim2 seq_t2 VDD12 VSS                             sg13g2_buf_1
xoutt1   trim1 seq_t1 VDD12 VSS                             sg13g2_buf_1
xoutt0   trim0 seq_t0 VDD12 VSS                             sg13g2_buf_1

* Bridge thresholds at mid-rail; the 0.4 ns output delay stands for the
* clock-to-output time of the synthesised flip-flops at 1.2 V.
.model seq_adc   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model seq_logic d_cosim(simulation="$ROOT/build/cosim/gc_seq.so" delay=0.4n)
.model seq_dac   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
cw_zc     zc     VSS 40f   $ wire: zc fans out to four blocks
cw_fire   fire   VSS 10f   $ wire
cw_pon    pon    VSS 20f   $ wire: runs from the VX pad side to the driver
cw_arm    arm    VSS 10f   $ wire
cw_active active VSS 10f   $ wire
cw_pen    pen    VSS 10f   $ wire
cw_low    low    VSS 10f   $ wire
cw_ready  ready  VSS 20f   $ wire
cw_vfb    vfb    VSS 5f    $ wire
cw_done   done   VSS 10f   $ wire
cw_tail   tail   VSS 10f   $ wire
cw_trim0  trim0  VSS 10f   $ wire
cw_trim1  trim1  VSS 10f   $ wire
cw_trim2  trim2  VSS 10f   $ wire
cw_trim3  trim3  VSS 10f   $ wire
cw_trim4  trim4  VSS 10f   $ wire
cw_trim5  trim5  VSS 10f   $ wire

.ends gc_top
