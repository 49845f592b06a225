====================================
grabcurrent rectifier: design review
====================================

1 Scope
=======

The plan was reviewed before any circuit was drawn, by reviewers who had no
part in it and who worked concrete cases by hand and with a behavioural
integration of the coupled coils. They reported ten faults, each with the case
that fails. The plan was corrected for every one of them and no limit was
eased. This table keeps each finding, the fix, and the test or run of this
project that covers it, with its state on the transistor circuit.

2 Findings
==========

The findings are listed below. Severity is the reviewers'. A state of met
names the run that showed it; open means the covering test is not built or
has not yet shown the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 24 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - Releases come in bursts at 3.0 V, 12 mA, k 0.1: 8 to 10 back-to-back
       releases drain the loop to 0.2 A, with slopes of 9 to 19 mA/ns.
     - serious
     - gc_seq releases at most once in three cycles (two hold cycles after
       each release).
     - regulate prints per release the peak current, slope and spacing; the
       logic bench checks the spacing.
     - Regulate at tt and 3.0 V in the signoff run on 97a714f: at least 3
       cycles apart, 0.43 to 0.53 A, 18.8 to 23.1 mA/ns at the zero. Open
       for headroom: at ss_cold every release comes at the 3-cycle limit and
       VOUT rests at its lower threshold (design attempt 4.8). The logic
       bench is open.
   * - 2
     - Rectifier turn-off misses its window: early in bursts with a fixed
       200 mA trip, late at 2.0 V with a 7 ns chain.
     - serious
     - Finding 1, a 150 mA trip that follows the rectifier resistance
       through an hv PMOS replica, and a short driver chain.
     - rectifier_off and rectifier_off_mismatch rows on every release, both
       ranges, every corner.
     - Open. Signoff run on 97a714f: -2.8 to -1.3 ns at tt and 3.0 V, but
       up to +3.57 ns at ss_cold, and -31.4 to +5.4 ns under mismatch
       (design attempts 4.5 to 4.7).
   * - 3
     - The PMOS turns on again in the body-diode tail after its early
       turn-off and conducts in reverse.
     - serious
     - gc_drvp holds a latch set once per release, reset at the PON fall and
       re-armed only by the next ZC fall.
     - zcdp_tail bench (current ramp with a diode tail); regulate counts gp
       pulses and the reverse charge.
     - Met at tt. zcdp_tail at tt, ss_hot, ss_cold and ff_cold (signoff sim
       on 232c906): one gp pulse, no reverse charge. Regulate at tt and 3.0 V (signoff run on 97a714f):
       one pulse in each of 32 releases, 0.027 nC of reverse charge.
   * - 4
     - Every loss of control falls back to the passive rectifier, which
       drives VOUT towards 6 to 14 V.
     - serious
     - ready is the only reset; once ready, the guarded state regulates by
       opening the switch only while low is set. VDD12 missing above 1.5 V is
       outside the specification.
     - startup and startup_slow (1 us and 10 us rail ramps) print the peak
       VOUT; the model run with active held back is open.
     - Met for the start-up benches: peak VOUT 3.021 V with the 1 us ramp
       and 3.022 V with the 10 us ramp (tt, startup_slow by signoff sim on
       232c906), at most 3.024 V over the
       corners (signoff run on 97a714f), against 3.15 V. The model run is
       open.
   * - 5
     - The loss budget does not close at the burst rate (about 69%).
     - serious
     - Finding 1, the PMOS turned on from the switch turn-off, the budget
       redone at 1.3 M/s.
     - regulate prints efficiency with its losses split.
     - Met. 77.5% at tt and 3.0 V, 70.7% at ss_cold (signoff run on
       97a714f). The losses are split in section 3.
   * - 6
     - Body-diode intervals overstress the gates: 3.8 V gate to drain.
     - moderate
     - Short diode intervals and rated gate lengths for every hv device
       whose gate swings to VOUT.
     - regulate prints the largest gate-to-drain voltage of each power
       device.
     - Open. The largest gate-to-drain voltage is 3.77 V on the switch and
       3.58 V on the rectifier (regulate, tt, 3.0 V, signoff run on
       97a714f), because each body-diode interval lasts 3.1 to 3.7 ns
       against 2 ns.
   * - 7
     - control_current misses the comparator input currents drawn from VX and
       VOUT.
     - moderate
     - VXS and VCTL carry every comparator input current; control current is
       the sum of VDD12, VCTL and VXS.
     - zcdp bench: pin currents add up within 1 uA.
     - Met. zcdp bench at tt: sum error 0.0005 uA.
   * - 8
     - switch_open hides early openings because the waveform peak moves to
       the opening.
     - moderate
     - The reference peak is the rising zero plus a quarter of the last hold
       cycle.
     - measure tests with synthetic openings 18 ns early and 10 ns late.
     - Met. The pytest cases read -18.0 and +10.0 ns back.
   * - 9
     - An extra ZC edge opens the switch with negative current.
     - moderate
     - 2 mV hysteresis in gc_zcdn, reset-dominant latch in gc_drvn, gc_dly
       reset while ZC is low.
     - regulate_glitch: 5 mV, 2 ns on the sense at each falling zero; every
       opening must carry positive current.
     - Met at tt. regulate_glitch (signoff sim on 232c906) put 176 pulses
       on the sense line after
       the sequencer became active: no extra ZC rise, and all 32 openings
       carried 0.43 A or more.
   * - 10
     - The switch-opening budget is thin at ff_cold.
     - moderate
     - Finding 1, and gc_dly timed by R and C alone.
     - switch_open rows at every corner; dly bench at four corners.
     - Met. dly bench: 29.1, 34.1, 33.0 and 24.9 ns at tt, ss_hot, ss_cold
       and ff_cold (+5.0/-4.2 ns against +6.5/-5.7 ns); switch_open stays
       within -6.5 to +9.0 ns at every corner (signoff run on 97a714f).

3 Efficiency and losses
=======================

The losses of the regulate bench at 3.0 V, 12 mA, k 0.1 and tt are listed
below, averaged over three whole regulation cycles (8.4 to 25.8 us) of the
signoff run on 97a714f. The coil delivers 46.6 mW and the load takes 36.3 mW.

.. list-table::
   :header-rows: 1

   * - Loss
     - Measured (mW)
     - Budget (mW)
   * - switch conduction
     - 3.06
     - 3.5
   * - switch and rectifier gate drive (VDRV)
     - 4.48
     - 5.2
   * - rectifier conduction
     - 0.55
     - 0.2
   * - body diodes
     - 2.03
     - 1.2
   * - control (VDD12, VCTL, VXS)
     - 0.27
     - 0.3
   * - rest (switching, residual)
     - 0.13
     - 0
   * - total
     - 10.52
     - 10.4

This gives 77.5% against the 70% row. The body-diode intervals of 3.1 to
3.7 ns, against a budget of 2 ns each, are the largest overrun. Note that
the figures move by about 0.6 points with the solver's step limit (76.8%
with a 2 ns limit, 77.5% with 0.5 ns).
