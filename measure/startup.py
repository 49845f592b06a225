# ----------------------------------------------------------------------------
# startup.py -- figures of the start-up run from 0 V
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure import raw, regulate, wave

SIGNALS = {
    "time": "time",
    "vout": "v(vout)",
    "vdd12": "v(vdd12)",
    "low": "v(xdut.low)",
    "active": "v(xdut.active)",
}

# Regulation cycles averaged at the end of the run
LAST_CYCLES = 2


def analyse(signals, vset):
    time, vout = signals["time"], signals["vout"]
    figures = {"vout_peak_v": float(np.max(vout))}

    passes = wave.crossings(time, vout, 1.5, "rise")
    if len(passes):
        figures["passive_us"] = float(passes[0]) * 1e6

    t_active = regulate.active_start(signals)
    if t_active is None:
        raise regulate.MeasureError("the sequencer never reached the active state")
    level = regulate.logic_level(signals)
    rises = wave.crossings(time, signals["low"], level, "rise")
    rises = rises[rises > t_active]
    if len(rises) < 2:
        raise regulate.MeasureError("no whole regulation cycle after the sequencer went active")
    first = max(0, len(rises) - 1 - LAST_CYCLES)
    start, stop, cycles = float(rises[first]), float(rises[-1]), len(rises) - 1 - first
    figures["active_us"] = t_active * 1e6
    figures["regulation_cycles"] = cycles
    figures.update(regulate.vout_figures(signals, start, stop, vset))
    figures["window_start_us"] = start * 1e6
    return figures


def main(argv=None):
    try:
        path, vset = regulate.arguments(sys.argv[1:] if argv is None else argv, "startup.raw")
        figures = analyse(regulate.load(path, SIGNALS), vset)
    except (raw.RawError, regulate.MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
