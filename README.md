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

No complete sign-off table exists yet for this design. With eight runs side by
side on eight cores, a whole-circuit run takes about an hour (60 to 115
minutes for the 26 us runs of a3088c4), so the regulate, start-up and
agreement benches are defined in `benches/long.toml` and run by `make long`,
`make mismatch` and `make demo`, outside the CI sign-off, whose rows for them
stand in `signoff/pending`. The regulate runs below, of the schematic core
with gc_dly extracted, are those of the signoff run inside `.ci/run` on a
clean clone of the commit that counts guarded turn-offs (a3088c4, 26 us deck),
read with measure/regulate.py, at 12 mA and k 0.1; no whole-circuit run with
the drawn gc_zcdn extracted has completed. That run was stopped before its
mismatch samples, start-ups and later benches had all finished, and its
ss_cold runs held only one whole regulation cycle after active, so they gave
no figure. The deck now runs until it holds two whole cycles, at most 32 us.
Every unmet or unrun row is listed with its reason in `signoff/pending`, and
doc/design_review.rst keeps the figures against the plan. The demo inside
`.ci/run` on a clean clone of 07833ad, which stops after two whole cycles at
21.6 us, gave the same tt, 3.0 V figures as the table (0.145%, 37.3 mV,
77.77%, -2.97 to -0.23 ns, -0.62 to -0.17 ns).

| Corner, range | VOUT error (%) | Ripple (mV) | Efficiency (%) | Turn-off (ns) | Switch opening (ns) |
|---------------|----------------|-------------|----------------|---------------|---------------------|
| tt, 3.0 V     | 0.145          | 37.3        | 77.77          | -2.97 to -0.23 | -0.62 to -0.17     |
| tt, 2.0 V     | 0.217          | 30.2        | 72.42          | -7.43 to -5.13 | 0.41 to 0.62       |
| ss_hot, 3.0 V | 0.065          | 41.6        | 74.24          | -2.88 to -1.14 | 2.39 to 2.82       |
| ss_hot, 2.0 V | 0.145          | 30.6        | 67.55          | -3.90 to -1.72 | 3.53 to 3.84       |
| ff_cold, 3.0 V | 0.225         | 36.6        | 79.51          | -4.46 to -0.06 | -2.93 to -2.47     |
| ff_cold, 2.0 V | 0.372         | 30.7        | 75.04          | -9.03 to -6.12 | -2.18 to -1.96     |

The limits are 3% of error, 60 mV of ripple, 70% of efficiency at tt and
62% at the other corners at 3.0 V, -8 to +3 ns of turn-off and -15 to +15 ns
of opening. The turn-off misses only at ff_cold and 2.0 V, where the trim
settles 6 to 9 ns ahead of the zero because gc_zcdp sees the body-diode tail
of an early turn-off only at large leads in the 2.0 V range. The control
current at tt is 96.3 uA against 120 uA. The efficiency at tt is 0.23 points
short of the 78% stretch goal. The two plots below come from the tt, 3.0 V
run of the table and were written by doc/plot_regulate.py: the guarded start
charges VOUT from its preset to the threshold, and the releases then hold it
in a band of about 30 mV.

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
make mismatch     # the eight whole-circuit mismatch samples at 3.0 V, longer than CI allows
make test         # every pytest test, then signoff run on each configuration in signoff/
make layout       # the drawn cells, built by their scripts into build/layout/
make mismatch-2v  # eight whole-circuit mismatch samples at 2.0 V, longer than CI allows
make long         # every whole-circuit corner run, start-ups and agreement, longer than CI allows
```

`.ci/run` installs the Python packages, builds the sequencer library and the
layouts from their sources, runs `make demo` beside `make test` and prints
`signoff/pending`. The demo is the one whole-circuit run in CI.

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
two start-ups from 0 V at 1 mA. The command bench `agreement`, in
benches/long.toml with the other whole-circuit benches, runs the regulate
testbench on transistors and the model at the same point (3.0 V, 12 mA,
k 0.1, tt) and prints the efficiency gap. model/README.md lists the
equations and the extracted parameters.

## 7 Sequencer logic and flow

gc_seq is checked in three ways, each a command bench.

| Bench | What it runs | Figures |
|-------|--------------|---------|
| logic | seq/logic_tb.sv in Icarus on the RTL and on its Yosys netlist of kit cells, and the same rules bound into two model runs: the guarded start and its two exits, the trim steps and their limits, the steps added at active, both release spacings and the reset values, checked at every zc rise | checks, failures |
| reset | seq/reset_tb.sv in Icarus on the RTL and the netlist: every output known after ready falls, and the netlist's outputs equal to the RTL's | unknown_outputs, outputs_checked |
| flow | the stock OpenROAD flow of ihp-sg13g2 (seq/flow/config.mk), then OpenSTA with the slow and the fast Liberty, one at a time, with a 5% derate | violations, setup and hold slack at each corner |

The constraints take zc as the clock at 6.78 MHz, low settled 10 ns before
the zc rise, and arm, active and pen valid 20 ns after it.

## 8 Drawn cells

gc_dly, gc_zcdn, gc_drvn and gc_drvp are drawn by scripts in layout/ from the
kit's PCells and standard cells, and layout/README.md describes each
floorplan. gc_dly, gc_zcdn and gc_drvn pass the kit's DRC deck and match their
schematics in LVS. gc_drvp was drawn before the tail latch and the six-stage
taper, and does not match its schematic. gc_dly has its own configuration of
kind analog (signoff/gc_dly.toml), which runs DRC, LVS and one row on its
extracted netlist, and the whole-circuit benches simulate that extracted
netlist. The other three are not yet in a configuration, for the reasons given
in signoff/pending, and gc_zcdp is not drawn yet.

| Cell    | Size (um)     | State |
|---------|---------------|-------|
| gc_dly  | 48.3 x 18.0   | in signoff/gc_dly.toml: ZC rise to FIRE rise 25.8 to 27.1 ns over the corners (limit 23 to 29 ns), extracted |
| gc_zcdn | 83.6 x 38.1   | DRC and LVS clean; its extracted netlist stops whole-circuit runs |
| gc_drvn | 87.8 x 192.3  | DRC and LVS clean; not yet simulated in the whole circuit |
| gc_drvp | 93.8 x 191.5  | drawn before the tail latch and six-stage taper, so it does not match its schematic (no DONE or TAIL port) |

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
