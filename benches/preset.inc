* ----------------------------------------------------------------------------
* preset.inc -- VOUT charged to vstart before the transient
* ----------------------------------------------------------------------------
* A 10 mOhm conductance holds VOUT at vstart for the operating point and
* fades out over the first nanosecond, so the run starts from a true DC
* state with the output capacitor charged and the divider settled to it. A
* .ic preset of VOUT let the operating point fail, and the transient
* operating point that ngspice fell back to dropped the preset (VOUT from
* 0.27 V at tt). A switch would open while source stepping ramps its
* control, so the conductance is written in time.
vpre   pre   0     {vstart}
bpre   pre   vout  i = v(pre, vout) * 100 * (time < 1n ? 1 - time/1n : 0)
