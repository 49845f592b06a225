# ----------------------------------------------------------------------------
# test_regulate_run.py -- whole-run figures of the regulate measurement
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import regulate, startup
from tests import synthetic


@pytest.fixture(scope="module")
def whole_run():
    return synthetic.run(tail_cycles=(30, 36))


def test_guarded_start_and_code_at_active(whole_run):
    signals, _ = whole_run
    figures, _ = regulate.analyse(signals, 3.0)
    assert figures["guarded_turnoffs"] == 21
    assert figures["code_at_active"] == 21
    assert figures["regulation_cycles"] == 2
    assert figures["window_start_us"] == pytest.approx(5.3, abs=0.01)
    assert figures["window_stop_us"] == pytest.approx(7.3, abs=0.01)


def test_control_current_sums_three_pins(whole_run):
    signals, _ = whole_run
    figures, _ = regulate.analyse(signals, 3.0)
    assert figures["control_ua"] == pytest.approx(35.0, rel=1e-6)
    assert figures["gate_drive_ua"] == pytest.approx(1000.0, rel=1e-6)


def test_release_records_code_tail_and_first_turn_off(whole_run):
    signals, _ = whole_run
    figures, records = regulate.analyse(signals, 3.0)
    # releases from active to the last LOW rise at 7.3 us
    cycles = [int(record["time_us"] * 1e-6 / synthetic.PERIOD) for record in records]
    assert cycles == [26, 29, 32, 35, 38, 41, 44, 47]
    assert [record["trim_code"] for record in records] == cycles
    assert [record["tail"] for record in records] == [0, 1, 0, 1, 0, 0, 0, 0]
    assert figures["first_off_ns"] == pytest.approx(-2.5, abs=0.2)


def test_oxide_exposure_time_of_a_known_pulse(whole_run):
    signals, _ = whole_run
    _, records = regulate.analyse(signals, 3.0)
    # VX sits at 3.8 V from the opening to the PMOS turn-on 2 ns later,
    # while gn is still falling from 3 V, so |gn - vx| passes 3.3 V only
    # once gn is below 0.5 V
    record = records[0]
    assert record["vgd_switch_v"] == pytest.approx(3.8, abs=0.01)
    assert 1.5 < record["over_rating_switch_ns"] < 2.0
    assert record["vgd_replica_v"] == pytest.approx(record["vgd_rectifier_v"])


def test_too_few_guarded_turn_offs_fail():
    signals, _ = synthetic.run(guarded=12, release_cycles=(17, 20, 23, 26, 29, 32, 35, 38, 41, 44, 47, 50))
    with pytest.raises(regulate.MeasureError, match="turn-offs before active"):
        regulate.analyse(signals, 3.0)


def test_lost_preset_fails(whole_run):
    signals, _ = whole_run
    lost = dict(signals)
    lost["vout"] = signals["vout"].copy()
    lost["vout"][0] = 0.27
    with pytest.raises(regulate.MeasureError, match="not at its preset"):
        regulate.analyse(lost, 3.0)


def test_window_without_two_cycles_fails(whole_run):
    signals, _ = whole_run
    short = dict(signals)
    short["low"] = np.where(signals["time"] > 7.0e-6, 0.0, signals["low"])
    with pytest.raises(regulate.MeasureError, match="whole regulation cycles"):
        regulate.analyse(short, 3.0)


def test_release_without_closing_fails(whole_run):
    signals, _ = whole_run
    broken = dict(signals)
    broken["gn"] = np.where(signals["time"] > 32.3 * synthetic.PERIOD, 0.0, signals["gn"])
    with pytest.raises(regulate.MeasureError, match="no closing"):
        regulate.analyse(broken, 3.0)


def test_sequencer_never_active_fails(whole_run):
    signals, _ = whole_run
    idle = dict(signals)
    idle["active"] = np.zeros_like(signals["time"])
    with pytest.raises(regulate.MeasureError, match="active"):
        regulate.analyse(idle, 3.0)


def test_trim_code_read_from_bits():
    time = np.array([0.0, 1e-9, 2e-9])
    signals = {"time": time, "vdd12": np.full(3, 1.2)}
    for bit in range(6):
        signals[f"trim{bit}"] = np.full(3, 1.2 * (37 >> bit & 1))
    assert regulate.trim_code(signals, 1e-9) == 37


# ----------------------------------------------------------------------------
# Start-up figures
# ----------------------------------------------------------------------------

def startup_run(peak_first=True, active=True, cycles=3):
    time = np.linspace(0, 40e-6, 40001)
    vout = np.minimum(3.0, time / 10e-6 * 3.0)
    ripple = 0.03 * np.sin(2 * np.pi * (time - 20e-6) / 4e-6)
    vout = np.where(time > 20e-6, 3.03 + ripple, vout)
    spike = 3.12 if peak_first else 3.08
    other = 3.08 if peak_first else 3.12
    vout[np.argmin(np.abs(time - 12e-6))] = spike
    vout[np.argmin(np.abs(time - 19e-6))] = other
    low = np.zeros_like(time)
    for index in range(cycles + 1):
        rise = 21e-6 + 4e-6 * index
        low += (time > rise) & (time < rise + 1e-6)
    return {
        "time": time,
        "vout": vout,
        "vdd12": np.full_like(time, 1.2),
        "low": 1.2 * low,
        "active": 1.2 * (time > 15e-6) if active else np.zeros_like(time),
    }


@pytest.mark.parametrize("peak_first", [True, False])
def test_startup_peak_and_error(peak_first):
    figures = startup.analyse(startup_run(peak_first), 3.0)
    assert figures["vout_peak_v"] == pytest.approx(3.12)
    assert figures["vout_error_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["ripple_mv"] == pytest.approx(60.0, rel=0.01)
    assert figures["regulation_cycles"] == 2
    assert figures["active_us"] == pytest.approx(15.0, abs=0.01)
    assert figures["passive_us"] == pytest.approx(5.0, abs=0.01)


def test_startup_never_active_fails():
    with pytest.raises(regulate.MeasureError, match="never reached the active state"):
        startup.analyse(startup_run(active=False), 3.0)


def test_startup_without_a_whole_cycle_fails():
    with pytest.raises(regulate.MeasureError, match="no whole regulation cycle"):
        startup.analyse(startup_run(cycles=0), 3.0)
