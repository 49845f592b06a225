# ----------------------------------------------------------------------------
# icarus.py -- gc_seq netlist and Icarus runs for its testbenches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gc_seq.sv"


class SimulationError(RuntimeError):
    pass


def kit_paths():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    cells = kit / "verilog" / "sg13g2_stdcell.v"
    primitives = kit / "verilog" / "sg13g2_udp.v"
    for path in (liberty, cells, primitives):
        if not path.is_file():
            raise SimulationError(f"missing kit file {path}")
    return liberty, cells, primitives


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} failed, see {folder / log_name}")
    return result.stdout


# ----------------------------------------------------------------------------
# Netlist on the kit cells
# ----------------------------------------------------------------------------

def synthesize(folder, liberty):
    script = folder / "synth.ys"
    netlist = folder / "gc_seq_netlist.v"
    script.write_text(
        f"read_slang {RTL}\n"
        "synth -top gc_seq -flatten\n"
        f"dfflibmap -liberty {liberty}\n"
        f"abc -liberty {liberty}\n"
        "opt_clean -purge\n"
        f"write_verilog -noattr -noexpr {netlist}\n")
    run(["yosys", "-q", "-s", str(script)], folder, "synth.log")
    if not netlist.is_file():
        raise SimulationError("synthesis wrote no netlist")
    return netlist


def cell_models(folder, cells):
    # Icarus stops on the 'ifnone' edge paths of the kit's specify blocks, so
    # a run-time copy without them is simulated; the cell functions are kept.
    text = re.sub(r"\n\s*ifnone\s*\n[^\n]*;", "\n", cells.read_text())
    copy = folder / "sg13g2_stdcell_icarus.v"
    copy.write_text(text)
    return copy


def views(folder):
    """The RTL and the synthesized netlist, each as a list of sources."""
    liberty, cells, primitives = kit_paths()
    netlist = synthesize(folder, liberty)
    return {"rtl": [RTL], "netlist": [netlist, cell_models(folder, cells), primitives]}


def simulate(folder, testbench, view, sources):
    binary = folder / f"{view}.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(testbench)] + [str(s) for s in sources],
        folder, f"{view}_compile.log")
    return run(["vvp", "-n", str(binary)], folder, f"{view}.log")


def figure(text, name):
    match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if match is None:
        raise SimulationError(f"the testbench printed no {name}")
    return int(match.group(1))


def run_folder(default):
    folder = Path(os.environ.get("SIGNOFF_DIR", default)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder
