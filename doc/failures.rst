=====================================
grabcurrent rectifier: design attempts
=====================================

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
