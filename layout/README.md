# gc_dly layout

## 1 Design

gc_dly is drawn by one KLayout script from the PDK's own parts: the SG13_dev
PCells for the MOS devices (sg13_lv_nmos, sg13_lv_pmos) and the MIM capacitors
(cap_cmim), and instances of the sg13g2_stdcell GDS for the logic. The
schematic is circuits/gc_dly.sp, and every device in it is drawn once with the
same size. The cell measures 48.3 um by 18.0 um.

The layout has three rows under a band of MIM capacitors. The kit cells form a
mirrored row at the bottom, so that its VSS rail at y = 3.78 um also takes the
NMOS sources. The NMOS row sits directly above it, and the PMOS row sits in one
NWell above that, with its own VDD12 rail and n-tap at y = 13.8 um. The
substrate is tapped by the kit cells' own p-taps under the shared VSS rail,
within 1.5 um of every NMOS device. The capacitor bottom plates (Metal5, VSS)
cover the rows and shield the top plates from the logic underneath. Each top plate is led out on a TopMetal1 strap to a
via stack that lands on Metal3.

The comparator, the fire ramp reset and the ramp source are placed together
under the 4.25 um capacitor. RAMP, DIODE, CMP and CMPN are small nodes charged
by microamps, so their wiring adds directly to the delay. The routing places
these nets and the period nets first, and makes later nets pay for running
beside them.

The regions of the cell are listed in the table below (x is the centre of the
left strip of a device, in um).

| Region | Contents, left to right | Position |
|---|---|---|
| Kit cell row | xfo, xfn, xinz, xtie, xsel, xtog, xrs1, xrs2 | x 0 to 39.36, y 0 to 3.78 |
| NMOS row | xno 4.80, xnb 7.68, xna 10.08, xrst 12.48, xh1 14.40, xh2 16.32, xr1 18.24, xs1 20.16, xs2 22.56, xr2 24.96 | vias at y 5.04, gates at y 5.88 |
| PMOS row | xpo 0.48, xpt 4.32, xmb 8.16, xma 10.56, xpf 12.96, xpm 22.56, xp0 32.16 | vias at y 10.92, gates below |
| NWell, n-tap | one well for every PMOS device | y 8.0 to 14.4 |
| xcf | 4.25 um by 4.25 um, top plate out below | x 10.08 to 14.33, y 10.75 to 15.0 |
| xc1, xc2 | 14 um by 14 um each, side by side, top plates out above | x 16.32 and 32.16, y 1.0 to 15.0 |
| Ports | Metal3 pins with labels | x -1.44 |

The matched devices are drawn side by side with the same orientation: xmb and
xma (drain on the right), xpf and xpm (drain on the left), and xc1 and xc2.

## 2 Ports

The ports are Metal3 pins on the left edge, labelled in the top cell.

| Port | y (um) |
|---|---|
| VDD12 | 0.84 |
| ZC | 3.36 |
| VSS | 5.88 |
| IB | 8.40 |
| FIRE | 10.92 |

## 3 Routing

Routing uses Metal2 vertically on a 0.48 um pitch and Metal3 horizontally on a
0.42 um pitch, the track grid of the kit cells. Metal1 is used only inside the
devices, for the source straps to the rails and for the gate contacts. A
small maze router in the script connects the nodes. Two nets never hold
neighbouring nodes on one track, and a via never stands alone on a layer,
which keeps every pad within the metal space and area rules. Metal2 wires are
0.21 um wide, because a single-step jumper 0.20 um wide misses the Metal2
minimum area.

## 4 Build and checks

The GDS is written to build/ and never committed:

    python3 layout/gc_dly.py build/layout/gc_dly.gds

The output is the same byte for byte from run to run.

DRC uses the PDK's KLayout runner on one thread, which runs both the main deck
(ihp-sg13g2.drc) and the maximal rule set:

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=build/layout/gc_dly.gds --topcell=gc_dly --run_dir=build/drc/gc_dly \
        --mp=1 --density_thr=1 --no_density

Antenna and density rules are not run.

LVS runs through `signoff extract` once the [[cell]] entry of gc_dly carries
`layout = "build/layout/gc_dly.gds"`. Magic extracts the flattened cell and
netgen compares it with circuits/gc_dly.sp and the kit cells' netlists.

## 5 Results

The results below were taken from the extracted layout at the typical corner
with the release delay testbench, next to the schematic with its estimated wire
loads (signoff extract and signoff sim with a scratch configuration, on the
work tree of commit b222472).

| Item | Layout | Schematic |
|---|---|---|
| DRC violations (main and maximal decks) | 0 | |
| LVS | circuits match uniquely, 115 devices, 60 nets | |
| Extracted wiring capacitance | 119 fF, 439 capacitors | |
| RAMP wiring | 4.2 fF | 2 fF estimated |
| delay_ns | 26.31 | 25.96 |
| delay_previous_ns | 31.62 | 31.29 |
| delay_after_30ns_low_ns | 25.66 | 25.23 |
| vdd12_ua | 9.37 | 9.02 |

# gc_drvn and gc_drvp layouts

## 1 Design

The switch driver gc_drvn and the rectifier driver gc_drvp are drawn by
layout/gc_drvn.py and layout/gc_drvp.py, which share their drawing code in
layout/draw.py. Every device of circuits/gc_drvn.sp is drawn with its own
size. layout/gc_drvp.py draws the earlier four-stage gc_drvp without the DONE
and TAIL ports, from before circuits/gc_drvp.sp gained its tail latch and
six-stage taper, so the drawn cell does not match that schematic. Every
gc_drvp entry below (its stage row, its port column, its results column and
the drvp bench table) describes that earlier cell. The MOS devices and the MIM
capacitor are SG13_dev PCells (nmosHV, pmosHV, nmos, cmim), and the logic is
placed from the sg13g2_stdcell GDS.

Each cell has a control part at the bottom and a taper array above it. The
control part holds the VDD12 logic, the level shifter, the VDD12-absent clamp
and its MIM capacitor. Its devices stand in one row with Activ from y = 1.6 um,
under a routing channel. The taper array holds the four inverter stages on
VDRV. It starts 10 um above the top channel track (y = 33.1 um in gc_drvn and
32.7 um in gc_drvp), clear of the MIM capacitor, and a Metal1 and Metal2
strap at the right edge joins its bottom VSS rail to the tap of the control
part.

The taper array has six rows 26.2 um high, which alternate in orientation so
that neighbouring rows share their taps. In each row the NMOS devices stand
between a VSS p-tap and a middle band, and the PMOS devices between the band
and a VDRV n-tap in one NWell. The band carries the poly straps of all gates,
the gate rail (Metal1, 2.82 um wide) and the output bus (Metal2, 1.7 um wide).
Every source and drain strip has Metal1 and Metal2 over it with a Via1 every
0.5 um. Sources run straight onto the tap, and drains run into the bus. Row 0
holds stages 1 to 3 side by side, each bus running on into the next gate rail.
The stage 3 bus (t3) leaves on a Metal3 strap at the right edge, which feeds
the gate rails of rows 1 to 5. Rows 1 to 5 hold the final stage. Each copy of
a wide stage (m in the schematic) is drawn as its own two-finger device, so
every copy has the tap of its row next to it.

Metal3 straps 1.6 um wide on a 2.4 um pitch cross the whole array in the
order output, VSS, output, VDRV. Each strap has a Via2 array on every bus or
rail of its own net. Half of the straps carry the output, because the final
stage of gc_drvn moves about 0.75 nC in about 1 ns.

The stages are arranged as in the table below.

| Cell | Row 0 | Rows 1 to 5, each | Output | Size (um) |
|---|---|---|---|---|
| gc_drvn | xt1, xt2, xt3 (9 NMOS and 18 PMOS copies) | 15 NMOS and 30 PMOS copies of xt4 | GN | 87.8 by 192.3 |
| gc_drvp | xt1, xt2, xt3 (7 NMOS and 14 PMOS copies) | 10 NMOS and 20 PMOS copies of xt4 | GP | 93.8 by 191.5 |

In the control part the hv PMOS devices on VCTL share one NWell with a VCTL
n-tap at the left (xlsp1, xlsp2, xabp1, xabp2). In gc_drvp the sense PMOS
xsensep has a separate NWell tied to VDD12, further left. The kit cells follow,
then the thin-oxide input NMOS and the hv cascode, clamp and sense NMOS over a
VSS p-tap at y = 0. The MIM capacitor xabc lies over the VCTL PMOS. Its bottom
plate (absent) leaves by a Metal5 tab below, and its top plate (VCTL) on
TopMetal1 to a via stack on the right.

## 2 Ports

Every port is labelled on Metal3 in the top cell. The ports of the control
part are the left ends of their channel tracks at x = -0.5 um. The output, VSS
and VDRV are labelled on the top 2 um of the first strap of each net over the
array. The positions are listed in the table below (y in um).

| Port | gc_drvn | gc_drvp |
|---|---|---|
| FIRE | 18.06 | |
| ZC | 20.58 | 21.42 |
| ARM | -1.00 | |
| ACTIVE | 17.64 | |
| LOW | 18.48 | |
| READY | 21.42 | |
| PON | | 20.16 |
| PEN | | 18.90 |
| GN | output strap | 14.70 |
| GP | | output strap |
| VDD12 | 22.26 | 15.12 |
| VCTL | 15.12 | 16.38 |
| VDRV | strap | strap |
| VSS | strap | strap |

## 3 Routing

The control part is routed by a channel router in draw.py. Every pin gets a
Metal2 column of its own, which runs straight to the Metal3 track of its net.
The tracks lie in a channel above the device row, or below the kit cells for a
pin whose column above is taken by another pin of the same kit cell. A net
with tracks on both sides is joined by one bridge column beside the kit cells.
Columns of different nets stay 0.42 um apart wherever they overlap in y, so
the router needs no search, and a pin without a free column stops the build.
shift_on reaches the stage 1 gate rail of the array on a column at
x = -1.0 um.

Gates of the control devices leave downwards on a poly bar to a contact left
of the device. Drains and sources leave upwards to a common pin line at
y = 14.1 um, or run down to the tap when they are on the device's own rail.
Metal2 wires are 0.21 um wide, as in gc_dly.

The ThickGateOx and pSD layers are drawn over whole rows of hv devices,
because the PCells' own shapes leave gaps between neighbouring copies that
break the spacing rules (pSD.b). The taps are drawn by hand. The VSS tap of
the control part overlaps the kit cells' own tap by 0.4 um without contacts,
because a second contact there breaks Cnt.b.

## 4 Build and checks

The GDS is written to build/ and never committed:

    python3 layout/gc_drvn.py build/layout/gc_drvn.gds
    python3 layout/gc_drvp.py build/layout/gc_drvp.gds

The output is the same byte for byte from run to run. DRC uses the PDK's KLayout runner on one thread, with the main and the
maximal rule sets, as for gc_dly:

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=build/layout/gc_drvn.gds --topcell=gc_drvn --run_dir=build/drc/gc_drvn \
        --mp=1 --density_thr=1 --no_density

Antenna and density rules are not run.

LVS runs through `signoff extract` once the [[cell]] entry carries
`layout = "build/layout/gc_drvn.gds"` (or gc_drvp). The schematic that LVS
compares must not contain the `wire` capacitors, which the extracted wiring
replaces.

## 5 Results

The checks of both cells gave the results in the table below (signoff
extract and signoff sim with a scratch configuration, on the work tree of
commit b222472).

| Item | gc_drvn | gc_drvp |
|---|---|---|
| DRC violations (main and maximal decks) | 0 | 0 |
| LVS | circuits match uniquely, 60 devices, 35 nets | circuits match uniquely, 54 devices, 31 nets |
| Extracted wiring capacitance | 2.36 pF, 203 capacitors | 1.70 pF, 189 capacitors |

The extracted wiring of the nets with estimated loads in the schematics is
listed in the table below (capacitance to ground and to other nets, in fF).

| Net | gc_drvn | gc_drvn estimate | gc_drvp | gc_drvp estimate |
|---|---|---|---|---|
| shift_on | 34 | 2 | 37 | 2 |
| shift_off | 15 | 2 | 28 | 2 |
| absent | 19 | 2 | 18 | 2 |
| gn_low | | | 41 | 2 |
| t1 | 20 | 5 | 15 | 5 |
| t2 | 112 | 10 | 87 | 10 |
| t3 | 913 | 50 | 624 | 50 |
| GN or GP (output) | 1368 | 500 | 907 | 300 |

About half of the t3 figure is gate, not wiring. The kit's Magic rules
give poly area and sidewall capacitance to every poly type, the transistor
gates included, so each 20 um two-finger hv NMOS adds about 1.4 fF from its
gate to the substrate and 0.8 fF to its drain and source in the extracted
netlist. The output figures are mostly the sidewall coupling between each
drain strip and its two source strips, over 10 um in Metal1 and in Metal2.
Magic also writes each finger as its own device (w = 10 um) with its own
junction areas, where the schematic has m copies of a two-finger device.

The drvn testbench gave the figures below at the typical corner, on the
extracted layout and on the schematic with its estimated wire loads.

| Item | Layout | Schematic |
|---|---|---|
| turnoff_ns | 3.58 | 3.17 |
| turnoff_second_ns | 3.58 | 3.17 |
| turnon_ns | 2.51 | 2.20 |
| turnon_half_ns | 2.98 | 2.68 |
| edrv_nj | 2.35 | 2.37 |
| qctl_cycle_pc | 0.92 | 0.70 |
| ictl_static_ua | 0.62 | 0.62 |
| logic_errors | 0 | 0 |
| turnoff_2v0_ns | 4.30 | 4.08 |
| turnon_2v0_ns | 3.89 | 3.61 |
| turnon_half_2v0_ns | 4.22 | 3.94 |
| edrv_2v0_nj | 0.95 | 0.96 |
| logic_errors_2v0 | 0 | 0 |
| gn_max_absent_ramp_v | 0.012 | 0.008 |
| gn_max_absent_step_v | 0.005 | 0.004 |

The extracted layout is 0.2 to 0.4 ns slower on every edge.

The drvp testbench gave the figures below in the same way. On the extracted
layout the 3.0 V transient stopped at 690 ns, as zc rose for the third
release, and the 2.0 V transient at 985 ns, at the release with pen low, both
with a time step too small at the rectifier's source (vvx). The 3.0 V dead
time and the later pulse counts were therefore not measured on the layout.
These failures have not been traced.

| Item | Layout | Schematic |
|---|---|---|
| turnon_ns | 2.13 | 1.90 |
| turnon_half_ns | 2.37 | 2.14 |
| turnoff_ns | 3.07 | 2.79 |
| edrv_nj | 1.03 | 1.05 |
| qctl_cycle_pc | 0.91 | 0.61 |
| ictl_static_ua | 0.64 | 0.64 |
| gp_pulses, gp_pulses_second | 1, 1 | 1, 1 |
| gp_pulses_early_pon | not measured | 1 |
| deadtime_ns | not measured | 2.81 |
| turnon_2v0_ns | 2.82 | 2.79 |
| turnon_half_2v0_ns | 2.97 | 2.95 |
| turnoff_2v0_ns | 4.20 | 3.97 |
| deadtime_2v0_ns | 4.83 | 3.80 |
| gp_pulses 2.0 V (first, second, early pon, blocked) | 1, 1, 1, 0 (to 985 ns) | 1, 1, 1, 0 |
| edrv_2v0_nj | 0.40 | 0.42 |
| gp_drop_absent_ramp_v | 0.80 | 0.71 |
| gp_drop_absent_ramp_above_1v_v | 0.0013 | 0.0013 |
| gp_drop_absent_step_v | 0.84 | 0.85 |

# gc_zcdn layout

## 1 Design

gc_zcdn is drawn by layout/gc_zcdn.py from the SG13_dev PCells (nmos, pmos,
nmosHV, rppd, rhigh, cmim) and the sg13g2_stdcell GDS, with the methods of
gc_dly: a 0.48 um by 0.42 um node grid, every device finger as its own ng=1
PCell, and the same maze router. Every device of circuits/gc_zcdn.sp is drawn
with its size. LVS merges the parallel fingers and the resistor segments in
series again. The cell measures 83.6 um by 38.1 um.

The cell has five device rows and one row of kit cells. Each NMOS row has a
VSS rail with a p-tap below it and its gate contacts above, and the PMOS row
sits in one NWell with the VDD12 rail and n-tap above it. The kit cells are
mirrored onto the PMOS rail, so their VDD rail is the PMOS rail. The rows are
listed in the table below (x from the left edge of the devices, in um).

| Row | Contents, left to right | y (um) |
|---|---|---|
| Pass devices | xsr, dummy, xsp and xsn interleaved ABBA, dummy | rail 0.84, vias 2.94 |
| Input pair 1 | dummy, xnk, xm1 and xm2 ABBAABBAAB, xnkd, dummy | rail 7.14, vias 10.50 |
| Input pair 2 | dummy, xng, xm1 and xm2 BAABBAABBA, two dummies | rail 14.70, vias 18.06 |
| Gain stages | xnt, xmt, xmt3, xngc, dummy, xc1 and xc2 ABBA, two dummies, xn2a and xn2b ABBA, dummy, xos, xn3a, xn3b | rail 22.26, vias 25.62 |
| PMOS | xp0, xpg, xpt, xpk, xpha, xphb, xsa, xsb, xl1, xl2, xo | vias 31.92, rail 34.02 |
| Kit cells | x1, x2, xik, xl3, xzc, xl4, xol | x 40.8 to 55.2, y 34.02 to 37.80 |
| rppd loads | 14 segments of 15 um, xr1 and xr2 DABBAABBAABBAD | x 62.9 to 81.6, y 22.3 to 38.1 |
| rhigh loads | 10 segments of 9.25 um, xr4 and xr3 DABBAABBAD | x 65.8 to 78.7, y 10.9 to 21.1 |
| xcg | 12 um by 12 um over the input pair | x 1.9 to 13.9, y 8.0 to 20.0 |
| xcgc | 8 um by 8 um over the input pair | x 16.3 to 24.3, y 12.0 to 20.0 |

## 2 Matching

The input pair is split over two rows with the two halves crossed, so that
xm1 and xm2 have the same centroid in x and in y. Every finger has the same
orientation (source on the right). The pass devices xsp and xsn are
interleaved in the order ABBA over 20 fingers, and the cascodes and the
second-stage pair in the order ABBA. Each matched group ends in dummies of the
same size, with gate, source and drain on VSS, which LVS drops. xng and xngc
are drawn with the finger sizes of xm1 and xc1 in the rows of those devices.

The rppd loads are strings of six straight 15 um segments, interleaved ABBA
with a dummy segment at each end, and the rhigh loads are strings of four
9.25 um segments in the same order. Straight segments are used because LVS
merges resistors in series but not bent PCells. Both ends of each rppd string
are at its bottom, next to the cascode drains, and both ends of each rhigh
string are at its top, next to the second stage.

The router does not enforce mirror-symmetric wiring. The extracted wiring of
the matched nodes is listed in section 5.

## 3 Ports and signal placement

The ports are Metal3 pins at x = -1.44 um, labelled in the top cell. Their
positions are given in the table below.

| Port | y (um) |
|---|---|
| VXS | 2.94 |
| VSS | 7.14 |
| IB | 16.80 |
| VDD12 | 34.02 |
| ZC | 36.12 |

VXS is connected only to the drains of xsp in the lowest row, away from the
high-impedance nodes. The signal path sits at the right end of the rows, next
to the loads, and O2 (pulled down by 1 uA) is kept short by placing xos, xo
and xol together. The router connects VXS first, then the high-impedance
nodes (D1, D2, E1, E2, G, GC, K, L, O, X1, X2, P, N, HA, HB), and later nets
pay extra for running beside them.

## 4 Build and checks

The GDS is written to build/ and never committed:

    python3 layout/gc_zcdn.py build/layout/gc_zcdn.gds

The output is the same byte for byte from run to run. DRC uses the PDK's
KLayout runner on one thread (main deck and maximal rule set):

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=build/layout/gc_zcdn.gds --topcell=gc_zcdn --run_dir=build/drc/gc_zcdn \
        --mp=1 --density_thr=1 --no_density

Antenna and density rules are not run. LVS runs through `signoff extract`
once the [[cell]] entry of gc_zcdn carries `layout = "build/layout/gc_zcdn.gds"`
and its schematic has no `wire` capacitors.

Note that the PMOS row has one pSD rectangle over all of its devices, because
the PCell implant boxes of the narrow devices (xsa, xsb, xphb) leave notches
under the pSD space. The thick oxide is likewise one block over the pass
devices and their rail.

## 5 Results

The results below were taken at the typical corner with the zero-crossing
testbench (zcdn), on the extracted layout and on the schematic with its
estimated wire loads (signoff extract and signoff sim with a scratch
configuration, on the work tree of commit b222472).

| Item | Layout | Schematic |
|---|---|---|
| DRC violations (main and maximal decks) | 0 | |
| LVS | match, 150 extracted devices (fingers and segments) | |
| Extracted wiring capacitance | 306 fF, 494 capacitors | |
| trip_up_mv | 0.396 | 0.347 |
| trip_down_mv | -1.748 | -1.709 |
| hysteresis_mv | 2.144 | 2.056 |
| offset_mv | -0.676 | -0.681 |
| delay_ns | 9.08 | 7.50 |
| delay_rise_025_ns | 10.02 | 8.43 |
| delay_rise_1_ns | 8.34 | 6.83 |
| delay_fall_025_ns | 18.62 | 16.96 |
| delay_fall_05_ns | 15.21 | 13.55 |
| delay_fall_1_ns | 13.23 | 11.59 |
| fall_after_release_ns | 1.17 | 1.01 |
| recovery_delay_ns | 9.47 | 7.89 |
| vdd12_ua | 39.77 | 39.79 |

The extracted layout is about 1.6 ns slower on every edge. The wiring of the
high-impedance nodes exceeds the schematic's estimates, as listed in the
table below (node capacitance to ground and to other nets, in fF).

| Node | Layout | Estimate |
|---|---|---|
| P, N | 24.8, 25.1 | 5, 5 |
| X1, X2 | 19.4, 18.2 | none |
| D1, D2 | 11.1, 10.4 | 2, 2 |
| E1, E2 | 4.9, 6.8 | 1, 1 |
| L, O | 2.8, 2.9 | 1, 1 |
| O2 | 3.3 | 1 |
| K | 8.4 | 1 |

Note that D1 couples to E2 with 1.9 fF but D2 to E1 with 0.4 fF, and that VXS
couples to P with 4.6 fF and to N with 3.3 fF, because the interleaved xsn
fingers sit beside the drains of xsp.

With eight fixed-seed mismatch samples at the typical corner, the offset of
the extracted layout spans -1.49 mV to 0.10 mV (sigma 0.59 mV), against
-1.15 mV to -0.29 mV (sigma 0.28 mV) for the schematic. The hysteresis sigma
is 0.04 mV in both. The extracted netlist draws its mismatch finger by finger
and segment by segment, so its random draws differ from the schematic's and
eight samples do not compare the two closely. A draw of 60 devices showed the
same Vgs spread for ten separate 5 um fingers (0.27 mV) as for one
50u/3u ng=10 device (0.32 mV) at 10 uA.
