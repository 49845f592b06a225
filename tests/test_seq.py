# ----------------------------------------------------------------------------
# test_seq.py -- report parsing of the gc_seq logic, reset and flow runs
# ----------------------------------------------------------------------------

import pytest

from seq import flow, icarus, logic


def test_figure_read_from_testbench_output():
    text = "failure at 10 ns: rule\nchecks = 1738\nfailures = 2\n"
    assert icarus.figure(text, "checks") == 1738
    assert icarus.figure(text, "failures") == 2


def test_figure_missing_or_garbled_fails():
    with pytest.raises(icarus.SimulationError):
        icarus.figure("checks = 12\n", "failures")
    with pytest.raises(icarus.SimulationError):
        icarus.figure("failures = two\n", "failures")


def test_slack_read_with_sign_and_order():
    report = "worst slack max -0.1250\nworst slack min 0.4237\n"
    assert flow.number(r"^worst slack max (\S+)$", report, "setup") == -0.125
    assert flow.number(r"^worst slack min (\S+)$", report, "hold") == 0.4237
    swapped = "worst slack min -2.0\nworst slack max 3.5\n"
    assert flow.number(r"^worst slack max (\S+)$", swapped, "setup") == 3.5
    assert flow.number(r"^worst slack min (\S+)$", swapped, "hold") == -2.0


def test_missing_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.number(r"^worst slack max (\S+)$", "no timing here\n", "setup")


def test_routing_violations_counted(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text(
        "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n")
    assert flow.routing_violations(tmp_path) == 2
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert flow.routing_violations(tmp_path) == 0


def test_routing_report_missing_fails(tmp_path):
    with pytest.raises(OSError):
        flow.routing_violations(tmp_path)


def test_antenna_counts_in_order():
    report = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.antenna_counts(report) == (3, 5)
    swapped = "[INFO ANT-0001] Found 0 pin violations.\n[INFO ANT-0002] Found 12 net violations.\n"
    assert flow.antenna_counts(swapped) == (12, 0)


def test_antenna_report_missing_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_counts("[INFO ANT-0002] Found 3 net violations.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_counts("Found many pin violations.\nFound 2 net violations.\n")


def test_logic_summary_sums_every_run():
    runs = {"rtl": {"checks": 10203, "failures": 0}, "netlist": {"checks": 10203, "failures": 2},
            "model_3.0_12ma_k0.15": {"checks": 2397, "failures": 1}}
    lines = logic.summary(runs)
    assert "checks = 22803" in lines
    assert "failures = 3" in lines
    assert "netlist_failures = 2" in lines


def test_logic_run_without_checks_fails():
    with pytest.raises(icarus.SimulationError):
        logic.summary({"rtl": {"checks": 12, "failures": 0}, "model": {"checks": 0, "failures": 0}})
    with pytest.raises(icarus.SimulationError):
        logic.summary({})
