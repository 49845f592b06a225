# ----------------------------------------------------------------------------
# measure.py -- figures of the model runs
# ----------------------------------------------------------------------------

import math

import numpy as np

C2 = 580e-12
COUT = 1e-6

TRACE_COLUMNS = (
    "time", "vout", "vx", "loop", "term", "vc2", "low", "active", "ready", "closed", "conducts",
    "e_coil", "e_load", "e_gate", "e_control", "e_switch", "e_rectifier", "e_diode",
)


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Model output files
# ----------------------------------------------------------------------------

def read_trace(path):
    """Columns of a trace file, checked for names, length, order and numbers."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if tuple(names) != TRACE_COLUMNS:
        raise MeasureError(f"{path}: unexpected columns {' '.join(names)}")
    if rows.shape[0] < 3 or rows.shape[1] != len(TRACE_COLUMNS):
        raise MeasureError(f"{path}: too few samples")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not finite")
    trace = {name: rows[:, index] for index, name in enumerate(TRACE_COLUMNS)}
    if np.any(np.diff(trace["time"]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return trace


# Event lines: kind and number of values
EVENT_SIZES = {"zero_up": 1, "zero_down": 1, "release": 10, "turnoff": 4, "active": 2}


def read_events(path):
    """Zero crossings, turn-offs and release records; the file must end with its end line."""
    events = {kind: [] for kind in EVENT_SIZES}
    events["end"] = None
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                kind, values = words[0], [float(word) for word in words[1:]]
                if kind in ("zero_up", "zero_down") and len(values) == 1:
                    events[kind].append(values[0])
                elif kind in EVENT_SIZES and len(values) == EVENT_SIZES[kind]:
                    events[kind].append(values)
                elif kind == "end" and len(values) == 1:
                    events["end"] = values[0]
                else:
                    raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}")
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if events["end"] is None:
        raise MeasureError(f"{path}: the run did not finish")
    if len(events["active"]) > 1:
        raise MeasureError(f"{path}: active was set more than once")
    return events


# ----------------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------------

def rising_edges(time, level, threshold=0.5):
    index = np.nonzero((level[:-1] < threshold) & (level[1:] >= threshold))[0] + 1
    return time[index]


def regulation_window(time, low, after, fallback=None):
    """Whole regulation cycles, from the first to the last LOW rise after a time.

    Where VOUT never completes a cycle (it rests below or above its band),
    the last fallback seconds of the run are taken instead, with no cycles.
    """
    rises = rising_edges(time, low)
    rises = rises[rises > after]
    if len(rises) >= 2:
        return float(rises[0]), float(rises[-1]), len(rises) - 1
    if fallback is None or time[-1] - fallback < after:
        raise MeasureError(f"fewer than two LOW rises after {after * 1e6:.1f} us")
    return float(time[-1] - fallback), float(time[-1]), 0


def inside(time, start, stop):
    if not stop > start:
        raise MeasureError("empty window")
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError("fewer than two samples in the window")
    return chosen


def mean_error_pct(time, vout, start, stop, vset):
    """Error of the time-weighted mean of VOUT against vset, in percent."""
    chosen = inside(time, start, stop)
    t, v = time[chosen], vout[chosen]
    mean = float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))
    return abs(mean - vset) / vset * 100.0


def ripple(time, vout, start, stop):
    chosen = inside(time, start, stop)
    return float(np.max(vout[chosen]) - np.min(vout[chosen]))


def settle_time(time, vout, target, tolerance):
    """Time after which VOUT stays within target * (1 +/- tolerance).

    The last sample outside the band and the first inside it are
    interpolated across the band edge.
    """
    outside = np.abs(vout - target) > tolerance * target
    if outside[-1]:
        raise MeasureError("VOUT is outside its band at the end of the run")
    if not np.any(outside):
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    edge = target * (1 + tolerance) if vout[last] > target else target * (1 - tolerance)
    v0, v1 = vout[last], vout[last + 1]
    return float(time[last] + (edge - v0) / (v1 - v0) * (time[last + 1] - time[last]))


def sample(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the trace")
    return float(np.interp(instant, time, value))


def efficiency_pct(trace, start, stop):
    """Load energy over receive-coil energy between two instants.

    The coil energy is taken at its terminal, after its own resistance, so
    of the stores behind that terminal only C2 and the output capacitor need
    correcting at the window ends.
    """
    time = trace["time"]

    def change(name):
        return sample(time, trace[name], stop) - sample(time, trace[name], start)

    def stored(capacitance, name):
        return 0.5 * capacitance * (sample(time, trace[name], stop) ** 2 - sample(time, trace[name], start) ** 2)

    coil = change("e_coil") - stored(C2, "vc2")
    load = change("e_load") + stored(COUT, "vout")
    if coil <= 0:
        raise MeasureError("the receive coil delivered no energy in the window")
    span = stop - start
    losses = {f"loss_{name}_mw": change(f"e_{name}") / span * 1e3
              for name in ("switch", "rectifier", "diode", "gate", "control")}
    return load / coil * 100.0, {"coil_mw": coil / span * 1e3, "load_mw": load / span * 1e3, **losses}


# ----------------------------------------------------------------------------
# Releases
# ----------------------------------------------------------------------------

def releases(events, start, stop):
    """Timing and charge of each release that opens within [start, stop].

    The reference peak is the rising current zero before the opening plus a
    quarter of the cycle that ended there.
    """
    zeros_up = np.array(events["zero_up"])
    zeros_down = np.array(events["zero_down"])
    records = []
    previous_open = None
    for t_open, i_open, t_on, t_off, t_close, charge, zero, last_zero, pulses, code in events["release"]:
        if start <= t_open <= stop and zero > 0 and last_zero > 0:
            after = zeros_down[zeros_down > t_open]
            if not len(after):
                raise MeasureError(f"no current zero after the release at {t_open * 1e6:.3f} us")
            record = {
                "switch_open_ns": (t_open - (zero + (zero - last_zero) / 4)) * 1e9,
                "rectifier_off_ns": (t_off - after[0]) * 1e9,
                "open_current_a": i_open,
                "charge_nc": charge * 1e9,
                "diode_on_ns": (t_on - t_open) * 1e9,
                "gp_pulses": int(pulses),
                "trim_code": int(code),
            }
            if previous_open is not None:
                record["spacing_cycles"] = int(np.count_nonzero((zeros_up > previous_open) & (zeros_up <= t_open)))
            records.append(record)
        previous_open = t_open
    return records


def spread(records, name):
    values = [record[name] for record in records if name in record]
    if not values:
        raise MeasureError(f"no release carries {name}")
    return min(values), float(np.mean(values)), max(values)


def worst(values):
    """Largest of a list of figures; an empty list or a non-number fails."""
    values = list(values)
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("no figures to pick the worst from")
    return max(values)


# ----------------------------------------------------------------------------
# Guarded start and trim
# ----------------------------------------------------------------------------

def activation(events):
    """Time at which the sequencer set active and its trim code then."""
    if not events["active"]:
        raise MeasureError("the sequencer never set active")
    t_active, code = events["active"][0]
    return t_active, int(code)


def guarded_turnoffs(events):
    """Rectifier turn-offs that gc_drvp reported before active."""
    t_active, _ = activation(events)
    return sum(1 for t, tail, code, active in events["turnoff"] if t < t_active)


def after_active(events):
    """Release records of every release that opens after active, in order."""
    t_active, _ = activation(events)
    records = releases(events, t_active, events["end"])
    if not records:
        raise MeasureError("no release after active")
    return records
