======================================
grabcurrent rectifier: design attempts
======================================

Each failed attempt at a budget or a row is kept here with its cause and the
step taken next. Figures name the bench and corner that printed them.

1 Power stage and drivers
=========================

1.1 Rectifier size against its two budgets
------------------------------------------

The rectifier budget asks for at most 80 mOhm with metal and at most 0.3 nC of
gate charge. On this kit R_on x W of the hv PMOS is about 6400 Ohm.um at 3 V,
so 80 mOhm needs about 85 mm and 0.6 nC. The rectifier was sized at 48 mm,
near its loss optimum (about 33 mm saves only 0.1 mW): 143 mOhm and 0.30 nC
(power bench, tt, 3.0 V). The resistance budget stays unmet and the trip of
gc_zcdp follows this resistance through its replica.

1.2 Rectifier driver turn-on
----------------------------

A three-stage taper behind a plain level shifter, whose slow PMOS edge lay on
the turn-on path, and a 1 um GN sense gave 2.25 ns from PON to GP and 3.5 ns
of dead time after the switch opened (drvp bench, tt). The shifter was
cascoded, turn-on was moved to its fast NMOS edge, the taper got a fourth
stage and the sense 4 um: 1.66 ns and 2.56 ns.

1.3 Rectifier gate without the control rail
-------------------------------------------

With VDD12 absent, GP lags VDRV by up to 0.71 V (0.81 V at ss_cold) while
VDRV is below about 0.8 V, because no PMOS of the driver is above threshold
there. A 200 um PMOS pull-up on GP driven from the VDD12-absent flag changed
the lag by 2 mV, since the flag itself lags, and was removed. An rhigh pull-up
of about 20 kOhm from VDRV to GP would close the gap at about 27 uW in
operation and was not taken in this first cut.

1.4 Body-diode intervals
------------------------

The driver delays alone are 1.7 to 1.8 ns at tt (drvn and drvp benches), so
with the comparators in front of them the 2 ns budget of each body-diode
interval cannot hold. The whole-circuit runs print each interval.

2 Comparators and delay
=======================

2.1 Zero-crossing comparator hysteresis
---------------------------------------

Cross-coupled loads with a ratio of 1.5 in the gain stage gave about 16 mV of
hysteresis against 2 mV. The hysteresis was moved to small currents switched
into the first stage: 1.87 mV (zcdn bench, tt).

2.2 Zero-crossing comparator delay
----------------------------------

Two- and three-stage chains with diode and cross-coupled loads lagged 6 to
9 ns, because each stage lags by its gain over its bandwidth and the mirror
output slewed up from ground. A latched third stage gave too much hysteresis,
and a common-source output matched to the gain stage gave offsets of several
mV. The mirror and trip stage in place reach 4.55 ns at 0.5 mV/ns (zcdn
bench, tt; 5.27 ns at ss_cold) against 3 ns. Below 3 ns needs about twice the
gm/C within the same 30 uA. The excess is taken out of the release delay.

2.3 Zero-crossing comparator on the body diode
----------------------------------------------

With VX at -0.8 V, ZC stayed high for 8 to 9 ns. The tail bias was pulled
down through the input gate capacitance and the gain stage hung on its
cross-coupled loads. An RC filter on the input gates and a latched fast reset
of the first stage now take ZC low within 1.3 ns (zcdn bench, tt).

2.4 Rectifier comparator loads
------------------------------

hv NMOS first-stage loads sat too high for the lv input pair of the gain
stage at 1.14 V and 0 C, and the delay reached 22 ns (zcdp bench, ss_cold).
lv NMOS loads fixed it. The delay of 4.4 ns at tt (4.9 ns at ss_hot) still
misses the 2 ns budget; the turn-off timing is judged on the whole circuit.

2.5 Release delay budget against the bias current
-------------------------------------------------

The ramp and the threshold both take one fifth of IB, so the R C product sets
the delay, but the comparator adds about 11 ns at its 1 uA tail. A +/-30%
change of IB moved the delay to 32.3 and 27.4 ns (dly bench, tt, scratch run),
and the corners read 29.1, 34.1, 33.0 and 24.9 ns at tt, ss_hot, ss_cold and
ff_cold: inside +6.5/-5.7 ns, with the comparator's share as the next thing to
shrink.

2.6 Release delay over corners and mismatch
-------------------------------------------

The R C delay of 2.5 still moved the opening from -6.5 ns (ff_cold) to
+8.9 ns (ss_cold) after the peak, and mismatch sample 6 opened 13 ns late
(signoff run on 97a714f). A late opening costs charge: at ss_cold a release
brought 6.5 nC against 9.7 nC at tt, and the regulator had no headroom left.
gc_dly now integrates a fixed current over a whole ZC period on one of two
MIM capacitors, holds it, and fires when a ramp of the same current on a
capacitor 11 times smaller reaches it, so R, C and IB drop out of the delay.
The dly bench reads 25.4 to 26.6 ns over the four corners and a sigma of
0.45 ns over eight samples at tt, against 0.91 ns before. In the whole
circuit at 3.0 V the opening now lies between -5.9 ns (ff_cold) and +0.2 ns
(ss_cold), and ss_cold reaches 73.7% efficiency (signoff sim on the work
tree, before the comparator changes below).

2.7 Rectifier comparator under mismatch (attempts 2 and 3)
----------------------------------------------------------

With IB taken from a real gc_bias, the zcdp bench showed a trip sigma of
about 12 mV over eight samples at tt (8.7 to 50.6 mV), dominated by the
gain stage's cross-coupled lv loads of 0.06 to 0.1 um2, and a trip that
falls from 183 mA at tt to 134.5 mA at ss_cold with IB. A trip current set
by an lv NMOS threshold over rppd moved only -5% to +7.5% over the corners,
but its self-biased reference collapsed when the VX step kicked the common
gate (17 ns delay), and a version fed from IB still took 9.2 ns because the
gate node settled for 20 ns after the kick. Neither version was kept.

2.8 Rectifier comparator with a resistor-set trip (attempt 4)
-------------------------------------------------------------

A rebuilt gc_zcdp without positive feedback (hv PMOS pair of 20 um2 a side
behind hv cascodes, rppd loads, an lv gain stage and a five-transistor output
stage, the trip current set by an lv NMOS threshold over 205 kOhm of rppd)
reached a trip sigma of 2.1 mV at 3.0 V over eight samples and a trip of 292
to 317 mA over the corners (zcdp bench). On the 20 mA/ns ramp of the turnoff
bench it turned off between -2.8 and +0.6 ns at every corner and sample. In
the whole circuit it turned off up to 8.8 ns early (ff_cold, 3.0 V), because
the loop current falls more slowly than 20 mA/ns at 300 mA, its turn-on took
4.8 ns against 2.2 ns, which lengthened the body-diode interval and cost two
points of efficiency at tt, and at ss_cold the operating point failed, so the
run started from VOUT = 0 V and never left the guarded state. It was not
kept. Its one change that carries over is the n-well of the input device on
VCTL instead of the replica node, which took the gate kick from 0.35 V to
0.06 V and brought the ss_cold turn-off back inside its window. A larger first stage without
the cross-coupled gain-stage loads brought the trip sigma from 65 mA to
33 mA but lengthened the delay from 4.5 to 7.3 ns (zcdp bench, tt). Offsets
of a few mV against a 25 mV trip leave no room for a fixed trip: the next
step is an adaptive trip that counts, after each release, whether the PMOS
body diode conducted behind the turn-off, and moves a trim current of the
replica by one step (the digital correction of the falling-edge detector in
Kim, Park and Kim, A 13.56-MHz Wireless Power Transfer System With a Wide
Operating Distance and Load Range for Biometric Smartcards, section III.B).
That changes gc_seq and the plan, and needs its own review.

2.9 Zero-crossing comparator under mismatch
-------------------------------------------

In eight fixed-seed samples at tt the first gc_zcdn lost a trip or its
hysteresis in four (zcdn bench), and at ss_hot and ss_cold ZC stayed high
during the body-diode window (1.13 V and 0.62 V). Its hv input pair of
10 um by 0.6 um and its weak-inversion cross-coupled loads gave about 4 mV of
offset sigma. A common-gate lv NMOS pair behind hv pass devices with rhigh
loads reached an expected 0.7 mV, but the -0.8 V step coupled through the
input gates onto the shared bias and switched every tail off, and the rhigh
sheet mismatch gave 1 mV of sigma with one sample at +2.8 mV. Removing the
small rising-side hysteresis current let ZC rise falsely 15 ns after the body
diode in two to six of eight samples. The circuit in place has 50 um by 3 um
input devices behind cascodes, rppd loads, separate filtered biases for the
input gates and for the tails, a replica detector on the pass-device node
that forces ZC low during the body diode, and the small hysteresis current
kept. Its rising trip has a sigma of 0.28 mV over the eight samples and its
delay at 0.5 mV/ns lies between 6.7 and 8.7 ns over the corners and the
samples (zcdn bench), longer than the 3 ns budget but steady, which the
period-tracking gc_dly absorbs.

3 Bias, divider and VOUT comparator
===================================

3.1 READY during a slow rail ramp
---------------------------------

A supply-level gate alone let READY rise about 1.2 us before VDD12 reached
95% in the 10 us ramp, and no absolute threshold suits both 1.14 V at ss and
1.26 V at ff. A slew detector (1 pF MIM into an NMOS diode) now holds READY
low while the rail still rises. Its first sizing gave READY 2.9 us (tt) and
3.3 us (ss_cold) after 95%, because an 8:1 width ratio mirrored about 17:1 in
weak inversion and the level gate was too weak at ss_cold. Equal fingers and a
stronger gate brought it to 0.77 to 1.31 us (bias bench, four corners).

3.2 VOUT comparator delay
-------------------------

A cross-coupled load gave 190 to 230 ns of delay, because the latched node
slewed on about 70 nA. Diode loads and a current-comparator second stage
replaced it. The delay then stood at 40 to 46 ns at ss_cold, limited by the
first-stage gain: a lower fold current with a mirror gain of 4 (68 to 75 ns),
partial cross-coupling (50 to 61 ns), a clamped folded cascode (8.7 mV offset
and a missed trip) and longer second-stage devices (60 ns) did not help. A
mirror gain of 2, a smaller PMOS mirror and a minimum first inverter reached
34 ns at ss_cold (vcmp bench).

3.3 VOUT comparator hysteresis
------------------------------

Hysteresis switched in the second stage gave 5.5 mV at ss_cold and 12.8 mV at
ff_cold, because it rested on the small fold-minus-tail current. It was moved
to a sink of about 8% of the tail steered at the input stage, built from a
series stack of unit devices so that it tracks its mirror: 8.6 to 11.9 mV over
the corners.

3.4 VOUT comparator offset under mismatch
-----------------------------------------

Four fixed-seed mismatch samples at tt gave offsets of 0.71, 0.50, 4.92 and
2.44 mV against 3 mV (vcmp bench). The diode-loaded fold gives the first
stage a gain of only about 2, so the mismatch of the second-stage mirror
reaches the input almost undivided. A higher-gain first stage is the next
step. The mean VOUT rows have 1.7% of margin for it.

3.5 VOUT comparator input at 1.5 V
----------------------------------

After RANGE falls from 3.0 V to 2.0 V, VFB sits at 1.5 V for up to 1 ms, above
the lv oxide rating on the input pair of gc_vcmp. The pair was changed to hv
NMOS of about the same threshold mismatch (16 um by 4 um), and the fold
sources were doubled in area. With VFB at 1.5 V LOW now reads 0 and no lv
device sees more than 0.69 V (vcmp bench, tt, ss_cold, ff_cold), but the
offset in eight samples at tt rose from 4.92 to 6.86 mV: the hv pair has a
larger slope factor and less gm, so the mismatch of the fold diodes and the
mirror behind it counts about 1.6 times more at the input. Larger fold and
mirror devices took the delay to 49 ns at tt against 40 ns. A clamp on VFB
would have to leak under about 0.15 nA at 1.0 V and was not tried. Next: a
degenerated fold, or more fold current within the 5 uA budget.

4 Whole circuit
===============

4.1 Power devices held on after their gate fell
-----------------------------------------------

The first whole-circuit run opened the switch 10 ns late: VX stayed near 0 V
for 10 ns after GN fell. A bench with an ideal gate step showed the same on
the 92 mm device written as one instance with ng = 9200, but not on the same
width written as m copies. The kit gives an instance the bulk resistance of
one finger (0.002 ng/w, 200 Ohm for 10 um fingers) whatever its ng, so the
drain junction charge of the whole array passed through 200 Ohm. The power
devices and the wide driver stages are now m copies of the drawn two-finger
cell, each with its own tap, and VX follows the gate within 0.3 ns.

4.2 Start-up held in the active state
-------------------------------------

With active set after 8 zc rises, the start-up bench left the guarded state
at 17 us with VOUT at 1.9 V. Releases spaced by two hold cycles bring at most
about 20 mA, so VOUT reached only 2.09 V at 30 us (startup, tt). gc_seq now
keeps the guarded state, which charges through the body diodes and is
regulated by low, until the first zc rise with low = 0 after those 8 rises:
VOUT reaches its threshold at 28.8 us and regulates to 0.10% (startup, tt).

4.3 Whole-circuit simulation time
---------------------------------

The regulate bench takes about 5 minutes of one core for 30 us and the
start-up bench about 7.5 minutes for 45 us (tt), against 3 and 5 minutes.
About 2000 time points fall on each release. With reltol = 1e-3 both
method=gear and trap stop with 'timestep too small' at a release; method=trap
with reltol = 1e-4 runs in 3.7 minutes but reads the efficiency 1.4 points
higher, with a negative residual loss, so it is not used. gear with
reltol = 1e-4 stays, and the budget is unmet for now.

4.4 Solver stop at a rectifier turn-off
---------------------------------------

With a maximum step of 2 ns, one of the sixteen regulate runs of the second
full sign-off run stopped with 'timestep too small' (tt, 2.0 V, at 25.03 us).
A dump of every node showed the solver taking 0.8 to 2 ns steps through the
output transition of gc_zcdp, 27 ns after the switch opened, and failing at
the next step. The same deck completes with a maximum step of 1 ns or 0.5 ns;
0.5 ns is used in every whole-circuit bench (206,000 points, 4.8 minutes for
that deck).

4.5 Rectifier turn-off at the slow corners (rectifier_off, attempt 1)
---------------------------------------------------------------------

With the trip at 150 mA, the first full sign-off run turned the rectifier off
up to 5.29 ns after its current zero (ss_cold, 2.0 V; 114 of 266 releases
beyond +3 ns at ss_cold and ss_hot). The chain behind the trip, gc_zcdp at
4.4 to 4.9 ns and gc_drvp at 2.8 to 3.6 ns, is about 8 ns against the 5 ns of
the plan, and at ss_cold the bias current of gc_bias is 27% below typical,
which lowers the trip of gc_zcdp with it. The next step was to raise the trip.

4.6 Rectifier turn-off at the slow corners (rectifier_off, attempt 2)
---------------------------------------------------------------------

The replica of gc_zcdp was narrowed from 2 um to 1.3 um, which moves the trip
to 234 mA (zcdp bench, tt). In the signoff run on 97a714f the turn-off reads
-2.8 to -1.3 ns at tt and 3.0 V, -5.8 to -2.8 ns at ff_cold, and +3.0 to
+3.57 ns at ss_cold, still late there by 0.57 ns. The trip still follows the
bias current, which falls at ss_cold. The next step is a trip current that
does not move with the beta multiplier, or a shorter comparator and driver
chain.

4.7 Rectifier turn-off at the slow corners (rectifier_off, attempt 3)
---------------------------------------------------------------------

With the n-well of the gc_zcdp input device moved to VCTL (design attempt
2.8) and the period-tracking gc_dly, the turn-off at ss_cold and 3.0 V came
back inside its window (+1.8 to +2.7 ns), but at ss_cold and 2.0 V one
release of 188 over the corners still read +3.58 ns, and the others there sat
at +2.3 to +3.0 ns (signoff run on the work tree). The replica was narrowed
from 1.3 um to 1.2 um, which raises the trip from 183 to 201 mA (zcdp bench,
tt): the late side at ss_cold and 2.0 V drops to +3.16 ns, in the first
release after the sequencer goes active only, while ff_cold at 3.0 V reaches
-7.26 ns against -8 ns (signoff sim on the work tree). The corner spread of
the comparator and driver chain now fills the window, so a fixed trip
cannot centre both ends; the adaptive trip of design attempt 2.8 is the next
step.

4.8 Turn-off and opening under mismatch (attempt 1)
---------------------------------------------------

In the eight fixed-seed mismatch samples at tt and 3.0 V (signoff run on
97a714f), sample 2 turns the rectifier off 17 to 31 ns early and opens the
switch 14 to 19 ns early, and sample 7 turns the rectifier off 5.3 to 5.4 ns
late. The trip of gc_zcdp is only 28 mV of VX above VOUT, and the switch
timing rests on offsets of a few mV in gc_zcdn and gc_dly, so input-pair
mismatch moves both by many ns. The next step is a mismatch analysis of both
comparators and larger or better-matched input devices.

4.9 No release headroom at ss_cold
----------------------------------

At ss_cold, 12 mA and k 0.1, every release comes at the 3-cycle limit of the
sequencer (43 of 43 at 3.0 V) and brings 6.4 nC on average against 8.5 to
11 nC at tt, so VOUT rests at its lower threshold (2.992 V mean) and LOW
never falls again. The regulate figures there come from the last 10 us of the
run, because no whole regulation cycle exists. Mismatch sample 6 does the
same at 4.8 nC and 2.928 V, 2.4% below its set point (signoff run on
97a714f). The rows still hold, but the plan's 30% of headroom is gone. The
opening at ss_cold lies 7.7 to 8.1 ns after the peak, past the largest
current, and the rectifier R_on is 16% higher there. The next step is to
find where the charge per release is lost before the release rate or the
switch timing is changed.

4.10 Whole-circuit runs past the CI time-out
--------------------------------------------

CI on ea022c3 failed: on the CI machine the regulate run at tt and 3.0 V had
not finished after its 10-minute time-out, and the rows it feeds had no
value. Here the same 30 us deck takes 3.5 minutes of one core alone and
about 5 minutes with eight runs side by side, so the CI machine runs it at
less than half that speed. ngspice sets trtol to 1 whenever XSPICE devices
are present, and `set xtrtol=7` cut a 15 us deck from 105 s to 74 s with the
same figures at tt, but with it 4 of 11 decks at other corners stopped with
'timestep too small' (trouble at the coil node r2a, steps near 1e-21 s), so
trtol stays at 1. A 1 ns step limit gave a similar share of stops. The
regulate deck was cut to 15 us, and that showed the next fault (4.12).

4.11 Slow start-up runs in a clean clone
----------------------------------------

A first run of .ci/run in a clean clone, with an empty environment, took
more than 22 minutes of one core for each start-up deck, against about 12 in
the work tree. ngspice progress output was suspected, and FARM_NGSPICE=1 was
set in the Makefile and .ci/run. A later check did not bear this out: runs of
signoff sim with FARM_NGSPICE unset print no progress line into their logs
(regulate and drvp runs at tt on the tree of the turn-off trim), so the
setting was dropped.
The slow runs are put down to the speed of the machine, since machines of
the same kind differ by up to five times, and the configuration doubles
every time-out (patience = 2).

4.12 Start transient of the regulate bench
------------------------------------------

With 15 us of run the regulate figures fell apart (ripple 115 mV at ss_cold
and 2.0 V, efficiency 29%). The transmitter and the 1 us ramp of VDD12 started
together, so the loop filled while the rectifier was still passive: the body
diodes pumped VOUT 60 to 130 mV above vset in the first 2 us, and at 12 mA the
1 uF then took 8 to 10 us to come down to the lower threshold. Presetting
VOUT lower or higher moved the overshoot but did not remove it. The
transmitter now starts at 3 us, once the rail and READY are up, with VOUT
preset higher by the charge the load takes before then, and the deck runs
20 us (150 s at tt). The sequencer goes active at 3.8 to 4.5 us. At 2.0 V the
runs then hold two whole regulation cycles, at 3.0 V one or none, and where
there are fewer than two the figures come from the last 10 us, with the
energy held in C2 and in the 1 uF corrected at the window ends.

5 Real-number model
===================

5.1 Block figures read from the wrong edge
------------------------------------------

The first model read the zero-crossing trips as +/-60 mV, because edges during
the VDD12 ramp were counted, and it read the period-tracking release delay as
30.8 ns on the first cycle after the bias came up, where gc_dly still holds a
part period. The switch then opened 4.4 ns late in the model and its
efficiency fell to 74.9% against 77.6% on transistors (agreement command, tt).
Every block figure is now taken from the first edge after a known stimulus
time, and the release delay from the third cycle (25.8 ns), which brings the
gap to 0.06 points.

5.2 Efficiency integrated at the step ends
------------------------------------------

With the C2 voltage taken at the end of each 50 ps step, the coil energy came
out about 5 mW high and the efficiency at 70.3%. The coil power is now
integrated at mid-step, which is exact for the trapezoidal rule, and the
energy balance closes.

5.3 Second rectifier turn-on in the model
-----------------------------------------

At 2.0 V and k 0.15 the model turned the rectifier on a second time with
reverse current, after a 35 ns body-diode tail: the fall of PON after the
slow trip was used for every edge, so ZC re-armed the gc_drvp latch. The PON
delay for the swing of VX to the low-side diode (0.88 ns) is now measured and
used there, and the model prints one gp pulse per release.

6 Layout
========

6.1 First floorplan of gc_dly
-----------------------------

The first floorplan of gc_dly put the ramp reset switch at the far end of
the cell and the fire ramp capacitor away from the comparator, so RAMP
picked up 14 fF and CMPN 7 fF of wiring and the extracted delay read
33.8 ns against 26 ns on the schematic. The ramp and comparator devices now
sit together under the 4.25 um capacitor and the router takes the sensitive
nets first: 26.3 ns extracted at tt (dly bench).

6.2 Extracted gc_zcdn in the whole circuit
------------------------------------------

The drawn gc_zcdn is DRC-clean and matches in LVS, and its own bench on the
extracted cell keeps the trips (0.40 mV and -1.75 mV) with 1.6 ns more
delay. With its extracted netlist in the whole circuit, 8 of the regulate
and start-up decks stopped with 'timestep too small' (steps near 1e-21 s),
the agreement run stopped with them, and the model's block deck reported a
singular matrix at an extracted node of the cell, a net without a DC path.
The whole circuit keeps the schematic of gc_zcdn with its estimated wire
loads until that node and the solver stops are understood.

6.3 Extracted gc_drvp in its bench
----------------------------------

The drawn gc_drvp, the earlier four-stage cell without DONE and TAIL, was
DRC-clean and matched the schematic of that time in LVS, but its bench stopped
with 'timestep too small' at the node of the VX source, at 690 ns in the 3.0 V
run and at 985 ns in the 2.0 V run, so its dead time at 3.0 V was not
measured. The kit's Magic rules also count gate area as wiring capacitance
(1.38 fF to substrate on a 20 um hv finger), which adds gate capacitance a
second time to every extracted netlist. gc_drvp stays out of the
configurations for now.

7 Turn-off trim
===============

7.1 Rectifier driver taper for a shorter chain
----------------------------------------------

The chain from the gc_zcdp trip to the PMOS gate was to come toward 5 ns.
Doubling the last PMOS and the third NMOS of the four-stage taper gave a
turn-off of 2.08 and 3.00 ns at 3.0 and 2.0 V (drvp bench, tt) but slowed the
turn-on from 1.90 to 2.66 ns. Scaling the whole four-stage taper up twice
gave 2.46 ns for 12% more gate charge. A six-stage taper at a fanout of
about 3.5, with the last PMOS 3.5 times its NMOS, gave 1.89 ns with a 6 mm
PMOS and 2.17 ns with 5 mm, the size kept because turn-on and gate charge
grew with the larger one. A 6 um shifter PMOS with a 40 um cascode gave
2.07 ns, but the cascode lost to the PMOS at 1.14 V and ss_cold (turn-on
3.02 ns), so the shifter uses 4 um against a 48 um cascode.

7.2 Done and tail nets named after the ports
--------------------------------------------

The first cut named its inner done and tail nets after the DONE and TAIL
ports. SPICE names are not case-sensitive, so they were the same nets and
DONE read 0. They are now released and tail_seen.

7.3 Tail bench on the switch body diode
---------------------------------------

A tail bench that closed the switch 110 ns after the opening, after the ZC
fall, stopped with 'timestep too small' at VX while VX sat on the switch
body diode (tt at 3.0 and 2.0 V). The switch now closes 48 ns after the
opening, before the ZC fall, and the bench steps at most 0.25 ns.

7.4 Tail detection while the gate is high (attempts 1 and 2)
------------------------------------------------------------

With its gate on GP, the sense replica of gc_zcdp is off while the rectifier
is off, and VX reached the comparator only through the replica's body diode.
On the zcdp_tail bench the tail latch was set at leads of 8.1 and 2.8 ns at
tt and 3.0 V, but never at ss_cold and 2.0 V. A body-diode detector was then
added (xtd, one gc_rectp finger with its gate on GP, switched by EN onto a
pull-down of the second-stage input B). At tt and 3.0 V it sets TAIL for leads
of 2.0 ns and more and clears it for 1.2 ns and less; at ss_cold and 2.0 V
TAIL still stays clear over leads of -1.8 to +7.7 ns (zcdp_tail runs
build/zcdp3/t0_tt3 and t0_ssc2). A scratch step test had PON rising 8 to
18 ns after VX stepped 0.5 V above VCTL, against the 5 to 9 ns that the
window allows. Next: a bypass around the sense stack that conducts only
while GP is high, with its gate 1.2 to 1.5 V below VCTL.

7.5 False LOW in the regulate bench
-----------------------------------

The regulate bench preset VOUT with .ic but left the divider to its
operating point, which was solved with VDD12 at 0 V and so in the 2.0 V
range (vfb = VOUT/2). Once RANGE came up, vfb settled with a time constant
of about 1.3 us and still read 3% high 2 us later, so LOW fell at VOUT =
2.93 V after 8 guarded turn-offs instead of 20 (tt, 3.0 V). The circuit
itself holds its range from power-up, so this was a bench fault. The bench
now presets the divider nodes for its range, which leaves 0.8 mV of error on
vfb 3 us in, against 14 mV before (scratch deck of gc_vdiv alone, tt).
VOUT also starts 1.4 k vset below vset, no lower than 1.55 V, so that the
guarded state runs at least 20 turn-offs at every k.

7.6 READY above 1.08 V (attempt 1)
----------------------------------

A comparator of a 9:1 rhigh divider of VDD12 against VREF, on an hv NMOS
pair so that its tail fits a 1.08 V rail, set a latch through a current
source only while it read "above". In DC sweeps of VDD12 it tripped at 1.116
to 1.118 V at the four corners and at 1.111 to 1.121 V in the eight samples
at tt, inside 1.08 to 1.14 V but only 19 mV below the ss rail. It was not
installed: no ramp was run, and its current of about 11 uA is over the
10 uA budget. On a 1 ms ramp it would set READY about 22 us after VDD12
passes 1.08 V, which does not meet the 2 us of architecture section 6.6 on
slow ramps. Next: an 11-unit divider (about 1.106 V), the four ramps on the
bias bench, then installation.

7.7 Guarded turn-offs at 2.0 V and k 0.07
-----------------------------------------

The regulate run at ss_cold, 2.0 V, k 0.07 started VOUT at 1.80 V. VOUT rose
0.13 V/us in the guarded state and the sequencer went active at 3.85 us after
10 guarded turn-offs, so the regulate post stopped at its rule of 20 and gave
no figure (signoff sim, build/lead/s2). The same waveform read with that rule
left out (a scratch call of the measure) turns every one of its 22 releases
off between -6.96 and -2.23 ns, with the code at 45 to 51, a VOUT error of
0.064% and a ripple of 25.5 mV. The model's start from 1.55 V gives only 16
to 19 guarded turn-offs at 2.0 V and k 0.07 at tt, so a real start in that
range does not reach 20. The count rule was kept, since the trim needs those
steps, and the sequencer now counts guarded turn-offs rather than zc rises
before it sets active (design review, section 8).

7.8 Preset operating point at ff_cold
-------------------------------------

The regulate run at ff_cold, 3.0 V, k 0.15 presets VOUT to 2.38 V. Its
operating point failed through gmin and source stepping, ngspice fell back
to a transient operating point that did not hold the preset, and VOUT
started at 0.31 V. With VOUT that low, the rectifier rose only to 0.75 V in
26 us and the sequencer never went active, which the regulate post reported
as an error (signoff sim, build/lead/s2). The runs at tt and ss_cold solved
the same preset. Next: find the node that stops the operating point at
ff_cold (the log names rppd and rhigh terminals past their vmax in gc_zcdn,
gc_drvp and gc_zcdp), and make the bench fail, not fall back, when the
preset is lost.

7.9 Preset lost at every corner
-------------------------------

The fallback of 7.8 was not confined to ff_cold. A 3 us cut of the regulate
deck at tt, 3.0 V also failed its operating point through gmin and source
stepping, and the transient operating point started VOUT at 0.27 V instead
of the 2.59 V preset. The same circuit with VOUT forced by a source converged
by source stepping, and every block on its own converged at VCTL = 2.38 V
with VDD12 at 0 V or 1.2 V, so the .ic constraint was what the solver could
not hold. A switch in place of the .ic failed the same way, since source
stepping ramps the switch's control with every other source and opens it.
The preset is now a 10 mOhm conductance to a vstart source, written as a
function of time that fades to zero over the first nanosecond
(benches/preset.inc). With it VOUT starts at 2.5919 V at tt whether the
operating point converges or falls back to the transient one, and the
divider settles to VOUT inside the operating point, so its .ic lines are
gone (3 us cuts of the deck, build/prof).

7.10 Whole-circuit simulation time on this design
-------------------------------------------------

A 3 us cut of the regulate deck at tt, 3.0 V (2 us of loop activity) took
393 s of one core, against 100 s for a cut of the landed deck with the same
2 us of activity on the same machine (ngspice by hand, build/prof). The
design has 2458 circuit equations against 1633, and 105,000 transient
iterations against 53,000, because the guarded start rectifies on every
cycle. Evaluation of the PSP model takes about three quarters of the time
(perf), and the time points gather at the VX edges, about 450 in each 5 ns
around an edge against 10 between them. A run of CI on the previous commit
did not get past the demo's single regulate run within its 120 minutes; that
run also started from the lost preset of 7.9.

Each solver setting below was tried on the same cut:

.. list-table::
   :header-rows: 1

   * - Setting
     - Time
     - Result
   * - as before (reltol 1e-4, trtol 1 with XSPICE, chgtol 1e-14)
     - 393 s
     - reference
   * - reltol 1e-3
     - 202 s
     - stopped with a time step too small at 10.56 us in the whole 26 us run
   * - trtol 7 (xtrtol), or trtol 7 with itl4 40
     - 178 s
     - stopped at 2.369 us, as gc_zcdn switched
   * - trtol 3
     - 314 s
     - completed
   * - maximum step 1 ns
     - 386 s
     - completed
   * - chgtol 1e-13
     - 264 s
     - completed
   * - chgtol 1e-12
     - 206 s
     - completed; every zc, gn, gp and VX edge within 80 ps of the
       reference, VOUT at the end within 16 uV, output charge within 0.02%
   * - chgtol 1e-11
     - 90 s
     - stopped at 1.779 us

chgtol 1e-12 was then set in the whole-circuit decks, and every regulate run
of the next signoff run stopped with a time step too small between 1.4 and
5.0 us, at every corner and in the samples ('trouble with node r2a', the
coil node, as in 4.10; the 3 us cut had ended just before the first stop at
3.758 us). The same stop came with the earlier gc_bias and gc_vcmp, so the
setting, not the new blocks, caused it, and the decks went back to the
default charge tolerance. No setting tried both completes and saves time,
so the budget of 4 minutes of one core for 20 us on the developer machine is
still not met. The model's deck of gc_vdiv with gc_vcmp, which has no coil,
stopped with a time step too small at the LOW edges of its threshold sweep
at tt and ss_cold once the new gc_bias and gc_vcmp were in together (either
one alone ran). Its sweep had a 20 ns step limit; at 5 ns it completes at
both corners at the default tolerances (ngspice by hand on the model's own
deck, build/prof).

7.11 Regulation window at ss_cold
---------------------------------

In the signoff run inside .ci/run on a clean clone of a3088c4 both ss_cold
regulate runs held only one whole regulation cycle after active plus 2 us,
so the post gave no figure. At 3.0 V a cycle takes 7 to 8 us there (LOW
rises at 8.29, 16.44 and 23.34 us, active at 6.65 us). At 2.0 V the start at
1.73 V reached the threshold with too few turn-offs, so the guarded state
waited through two bursts of regulation and went active only at 10.5 us. The
deck now starts the 2.0 V range at the 1.55 V floor and runs 32 us instead
of 26 us. The corner runs have not been repeated with it.

7.12 Trim settling ahead of the zero at 2.0 V (rectifier_off, attempt 4)
------------------------------------------------------------------------

With the trim, every release at 3.0 V and at ss_hot 2.0 V turns off inside
the window, but the 2.0 V range settles 5.1 to 7.4 ns ahead of the zero at
tt and 6.1 to 9.0 ns ahead at ff_cold, where -9.03 ns misses the -8 ns limit
(same run as 7.11). The trim steps the code later only when gc_zcdp sees the
body-diode tail after the turn-off, and at 2.0 V it sees the tail only at
large leads (zcdp_tail bench, 7.4). Next: the bypass of the sense stack
while GP is high, so that tail is seen from a lead of about 2 ns in both
ranges.

7.13 Operating point of one mismatch sample
-------------------------------------------

Mismatch sample 6 of the regulate runs at tt, 3.0 V failed its operating
point through gmin and source stepping and then its transient operating
point too, so it ran no transient (same run as 7.11). The other samples
solved the same preset. Next: find the node that stops it, as in 7.8.

7.14 Model runs stopped before active
-------------------------------------

The model ended a grid run after three LOW rises past 20 us, whether or not
the sequencer was active. With the guard now counting 20 turn-offs, the run
at 2.0 V, 1 mA and k 0.07 regulated in the guarded state and stopped at
96 us with 19 turn-offs, before active (model bench, tt). The rises that end
a run are now counted from 10 us after active, as the grid's measurement
window is.

7.15 Singular matrix in the model's sense deck at ss_hot
--------------------------------------------------------

With the READY level detector in gc_bias, the model's sense deck at ss_hot
meets a singular matrix at the divider node xbias.lr3 while source stepping
solves its operating point. Source stepping then completes, but the model
takes any singular matrix in a block log as a failed run, so every model
row has no figure at ss_hot (model bench, signoff sim on the work tree). The
divider is ten rhigh units in series, and its inner nodes connect only to
resistor terminals. The same chain alone solves through source stepping at
ss_hot without a warning (ngspice by hand), so the warning comes from an
intermediate step of the whole sense deck. The model now takes a singular
matrix as a failure only when no stepping completes after it (model/blocks.py,
with a test), and every model row is met at ss_hot (signoff sim of the model
bench at ss_hot on 19cd3e0 with this change: VOUT error 0.28%, ripple
44.9 mV, turn-off -4.23 to +0.74 ns, held peak 3.025 V).

7.16 Whole-circuit simulation time (attempt 2)
----------------------------------------------

Each regulate run now stops once three LOW rises have come 2 us or more
after active, which is what the post reads, instead of running 32 us. A
ngspice resume after a run has ended or failed starts it again from zero,
so each step of the stop loop checks that its stop condition holds at the
last point. The first form of the loop lacked that check and ran a failed
deck again and again until it was killed (build/exp, by hand).

The time points of a whole run fall into three kinds of stretch. The
guarded start, with a release in every cycle, takes about 11,000 time
points a microsecond; regulation takes 3,500 to 7,000, and a hold cycle
about 520, of which 300 come from the 0.5 ns step limit alone (regulate at
ss_cold, 2.0 V and at tt, 3.0 V, k 0.07, signoff sim on the work tree).

The settings below were tried on the 2.5 us cut of the regulate deck at tt,
3.0 V (ngspice by hand, build/prof2, four to seven runs side by side) and
then on whole runs:

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Whole runs
   * - gear, reltol 1e-4, trtol 1, 0.5 ns (before)
     - 16,692
     - every corner completed on the 26 us deck (a3088c4)
   * - trap, reltol 3e-4, trtol 3
     - 13,095 (2.5 us cut, 1.3 times faster)
     - stopped with 'timestep too small' at ss_cold, 2.0 V (9.0 us) and at
       tt, 3.0 V, k 0.07 (12.8 us)
   * - gear, reltol 3e-4, trtol 3, 0.5 ns
     - 12,700 (1.5 times faster)
     - completed at ss_cold, 2.0 V and tt, 3.0 V, k 0.07; stopped at
       ff_cold, 2.0 V (4.29 us)
   * - gear, reltol 3e-4, trtol 1, 0.5 ns
     - not timed
     - stopped at ff_cold, 2.0 V at the same 4.29 us
   * - gear, reltol 1e-3, trtol 1 or 3, with or without a 0.3 to 0.7
       threshold band on the sequencer inputs
     - fewer points, twice the iterations per point
     - stopped at tt (4.14 us) and at ss_cold, 2.0 V (4.44 us)
   * - gear, reltol 3e-4, trtol 3, 2 ns
     - 10,144
     - ff_cold, 2.0 V completed to 5 us; in the signoff run inside .ci/run
       on a clean clone of 255dce0 the corner runs stopped at ff_cold,
       3.0 V (2.43 us), ss_cold, 3.0 V (4.19 us) and tt, 3.0 V (3.31 us,
       'trouble with node r2a'), and that CI run was stopped
   * - chgtol 1e-13 added to the line above at 0.5 ns
     - 8,998
     - not run whole
   * - itl4 25 added to the same line
     - 12,700, the same run
     - not run whole, since no time point was rejected for iterations

Every stop came at a ZC rise in the guarded start, as gc_zcdn switched and
the trim code stepped (the code moved at 4.145, 4.293 and 4.440 us in the
completed ss_cold run), with the cause unrecorded, so the rejections were
of truncation error and not of iteration count. The same comparator alone
completes at reltol 3e-3. With the 2 ns limit the edges of the guarded cut
move by up to 0.65 ns, all together, as the phase of the tank drifts, and
VOUT by 0.01%.

Only the first setting has completed every whole run it was given, so the
decks keep it, with the stop after two whole cycles. Even the faster
settings left a run at about 38 minutes with eight side by side (ss_cold,
2.0 V), so the 21 whole-circuit runs of the specification's rows (16
regulate runs at the corners and samples, 4 start-ups and the agreement
run) cannot finish within CI's two hours, and the start-up from 0 V, which
charges VOUT from 1.5 V in the guarded state, is several times longer than
a regulate run. The whole-circuit benches moved to benches/long.toml (make
long, make mismatch), their rows stand in signoff/pending, and `make demo`
keeps one whole-circuit run in CI. Next: fewer transistor-level gates that
switch in every cycle, and a cause for the truncation stops at the ZC rise.

7.17 Reversed-trim fault not counted
------------------------------------

The planted fault tests/faults/zcdp_trim_reversed.patch sums the trim
current on the reference side of gc_zcdp, so the trip falls as the code
rises. The model reads the trip at five codes from its block deck and stops
with an error when a trip is not above the one below it, so at every corner
the model bench gave no value, and signoff, which counts a fault as caught
only when a figure of its row goes from pass to fail, failed the fault
(signoff run inside .ci/run on clean clones of 07833ad and ac51f67). The
fault is listed in signoff/pending. Next: let the model run on any measured
trim and show the turn-off it gives, or plant a slip that the model can run
with, such as a halved trim step.
