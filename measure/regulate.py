# ----------------------------------------------------------------------------
# regulate.py -- figures of the whole-circuit regulation run
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from measure import raw, wave

# ----------------------------------------------------------------------------
# Bench constants and thresholds
# ----------------------------------------------------------------------------

C2 = 580e-12
COUT = 1e-6
L1 = 950e-9
L2 = 950e-9

# Gate drive at which a power device is taken as switched (|Vgs|, volts)
SWITCH_VTH = 0.7
RECTIFIER_VTH = 0.7

# VX beyond a rail by this much means a body diode conducts
DIODE_V = 0.3

# Gate-oxide rating of the hv devices at their drawn lengths (volts)
OXIDE_RATING = 3.3

# Rectifier turn-offs that the trim needs before active (16 steps from the
# middle code to either end, and some to settle)
GUARDED_TURNOFFS = 20

# VOUT at the first time point against its preset (fraction)
PRESET_TOLERANCE = 0.01

# Regulation cycles that the window must hold
WINDOW_CYCLES = 2

# Regulation cycles that start this soon after active are left out
ACTIVE_SETTLE = 2e-6

SIGNALS = {
    "time": "time",
    "vout": "v(vout)",
    "preset": "v(pre)",
    "vx": "v(vx)",
    "term": "v(term)",
    "vdd12": "v(vdd12)",
    "gn": "v(xdut.gn)",
    "gp": "v(xdut.gp)",
    "low": "v(xdut.low)",
    "active": "v(xdut.active)",
    "loop": "i(vil)",
    "rect": "i(vmout)",
    "load": "i(vmload)",
    "i_vdd12": "i(vm12)",
    "i_vctl": "i(vmctl)",
    "i_vxs": "i(vmxs)",
    "i_vdrv": "i(vmdrv)",
    "zc": "v(xdut.zc)",
    "tail": "v(xdut.tail)",
    "replica": "v(xdut.xzcdp.xr)",
    **{f"trim{bit}": f"v(xdut.trim{bit})" for bit in range(6)},
}


class MeasureError(RuntimeError):
    pass


def load(path, names=SIGNALS):
    vectors = raw.read(path)
    missing = [vector for vector in names.values() if vector not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    signals = {key: vectors[vector] for key, vector in names.items()}
    if len(signals["time"]) < 3 or np.any(np.diff(signals["time"]) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return signals


# ----------------------------------------------------------------------------
# Regulation window
# ----------------------------------------------------------------------------

def logic_level(signals):
    return 0.5 * float(np.median(signals["vdd12"][-max(1, len(signals["vdd12"]) // 10):]))


def active_start(signals):
    rises = wave.crossings(signals["time"], signals["active"], logic_level(signals), "rise")
    return float(rises[0]) if len(rises) else None


def regulation_window(signals, after):
    """Whole regulation cycles, LOW rise to LOW rise, after a given time."""
    time = signals["time"]
    rises = wave.crossings(time, signals["low"], logic_level(signals), "rise")
    rises = rises[rises > after]
    if len(rises) < WINDOW_CYCLES + 1:
        raise MeasureError(f"{max(0, len(rises) - 1)} whole regulation cycles after "
                           f"{after * 1e6:.2f} us, {WINDOW_CYCLES} needed")
    return float(rises[0]), float(rises[-1]), len(rises) - 1


def trim_code(signals, instant):
    """The trim code that gc_seq presents at an instant."""
    level = logic_level(signals)
    return sum((wave.sample(signals["time"], signals[f"trim{bit}"], instant) > level) << bit
               for bit in range(6))


def guarded_turnoffs(signals, t_active):
    """Rectifier turn-offs before the sequencer goes active."""
    offs = wave.crossings(signals["time"], signals["vout"] - signals["gp"], RECTIFIER_VTH, "fall")
    return int(np.count_nonzero(offs < t_active))


def vout_figures(signals, start, stop, vset):
    time, vout = signals["time"], signals["vout"]
    mean = wave.integral(time, vout, start, stop) / (stop - start)
    ripple = (wave.window_extreme(time, vout, start, stop, np.max)
              - wave.window_extreme(time, vout, start, stop, np.min))
    return {
        "vout_mean_v": mean,
        "vout_error_pct": abs(mean - vset) / vset * 100.0,
        "ripple_mv": ripple * 1e3,
    }


# ----------------------------------------------------------------------------
# Efficiency and its losses
# ----------------------------------------------------------------------------

def efficiency(signals, start, stop):
    """Load energy over receive-coil energy, with stored energies corrected.

    The coil's energy is taken at its terminal after its resistance, so only the
    stores behind that terminal (C2 and the output capacitor) enter the balance.
    The control rail is charged as if a linear regulator drew it from VOUT.
    """
    time = signals["time"]
    vout, vx, loop = signals["vout"], signals["vx"], signals["loop"]
    span = stop - start

    def energy(power):
        return wave.integral(time, power, start, stop)

    def stored(capacitance, voltage):
        return 0.5 * capacitance * (wave.sample(time, voltage, stop) ** 2
                                    - wave.sample(time, voltage, start) ** 2)

    coil = energy(signals["term"] * loop) - stored(C2, signals["term"] - vx)
    load = energy(vout * signals["load"]) + stored(COUT, vout)
    rail = energy(vout * signals["i_vdd12"])
    control = energy(vout * signals["i_vctl"] + vx * signals["i_vxs"]) + rail
    gate = energy(vout * signals["i_vdrv"])

    switch_on = signals["gn"] > SWITCH_VTH
    rectifier_on = (vout - signals["gp"]) > RECTIFIER_VTH
    high_diode = ~rectifier_on & (vx > vout + DIODE_V)
    low_diode = ~switch_on & (vx < -DIODE_V)
    switch = energy(np.where(switch_on, vx * loop, 0.0))
    rectifier = energy(np.where(rectifier_on & ~switch_on, (vx - vout) * loop, 0.0))
    diodes = energy(np.where(high_diode, (vx - vout) * loop, 0.0)
                    + np.where(low_diode, vx * loop, 0.0))

    if coil <= 0:
        raise MeasureError("the receive coil delivered no energy in the window")
    delivered = load - rail
    energies = {
        "coil_mw": coil,
        "load_mw": load,
        "loss_switch_mw": switch,
        "loss_rectifier_mw": rectifier,
        "loss_diode_mw": diodes,
        "loss_gate_mw": gate,
        "loss_control_mw": control,
        "loss_other_mw": coil - delivered - switch - rectifier - diodes - gate - control,
    }
    figures = {name: value / span * 1e3 for name, value in energies.items()}
    figures["efficiency_pct"] = delivered / coil * 100.0
    return figures


# ----------------------------------------------------------------------------
# Releases
# ----------------------------------------------------------------------------

def releases(signals, start, stop):
    """One record for each switch opening in [start, stop]."""
    time = signals["time"]
    loop, vx, vout = signals["loop"], signals["vx"], signals["vout"]
    gn, gp = signals["gn"], signals["gp"]
    drive = vout - gp
    rect = signals["rect"]
    level = logic_level(signals) if "zc" in signals else None

    opens = wave.crossings(time, gn, SWITCH_VTH, "fall")
    closes = wave.crossings(time, gn, SWITCH_VTH, "rise")
    zeros_up = wave.crossings(time, loop, 0.0, "rise")
    zeros_down = wave.crossings(time, loop, 0.0, "fall")
    gate_on = wave.crossings(time, drive, RECTIFIER_VTH, "rise")
    gate_off = wave.crossings(time, drive, RECTIFIER_VTH, "fall")

    records = []
    previous_open = None
    for t_open in opens:
        if t_open < start or t_open > stop:
            previous_open = t_open
            continue
        later = closes[closes > t_open]
        before = zeros_up[zeros_up < t_open]
        after = zeros_down[zeros_down > t_open]
        if not len(later) or len(before) < 2 or not len(after):
            raise MeasureError(f"the release at {t_open * 1e6:.4f} us has no closing, "
                               "no two earlier rising zeros or no later falling zero")
        t_close = float(later[0])
        zero, last_zero = float(before[-1]), float(before[-2])
        period = zero - last_zero
        peak = zero + period / 4.0
        current_zero = float(after[0])

        pulses = gate_on[(gate_on > t_open) & (gate_on < t_close)]
        if len(pulses):
            t_on = float(pulses[0])
            offs = gate_off[gate_off > t_on]
            t_off = float(offs[0]) if len(offs) else float(time[-1])
        else:
            # Never on: the rectifier counts as off from the opening
            t_on = t_off = float(t_open)

        span = (zero, t_close + 5e-9)
        stress = {
            "switch": np.abs(gn - vx),
            "rectifier": np.abs(gp - vx),
        }
        if "replica" in signals:
            stress["replica"] = np.abs(gp - signals["replica"])

        record = {
            "switch_open_ns": (t_open - peak) * 1e9,
            "rectifier_off_ns": (t_off - current_zero) * 1e9,
            "peak_current_a": wave.window_extreme(time, loop, zero, current_zero, np.max),
            "open_current_a": wave.sample(time, loop, t_open),
            "zero_slope_ma_ns": wave.slope(time, loop, current_zero, 1e-9) * 1e-6,
            "gp_pulses": len(pulses),
            "diode_on_ns": wave.duration(time, vx > vout + DIODE_V, t_open, t_on if len(pulses) else current_zero) * 1e9,
            "diode_tail_ns": wave.duration(time, vx > vout + DIODE_V, t_off, t_close) * 1e9 if len(pulses) else 0.0,
            "diode_close_ns": wave.duration(time, vx < -DIODE_V, current_zero, t_close) * 1e9,
            "reverse_charge_nc": wave.integral(time, np.maximum(0.0, -rect), t_open, t_close) * 1e9,
            "charge_nc": wave.integral(time, rect, t_open, t_close) * 1e9,
            "time_us": t_open * 1e6,
        }
        for device, voltage in stress.items():
            record[f"vgd_{device}_v"] = wave.window_extreme(time, voltage, *span, np.max)
            record[f"over_rating_{device}_ns"] = wave.duration(time, voltage > OXIDE_RATING, *span) * 1e9
        if level is not None:
            record["trim_code"] = trim_code(signals, t_open)
            rises = wave.crossings(time, signals["zc"], level, "rise")
            rises = rises[rises > t_close]
            if not len(rises):
                raise MeasureError(f"the release at {t_open * 1e6:.4f} us has no later zc rise")
            record["tail"] = int(wave.sample(time, signals["tail"], float(rises[0])) > level)
        if previous_open is not None:
            record["spacing_cycles"] = int(np.count_nonzero((zeros_up > previous_open) & (zeros_up <= t_open)))
        records.append(record)
        previous_open = t_open
    return records


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

RELEASE_ORDER = (
    "time_us", "switch_open_ns", "rectifier_off_ns", "trim_code", "tail", "peak_current_a",
    "open_current_a", "zero_slope_ma_ns", "spacing_cycles", "gp_pulses", "diode_on_ns",
    "diode_tail_ns", "diode_close_ns", "reverse_charge_nc", "charge_nc",
    "vgd_switch_v", "over_rating_switch_ns", "vgd_rectifier_v", "over_rating_rectifier_ns",
    "vgd_replica_v", "over_rating_replica_ns",
)


def check_preset(signals):
    """VOUT must start at its preset, or the run is a different start-up."""
    start, preset = float(signals["vout"][0]), float(signals["preset"][0])
    if abs(start - preset) > PRESET_TOLERANCE * preset:
        raise MeasureError(f"VOUT started at {start:.4g} V, not at its preset {preset:.4g} V")


def analyse(signals, vset):
    check_preset(signals)
    t_active = active_start(signals)
    if t_active is None:
        raise MeasureError("the sequencer never reached the active state")
    guarded = guarded_turnoffs(signals, t_active)
    if guarded < GUARDED_TURNOFFS:
        raise MeasureError(f"{guarded} rectifier turn-offs before active, {GUARDED_TURNOFFS} needed")
    start, stop, cycles = regulation_window(signals, t_active + ACTIVE_SETTLE)
    figures = {"active_us": t_active * 1e6, "guarded_turnoffs": guarded,
               "code_at_active": trim_code(signals, t_active + 1e-9),
               "window_start_us": start * 1e6, "window_stop_us": stop * 1e6,
               "regulation_cycles": cycles}
    figures.update(vout_figures(signals, start, stop, vset))
    figures.update(efficiency(signals, start, stop))
    span = stop - start
    control = sum(wave.integral(signals["time"], signals[key], start, stop)
                  for key in ("i_vdd12", "i_vctl", "i_vxs"))
    figures["control_ua"] = control / span * 1e6
    figures["gate_drive_ua"] = wave.integral(signals["time"], signals["i_vdrv"], start, stop) / span * 1e6
    records = releases(signals, t_active, stop)
    if not records:
        raise MeasureError("no release between active and the end of the window")
    figures["first_off_ns"] = records[0]["rectifier_off_ns"]
    return figures, records


def format_lines(figures, records):
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append(f"releases = {len(records)}")
    for record in records:
        for name in RELEASE_ORDER:
            if name in record:
                lines.append(f"{name} = {record[name]:.6g}")
    if records:
        for name in ("vgd_switch_v", "vgd_rectifier_v", "vgd_replica_v", "over_rating_switch_ns",
                     "over_rating_rectifier_ns", "over_rating_replica_ns", "diode_on_ns",
                     "diode_close_ns"):
            values = [record[name] for record in records if name in record]
            if values:
                lines.append(f"{name}_max = {max(values):.6g}")
    return lines


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    number = float(value)
    if not math.isfinite(number):
        raise MeasureError(f"SIGNOFF_{name.upper()} is {value}")
    return number


def arguments(argv, default_name):
    """[RAW] [--vset VOLTS]; the run folder and SIGNOFF_VSET stand in for both."""
    argv = list(argv)
    vset = None
    if "--vset" in argv:
        index = argv.index("--vset")
        try:
            vset = float(argv[index + 1])
        except (IndexError, ValueError) as error:
            raise MeasureError("--vset needs a number") from error
        del argv[index:index + 2]
    path = argv[0] if argv else os.path.join(run_folder(), default_name)
    return path, parameter("vset") if vset is None else vset


def main(argv=None):
    try:
        path, vset = arguments(sys.argv[1:] if argv is None else argv, "regulate.raw")
        figures, records = analyse(load(path), vset)
    except (raw.RawError, MeasureError) as error:
        print(f"regulate: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_lines(figures, records)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
