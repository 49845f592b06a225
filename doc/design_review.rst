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
     - Met at k 0.1. Regulate at tt and 3.0 V: at least 3 cycles apart,
       0.43 to 0.53 A, 18.8 to 23.1 mA/ns at the zero (signoff run on
       97a714f). The logic bench checks the two hold cycles on every
       release (logic rows met). Open for headroom at k 0.15: at ss_cold
       and 12 mA every release comes at the 3-cycle limit with 5.4 nC, and
       VOUT sags (model_vout_error, design attempt 4.9).
   * - 2
     - Rectifier turn-off misses its window: early in bursts with a fixed
       200 mA trip, late at 2.0 V with a 7 ns chain.
     - serious
     - Finding 1, a 150 mA trip that follows the rectifier resistance
       through an hv PMOS replica, and a short driver chain.
     - rectifier_off and rectifier_off_mismatch rows on every release, both
       ranges, every corner.
     - Open. The corners hold except one release at ss_cold and 2.0 V
       (+3.18 ns), but the mismatch samples reach -17.4 ns, because the
       offset of gc_zcdp is about 9 mV against its 25 mV trip (design
       attempts 2.7, 2.8 and 4.5 to 4.8). An adaptive trip is the next
       step.
   * - 3
     - The PMOS turns on again in the body-diode tail after its early
       turn-off and conducts in reverse.
     - serious
     - gc_drvp holds a latch set once per release, reset at the PON fall and
       re-armed only by the next ZC fall.
     - zcdp_tail bench (current ramp with a diode tail); regulate counts gp
       pulses and the reverse charge.
     - Met. zcdp_tail at tt, ss_hot, ss_cold and ff_cold with the present
       gc_zcdp (signoff sim on the work tree of this change): one gp pulse
       and no reverse charge at each corner.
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
     - Met. 77.2% at tt and 3.0 V, 73.9% at its worst corner (ss_hot)
       (signoff run on b222472). The losses are split in section 3.
   * - 6
     - Body-diode intervals overstress the gates: 3.8 V gate to drain.
     - moderate
     - Short diode intervals and rated gate lengths for every hv device
       whose gate swings to VOUT.
     - regulate prints the largest gate-to-drain voltage of each power
       device.
     - Open. The largest gate-to-drain voltage is 3.77 V on the switch and
       3.58 V on the rectifier (regulate, tt, 3.0 V, signoff run on
       b222472), because the body-diode intervals last 3.7 ns at turn-on
       and 3.1 ns at the close, against 2 ns.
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
     - Met at tt. regulate_glitch with the present gc_zcdn and the
       period-tracking gc_dly (signoff sim on the work tree of this change)
       put 94 pulses on the sense line between 6 and 19.9 us: no extra ZC
       rise, and every one of the 24 openings carried 0.37 A or
       more.
   * - 10
     - The switch-opening budget is thin at ff_cold.
     - moderate
     - Finding 1, and gc_dly timed by the loop period: it holds a ramp over
       the last ZC period and fires at a fixed fraction of it, so R, C and
       the bias current drop out.
     - switch_open and switch_open_mismatch rows at every corner; dly bench
       at four corners, extracted from its layout.
     - Met. The drawn gc_dly reads 25.8 to 27.1 ns over the corners
       (signoff run of its own configuration), and switch_open stays within
       -3.4 to +4.7 ns at every corner and in every mismatch sample.

3 Efficiency and losses
=======================

The losses of the regulate bench at 3.0 V, 12 mA, k 0.1 and tt are listed
below, over the whole regulation cycle from 13.2 to 19.1 us of the signoff
run on b222472. The coil delivers 46.4 mW and the load takes 36.1 mW.

.. list-table::
   :header-rows: 1

   * - Loss
     - Measured (mW)
     - Budget (mW)
   * - switch conduction
     - 3.06
     - 3.5
   * - switch and rectifier gate drive (VDRV)
     - 4.46
     - 5.2
   * - rectifier conduction
     - 0.55
     - 0.2
   * - body diodes
     - 2.09
     - 1.2
   * - control (VDD12, VCTL, VXS)
     - 0.28
     - 0.3
   * - rest (switching, residual)
     - 0.13
     - 0
   * - total
     - 10.57
     - 10.4

This gives 77.2% against the 70% row. The body-diode intervals, 3.7 ns at
turn-on and 3.1 ns at the close against a budget of 2 ns each, are the
largest overrun. Note that the figures move by about 0.6 points with the
solver's step limit (76.8% with a 2 ns limit, 77.5% with 0.5 ns, on
97a714f).

4 Second review of the plan
===========================

A second reading of the plan and the specification, without simulation,
reported the case below. It was checked with the shortest runs that show it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 24 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 11
     - The rectifier turn-off has no offset budget, and mismatch runs only
       at 3.0 V. An untrimmed offset of 6 mV across the rectifier moves the
       trip by 75 mA, about 3.2 ns, and the 2.0 V range, where the plan
       left 0 to 1.5 ns of margin, has no mismatch run.
     - serious
     - The trip of gc_zcdp is raised to 200 mA and its input n-well moved to
       VCTL, which keeps it near the middle of the window at both ranges
       over the corners. The turn-off chain (gc_bias, power devices,
       gc_zcdp, gc_drvp) gets rows of its own at 2.0 and 3.0 V, over the
       corners and in eight mismatch samples, and the whole-circuit
       mismatch run at 2.0 V is the make target mismatch-2v.
     - turnoff bench: rows rectifier_off_chain and
       rectifier_off_chain_mismatch; zcdp bench with IB from gc_bias.
     - Open. The case holds: the trip sigma is about 65 mA (9 mV) in the
       zcdp bench, the chain rows read -9.6 to +0.9 ns under mismatch
       (signoff run on b222472), and make mismatch-2v on df2bb6f turned the
       rectifier off between -16.0 and +4.4 ns at 2.0 V (63 of 175 releases
       outside), against -17.4 to +3.6 ns at 3.0 V. The switch opening held
       in every sample at 2.0 V (-1.3 to +2.6 ns). The mismatch rows stay
       pending until the adaptive trip of design attempt 2.8 is built.
