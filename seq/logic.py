# ----------------------------------------------------------------------------
# logic.py -- self-checking testbench of gc_seq, RTL and netlist
# ----------------------------------------------------------------------------

import sys

from seq import icarus

TESTBENCH = icarus.ROOT / "seq" / "logic_tb.sv"


def main():
    totals = {"checks": 0, "failures": 0}
    try:
        folder = icarus.run_folder("build/logic")
        for view, sources in icarus.views(folder).items():
            text = icarus.simulate(folder, TESTBENCH, view, sources)
            figures = {name: icarus.figure(text, name) for name in totals}
            if figures["checks"] == 0:
                raise icarus.SimulationError(f"the {view} run made no checks")
            for name, value in figures.items():
                print(f"{view}_{name} = {value}")
                totals[name] += value
    except (icarus.SimulationError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"checks = {totals['checks']}")
    print(f"failures = {totals['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
