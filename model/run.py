# ----------------------------------------------------------------------------
# run.py -- block parameters at a corner, then the model runs
# ----------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from model import blocks, measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "gc_model.sv", ROOT / "rtl" / "gc_seq.sv"]

# ----------------------------------------------------------------------------
# Runs and their settings
# ----------------------------------------------------------------------------

RANGES = (2.0, 3.0)
LOADS = (1e-3, 6e-3, 12e-3)
COUPLINGS = (0.07, 0.10, 0.15)

# Regulation cycles after this time are measured; a run stops after
# REGULATION_CYCLES of them or at REGULATION_STOP
REGULATION_SETTLE = 20e-6
REGULATION_CYCLES = 3
REGULATION_STOP = 400e-6
REGULATION_TRACE = 10e-9
REGULATION_FALLBACK = 50e-6

STARTUP_STOP = 400e-6
STARTUP_TRACE = 5e-9
STARTUP_LOAD = 1e-3
STARTUP_BAND = 0.03

EFFICIENCY_POINT = (3.0, 12e-3, 0.10)

# Grid runs start just above the rail threshold, as after a real start-up,
# so that the trim learns through the whole guarded start before active
GRID_START = 1.55
ACTIVE_SETTLE = 10e-6

# Guarded state held for 50 us after the sequencer sets active
HELD_BACK = 50e-6
HELD_TAIL = 10e-6
HELD_POINT = (3.0, 1e-3, 0.15)

# Turn-off groups printed release by release
OFF_GROUPS = {0.07: "rectifier_off_k007_ns", 0.15: "rectifier_off_k015_ns"}


class RunError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


def number(name):
    text = setting(name)
    try:
        value = float(text)
    except ValueError as error:
        raise RunError(f"{name} is {text!r}") from error
    if not math.isfinite(value):
        raise RunError(f"{name} is {text!r}")
    return value


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------

def spice_init(folder):
    """Load the kit's compact models where signoff has not set up ngspice."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = Path(setting("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [f"osdi '{path}'" for path in sorted(osdi.glob("*.osdi"))]
    if not lines:
        raise RunError(f"no OSDI models under {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines + ["set num_threads=1"]) + "\n")


def extract(folder, header, netlist, supply):
    """Model parameters from the block decks, in SI units."""
    timing = {}
    spice_init(folder)
    power, timing["power"] = blocks.run_deck("power", blocks.power_deck(header, netlist), folder)
    driver, timing["drivers"] = blocks.run_deck("drivers", blocks.driver_deck(header, netlist), folder)
    p = device_parameters(power, driver, supply)
    trim, timing["trim"] = blocks.run_deck(
        "trim", blocks.trim_deck(header, netlist, p["rectp_ron_3"], p["rectp_ron_2"]), folder)
    p.update(trim_parameters(trim))
    sense, timing["sense"] = blocks.run_deck("sense", blocks.sense_deck(header, netlist, *sense_stimulus(p)), folder)
    regulation, timing["regulation"] = blocks.run_deck(
        "regulation", blocks.regulation_deck(header, netlist), folder)
    p.update(sense_parameters(sense, regulation, p))
    return p, timing


def device_parameters(power, driver, supply):
    """Power devices and gate drivers from the power and driver decks."""
    p = {}
    get = blocks.require
    for vs, tag in ((3.0, "3"), (2.0, "2")):
        key = f"_{vs:.1f}"
        p[f"swn_ron_{tag}"] = get(power, "swn_ron" + key, 1e-3, 1.0)
        p[f"rectp_ron_{tag}"] = get(power, "rectp_ron" + key, 1e-3, 2.0)
        p[f"swn_qg_{tag}"] = get(power, "swn_qg" + key, 1e-12, 1e-7)
        p[f"rectp_qg_{tag}"] = get(power, "rectp_qg" + key, 1e-12, 1e-7)
        p[f"drvn_off_{tag}"] = get(driver, "drvn_off" + key, 1e-11, 50e-9)
        p[f"drvn_on_{tag}"] = get(driver, "drvn_on" + key, 1e-11, 50e-9)
        p[f"drvp_on_{tag}"] = get(driver, "drvp_on" + key, 1e-11, 50e-9)
        p[f"drvp_off_{tag}"] = get(driver, "drvp_off" + key, 1e-11, 50e-9)
        p[f"drvp_dead_{tag}"] = get(driver, "drvp_dead" + key, -5e-9, 50e-9)
        tails = [driver.get(f"drvp_tail{index}" + key, math.nan) for index in range(len(blocks.BLANK_ENDS))]
        p[f"drvp_blank_{tag}"] = blocks.blanking(tails, supply)
        p[f"drvn_q_{tag}"] = get(driver, "drvn_q" + key, 1e-12, 1e-7)
        p[f"drvp_q_{tag}"] = get(driver, "drvp_q" + key, 1e-12, 1e-7)

    # Body diodes as a drop and a resistance through 0.15 A and 0.5 A
    for device in ("swn", "rectp"):
        low = get(power, f"{device}_vd015_3.0", 0.2, 1.5)
        high = get(power, f"{device}_vd050_3.0", low, 2.0)
        p[f"{device}_rd"] = (high - low) / 0.35
        p[f"{device}_vf"] = low - 0.15 * p[f"{device}_rd"]
    return p


def trim_parameters(trim):
    """gc_zcdp trip (VX - VOUT) at each measured code, rising with the code."""
    p = {}
    for vs, tag in ((3.0, "3"), (2.0, "2")):
        previous = -math.inf
        for code in blocks.TRIM_CODES:
            trip = blocks.require(trim, f"zcdp_trip_c{code}_{vs:.1f}", -0.2, 0.3)
            if trip <= previous:
                raise RunError(f"the gc_zcdp trip at code {code} and {vs:.1f} V is not above the one below it")
            p[f"zcdp_trip_c{code}_{tag}"] = previous = trip
    return p


def sense_stimulus(p):
    """VX slopes at the current zero and the middle-code trips for the sense deck."""
    slope_n = p["swn_ron_3"] * blocks.ZERO_SLOPE
    slope_p = p["rectp_ron_3"] * blocks.ZERO_SLOPE
    middle = {vs: p[f"zcdp_trip_c{blocks.MIDDLE_CODE}_{tag}"] for vs, tag in ((3.0, "3"), (2.0, "2"))}
    return slope_n, slope_p, middle


def sense_parameters(sense, regulation, p):
    """Comparators, release delay, control current and VOUT thresholds."""
    get = blocks.require
    slope_n = p["swn_ron_3"] * blocks.ZERO_SLOPE
    q = {}
    q["zcdn_trip_up"] = get(sense, "zcdn_trip_up_3.0", -3e-3, 3e-3)
    q["zcdn_trip_down"] = get(sense, "zcdn_trip_down_3.0", -4e-3, q["zcdn_trip_up"])

    # Delays counted from the trip crossing rather than from the zero
    q["zcdn_rise"] = get(sense, "zcdn_rise_3.0", 0, 30e-9) - q["zcdn_trip_up"] / slope_n
    q["zcdn_fall"] = get(sense, "zcdn_fall_3.0", 0, 30e-9) + q["zcdn_trip_down"] / slope_n
    q["zcdn_swing"] = get(sense, "zcdn_swing_3.0", 0, 20e-9)
    q["dly_delay"] = get(sense, "dly_delay_3.0", 5e-9, 80e-9)
    for vs, tag in ((3.0, "3"), (2.0, "2")):
        key = f"_{vs:.1f}"
        q[f"zcdp_delay_{tag}"] = get(sense, "zcdp_delay" + key, 0.0, 40e-9)
        q[f"zcdp_on_{tag}"] = get(sense, "zcdp_on" + key, 0.0, 20e-9)
        q[f"zcdp_swing_{tag}"] = get(sense, "zcdp_swing" + key, 0.0, 20e-9)
        q[f"control_{tag}"] = get(sense, "control_current" + key, 1e-6, 1e-3)
        q[f"vcmp_lo_{tag}"] = get(regulation, "vcmp_lo" + key, 0.95, 1.05)
        q[f"vcmp_hi_{tag}"] = get(regulation, "vcmp_hi" + key, q[f"vcmp_lo_{tag}"], 1.05)
        q[f"vcmp_rise_{tag}"] = get(regulation, "vcmp_rise" + key, 0.0, 1e-6)
        q[f"vcmp_fall_{tag}"] = get(regulation, "vcmp_fall" + key, 0.0, 1e-6)
    q["ready_delay"] = get(regulation, "ready_delay_3.0", 0.1e-6, 20e-6)
    for name in ("zcdn_rise", "zcdn_fall"):
        if q[name] < 0:
            raise RunError(f"{name} is negative after its trip correction")
    return q


# Printed names and scales of the parameters
UNITS = (
    ("swn_ron", "mohm", 1e3), ("rectp_ron", "mohm", 1e3),
    ("swn_qg", "nc", 1e9), ("rectp_qg", "nc", 1e9), ("drvn_q", "nc", 1e9), ("drvp_q", "nc", 1e9),
    ("drvn_off", "ns", 1e9), ("drvn_on", "ns", 1e9), ("drvp_on", "ns", 1e9), ("drvp_off", "ns", 1e9),
    ("drvp_dead", "ns", 1e9), ("drvp_blank", "ns", 1e9), ("zcdp_delay", "ns", 1e9), ("zcdp_on", "ns", 1e9),
    ("zcdp_swing", "ns", 1e9),
    ("control", "ua", 1e6), ("vcmp_rise", "ns", 1e9), ("vcmp_fall", "ns", 1e9),
    ("swn_vf", "v", 1), ("swn_rd", "mohm", 1e3), ("rectp_vf", "v", 1), ("rectp_rd", "mohm", 1e3),
    ("zcdn_trip_up", "mv", 1e3), ("zcdn_trip_down", "mv", 1e3), ("zcdn_rise", "ns", 1e9),
    ("zcdn_fall", "ns", 1e9), ("zcdn_swing", "ns", 1e9), ("dly_delay", "ns", 1e9), ("ready_delay", "us", 1e6),
)


def parameter_lines(p):
    lines = []
    for name, unit, scale in UNITS:
        if name in p:
            lines.append(f"{name}_{unit} = {p[name] * scale:.6g}")
        for tag, label in (("3", "3v0"), ("2", "2v0")):
            if f"{name}_{tag}" in p:
                lines.append(f"{name}_{label}_{unit} = {p[f'{name}_{tag}'] * scale:.6g}")
    for tag, label in (("3", "3v0"), ("2", "2v0")):
        for code in blocks.TRIM_CODES:
            trip = p[f"zcdp_trip_c{code}_{tag}"]
            lines.append(f"zcdp_trip_c{code}_{label}_mv = {trip * 1e3:.6g}")
            lines.append(f"zcdp_trip_c{code}_{label}_ma = {trip / p[f'rectp_ron_{tag}'] * 1e3:.6g}")
        lines.append(f"vcmp_lo_{label}_pct = {(p[f'vcmp_lo_{tag}'] - 1) * 100:.6g}")
        lines.append(f"vcmp_hi_{label}_pct = {(p[f'vcmp_hi_{tag}'] - 1) * 100:.6g}")
    return lines


def read_settings(path):
    """Parameters and transmitter amplitude written by an earlier run."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict) or not data["parameters"]:
        raise RunError(f"{path}: no parameters")
    values = dict(data["parameters"], vtx=data.get("vtx"))
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{path}: {name} is {value!r}")
    return {"corner": data.get("corner"), "vtx": float(data["vtx"]), "parameters": data["parameters"]}


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def build(folder, extra=()):
    """Verilate the model with the sequencer RTL into the run folder."""
    target = folder / "obj"
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "gc_model", "--Mdir", str(target), "-j", "1",
               *map(str, SOURCES), *map(str, extra)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = target / "Vgc_model"
    if done.returncode != 0 or not binary.exists():
        raise RunError(f"verilator failed, see {folder / 'verilator.log'}")
    return binary


def simulate(binary, folder, name, p, vtx, vset, iload, k, vout_start, t_stop, t_measure, trace_step, cycles,
             active_hold=0.0, after_active=0.0):
    """One model run; returns its trace and events."""
    chosen = {key: value for key, value in p.items() if not key.startswith("vcmp_")}
    tag = "3" if vset > 2.5 else "2"
    for key in ("lo", "hi", "rise", "fall"):
        chosen[f"vcmp_{key}"] = p[f"vcmp_{key}_{tag}"]
    settings = dict(chosen, vtx=vtx, vset=vset, iload=iload, k=k, vout_start=vout_start,
                    t_stop=t_stop, t_measure=t_measure, trace_step=trace_step, cycles=cycles,
                    active_settle=ACTIVE_SETTLE, active_hold=active_hold, after_active=after_active)
    trace, events = folder / f"{name}.trace", folder / f"{name}.events"
    arguments = [f"+{key}={value:.9g}" for key, value in settings.items()]
    arguments += [f"+trace={trace}", f"+events={events}"]
    done = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"model run {name} failed, see {folder / (name + '.log')}")
    return measure.read_trace(trace), measure.read_events(events)


def regulation_point(binary, folder, p, vtx, vset, iload, k):
    """A grid run from below vset through the guarded start into regulation."""
    name = f"regulate_{vset:.1f}_{iload * 1e3:g}ma_k{k:.2f}"
    trace, events = simulate(binary, folder, name, p, vtx, vset, iload, k, GRID_START,
                             REGULATION_STOP, REGULATION_SETTLE, REGULATION_TRACE, REGULATION_CYCLES)
    t_active, code_at_active = measure.activation(events)
    after = max(REGULATION_SETTLE, t_active + ACTIVE_SETTLE)
    start, stop, cycles = measure.regulation_window(trace["time"], trace["low"], after, REGULATION_FALLBACK)
    records = measure.after_active(events)
    codes = [record["trim_code"] for record in measure.releases(events, start, stop)]
    figures = {
        "vout_error_pct": measure.mean_error_pct(trace["time"], trace["vout"], start, stop, vset),
        "ripple_mv": measure.ripple(trace["time"], trace["vout"], start, stop) * 1e3,
        "cycles": cycles,
        "guarded_turnoffs": measure.guarded_turnoffs(events),
        "code_at_active": code_at_active,
        "first_off_ns": records[0]["rectifier_off_ns"],
        "turn_offs": [record["rectifier_off_ns"] for record in records],
        "codes": codes or [code_at_active],
    }
    return figures, trace, events, (start, stop)


def startup(binary, folder, p, vtx, k):
    name = f"startup_k{k:.2f}"
    trace, _ = simulate(binary, folder, name, p, vtx, 3.0, STARTUP_LOAD, k, 0.0,
                        STARTUP_STOP, STARTUP_STOP, STARTUP_TRACE, 0)
    settle = measure.settle_time(trace["time"], trace["vout"], 3.0, STARTUP_BAND)
    return settle, float(trace["vout"].max())


def held_start(binary, folder, p, vtx):
    """Start-up with the drivers kept in the guarded state after active."""
    vset, iload, k = HELD_POINT
    trace, events = simulate(binary, folder, f"held_k{k:.2f}", p, vtx, vset, iload, k, 0.0,
                             STARTUP_STOP, STARTUP_STOP, STARTUP_TRACE, 0,
                             active_hold=HELD_BACK, after_active=HELD_BACK + HELD_TAIL)
    t_active, _ = measure.activation(events)
    if trace["time"][-1] < t_active + HELD_BACK:
        raise RunError("the held start-up ended before active reached the drivers")
    return float(trace["vout"].max())


# ----------------------------------------------------------------------------
# Whole grid and its figures
# ----------------------------------------------------------------------------

def grid(binary, work, p, vtx):
    results = {}
    for vset in RANGES:
        for iload in LOADS:
            for k in COUPLINGS:
                figures, trace, events, window = regulation_point(binary, work, p, vtx, vset, iload, k)
                log(f"vset {vset} iload {iload * 1e3:g} mA k {k}: error {figures['vout_error_pct']:.3f} %,"
                    f" ripple {figures['ripple_mv']:.1f} mV over {figures['cycles']} cycles,"
                    f" {figures['guarded_turnoffs']} guarded turn-offs, code {figures['code_at_active']}"
                    f" at active, first off {figures['first_off_ns']:.2f} ns,"
                    f" codes {min(figures['codes'])} to {max(figures['codes'])}")
                if (vset, iload, k) == EFFICIENCY_POINT:
                    efficiency, split = measure.efficiency_pct(trace, *window)
                    split["efficiency_cycles"] = figures["cycles"]
                    figures["efficiency"] = efficiency, split, measure.releases(events, *window)
                results[vset, iload, k] = figures
    return results


def grid_lines(results):
    found = [f["efficiency"] for f in results.values() if "efficiency" in f]
    if len(found) != 1:
        raise RunError("the grid holds no efficiency point")
    efficiency, split, records = found[0]
    lines = [
        f"vout_error_pct = {measure.worst(f['vout_error_pct'] for f in results.values()):.6g}",
        f"ripple_mv = {measure.worst(f['ripple_mv'] for f in results.values()):.6g}",
        f"efficiency_pct = {efficiency:.6g}",
    ]
    lines += [f"{name} = {value:.6g}" for name, value in split.items()]
    lines.append(f"releases = {len(records)}")
    for name in ("switch_open_ns", "rectifier_off_ns", "charge_nc", "spacing_cycles", "diode_on_ns",
                 "gp_pulses"):
        least, mean, most = measure.spread(records, name)
        lines += [f"{name}_min = {least:.6g}", f"{name}_mean = {mean:.6g}", f"{name}_max = {most:.6g}"]

    lines.append(f"guarded_turnoffs_min = {min(f['guarded_turnoffs'] for f in results.values())}")
    codes = [code for f in results.values() for code in f["codes"]]
    lines += [f"trim_code_min = {min(codes)}", f"trim_code_max = {max(codes)}"]
    for (vset, iload, k), f in results.items():
        lines.append(f"code_at_active = {f['code_at_active']}")
    for (vset, iload, k), f in results.items():
        lines.append(f"first_off_ns = {f['first_off_ns']:.6g}")
    for coupling, name in OFF_GROUPS.items():
        for (vset, iload, k), f in results.items():
            if k == coupling:
                lines += [f"{name} = {value:.6g}" for value in f["turn_offs"]]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(setting("SIGNOFF_DIR")).resolve()
        vtx = number("SIGNOFF_VTX")
        work = folder / "model"
        work.mkdir(parents=True, exist_ok=True)
        begin = time.monotonic()

        # Parameters from the block decks, or from a file while developing
        corner = os.environ.get("SIGNOFF_CORNER")
        if argv[:1] == ["--parameters"] and len(argv) == 2:
            given = read_settings(argv[1])
            p, corner = given["parameters"], f"{given['corner']} (from {argv[1]})"
            log(f"parameters of {corner}")
        elif argv:
            raise RunError("usage: python3 -m model.run [--parameters FILE]")
        else:
            header = Path(setting("SIGNOFF_HEADER")).resolve()
            netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
            number("SIGNOFF_VREF")
            log(f"corner {setting('SIGNOFF_CORNER')}, {number('SIGNOFF_VDD')} V, {number('SIGNOFF_TEMP')} C")
            p, timing = extract(work, header, netlist, number("SIGNOFF_VDD"))
            for deck, seconds in timing.items():
                log(f"{deck} deck {seconds:.1f} s")
        print("\n".join(parameter_lines(p)), flush=True)
        settings = {"corner": corner, "vtx": vtx, "parameters": p}
        (work / "parameters.json").write_text(json.dumps(settings, indent=1) + "\n")

        mark = time.monotonic()
        binary = build(work)
        log(f"verilator build {time.monotonic() - mark:.1f} s")

        mark = time.monotonic()
        results = grid(binary, work, p, vtx)
        log(f"grid {time.monotonic() - mark:.1f} s")

        mark = time.monotonic()
        settle, peak = startup(binary, work, p, vtx, 0.15)
        log(f"start-up at k 0.15 {time.monotonic() - mark:.1f} s")
        mark = time.monotonic()
        settle_weak, _ = startup(binary, work, p, vtx, 0.07)
        log(f"start-up at k 0.07 {time.monotonic() - mark:.1f} s")
        mark = time.monotonic()
        held_peak = held_start(binary, work, p, vtx)
        log(f"held start-up {time.monotonic() - mark:.1f} s, total {time.monotonic() - begin:.1f} s")

        lines = [
            f"settle_us = {settle * 1e6:.6g}",
            f"vout_peak_v = {peak:.6g}",
            f"settle_k007_us = {settle_weak * 1e6:.6g}",
            f"held_peak_v = {held_peak:.6g}",
        ]
        print("\n".join(grid_lines(results) + lines))
    except (RunError, blocks.BlockError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
