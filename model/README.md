# grabcurrent real-number model

The model integrates the receive loop of the regulating rectifier with a fixed
step of 50 ps and runs the product sequencer, rtl/gc_seq.sv, unchanged. The
power devices are resistances switched after the measured driver delays, the
body diodes are a drop with a series resistance, and every comparator is a
threshold followed by an inertial delay. All block figures are taken from short
ngspice runs of the transistor blocks at the corner under test, so the model
follows the circuits as they change. The topology is the one described in
T. Lu, Integrated Interface Circuits for Wireless Power Transfer (doctoral
dissertation, Delft University of Technology), sections 2.2, 2.3.2, 5.1 and
5.2.3.

## 1 Loop equations

The state variables and the equations that advance them are listed below.
The coupled tanks are integrated with the trapezoidal rule. VX is written as
a + b i2 for the devices that conduct during the step, so the loop stays
linear within each step.

| State | Meaning                      | Equation                                                          |
|-------|------------------------------|-------------------------------------------------------------------|
| i1    | transmitter loop current     | L1 di1/dt + M di2/dt = vtx(t) - (0.5 + 0.81) i1 - vc1              |
| vc1   | C1 voltage                   | C1 dvc1/dt = i1                                                   |
| i2    | receive loop current (VX in) | M di1/dt + L2 di2/dt = -(vx + vc2 + 0.81 i2)                       |
| vc2   | C2 voltage                   | C2 dvc2/dt = i2                                                   |
| vcap  | output capacitor             | Cout dvcap/dt = i_in - vout/Rload - i_control, less Q_gate at each switching |

VX and the current into VOUT (i_in) depend on the conducting device, as listed
below. vout is the pad voltage behind the 5 mOhm ESR.

| Condition                        | VX                           | i_in |
|----------------------------------|------------------------------|------|
| switch closed                    | R_swn i2                     | 0    |
| rectifier on                     | vout + R_rectp i2            | i2   |
| both off, i2 >= 0                | vout + V_f + R_d i2 (PMOS)   | i2   |
| both off, i2 < 0                 | -V_f + R_d i2 (NMOS)         | 0    |

## 2 Control

The logic reproduces gc_drvn and gc_drvp gate by gate, and gc_seq runs as RTL.
The switch is open while q = !ready | zc & (fire & arm & active | !active & low | q)
holds, and the rectifier latch p = pon & (pen & armed & gn_low | p) is re-armed
only while zc is low. VDD12 appears when VOUT first passes 1.5 V and ready
follows after the bias delay measured with gc_bias. Until then both devices
are off and only the body diodes conduct.

pon is high while VX - VOUT is above the trip of gc_zcdp at the present trim
code. The trip is interpolated linearly between the measured codes and, like
the other parameters marked V below, linearly in VOUT. A new code applies
from the zc rise at which gc_seq sets it.

gc_drvp reports each turn-off to gc_seq as follows:

| Signal | Set when                                                                   | Cleared            |
|--------|----------------------------------------------------------------------------|--------------------|
| done   | the latch p falls while zc is high                                         | at the zc fall     |
| tail   | pon is high while zc is high, at least t_blank after the fall of p          | at the zc fall     |

Both are captured at the zc fall and held until the next one, so gc_seq
samples them at the following zc rise. A body-diode interval after an early
turn-off that is shorter than the pon turn-on delay is dropped by the
inertial delay of pon and sets no tail, which stands in for the VX
capacitance the model lacks.

## 3 Parameters

The parameters are measured at every run by the decks in blocks.py, as listed
below. Values marked with V are measured at 2.0 V and 3.0 V and interpolated
in VOUT, held constant outside that span.

| Parameter                    | Block deck | Measured as                                                  |
|------------------------------|------------|--------------------------------------------------------------|
| R_swn, R_rectp (V)           | power      | operating point at 0.3 A, gate at VOUT                        |
| V_f, R_d of both body diodes | power      | gate off, 0.15 A and 0.5 A                                    |
| drvn_off, drvn_on (V)        | drivers    | fire rise to gn below 0.7 V, zc fall to gn above 0.7 V        |
| drvp_on, drvp_off, dead (V)  | drivers    | pon to VOUT - gp through 0.7 V, and gn fall to the same       |
| drvn_q, drvp_q (V)           | drivers    | VDRV charge over one switching cycle, taken from VOUT         |
| t_blank (V)                  | drivers    | 1 ns pon pulses ending 3 to 7 ns after a pon fall that follows 25 ns of conduction, TAIL read at the next zc rise |
| zcdp trip at codes 0, 16, 32, 48 and 63 (V) | trim | one gc_zcdp a code, GP low, VX - VCTL falling from 0.9 A to -0.4 A times R_rectp over 2 us |
| zcdn trips and delays        | sense      | 0.02 mV/ns triangle, ramps at R_swn x 20 mA/ns, fast swing     |
| dly_delay                    | sense      | zc rise to fire rise after a 6.78 MHz low time                |
| zcdp delays (V)              | sense      | rectifier-current ramp through the code 32 trip, turn-on and tail swing with GP high |
| control current (V)          | sense      | mean of VDD12, VCTL and VXS currents of every sensing block   |
| VOUT thresholds, delays (V)  | regulation | gc_vdiv with gc_vcmp, 0.2 %/us sweeps, then 0.2 % steps       |
| ready delay                  | regulation | gc_bias ready after a 1 us VDD12 ramp                         |

The trip codes are driven through kit buffers on VDD12 and GP through 20 Ohm
with 1 ns edges, low while the rectifier would conduct. The trips must rise
with the code at both supplies, or the run fails.

## 4 Runs and figures

`python3 -m model.run` reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_VTX and SIGNOFF_VREF. It
works in SIGNOFF_DIR/model, builds the model there with Verilator, and prints
every parameter and figure as `name = number`. It exits with 1 when a deck, a
measure, the build or a model run fails. It writes the parameters it used to
model/parameters.json, and `--parameters FILE` runs the model on such a file
without the decks.

The grid covers 2.0 and 3.0 V, 1, 6 and 12 mA and k 0.07, 0.10 and 0.15. Each
grid run starts at VOUT = 1.55 V with the control rail up, as just after the
passive part of a start-up, so the trim learns through the whole guarded
start before active is set. The figures are listed below.

| Figure                 | Run                                                                        |
|------------------------|----------------------------------------------------------------------------|
| vout_error_pct         | worst mean VOUT error over the grid                                        |
| ripple_mv              | worst VOUT peak to peak over the grid                                      |
| first_off_ns           | rectifier turn-off of the first release after active, one value a grid run |
| rectifier_off_k007_ns  | turn-off of every release after active, k 0.07, both ranges, every load    |
| rectifier_off_k015_ns  | the same at k 0.15                                                         |
| code_at_active         | trim code just after active is set, one value a grid run                   |
| trim_code_min, _max    | code range over the releases in the measured windows                       |
| guarded_turnoffs_min   | fewest turn-offs reported before active in a grid run                      |
| settle_us              | from 0 V at 1 mA and k 0.15 until VOUT stays within 3% of 3.0 V            |
| vout_peak_v            | highest VOUT in the same start-up                                          |
| settle_k007_us         | the same start-up at k 0.07                                                |
| held_peak_v            | highest VOUT from 0 V at 3.0 V, 1 mA and k 0.15, with the drivers kept in the guarded state for 50 us after gc_seq sets active |
| efficiency_pct         | load energy over coil energy at 3.0 V, 12 mA, k 0.1                        |

The turn-off is the gate release against the falling current zero, positive
when late. Each grid run is measured over whole regulation cycles (LOW rise
to LOW rise) that begin at least 20 us after the start and 10 us after
active. Where VOUT never completes a cycle, which happens when the releases
cannot carry the load, the last 50 us are taken instead and the figure shows
the sag. Efficiency is taken over the same cycles. The coil energy is
integrated at the coil terminal after its resistance, with the energy in C2
and in the output capacitor corrected at the window ends, as in
measure/regulate.py. The release figures printed with it (switch opening
against the peak, rectifier turn-off against its current zero, charge,
spacing, gp pulses) use the definitions of that script.

## 5 Limitations

VX has no capacitance, so it moves in one step when a device opens and the
body diode takes the whole current at once. Comparator delays are fixed per
edge type rather than following the overdrive, and the parameters that follow
VOUT are held at their 2.0 V values below 2.0 V, which covers the start of
every grid run and the start-up. The trim code acts on the trip at once,
without the settling of the gc_zcdp bias after a code change.
