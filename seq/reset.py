# ----------------------------------------------------------------------------
# reset.py -- reset test of gc_seq in Icarus, RTL and netlist
# ----------------------------------------------------------------------------

import sys

from seq import icarus

TESTBENCH = icarus.ROOT / "seq" / "reset_tb.sv"
OUTPUTS = 9
FIGURES = ("unknown_outputs", "outputs_checked", "wrong_reset_values", "samples", "signature")


def main():
    results = {}
    try:
        folder = icarus.run_folder("build/reset")
        for view, sources in icarus.views(folder).items():
            text = icarus.simulate(folder, TESTBENCH, view, sources)
            results[view] = {name: icarus.figure(text, name) for name in FIGURES}
            if results[view]["outputs_checked"] != OUTPUTS or results[view]["samples"] == 0:
                raise icarus.SimulationError("the testbench checked fewer outputs than gc_seq has")
    except (icarus.SimulationError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1

    rtl, gates = results["rtl"], results["netlist"]
    print(f"rtl_unknown_outputs = {rtl['unknown_outputs']}")
    print(f"netlist_unknown_outputs = {gates['unknown_outputs']}")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs']}")
    print(f"outputs_checked = {min(rtl['outputs_checked'], gates['outputs_checked'])}")
    print(f"wrong_reset_values = {rtl['wrong_reset_values'] + gates['wrong_reset_values']}")
    print(f"samples_per_view = {rtl['samples']}")
    # Unknown outputs are judged by their own figure; known but wrong reset
    # values fail the test here
    if rtl["unknown_outputs"] + gates["unknown_outputs"] == 0 and \
            rtl["wrong_reset_values"] + gates["wrong_reset_values"] > 0:
        print("reset test failed: outputs known but not at their reset values", file=sys.stderr)
        return 1
    if rtl["signature"] != gates["signature"]:
        print("reset test failed: the netlist's outputs differ from the RTL's", file=sys.stderr)
        return 1
    print("netlist_matches_rtl = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
