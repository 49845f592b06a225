# ----------------------------------------------------------------------------
# flow.py -- stock OpenROAD flow of gc_seq and its slack
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "seq" / "flow" / "config.mk"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    pass


def run(command, folder, log_name, **options):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"), **options)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {folder / log_name}")
    return text


def number(pattern, text, what):
    match = re.search(pattern, text, re.MULTILINE)
    if match is None:
        raise FlowError(f"no {what} in the report")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def place_and_route(folder, flow_home):
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
         f"SEQ_ROOT={ROOT}", "NUM_CORES=1"], folder, "flow.log")
    results = folder / "results" / "ihp-sg13g2" / "gc_seq" / "base"
    reports = folder / "reports" / "ihp-sg13g2" / "gc_seq" / "base"
    for path in (results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef",
                 reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    return results, reports


def routing_violations(reports):
    return len(re.findall(r"violation type", (reports / "5_route_drc.rpt").read_text()))


def antenna_violations(folder, results):
    script = folder / "antenna.tcl"
    script.write_text(f"read_db {results / '6_final.odb'}\ncheck_antennas\n")
    return antenna_counts(run(["openroad", "-exit", "-no_init", str(script)], folder, "antenna.log"))


def antenna_counts(text):
    """Net and pin violations from the report of check_antennas."""
    nets = number(r"Found (\d+) net violations", text, "antenna net count")
    pins = number(r"Found (\d+) pin violations", text, "antenna pin count")
    return int(nets), int(pins)


# ----------------------------------------------------------------------------
# Timing at each corner, one corner loaded at a time
# ----------------------------------------------------------------------------

def slack(folder, results, platform, corner):
    # The flow's SPEF escapes the brackets of the bus-derived clock buffer
    # names, which the reader then misses, so a copy without them is read.
    spef = folder / "6_final_plain.spef"
    text = (results / "6_final.spef").read_text()
    spef.write_text(text.replace("\\[", "[").replace("\\]", "]"))

    script = folder / f"sta_{corner}.tcl"
    script.write_text(
        f"read_liberty {platform / 'lib' / CORNERS[corner]}\n"
        f"read_db {results / '6_final.odb'}\n"
        f"read_sdc {results / '6_final.sdc'}\n"
        f"read_spef {spef}\n"
        "set_propagated_clock [all_clocks]\n"
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n"
        "report_parasitic_annotation -report_unannotated\n")
    report = run(["openroad", "-exit", "-no_init", str(script)], folder, f"sta_{corner}.log")
    setup = number(r"^worst slack max (\S+)$", report, "setup slack")
    hold = number(r"^worst slack min (\S+)$", report, "hold slack")
    return setup, hold


def main():
    try:
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        platform = flow_home / "platforms" / "ihp-sg13g2"
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no flow in {flow_home}")
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve() / "orfs"
        folder.mkdir(parents=True, exist_ok=True)

        results, reports = place_and_route(folder, flow_home)
        drc = routing_violations(reports)
        antenna_nets, antenna_pins = antenna_violations(folder, results)
        timing = {corner: slack(folder, results, platform, corner) for corner in CORNERS}
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"routing_drc = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"violations = {drc + antenna_nets + antenna_pins}")
    for corner, (setup, hold) in timing.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
