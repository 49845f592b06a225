# ----------------------------------------------------------------------------
# blocks.py -- block simulations that set the model parameters
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import time
from pathlib import Path

# Output levels at which each block decision is taken
SUPPLIES = (3.0, 2.0)

# Loop current slope at its zero in regulation (A/s), near 0.49 A at 6.78 MHz
ZERO_SLOPE = 20e6

# Trim codes of gc_zcdp at which its trip is measured; the model interpolates
TRIM_CODES = (0, 16, 32, 48, 63)
MIDDLE_CODE = 32

# Rectifier current range covered by the static trip ramp (A)
TRIP_TOP = 0.9
TRIP_BOTTOM = -0.4

# Ends of the 1 ns PON pulses after the PON fall in the blanking cycles
BLANK_ENDS = (3e-9, 3.5e-9, 4e-9, 4.5e-9, 5e-9, 6e-9, 7e-9)
BLANK_START = 620e-9
BLANK_PERIOD = 60e-9


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def preamble(title, header, netlist):
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n"


def power_deck(header, netlist):
    """On-resistance, body-diode drop and gate charge of gc_swn and gc_rectp."""
    return preamble("* grabcurrent model: power devices", header, netlist) + """
.param vs = 3.0

* on-resistance at 0.3 A, gate at VOUT
xswr   nr   ngon 0    gc_swn
vgn    ngon 0    {vs}
iswr   0    nr   0.3
xrpr   pr   pgon pout gc_rectp
vpout  pout 0    {vs}
vgp    pgon 0    0
iprr   pout pr   0.3

* reverse conduction with the gate off, as in every body-diode interval
xswd1  nd1  0    0    gc_swn
iswd1  nd1  0    0.15
xswd2  nd2  0    0    gc_swn
iswd2  nd2  0    0.5
xrpd1  pd1  pout pout gc_rectp
irpd1  pout pd1  0.15
xrpd2  pd2  pout pout gc_rectp
irpd2  pout pd2  0.5

* gate charge through 50 Ohm over the whole swing
xswq   qnvx qng  0    gc_swn
vqnvx  qnvx 0    0
vqn    qnd  0    pulse(0 {vs} 1n 200p 200p 1u 2u)
rqn    qnd  qng  50
xrpq   qpvx qpg  qpo  gc_rectp
vqpo   qpo  0    {vs}
vqpvx  qpvx 0    {vs}
vqp    qpd  0    pulse({vs} 0 1n 200p 200p 1u 2u)
rqp    qpd  qpg  50

.control
set num_threads=1
option method=gear reltol=1e-4
save nr pr pout nd1 nd2 pd1 pd2 vqn#branch vqp#branch
foreach vs 3.0 2.0
  alterparam vs=$vs
  reset
  op
  let swn_ron = v(nr)/0.3
  let rectp_ron = (v(pr)-v(pout))/0.3
  let swn_vd1 = -v(nd1)
  let swn_vd2 = -v(nd2)
  let rectp_vd1 = v(pd1)-v(pout)
  let rectp_vd2 = v(pd2)-v(pout)
  echo "swn_ron_$vs = $&swn_ron"
  echo "rectp_ron_$vs = $&rectp_ron"
  echo "swn_vd015_$vs = $&swn_vd1"
  echo "swn_vd050_$vs = $&swn_vd2"
  echo "rectp_vd015_$vs = $&rectp_vd1"
  echo "rectp_vd050_$vs = $&rectp_vd2"
  tran 50p 250n
  let qn = integ(-vqn#branch)
  let qp = integ(vqp#branch)
  let swn_qg = qn[length(qn)-1]
  let rectp_qg = qp[length(qp)-1]
  echo "swn_qg_$vs = $&swn_qg"
  echo "rectp_qg_$vs = $&rectp_qg"
end
.endc
.end
"""


def driver_deck(header, netlist):
    """Delays, drive charge and tail blanking of gc_drvn and gc_drvp with their devices."""

    # Tail blanking: one 38 ns zc-high phase per pulse after 600 ns, gn held
    # low. PON rises at +3 ns and falls at +28 ns, then a 1 ns PON pulse ends
    # the given time after that fall. gc_drvp sets TAIL on PON high inside
    # its window, so the window opens between the last pulse end that leaves
    # TAIL low and the first that sets it. TAIL is read before the next rise.
    # The rectifier stays on for 25 ns as in a release: after 7 ns gc_drvp had
    # not yet seen GP low at ss_cold and no blanking was left.
    zc_points, pon_points, reads = [], [], []
    for index, end in enumerate(BLANK_ENDS):
        rise = BLANK_START + index * BLANK_PERIOD
        fall = rise + 28e-9
        zc_points += [rise, 0, rise + 0.3e-9, "vdd", rise + 38e-9, "vdd", rise + 38.3e-9, 0]
        pon_points += [rise + 3e-9, 0, rise + 3.3e-9, "vdd", fall, "vdd", fall + 0.3e-9, 0,
                       fall + end - 1.15e-9, 0, fall + end - 0.85e-9, "vdd",
                       fall + end - 0.15e-9, "vdd", fall + end + 0.15e-9, 0]
        reads += [f"  meas tran tail{index} find v(tail) at={(rise + BLANK_PERIOD - 1e-9) * 1e9:.1f}n",
                  f"  echo \"drvp_tail{index}_$vs = $&tail{index}\""]
    stop = BLANK_START + len(BLANK_ENDS) * BLANK_PERIOD + 5e-9

    def points(values):
        pairs = [f"{t * 1e9:.2f}n {{{v}}}" if isinstance(v, str) else f"{t * 1e9:.2f}n {v}"
                 for t, v in zip(values[::2], values[1::2])]
        return "\n+ ".join(" ".join(pairs[n:n + 4]) for n in range(0, len(pairs), 4))

    return preamble("* grabcurrent model: gate drivers", header, netlist) + f"""
.param vs = 3.0

vvdd   vdd12 0 {{vdd}}
vctl   vctl  0 {{vs}}
vdrvn  vdrvn 0 {{vs}}
vdrvp  vdrvp 0 {{vs}}

* switch side: active and armed, opened by fire, closed at the zc fall
vsrdy  srdy  0 pwl(0 0 20n 0 20.3n {{vdd}})
vszc   szc   0 pwl(0 0 100n 0 100.3n {{vdd}} 200n {{vdd}} 200.3n 0
+                  247.5n 0 247.8n {{vdd}} 321n {{vdd}} 321.3n 0 395n 0 395.3n {{vdd}}
+                  580n {{vdd}} 580.3n 0
+ {points(zc_points)})
vsfire sfire 0 pwl(0 0 129n 0 129.3n {{vdd}} 201n {{vdd}} 201.3n 0
+                  276.5n 0 276.8n {{vdd}} 322n {{vdd}} 322.3n 0)
rrdy   srdy  ready  200
rzc    szc   zc     200
rfire  sfire fire   200
rarm   vdd12 arm    200
ract   vdd12 active 200
rlow   0     low    200
xdrvn  fire zc arm active low ready gn vdd12 vctl vdrvn 0 gc_drvn
xsw    vxn  gn 0 gc_swn
vvxn   vxns 0 0
rvxn   vxn  vxns 50m

* rectifier side: gn falls first at 129 ns, pon first at 420 ns
vspen  spen  0 pwl(0 0 20n 0 20.3n {{vdd}})
vspon  spon  0 pwl(0 0 134n 0 134.3n {{vdd}} 170n {{vdd}} 170.3n 0
+                  420n 0 420.3n {{vdd}} 465n {{vdd}} 465.3n 0
+ {points(pon_points)})
vsgn   sgn   0 pwl(0 {{vs}} 129n {{vs}} 131n 0 202n 0 204n {{vs}}
+                  424n {{vs}} 426n 0 497n 0 499n {{vs}} 590n {{vs}} 592n 0)
rpen   spen  pen  200
rpon   spon  pon  200
rgnp   sgn   gnp  2
xdrvp  pon pen zc gnp gp done tail vdd12 vctl vdrvp 0 gc_drvp
* VX is held at VOUT: a VX source 0.1 V above it through 50 mOhm stopped the
* blanking cycles with 'timestep too small' at tt
xrect  vdrvp gp vdrvp gc_rectp
xldone ndone done vdd12 0 sg13g2_buf_1
xltail ntail tail vdd12 0 sg13g2_buf_1
cdone  done 0 10f
ctail  tail 0 10f

.option method=gear reltol=1e-4

.control
set num_threads=1
save gn gp gnp pon fire zc tail vdrvn#branch vdrvp#branch
foreach vs 3.0 2.0
  alterparam vs=$vs
  reset
  tran 20p {stop * 1e9:.1f}n 0 0.2n
  let drive = $vs - v(gp)
  meas tran drvn_off  trig v(fire) val=0.6 td=250n rise=1 targ v(gn) val=0.7 td=250n fall=1
  meas tran drvn_on   trig v(zc) val=0.6 td=250n fall=1 targ v(gn) val=0.7 td=250n rise=1
  meas tran drvp_on   trig v(pon) val=0.6 td=100n rise=1 targ drive val=0.7 td=100n rise=1
  meas tran drvp_off  trig v(pon) val=0.6 td=100n fall=1 targ drive val=0.7 td=100n fall=1
  meas tran drvp_dead trig v(gnp) val=0.7 td=400n fall=1 targ drive val=0.7 td=400n rise=1
  meas tran qn integ vdrvn#branch from=250n to=390n
  meas tran qp integ vdrvp#branch from=120n to=240n
  let drvn_q = -qn
  let drvp_q = -qp
  echo "drvn_off_$vs = $&drvn_off"
  echo "drvn_on_$vs = $&drvn_on"
  echo "drvp_on_$vs = $&drvp_on"
  echo "drvp_off_$vs = $&drvp_off"
  echo "drvp_dead_$vs = $&drvp_dead"
  echo "drvn_q_$vs = $&drvn_q"
  echo "drvp_q_$vs = $&drvp_q"
""" + "\n".join(reads) + """
end
.endc
.end
"""


def trim_sources(prefix, supply):
    """Kit buffers on the rail that present the trim levels to gc_zcdp."""
    return (f"r{prefix}hi {supply} {prefix}hin 1k\n"
            f"x{prefix}hi {prefix}1 {prefix}hin {supply} 0 sg13g2_buf_1\n"
            f"r{prefix}lo 0 {prefix}lon 1k\n"
            f"x{prefix}lo {prefix}0 {prefix}lon {supply} 0 sg13g2_buf_1")


def trim_pins(prefix, code):
    return " ".join(f"{prefix}{code >> bit & 1}" for bit in range(6))


def trim_deck(header, netlist, ron_3, ron_2):
    """Static trip of gc_zcdp at each measured code, one instance a code.

    VX - VCTL falls from TRIP_TOP to TRIP_BOTTOM times the rectifier
    resistance with GP low, as at the end of a release, and each trip is
    read where its PON falls.
    """
    start, span = 2.5e-6, 2e-6
    instances = []
    for code in TRIM_CODES:
        instances.append(
            f"xzcdp{code} vxs vctl gp{code} pon{code} {trim_pins('tr', code)} ib{code} vdd12 0 gc_zcdp\n"
            f"rgp{code} gps gp{code} 20\n"
            f"xbias{code} vdd12 0 vref rdy{code} ibn{code} ib{code} ibd{code} ibv{code} gc_bias\n"
            f"xlbn{code} ibn{code} ibn{code} vdd12 vdd12 sg13_lv_pmos w=5u l=2u\n"
            f"xlbd{code} ibd{code} ibd{code} vdd12 vdd12 sg13_lv_pmos w=5u l=2u\n"
            f"xlbv{code} ibv{code} ibv{code} vdd12 vdd12 sg13_lv_pmos w=5u l=2u\n"
            f"xlpon{code} npon{code} pon{code} vdd12 0 sg13g2_buf_1\n"
            f"cpon{code} pon{code} 0 20f")
    reads = []
    for code in TRIM_CODES:
        reads += [f"  meas tran fall{code} when v(pon{code})=half fall=1 from={start * 1e9:.1f}n",
                  f"  let zcdp_trip_c{code} = top - (top - bottom)*(fall{code} - {start * 1e9:.1f}n)/{span * 1e9:.1f}n",
                  f"  echo \"zcdp_trip_c{code}_$vs = $&zcdp_trip_c{code}\""]
    levels = {3.0: (TRIP_TOP * ron_3, TRIP_BOTTOM * ron_3), 2.0: (TRIP_TOP * ron_2, TRIP_BOTTOM * ron_2)}
    return preamble("* grabcurrent model: rectifier comparator trim", header, netlist) + f"""
.param vs = 3.0
.param top = {levels[3.0][0]:.6g}
.param bottom = {levels[3.0][1]:.6g}

vsrc   src   0 pwl(0 0 0.2u 0 0.7u {{vdd}})
rsrc   src   vdd12 1
cdec   vdd12 0 100n
vctl   vctl  0 {{vs}}
vrefs  refs  0 1.0
rref   refs  vref  10k

* closed switch, then a release that ramps down through every trip
vxsrc  xsrc  0 pwl(0 -6m {start * 1e9 - 12:.1f}n -6m {start * 1e9 - 10:.1f}n {{vs+0.8}}
+ {start * 1e9 - 1:.1f}n {{vs+0.8}} {start * 1e9:.1f}n {{vs+top}}
+ {(start + span) * 1e9:.1f}n {{vs+bottom}} {(start + span) * 1e9 + 2:.1f}n -0.8)
rxs    xsrc  vxs   1

* rectifier gate low from just after the release, as from gc_drvp
vgp    gps   0 pwl(0 {{vs}} {start * 1e9 - 9:.1f}n {{vs}} {start * 1e9 - 8:.1f}n 0)

{trim_sources("tr", "vdd12")}

{chr(10).join(instances)}

.csparam rail = {{vdd}}
.option method=gear reltol=1e-4

.control
set num_threads=1
save {" ".join(f"pon{code}" for code in TRIM_CODES)}
foreach vs 3.0 2.0
  alterparam vs=$vs
  if $vs = 3.0
    alterparam top={levels[3.0][0]:.6g}
    alterparam bottom={levels[3.0][1]:.6g}
    let top = {levels[3.0][0]:.6g}
    let bottom = {levels[3.0][1]:.6g}
  else
    alterparam top={levels[2.0][0]:.6g}
    alterparam bottom={levels[2.0][1]:.6g}
    let top = {levels[2.0][0]:.6g}
    let bottom = {levels[2.0][1]:.6g}
  end
  reset
  tran 0.1n {(start + span) * 1e9 + 20:.1f}n 0 1n
  let half = rail/2
""" + "\n".join(reads) + """
end
.endc
.end
"""


def sense_deck(header, netlist, slope_n, slope_p, trips):
    """gc_zcdn, gc_dly and gc_zcdp on one VX waveform, biased by gc_bias.

    slope_n is the VX slope at a current zero with the switch closed, slope_p
    the slope of VX - VOUT at the end of a release (V/s), and trips the
    static trip of gc_zcdp at the middle code for 3.0 V and 2.0 V.
    """
    t0 = 4e-6
    pieces = [(0.0, -6e-3), (t0, -6e-3)]
    gate = [(0.0, "vs")]

    def ramp_to(value, slope):
        last_time, last_value = pieces[-1]
        if value != last_value:
            pieces.append((last_time + abs(value - last_value) / slope, value))

    def hold(duration):
        last_time, last_value = pieces[-1]
        pieces.append((last_time + duration, last_value))

    def jump(value, duration):
        last_time = pieces[-1][0]
        pieces.append((last_time + duration, value))

    def rectifier(on, after):
        instant = pieces[-1][0] + after
        gate.append((instant, gate[-1][1]))
        gate.append((instant + 1e-9, 0.0 if on else "vs"))

    marks = {}

    # slow triangle for the static trips of gc_zcdn
    ramp_to(-4e-3, 1e6)
    ramp_to(4e-3, 0.02e6)
    marks["triangle_top"] = pieces[-1][0]
    ramp_to(-4e-3, 0.02e6)
    hold(50e-9)

    # two hold cycles at the operating slope, then a third that releases; the
    # release delay is read in the third, once gc_dly holds a whole period
    for cycle in range(3):
        ramp_to(-10e-3, slope_n)
        marks[f"ramp_up_{cycle}"] = pieces[-1][0]
        ramp_to(10e-3, slope_n)
        marks[f"zero_up_{cycle}"] = pieces[-1][0] - 10e-3 / slope_n
        if cycle < 2:
            hold(73.75e-9 - 20e-3 / slope_n)
            marks[f"ramp_down_{cycle}"] = pieces[-1][0]
            ramp_to(-10e-3, slope_n)
            marks[f"zero_down_{cycle}"] = pieces[-1][0] - 10e-3 / slope_n
            hold(73.75e-9 - 20e-3 / slope_n)

    # release: body diode, then the rectifier current ramping down through
    # the trip; GP falls as gc_drvp would drive it after the PON rise
    hold(36.9e-9 - 10e-3 / slope_n)
    marks["release"] = pieces[-1][0]
    jump("vs+0.8", 2e-9)
    rectifier(True, 1e-9)
    hold(2e-9)
    top = max(trips.values()) + 60e-3
    jump(f"vs{top:+.6g}", 1e-9)
    marks["rect_start"] = pieces[-1][0]
    end_level = min(trips.values()) - 30e-3
    pieces.append((pieces[-1][0] + (top - end_level) / slope_p, f"vs{end_level:+.6g}"))
    marks["rect_stop"] = pieces[-1][0]
    rectifier(False, 0.0)
    jump(-0.8, 2e-9)
    marks["swing"] = pieces[-1][0]
    hold(3e-9)
    jump(-6e-3, 1e-9)
    hold(60e-9)

    # body-diode tail with the rectifier off, then the swing to the low-side diode
    jump("vs+0.8", 2e-9)
    hold(15e-9)
    marks["tail_top"] = pieces[-1][0]
    jump(-0.8, 2e-9)
    marks["tail_swing"] = pieces[-1][0]
    hold(3e-9)
    jump(-6e-3, 1e-9)
    hold(100e-9)
    stop = pieces[-1][0]

    def value(level):
        return f"{{{level}}}" if isinstance(level, str) else f"{level:.6g}"

    def pwl(points):
        text = " ".join(f"{t * 1e9:.4f}n {value(v)}" for t, v in points)
        return "\n+ ".join(re.findall(r"(?:\S+ \S+ ?){1,6}", text))

    text = preamble("* grabcurrent model: sense comparators and release delay", header, netlist) + f"""
.param vs = 3.0
.param rng = 1

vsrc   src   0 pwl(0 0 0.5u 0 1.5u {{vdd}})
rsrc   src   vddp 1
cdec   vddp  0 100n
vm12   vddp  vdd12 0
vctls  ctls  0 {{vs}}
vmctl  ctls  vctl  0
vxsrc  xsrc  0 pwl({pwl(pieces)})
rxs    xsrc  xsm   1
vmxs   xsm   vxs   0
vrng   rngs  0 {{rng*vdd}}
rrng   rngs  range 1k
vrefs  refs  0 {{vref}}
rref   refs  vrefp 10k

* rectifier gate, 1 ns edges as from the gc_drvp taper
vgp    gps   0 pwl({pwl(gate)})
rgp    gps   gp    20

xzcdn  vxs zc ibzn vdd12 0            gc_zcdn
xzcdp  vxs vctl gp pon {trim_pins('tr', MIDDLE_CODE)} ibzp vdd12 0 gc_zcdp
xdly   zc fire ibdly vdd12 0          gc_dly
xvdiv  vctl range vfb vdd12 0         gc_vdiv
xvcmp  vfb vrefp low ibvc vdd12 0     gc_vcmp
xbias  vdd12 0 vrefp ready ibzn ibzp ibdly ibvc gc_bias
{trim_sources("tr", "vdd12")}

* next stages as in gc_top
xlzc   nzc   zc   vdd12 0 sg13g2_buf_1
xlfire nfire fire vdd12 0 sg13g2_buf_1
xlpon  npon  pon  vdd12 0 sg13g2_buf_1
xllow  nlow  low  vdd12 0 sg13g2_buf_1
czc    zc    0 40f
cfire  fire  0 10f
cpon   pon   0 20f
clow   low   0 10f

.csparam rail = {{vdd}}
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vxs) v(zc) v(fire) v(pon) i(vm12) i(vmctl) i(vmxs)
foreach vs 3.0 2.0
  alterparam vs=$vs
  if $vs = 3.0
    alterparam rng=1
  else
    alterparam rng=0
  end
  if $vs = 3.0
    let trip_mid = {trips[3.0]:.6g}
  else
    let trip_mid = {trips[2.0]:.6g}
  end
  reset
  tran 20p {stop * 1e9:.3f}n 0 0.2n
  let half = rail/2
  let over = v(vxs) - $vs

  meas tran zc_up   when v(zc)=half rise=1 from={t0 * 1e9:.1f}n
  meas tran zc_down when v(zc)=half fall=1 from={marks['triangle_top'] * 1e9:.4f}n
  let zcdn_trip_up = -4m + 0.02e6*(zc_up - {(t0 + 2e-9) * 1e9:.4f}n)
  let zcdn_trip_down = 4m - 0.02e6*(zc_down - {(t0 + 2e-9 + 400e-9) * 1e9:.4f}n)
  echo "zcdn_trip_up_$vs = $&zcdn_trip_up"
  echo "zcdn_trip_down_$vs = $&zcdn_trip_down"

  meas tran zc_rise when v(zc)=half rise=1 from={marks['ramp_up_1'] * 1e9:.4f}n
  meas tran zc_fall when v(zc)=half fall=1 from={marks['ramp_down_1'] * 1e9:.4f}n
  meas tran zc_rise_last when v(zc)=half rise=1 from={marks['ramp_up_2'] * 1e9:.4f}n
  meas tran fire_rise when v(fire)=half rise=1 from={marks['zero_up_2'] * 1e9:.4f}n
  let zcdn_rise = zc_rise - {marks['zero_up_1'] * 1e9:.4f}n
  let zcdn_fall = zc_fall - {marks['zero_down_1'] * 1e9:.4f}n
  let dly_delay = fire_rise - zc_rise_last
  echo "zcdn_rise_$vs = $&zcdn_rise"
  echo "zcdn_fall_$vs = $&zcdn_fall"
  echo "dly_delay_$vs = $&dly_delay"

  meas tran zc_swing when v(zc)=half fall=1 from={marks['rect_stop'] * 1e9:.4f}n
  let zcdn_swing = zc_swing - {marks['swing'] * 1e9:.4f}n + 2n*0.8/($vs - {end_level:.6g} + 0.8)
  echo "zcdn_swing_$vs = $&zcdn_swing"

  meas tran pon_fast when v(pon)=half fall=1 from={marks['rect_start'] * 1e9:.4f}n
  meas tran pon_rise when v(pon)=half rise=1 from={marks['release'] * 1e9:.4f}n
  meas tran up_cross when over=0 rise=1 from={marks['release'] * 1e9:.4f}n
  let fast_cross = {marks['rect_start'] * 1e9:.4f}n + ({top:.6g} - trip_mid)/{slope_p:.6g}
  let zcdp_delay = pon_fast - fast_cross
  let zcdp_on = pon_rise - up_cross
  echo "zcdp_delay_$vs = $&zcdp_delay"
  echo "zcdp_on_$vs = $&zcdp_on"
  meas tran pon_tail when v(pon)=half fall=1 from={marks['tail_top'] * 1e9:.4f}n
  let zcdp_swing = pon_tail - {marks['tail_swing'] * 1e9:.4f}n + 2n*($vs + 0.8)/($vs + 1.6)
  echo "zcdp_swing_$vs = $&zcdp_swing"

  meas tran i12  avg i(vm12)  from={t0 * 1e9:.1f}n to={stop * 1e9:.1f}n
  meas tran ictl avg i(vmctl) from={t0 * 1e9:.1f}n to={stop * 1e9:.1f}n
  meas tran ixs  avg i(vmxs)  from={t0 * 1e9:.1f}n to={stop * 1e9:.1f}n
  let control_current = i12 + ictl + ixs
  echo "control_current_$vs = $&control_current"
end
.endc
.end
"""
    return text


def regulation_deck(header, netlist):
    """VOUT thresholds and delay of gc_vdiv with gc_vcmp, both ranges."""
    return preamble("* grabcurrent model: VOUT comparator", header, netlist) + """
.param vs = 3.0
.param rng = 1
.param lo = 0.99
.param hi = 1.01

vsrc   src   0 pwl(0 0 0.5u 0 1.5u {vdd})
rsrc   src   vdd12 1
cdec   vdd12 0 100n
vrng   rngs  0 {rng*vdd}
rrng   rngs  range 1k
vrefs  refs  0 {vref}
rref   refs  vrefp 10k

* VCTL holds above the band while the divider settles, then sweeps down and
* up at 0.2 %/us; the delay run steps from the middle of the measured band
* to 0.2 % beyond each threshold
vctls  ctls  0 pwl(0 {vs*1.015} 20u {vs*1.015} 35u {vs*0.985} 50u {vs*1.015}
+                  51u {vs*(lo+hi)/2} 60u {vs*(lo+hi)/2} 60.001u {vs*(lo-0.002)}
+                  66u {vs*(lo-0.002)} 67u {vs*(lo+hi)/2} 72u {vs*(lo+hi)/2}
+                  72.001u {vs*(hi+0.002)} 78u {vs*(hi+0.002)})
rctl   ctls  vctl 1

xbias  vdd12 0 vrefp ready ibzn ibzp ibdly ibvc gc_bias
xlzn   ibzn  ibzn  vdd12 vdd12 sg13_lv_pmos w=5u  l=2u
xldly  ibdly ibdly vdd12 vdd12 sg13_lv_pmos w=5u  l=2u
xlzp   ibzp  ibzp  vctl  vctl  sg13_hv_pmos w=10u l=1u
xdiv   vctl  range vfb vdd12 0 gc_vdiv
xcmp   vfb   vrefp low ibvc vdd12 0 gc_vcmp
xllow  nlow  low   vdd12 0 sg13g2_buf_1
clow   low   0 10f

.csparam rail = {vdd}
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vctl) v(low) v(ready)
foreach vs 3.0 2.0
  alterparam vs=$vs
  if $vs = 3.0
    alterparam rng=1
  else
    alterparam rng=0
  end
  alterparam lo=0.99
  alterparam hi=1.01
  reset
  tran 2n 50u 0 5n
  let half = rail/2
  meas tran t_lo when v(low)=half rise=1 from=20u
  meas tran t_hi when v(low)=half fall=1 from=35u
  meas tran v_lo find v(vctl) at=t_lo
  meas tran v_hi find v(vctl) at=t_hi
  let vcmp_lo = v_lo/$vs
  let vcmp_hi = v_hi/$vs
  echo "vcmp_lo_$vs = $&vcmp_lo"
  echo "vcmp_hi_$vs = $&vcmp_hi"
  meas tran t_ready when v(ready)=half rise=1
  let ready_delay = t_ready - 0.5u
  echo "ready_delay_$vs = $&ready_delay"

  alterparam lo=$&vcmp_lo
  alterparam hi=$&vcmp_hi
  reset
  tran 0.2n 78u 58u 2n
  let half = rail/2
  meas tran t_rise when v(low)=half rise=1 from=60u
  meas tran t_fall when v(low)=half fall=1 from=72u
  let vcmp_rise = t_rise - 60.0005u
  let vcmp_fall = t_fall - 72.0005u
  echo "vcmp_rise_$vs = $&vcmp_rise"
  echo "vcmp_fall_$vs = $&vcmp_fall"
end
.endc
.end
"""


# ----------------------------------------------------------------------------
# Running and reading
# ----------------------------------------------------------------------------

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"(?i)(^\s*error|meas\w*\b.*\bfailed|timestep too small|aborted|no such vector"
                    r"|undefined|cannot open|not found)")

# A singular matrix met while gmin or source stepping searches for the
# operating point is a failure only if no stepping completes after it.
SINGULAR = re.compile(r"(?i)singular matrix")
RECOVERED = re.compile(r"(?i)(stepping completed|transient op finished successfully)")


def parse(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                continue
    return values


def failures(text):
    """Lines of an ngspice log that void its run."""
    lines = text.splitlines()
    problems = [line for line in lines if FAILED.search(line)]
    for index, line in enumerate(lines):
        if SINGULAR.search(line) and not any(RECOVERED.search(later) for later in lines[index + 1:]):
            problems.append(line)
    return problems


def run_deck(name, text, folder):
    """Write and run one deck, return its printed values and the run time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    begin = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - begin
    log.write_text(done.stdout + done.stderr)
    problems = failures(done.stdout + done.stderr)
    if done.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit {done.returncode}"
        raise BlockError(f"{name}: {detail}")
    return parse(done.stdout), seconds


def require(values, name, low, high):
    """One printed value, which must exist and lie in a plausible range."""
    if name not in values:
        raise BlockError(f"{name} was not printed")
    value = values[name]
    if not math.isfinite(value) or not low <= value <= high:
        raise BlockError(f"{name} = {value:g} is outside {low:g} .. {high:g}")
    return value


def blanking(values, supply):
    """Tail blanking of gc_drvp from the TAIL levels after each PON pulse.

    TAIL must be low for the pulses that end earliest and high for the
    later ones; the window is taken to open midway between the last pulse
    end that leaves TAIL low and the first that sets it.
    """
    if len(values) != len(BLANK_ENDS):
        raise BlockError(f"{len(values)} TAIL levels for {len(BLANK_ENDS)} pulses")
    levels = []
    for value in values:
        if not math.isfinite(value):
            raise BlockError("a TAIL level was not printed")
        if not -0.1 * supply <= value <= 1.1 * supply:
            raise BlockError(f"TAIL level {value:g} V is outside the rail")
        if 0.2 * supply < value < 0.8 * supply:
            raise BlockError(f"TAIL level {value:g} V is neither low nor high")
        levels.append(value > 0.5 * supply)
    if not any(levels):
        raise BlockError(f"TAIL stays low for every PON pulse up to {BLANK_ENDS[-1] * 1e9:g} ns")
    first = levels.index(True)
    if not all(levels[first:]):
        raise BlockError("TAIL is not set by every PON pulse after the first that sets it")
    if first == 0:
        raise BlockError(f"TAIL is set by a PON pulse that ends {BLANK_ENDS[0] * 1e9:g} ns after the fall")
    return (BLANK_ENDS[first - 1] + BLANK_ENDS[first]) / 2
