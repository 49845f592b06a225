# ----------------------------------------------------------------------------
# logic.py -- gc_seq rules in Icarus and around the model
# ----------------------------------------------------------------------------

import sys

from model import measure
from model import run as model
from seq import icarus

TESTBENCH = icarus.ROOT / "seq" / "logic_tb.sv"
RULES = icarus.ROOT / "seq" / "gc_seq_rules.sv"
BIND = icarus.ROOT / "seq" / "gc_seq_bind.sv"
PARAMETERS = icarus.ROOT / "tests" / "cases" / "model_parameters.json"

TOTALS = ("checks", "failures")

# Cases the Icarus testbench must reach; the model runs reach what the loop does
COVERAGE = ("trim_ups", "trim_downs", "trim_floors", "trim_ceilings", "activations", "guard_waits", "guard_limits", "active_ceiling",
            "releases", "relaxed_releases", "relax_entries", "relax_exits", "resets_checked")

# Model runs: the guarded start into regulation, with the relaxed spacing at
# k 0.15 and 12 mA and sparse releases at k 0.07 and 1 mA
MODEL_RUNS = (
    {"vset": 3.0, "iload": 12e-3, "k": 0.15},
    {"vset": 2.0, "iload": 1e-3, "k": 0.07},
)
MODEL_STOP = 300e-6
MODEL_TRACE = 50e-9


def icarus_runs(folder):
    figures = {}
    for view, sources in icarus.views(folder).items():
        text = icarus.simulate(folder, TESTBENCH, view, [RULES] + sources)
        figures[view] = {name: icarus.figure(text, name) for name in TOTALS + COVERAGE}
        missing = [name for name in COVERAGE if figures[view][name] == 0]
        if missing:
            raise icarus.SimulationError(f"the {view} run never reached {', '.join(missing)}")
    return figures


def model_runs(folder):
    settings = model.read_settings(PARAMETERS)
    work = folder / "model"
    work.mkdir(parents=True, exist_ok=True)
    binary = model.build(work, extra=[RULES, BIND])
    figures = {}
    for point in MODEL_RUNS:
        name = f"model_{point['vset']:.1f}_{point['iload'] * 1e3:g}ma_k{point['k']:.2f}"
        _, events = model.simulate(binary, work, name, settings["parameters"], settings["vtx"],
                                   point["vset"], point["iload"], point["k"], model.GRID_START,
                                   MODEL_STOP, MODEL_STOP, MODEL_TRACE, 0)
        text = (work / f"{name}.log").read_text()
        figures[name] = {item: icarus.figure(text, item) for item in TOTALS + ("releases", "relaxed_releases")}
        figures[name]["guarded_turnoffs"] = measure.guarded_turnoffs(events)
    return figures


def summary(runs):
    """Figures of every run, then checks and failures summed over the runs."""
    if not runs:
        raise icarus.SimulationError("no run to sum")
    lines = []
    for name, figures in runs.items():
        if figures["checks"] == 0:
            raise icarus.SimulationError(f"the {name} run made no checks")
        lines += [f"{name}_{item} = {value}" for item, value in figures.items()]
    lines += [f"{item} = {sum(figures[item] for figures in runs.values())}" for item in TOTALS]
    return lines


def main():
    runs = {}
    try:
        folder = icarus.run_folder("build/logic")
        runs.update(icarus_runs(folder))
        runs.update(model_runs(folder))
        lines = summary(runs)
    except (icarus.SimulationError, model.RunError, measure.MeasureError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
