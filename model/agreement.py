# ----------------------------------------------------------------------------
# agreement.py -- model efficiency against the transistor run
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

from model import measure
from model import run as model

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "regulate.sp"
POINT = {"vset": 3.0, "iload": 12e-3, "k": 0.10}


# ----------------------------------------------------------------------------
# Transistor run: the regulate testbench on the corner's netlist
# ----------------------------------------------------------------------------

def inline(text):
    """The testbench with its includes read in and the project root set."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines += inline((ROOT / match.group(1)).read_text()).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def transistor_efficiency(folder, header, netlist):
    title, _, body = DECK.read_text().partition("\n")
    parameters = " ".join(f"{name}={value:g}" for name, value in POINT.items())
    deck = "\n".join([title, header.read_text(), f".include {netlist}",
                      f".param {parameters}", inline(body)])
    (folder / "regulate.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "regulate.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "regulate.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Timestep too small" in done.stdout + done.stderr:
        raise model.RunError(f"transistor run failed, see {folder / 'regulate.log'}")

    done = subprocess.run([sys.executable, "-m", "measure.regulate", str(folder / "regulate.raw"),
                           "--vset", f"{POINT['vset']:g}"], cwd=ROOT, capture_output=True, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise model.RunError(f"transistor figures missing, see {folder / 'post.log'}")
    return efficiency(done.stdout)


def efficiency(text):
    """The one efficiency figure printed by measure.regulate."""
    found = re.findall(r"^efficiency_pct = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise model.RunError(f"{len(found)} efficiency figures in the transistor run")
    try:
        value = float(found[0])
    except ValueError as error:
        raise model.RunError(f"efficiency_pct is {found[0]!r}") from error
    if not 0.0 < value < 100.0:
        raise model.RunError(f"efficiency_pct is {value:g}")
    return value


def gap(model_value, transistor_value):
    """Distance between the two efficiencies in points, either way round."""
    return abs(model_value - transistor_value)


# ----------------------------------------------------------------------------
# Model run at the same point
# ----------------------------------------------------------------------------

def model_efficiency(folder, header, netlist, vtx):
    p, _ = model.extract(folder, header, netlist, model.number("SIGNOFF_VDD"))
    binary = model.build(folder)
    _, trace, _, window = model.regulation_point(binary, folder, p, vtx, POINT["vset"], POINT["iload"],
                                                 POINT["k"])
    efficiency, _ = measure.efficiency_pct(trace, *window)
    return efficiency


def main():
    try:
        folder = Path(model.setting("SIGNOFF_DIR")).resolve()
        header = Path(model.setting("SIGNOFF_HEADER")).resolve()
        netlist = Path(model.setting("SIGNOFF_NETLIST")).resolve()
        vtx = model.number("SIGNOFF_VTX")

        transistors = folder / "transistors"
        transistors.mkdir(parents=True, exist_ok=True)
        model.spice_init(transistors)
        efficiency_transistors = transistor_efficiency(transistors, header, netlist)

        work = folder / "model"
        work.mkdir(parents=True, exist_ok=True)
        efficiency_model = model_efficiency(work, header, netlist, vtx)
    except (model.RunError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"agreement: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"efficiency_transistor_pct = {efficiency_transistors:.6g}")
    print(f"efficiency_model_pct = {efficiency_model:.6g}")
    print(f"efficiency_gap_pts = {gap(efficiency_model, efficiency_transistors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
