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
| zcdn trips and delays        | sense      | 0.02 mV/ns triangle, ramps at R_swn x 20 mA/ns, fast swing     |
| dly_delay                    | sense      | zc rise to fire rise after a 6.78 MHz low time                |
| zcdp trip and delays (V)     | sense      | slow and fast rectifier-current ramps, turn-on, tail swing    |
| control current (V)          | sense      | mean of VDD12, VCTL and VXS currents of every sensing block   |
| VOUT thresholds, delays (V)  | regulation | gc_vdiv with gc_vcmp, 0.2 %/us sweeps, then 0.2 % steps       |
| ready delay                  | regulation | gc_bias ready after a 1 us VDD12 ramp                         |

## 4 Runs and figures

`python3 -m model.run` reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_VTX and SIGNOFF_VREF. It
works in SIGNOFF_DIR/model, builds the model there with Verilator, and prints
every parameter and figure as `name = number`. It exits with 1 when a deck, a
measure, the build or a model run fails.

The figures are listed below.

| Figure          | Run                                                                    |
|-----------------|------------------------------------------------------------------------|
| vout_error_pct  | worst mean VOUT error over 2.0 and 3.0 V, 1, 6 and 12 mA, k 0.07, 0.10 and 0.15 |
| ripple_mv       | worst VOUT peak to peak over the same grid                             |
| settle_us       | from 0 V at 1 mA and k 0.15 until VOUT stays within 3% of 3.0 V        |
| vout_peak_v     | highest VOUT in the same start-up                                      |
| settle_k007_us  | the same start-up at k 0.07                                            |
| efficiency_pct  | load energy over coil energy at 3.0 V, 12 mA, k 0.1                    |

Each grid run starts at VOUT = vset with ready after the bias delay and is
measured over whole regulation cycles (LOW rise to LOW rise) after 20 us.
Where VOUT never completes a cycle, which happens when the releases cannot
carry the load, the last 50 us are taken instead and the figure shows the
sag. Efficiency is taken over the same cycles. The coil energy is integrated
at the coil terminal after its resistance, with the energy in C2 and in the
output capacitor corrected at the window ends, as in measure/regulate.py.
The release figures printed with it (switch opening against the peak,
rectifier turn-off against its current zero, charge, spacing, gp pulses) use
the definitions of that script.

## 5 Limitations

VX has no capacitance, so it moves in one step when a device opens and the
body diode takes the whole current at once. Comparator delays are fixed per
edge type rather than following the overdrive, and the parameters that follow
VOUT are held at their 2.0 V values below 2.0 V, which only matters during
start-up.
