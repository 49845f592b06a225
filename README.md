# grabcurrent rectifier

grabcurrent is a 6.78 MHz resonant current-mode regulating rectifier, hard IP
in IHP SG13G2 for the wireless power receiver of an implantable neural
stimulator. It makes one rail, VOUT, of 2.0 V or 3.0 V (chosen by the RANGE
pin) at up to 12 mA.

The receive coil L2 and an external C2 form a series loop between the switch
node VX and ground. While the hv NMOS switch is closed the loop rings and its
current builds over whole cycles to about 0.5 A peak. A quarter period after a
detected rising current zero the switch opens at the current peak, VX flies up
to VOUT, and the hv PMOS rectifier passes about 10 nC into VOUT before it turns
off just ahead of its current zero. The trip of the rectifier comparator is
trimmed by a 6-bit code that the sequencer moves one step after every
turn-off, so the turn-off stays a few ns ahead of the zero whatever the
offset, corner, range or coupling. A hysteretic comparator on VOUT decides
each cycle whether to release or hold, and the sequencer allows at most one
release in three cycles so that the loop refills in between (one in two while
VOUT stays below its threshold). Below 1.5 V the IP has no control rail and
the body diodes of both power devices form a passive half-wave rectifier.

## 1 Block diagram

```
  receive loop       power stage
  L2, C2 ------ VX --+-- gc_swn (hv NMOS) ---------------- VSS
                     |       ^ gn (0 .. VOUT)
                     +-- gc_rectp (hv PMOS) -------------- VOUT --- 1 uF, load
                             ^ gp (VOUT .. 0)
       gc_drvn <- fire, zc, arm, active, low, ready      (supply VDRV)
       gc_drvp <- pon, pen, zc, gn -> done, tail         (supply VDRV)

  VXS ------------> gc_zcdn -- zc --> gc_dly -- fire --> gc_drvn
  VXS, VCTL, gp --> gc_zcdp -- pon -----------------------> gc_drvp
                       ^ trim[5:0]
  VCTL -> gc_vdiv -- vfb --> gc_vcmp (against VREF) -- low --+--> gc_drvn
  VDD12, VREF -> gc_bias -- bias currents, ready ------------+
                                                             v
          zc, low, ready, done, tail --> gc_seq --> arm, active, pen, trim[5:0]
```

## 2 Results

The table below is spec/table.md of `signoff run signoff/grabcurrent.toml`
on the work tree of commit b222472 (2026-12-21); the CI run of `.ci/run` in a
clean clone of df2bb6f gave the same table. Every analog block is on
transistors, at the four corners tt, ss_hot (1.14 V, 85 C), ss_cold (1.14 V,
0 C) and ff_cold (1.26 V, 0 C) and in eight fixed-seed mismatch samples at
tt.
gc_dly is simulated from its extracted layout and the other blocks as
schematics with estimated wire loads, although signoff labels every row of
this configuration "on the schematic". Every missed row is listed with its
reason in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean VOUT against the selected range, transistors | at most 3 | 0.23734 | % | ff_cold iload=0.012 k=0.1 vset=2.0 | 0.0073403 | 0.23734 | met on the schematic |
| VOUT peak to peak, transistors | at most 60 | 41.283 | mV | ss_cold iload=0.012 k=0.1 vset=3.0 | 22.146 | 41.283 | met on the schematic |
| load power over power delivered by the receive coil, transistors | at least 70 | 77.24 | % | tt iload=0.012 k=0.1 vset=3.0 | 77.24 | 77.24 | met on the schematic |
| load power over power delivered by the receive coil, transistors | at least 62 | 73.877 | % | ss_hot iload=0.012 k=0.1 vset=3.0 | 73.877 | 79.103 | met on the schematic |
| rectifier turn-off after its current zero, every release, transistors | at least -8, at most 3 | 3.1822 | ns | ss_cold iload=0.012 k=0.1 vset=2.0 | -7.2076 | 3.1822 | missed on the schematic |
| switch opening after the loop current peak, every release, transistors | at least -15, at most 15 | 4.7274 | ns | ss_cold iload=0.012 k=0.1 vset=2.0 | -3.0148 | 4.7274 | met on the schematic |
| as rectifier_off, fixed-seed mismatch samples | at least -8, at most 3 | -17.401 | ns | tt iload=0.012 k=0.1 vset=3.0 sample 7 | -17.401 | 3.6135 | missed on the schematic |
| as switch_open, fixed-seed mismatch samples | at least -15, at most 15 | 3.6027 | ns | tt iload=0.012 k=0.1 vset=3.0 sample 6 | -2.7173 | 3.6027 | met on the schematic |
| VDD12 plus VOUT supply current, gate drive excluded, transistors | at most 120 | 84.507 | uA | tt iload=0.012 k=0.1 vset=3.0 | 84.507 | 84.507 | met on the schematic |
| stretch goal, transistors | at least 78 | 77.24 | % | tt iload=0.012 k=0.1 vset=3.0 | 77.24 | 77.24 | missed on the schematic (stretch) |
| from 0 V, passive start, then regulation at 3.0 V, transistors | at most 3 | 0.1389 | % | tt iload=0.006 k=0.1 vset=3.0 | 0.1389 | 0.1389 | met on the schematic |
| from 0 V, passive start, then regulation at 3.0 V, transistors | at most 3 | 0.24591 | % | ff_cold iload=0.006 k=0.1 vset=3.0 | 0.057381 | 0.24591 | met on the schematic |
| beta multiplier within 5% of its final current after VDD12 rises, transistors | at most 2 | 0 | us | tt | 0 | 0 | met on the schematic |
| worst mean VOUT error, both ranges, 1 to 12 mA, k 0.07 to 0.15, model | at most 3 | 11.177 | % | ss_cold | 0.2702 | 11.177 | missed on the schematic |
| worst VOUT peak to peak over the same grid, model | at most 150 | 41.934 | mV | ss_hot | 31.369 | 41.934 | met on the schematic |
| from 0 V at 1 mA and k 0.15 to within 3% of 3.0 V, model | at most 300 | 35.016 | us | ss_cold | 34.286 | 35.016 | met on the schematic |
| highest VOUT in the same start-up, model | at most 3.15 | 3.0235 | V | tt | 3.0204 | 3.0235 | met on the schematic |
| stretch goal, the same start-up at k 0.07, model | at most 150 | 24.238 | us | ss_cold | 23.505 | 24.238 | met on the schematic (stretch) |
| model efficiency against transistors at 3.0 V, 12 mA, k 0.1 | at most 3 | 0.045035 | points | tt | 0.045035 | 0.045035 | met on the schematic |
| self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| checks made by the same bench | at least 1 | 3476 |  | tt | 3476 | 3476 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs checked by the reset test | at least 1 | 3 |  | tt | 3 | 3 | met |
| routing DRC and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow Liberty, 5% derate | at least 0 | 9.6436 | ns | tt | 9.6436 | 9.6436 | met |
| worst hold slack, slow Liberty, 5% derate | at least 0 | 0.4237 | ns | tt | 0.4237 | 0.4237 | met |
| worst setup slack, fast Liberty, 5% derate | at least 0 | 9.8603 | ns | tt | 9.8603 | 9.8603 | met |
| worst hold slack, fast Liberty, 5% derate | at least 0 | 0.177 | ns | tt | 0.177 | 0.177 | met |
| turn-off chain on a 20 mA/ns ramp after its current zero, transistors | at least -8, at most 3 | 1.651 | ns | ss_cold vset=2.0 | -5.185 | 1.651 | met on the schematic |
| as rectifier_off_chain, fixed-seed mismatch samples | at least -8, at most 3 | -9.582 | ns | tt vset=3.0 sample 6 | -9.582 | 0.181 | missed on the schematic |

The whole circuit regulates at every corner in both ranges. The rectifier
turns off 3.18 ns after its current zero, 0.18 ns past the +3 ns limit, in one release at ss_cold and 2.0 V, the first after
the sequencer goes active, and the mismatch samples miss the turn-off window
by up to 9 ns, because the offset of gc_zcdp is about 9 mV against its
25 mV trip. The switch opening now holds in every mismatch sample. The model
misses its VOUT row at the slow corners at 12 mA and k 0.15, where every
release comes at the 3-cycle limit. The regulate bench prints the
per-release figures (peak current, slope at the zero, spacing, gp pulses,
body-diode intervals, reverse charge, gate-to-drain voltages) and the split
of the losses; doc/design_review.rst keeps them against the plan. The two
plots below come from the same run (regulate, tt, 3.0 V) and were written by
doc/plot_regulate.py.

![Regulation at 3.0 V](doc/regulation.png)

![One release](doc/release.png)

## 3 Use

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys
with read_slang, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`,
Python 3 with NumPy, pytest and the klayout module, the IHP SG13G2 PDK under
`PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` runs every
bench at the corners of the specification and holds each figure to its
limit; for a drawn cell it also runs DRC, LVS and extraction. The last line of
its report is the verdict, and only `SIGNOFF PASS` is signed off
(`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`).

The commands are:

```
make demo         # regulation at 3.0 V, 12 mA, k 0.1, typical corner, with its figures
make test         # every pytest test, then signoff run on each configuration in signoff/
make layout       # the drawn cells, built by their scripts into build/layout/
make mismatch-2v  # eight whole-circuit mismatch samples at 2.0 V, longer than CI allows
```

`.ci/run` installs the Python packages, builds the sequencer library and the
layouts from their sources, runs `make test` and prints `signoff/pending`.

## 4 Pins

The pins of gc_top are listed below in port order. VXS, VCTL and VDRV join
their power nets at the pads. They are separate so that the comparators sense
the device terminals and so that gate drive and control current can be
measured.

| Pin   | Kind          | Function                                                      |
|-------|---------------|---------------------------------------------------------------|
| VX    | power         | switch node, receive loop terminal                            |
| VXS   | sense         | VX sense for both comparators, tied to VX                     |
| VOUT  | power         | output, PMOS source and n-well, 1 uF external                 |
| VCTL  | supply, sense | VOUT-domain control supply, VOUT sense of gc_zcdp and divider |
| VDRV  | supply        | supply of both gate drivers, tied to VOUT                     |
| VSS   | ground        | single ground, switch source and loop return                  |
| VDD12 | supply        | control rail, 1.14 to 1.26 V, present once VOUT > 1.5 V       |
| VREF  | analog input  | 1.0 V reference                                               |
| RANGE | logic (VDD12) | 0 selects 2.0 V, 1 selects 3.0 V                              |

VDD12 missing while VOUT is above 1.5 V is outside the specification. The
passive rectifier would then drive VOUT far beyond its range.

## 5 Operating states

The states of the power stage are listed below. ready comes from gc_bias once
its current is established and is the sequencer's only reset.

| State   | Condition                 | Switch                                              | Rectifier                                              |
|---------|---------------------------|-----------------------------------------------------|--------------------------------------------------------|
| passive | VDD12 absent or ready = 0 | open, body diode                                    | off, body diode                                        |
| guarded | ready = 1, active = 0     | open while low = 1, closed at zc low otherwise      | on each cycle once VX passes VOUT, off at the pon fall |
| active  | active = 1                | closed, opened by fire when armed, closed at zc low | on once per release, off at the pon fall               |

pen is set at the first zc rise after ready, so the rectifier runs actively
and the turn-off trim learns from the first guarded cycle. gc_seq counts the
guarded cycles that end in a rectifier turn-off and sets active at the first
zc rise with low = 0 once it has counted 20, which takes the code from its
middle to either end of its range with room to settle. Setting active adds
three steps to the code, because the loop current falls more slowly at the
zero in a guarded cycle than in a release. In the active state arm takes the
sampled low at each zc rise, but only after two hold cycles since the last
release; after 8 releases in a row at that limit with low set, one hold
cycle is enough until low falls.

The code moves one step at the zc rise after every turn-off: down (a later
turn-off) when gc_drvp saw pon rise again after the blanking time, up (an
earlier one) when it did not. It dithers over two or three steps with the
turn-off a few ns ahead of the current zero.

## 6 Real-number model

The model in model/ integrates the coupled L1C1 and L2C2 loops with a fixed
50 ps trapezoidal step, treats the power devices as switched resistances with
their body diodes, every comparator as a threshold with its delay, and runs
rtl/gc_seq.sv unchanged under Verilator. Its parameters come from short
ngspice runs of the transistor blocks at the corner under test, so it follows
the circuits as they change. The command bench `model` runs the grid of both
ranges, 1, 6 and 12 mA and k of 0.07, 0.10 and 0.15 for 400 us each, and the
two start-ups from 0 V at 1 mA. The command bench `agreement` runs the
regulate testbench on transistors and the model at the same point (3.0 V,
12 mA, k 0.1, tt) and prints the efficiency gap. model/README.md lists the
equations and the extracted parameters.

## 7 Sequencer logic and flow

gc_seq is checked in three ways, each a command bench.

| Bench | What it runs | Figures |
|-------|--------------|---------|
| logic | seq/logic_tb.sv in Icarus on the RTL and on its Yosys netlist of kit cells: rules of the guarded start, the two hold cycles and the release on low, checked at every zc rise | checks, failures |
| reset | seq/reset_tb.sv in Icarus on the RTL and the netlist: every output known after ready falls, and the netlist's outputs equal to the RTL's | unknown_outputs, outputs_checked |
| flow | the stock OpenROAD flow of ihp-sg13g2 (seq/flow/config.mk), then OpenSTA with the slow and the fast Liberty, one at a time, with a 5% derate | violations, setup and hold slack at each corner |

The constraints take zc as the clock at 6.78 MHz, low settled 10 ns before
the zc rise, and arm, active and pen valid 20 ns after it.

## 8 Drawn cells

gc_dly, gc_zcdn, gc_drvn and gc_drvp are drawn by scripts in layout/ from the
kit's PCells and standard cells, and layout/README.md describes each
floorplan. All four pass the kit's DRC deck and match their schematics in LVS.
gc_dly has its own configuration of kind analog (signoff/gc_dly.toml), which
runs DRC, LVS and one row on its extracted netlist, and the whole-circuit
benches simulate that extracted netlist. The other three are not yet in a
configuration, for the reasons given in signoff/pending, and gc_zcdp is not
drawn yet.

| Cell    | Size (um)     | State |
|---------|---------------|-------|
| gc_dly  | 48.3 x 18.0   | in signoff/gc_dly.toml: ZC rise to FIRE rise 25.8 to 27.1 ns over the corners (limit 23 to 29 ns), extracted |
| gc_zcdn | 83.6 x 38.1   | DRC and LVS clean; its extracted netlist stops whole-circuit runs |
| gc_drvn | 87.8 x 192.3  | DRC and LVS clean; not yet simulated in the whole circuit |
| gc_drvp | 93.8 x 191.5  | DRC and LVS clean; its extracted netlist stops the drvp bench |

![gc_dly](doc/layout_gc_dly.png)

## 9 Files

The sources are laid out as follows.

| Path              | Contents                                                    |
|-------------------|-------------------------------------------------------------|
| circuits/         | one SPICE subcircuit per block, and gc_top                  |
| rtl/gc_seq.sv     | the sequencer, built into a d_cosim library by the Makefile |
| benches/          | ngspice decks of the specification rows and block benches   |
| measure/          | Python measurements run after the whole-circuit benches     |
| model/            | real-number SystemVerilog model and its command benches     |
| seq/              | logic bench, reset test and flow script of gc_seq           |
| layout/           | layout scripts of the drawn cells                           |
| tests/            | pytest tests, and the planted faults in tests/faults/       |
| signoff/          | sign-off configurations, locked limits, pending list        |
| doc/              | design review, failed attempts, plots and their generators  |
