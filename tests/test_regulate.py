# ----------------------------------------------------------------------------
# test_regulate.py -- release timing, efficiency and window figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import regulate
from tests import rawfile, synthetic


def test_switch_opening_early_and_late():
    signals, truth = synthetic.releases({3: -18e-9, 6: 10e-9, 9: 0.0})
    records = regulate.releases(signals, 0.0, signals["time"][-1])
    assert len(records) == 3
    opened = [record["switch_open_ns"] for record in records]
    assert opened[0] == pytest.approx(-18.0, abs=0.2)
    assert opened[1] == pytest.approx(10.0, abs=0.2)
    assert opened[2] == pytest.approx(0.0, abs=0.2)


def test_rectifier_off_sign_and_slope():
    signals, truth = synthetic.releases({3: 0.0, 6: 0.0}, early_gp_off=2.5e-9)
    records = regulate.releases(signals, 0.0, signals["time"][-1])
    for record in records:
        assert record["rectifier_off_ns"] == pytest.approx(-2.5, abs=0.2)
        assert record["zero_slope_ma_ns"] == pytest.approx(-20.0, rel=0.02)
        assert record["gp_pulses"] == 1
        assert record["peak_current_a"] == pytest.approx(0.5, rel=0.01)
        assert record["diode_on_ns"] == pytest.approx(2.0, abs=0.2)
    assert records[1]["spacing_cycles"] == 3
    assert "spacing_cycles" not in records[0]


def test_late_rectifier_turn_off_is_positive():
    signals, _ = synthetic.releases({3: 0.0}, early_gp_off=-4e-9)
    record = regulate.releases(signals, 0.0, signals["time"][-1])[0]
    assert record["rectifier_off_ns"] == pytest.approx(4.0, abs=0.2)


def test_second_gate_pulse_is_counted():
    signals, _ = synthetic.releases({3: 0.0}, extra_pulse=True)
    record = regulate.releases(signals, 0.0, signals["time"][-1])[0]
    assert record["gp_pulses"] == 2


def test_release_without_rectifier_pulse_reads_early():
    signals, truth = synthetic.releases({3: 0.0})
    signals["gp"] = np.full_like(signals["time"], synthetic.VOUT)
    record = regulate.releases(signals, 0.0, signals["time"][-1])[0]
    expected = (truth[0]["t_open"] - truth[0]["t_zero"]) * 1e9
    assert record["rectifier_off_ns"] == pytest.approx(expected, abs=0.2)
    assert record["gp_pulses"] == 0


def constant_run(vout_end=3.0):
    time = np.linspace(0, 10e-6, 1001)
    ones = np.ones_like(time)
    return {
        "time": time,
        "vout": np.linspace(3.0, vout_end, len(time)),
        "vx": 0 * ones,
        "term": 2.0 * ones,
        "loop": 0.5 * ones,
        "load": 0.2 * ones,
        "vdd12": 1.2 * ones,
        "gn": 3.0 * ones,
        "gp": 3.0 * ones,
        "i_vdd12": 0.01 * ones,
        "i_vctl": 0.0 * ones,
        "i_vxs": 0.0 * ones,
        "i_vdrv": 0.002 * ones,
        "rect": 0 * ones,
    }


def test_efficiency_known_ratio():
    figures = regulate.efficiency(constant_run(), 0.0, 10e-6)
    # (0.6 W load - 0.03 W control rail) / 1 W from the coil
    assert figures["efficiency_pct"] == pytest.approx(57.0, rel=1e-6)
    assert figures["coil_mw"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["loss_gate_mw"] == pytest.approx(6.0, rel=1e-6)


def test_efficiency_counts_stored_output_energy():
    figures = regulate.efficiency(constant_run(vout_end=3.1), 0.0, 10e-6)
    stored = 0.5 * 1e-6 * (3.1 ** 2 - 3.0 ** 2) / 10e-6
    load = 0.2 * 3.05
    rail = 0.01 * 3.05
    assert figures["efficiency_pct"] == pytest.approx((load + stored - rail) * 100, rel=1e-4)


def test_efficiency_without_coil_energy_fails():
    run = constant_run()
    run["loop"] = -run["loop"]
    with pytest.raises(regulate.MeasureError):
        regulate.efficiency(run, 0.0, 10e-6)


def test_vout_window_figures():
    time = np.linspace(0, 1e-6, 1001)
    vout = 3.0 + 0.03 * np.sin(2 * np.pi * time / 1e-6)
    figures = regulate.vout_figures({"time": time, "vout": vout}, 0.0, 1e-6, 3.06)
    assert figures["ripple_mv"] == pytest.approx(60.0, rel=1e-3)
    assert figures["vout_error_pct"] == pytest.approx(2.0 / 1.02, rel=1e-3)


@pytest.mark.parametrize("first, second", [(3.1, 3.6), (3.6, 3.1)])
def test_worst_release_in_both_orders(first, second):
    records = [dict(vgd_switch_v=first, vgd_rectifier_v=1.0, diode_on_ns=second, diode_close_ns=1.0),
               dict(vgd_switch_v=second, vgd_rectifier_v=2.0, diode_on_ns=first, diode_close_ns=0.5)]
    lines = regulate.format_lines({}, records)
    assert "vgd_switch_v_max = 3.6" in lines
    assert "diode_on_ns_max = 3.6" in lines
    assert "vgd_rectifier_v_max = 2" in lines


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "short.raw"
    rawfile.write(path, {"time": [0.0, 1e-9, 2e-9], "v(vout)": [3.0, 3.0, 3.0]})
    with pytest.raises(regulate.MeasureError):
        regulate.load(path)
    assert regulate.main([str(path), "--vset", "3.0"]) == 1
    assert regulate.main([str(tmp_path / "absent.raw"), "--vset", "3.0"]) == 1
    assert regulate.main([str(path), "--vset"]) == 1
