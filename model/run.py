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


def extract(folder, header, netlist):
    """Model parameters from the block decks, in SI units."""
    timing = {}
    spice_init(folder)
    power, timing["power"] = blocks.run_deck("power", blocks.power_deck(header, netlist), folder)
    driver, timing["drivers"] = blocks.run_deck("drivers", blocks.driver_deck(header, netlist), folder)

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
        p[f"drvn_q_{tag}"] = get(driver, "drvn_q" + key, 1e-12, 1e-7)
        p[f"drvp_q_{tag}"] = get(driver, "drvp_q" + key, 1e-12, 1e-7)

    # Body diodes as a drop and a resistance through 0.15 A and 0.5 A
    for device in ("swn", "rectp"):
        low = get(power, f"{device}_vd015_3.0", 0.2, 1.5)
        high = get(power, f"{device}_vd050_3.0", low, 2.0)
        p[f"{device}_rd"] = (high - low) / 0.35
        p[f"{device}_vf"] = low - 0.15 * p[f"{device}_rd"]

    slope_n = p["swn_ron_3"] * blocks.ZERO_SLOPE
    slope_p = p["rectp_ron_3"] * blocks.ZERO_SLOPE
    sense, timing["sense"] = blocks.run_deck(
        "sense", blocks.sense_deck(header, netlist, slope_n, slope_p, 0.2 * p["rectp_ron_3"]), folder)
    regulation, timing["regulation"] = blocks.run_deck(
        "regulation", blocks.regulation_deck(header, netlist), folder)

    p["zcdn_trip_up"] = get(sense, "zcdn_trip_up_3.0", -3e-3, 3e-3)
    p["zcdn_trip_down"] = get(sense, "zcdn_trip_down_3.0", -4e-3, p["zcdn_trip_up"])

    # Delays counted from the trip crossing rather than from the zero
    p["zcdn_rise"] = get(sense, "zcdn_rise_3.0", 0, 30e-9) - p["zcdn_trip_up"] / slope_n
    p["zcdn_fall"] = get(sense, "zcdn_fall_3.0", 0, 30e-9) + p["zcdn_trip_down"] / slope_n
    p["zcdn_swing"] = get(sense, "zcdn_swing_3.0", 0, 20e-9)
    p["dly_delay"] = get(sense, "dly_delay_3.0", 5e-9, 80e-9)
    for vs, tag in ((3.0, "3"), (2.0, "2")):
        key = f"_{vs:.1f}"
        p[f"zcdp_trip_{tag}"] = get(sense, "zcdp_trip" + key, 0.0, 0.2)
        p[f"zcdp_delay_{tag}"] = get(sense, "zcdp_delay" + key, 0.0, 40e-9)
        p[f"zcdp_on_{tag}"] = get(sense, "zcdp_on" + key, 0.0, 20e-9)
        p[f"zcdp_swing_{tag}"] = get(sense, "zcdp_swing" + key, 0.0, 20e-9)
        p[f"control_{tag}"] = get(sense, "control_current" + key, 1e-6, 1e-3)
        p[f"vcmp_lo_{tag}"] = get(regulation, "vcmp_lo" + key, 0.95, 1.05)
        p[f"vcmp_hi_{tag}"] = get(regulation, "vcmp_hi" + key, p[f"vcmp_lo_{tag}"], 1.05)
        p[f"vcmp_rise_{tag}"] = get(regulation, "vcmp_rise" + key, 0.0, 1e-6)
        p[f"vcmp_fall_{tag}"] = get(regulation, "vcmp_fall" + key, 0.0, 1e-6)
    p["ready_delay"] = get(regulation, "ready_delay_3.0", 0.1e-6, 20e-6)
    for name in ("zcdn_rise", "zcdn_fall"):
        if p[name] < 0:
            raise RunError(f"{name} is negative after its trip correction")
    return p, timing


# Printed names and scales of the parameters
UNITS = (
    ("swn_ron", "mohm", 1e3), ("rectp_ron", "mohm", 1e3),
    ("swn_qg", "nc", 1e9), ("rectp_qg", "nc", 1e9), ("drvn_q", "nc", 1e9), ("drvp_q", "nc", 1e9),
    ("drvn_off", "ns", 1e9), ("drvn_on", "ns", 1e9), ("drvp_on", "ns", 1e9), ("drvp_off", "ns", 1e9),
    ("drvp_dead", "ns", 1e9), ("zcdp_trip", "mv", 1e3), ("zcdp_delay", "ns", 1e9), ("zcdp_on", "ns", 1e9),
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
        p_trip = p[f"zcdp_trip_{tag}"] / p[f"rectp_ron_{tag}"]
        lines.append(f"zcdp_trip_{label}_ma = {p_trip * 1e3:.6g}")
        lines.append(f"vcmp_lo_{label}_pct = {(p[f'vcmp_lo_{tag}'] - 1) * 100:.6g}")
        lines.append(f"vcmp_hi_{label}_pct = {(p[f'vcmp_hi_{tag}'] - 1) * 100:.6g}")
    return lines


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def build(folder):
    """Verilate the model with the sequencer RTL into the run folder."""
    target = folder / "obj"
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "gc_model", "--Mdir", str(target), "-j", "1", *map(str, SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = target / "Vgc_model"
    if done.returncode != 0 or not binary.exists():
        raise RunError(f"verilator failed, see {folder / 'verilator.log'}")
    return binary


def simulate(binary, folder, name, p, vtx, vset, iload, k, vout_start, t_stop, t_measure, trace_step, cycles):
    """One model run; returns its trace and events."""
    chosen = {key: value for key, value in p.items() if not key.startswith("vcmp_")}
    tag = "3" if vset > 2.5 else "2"
    for key in ("lo", "hi", "rise", "fall"):
        chosen[f"vcmp_{key}"] = p[f"vcmp_{key}_{tag}"]
    settings = dict(chosen, vtx=vtx, vset=vset, iload=iload, k=k, vout_start=vout_start,
                    t_stop=t_stop, t_measure=t_measure, trace_step=trace_step, cycles=cycles)
    trace, events = folder / f"{name}.trace", folder / f"{name}.events"
    arguments = [f"+{key}={value:.9g}" for key, value in settings.items()]
    arguments += [f"+trace={trace}", f"+events={events}"]
    done = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"model run {name} failed, see {folder / (name + '.log')}")
    return measure.read_trace(trace), measure.read_events(events)


def regulation_point(binary, folder, p, vtx, vset, iload, k):
    name = f"regulate_{vset:.1f}_{iload * 1e3:g}ma_k{k:.2f}"
    trace, events = simulate(binary, folder, name, p, vtx, vset, iload, k, vset,
                             REGULATION_STOP, REGULATION_SETTLE, REGULATION_TRACE, REGULATION_CYCLES)
    start, stop, cycles = measure.regulation_window(trace["time"], trace["low"], REGULATION_SETTLE,
                                                    REGULATION_FALLBACK)
    figures = {
        "vout_error_pct": measure.mean_error_pct(trace["time"], trace["vout"], start, stop, vset),
        "ripple_mv": measure.ripple(trace["time"], trace["vout"], start, stop) * 1e3,
        "cycles": cycles,
    }
    return figures, trace, events, (start, stop)


def startup(binary, folder, p, vtx, k):
    name = f"startup_k{k:.2f}"
    trace, _ = simulate(binary, folder, name, p, vtx, 3.0, STARTUP_LOAD, k, 0.0,
                        STARTUP_STOP, STARTUP_STOP, STARTUP_TRACE, 0)
    settle = measure.settle_time(trace["time"], trace["vout"], 3.0, STARTUP_BAND)
    return settle, float(trace["vout"].max())


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR")).resolve()
        header = Path(setting("SIGNOFF_HEADER")).resolve()
        netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
        vtx = number("SIGNOFF_VTX")
        number("SIGNOFF_VREF")
        log(f"corner {setting('SIGNOFF_CORNER')}, {number('SIGNOFF_VDD')} V, {number('SIGNOFF_TEMP')} C")
        work = folder / "model"
        work.mkdir(parents=True, exist_ok=True)

        begin = time.monotonic()
        p, timing = extract(work, header, netlist)
        for deck, seconds in timing.items():
            log(f"{deck} deck {seconds:.1f} s")
        print("\n".join(parameter_lines(p)), flush=True)
        (work / "parameters.json").write_text(json.dumps(p, indent=1) + "\n")

        mark = time.monotonic()
        binary = build(work)
        log(f"verilator build {time.monotonic() - mark:.1f} s")

        mark = time.monotonic()
        errors, ripples = [], []
        for vset in RANGES:
            for iload in LOADS:
                for k in COUPLINGS:
                    figures, trace, events, window = regulation_point(binary, work, p, vtx, vset, iload, k)
                    errors.append(figures["vout_error_pct"])
                    ripples.append(figures["ripple_mv"])
                    log(f"vset {vset} iload {iload * 1e3:g} mA k {k}: error {figures['vout_error_pct']:.3f} %,"
                        f" ripple {figures['ripple_mv']:.1f} mV over {figures['cycles']} cycles")
                    if (vset, iload, k) == EFFICIENCY_POINT:
                        efficiency, split = measure.efficiency_pct(trace, *window)
                        split["efficiency_cycles"] = figures["cycles"]
                        records = measure.releases(events, *window)
        log(f"grid {time.monotonic() - mark:.1f} s")

        mark = time.monotonic()
        settle, peak = startup(binary, work, p, vtx, 0.15)
        log(f"start-up at k 0.15 {time.monotonic() - mark:.1f} s")
        mark = time.monotonic()
        settle_weak, _ = startup(binary, work, p, vtx, 0.07)
        log(f"start-up at k 0.07 {time.monotonic() - mark:.1f} s, total {time.monotonic() - begin:.1f} s")

        lines = [
            f"vout_error_pct = {measure.worst(errors):.6g}",
            f"ripple_mv = {measure.worst(ripples):.6g}",
            f"settle_us = {settle * 1e6:.6g}",
            f"vout_peak_v = {peak:.6g}",
            f"settle_k007_us = {settle_weak * 1e6:.6g}",
            f"efficiency_pct = {efficiency:.6g}",
        ]
        lines += [f"{name} = {value:.6g}" for name, value in split.items()]
        lines.append(f"releases = {len(records)}")
        for name in ("switch_open_ns", "rectifier_off_ns", "charge_nc", "spacing_cycles", "diode_on_ns",
                     "gp_pulses"):
            least, mean, most = measure.spread(records, name)
            lines += [f"{name}_min = {least:.6g}", f"{name}_mean = {mean:.6g}", f"{name}_max = {most:.6g}"]
        print("\n".join(lines))
    except (RunError, blocks.BlockError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
