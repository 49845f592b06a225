# ----------------------------------------------------------------------------
# test_model.py -- figures of the real-number model runs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import blocks, measure

PERIOD = 1 / 6.78e6


# ----------------------------------------------------------------------------
# Synthetic traces
# ----------------------------------------------------------------------------

def trace_columns(time, **given):
    columns = {name: np.zeros_like(time) for name in measure.TRACE_COLUMNS}
    columns["time"] = time
    columns.update(given)
    return columns


def write_trace(path, columns, header=None):
    names = header or " ".join(measure.TRACE_COLUMNS)
    rows = np.column_stack([columns[name] for name in measure.TRACE_COLUMNS])
    with open(path, "w") as handle:
        handle.write(names + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_exponential():
    tau = 20e-6
    time = np.linspace(0, 400e-6, 40001)
    vout = 3.0 * (1 - np.exp(-time / tau))
    expected = -tau * math.log(0.03)
    assert measure.settle_time(time, vout, 3.0, 0.03) == pytest.approx(expected, rel=1e-3)


def test_settle_after_overshoot_counts_the_last_exit():
    time = np.linspace(0, 100e-6, 10001)
    vout = np.interp(time, [0, 20e-6, 40e-6, 60e-6, 100e-6], [0, 3.2, 3.2, 3.0, 3.0])
    # leaves the upper band edge (3.09 V) on the way down at 40 + 20 * 0.11 / 0.2 us
    assert measure.settle_time(time, vout, 3.0, 0.03) == pytest.approx(51e-6, rel=1e-3)


def test_settle_from_below_is_not_the_first_entry():
    time = np.linspace(0, 100e-6, 10001)
    vout = np.interp(time, [0, 10e-6, 20e-6, 30e-6, 100e-6], [0, 3.0, 2.5, 3.0, 3.0])
    expected = 20e-6 + 10e-6 * (2.91 - 2.5) / 0.5
    assert measure.settle_time(time, vout, 3.0, 0.03) == pytest.approx(expected, rel=1e-3)


def test_settle_fails_outside_the_band_at_the_end():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1.5 * np.ones_like(time), 3.0, 0.03)


# ----------------------------------------------------------------------------
# Ripple, mean and window
# ----------------------------------------------------------------------------

def test_ripple_of_a_sine():
    time = np.linspace(0, 10e-6, 100001)
    vout = 3.0 + 0.02 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.ripple(time, vout, 0, 10e-6) == pytest.approx(0.04, rel=1e-3)
    # a window that holds the positive half only
    assert measure.ripple(time, vout, 0, 0.5e-6) == pytest.approx(0.02, rel=1e-3)


def test_mean_error_in_both_directions():
    time = np.linspace(0, 10e-6, 1001)
    high = 3.03 + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    low = 2.94 + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.mean_error_pct(time, high, 0, 10e-6, 3.0) == pytest.approx(1.0, abs=1e-3)
    assert measure.mean_error_pct(time, low, 0, 10e-6, 3.0) == pytest.approx(2.0, abs=1e-3)


def test_mean_is_weighted_by_time():
    # 3.0 V for 9 us in ten samples, then 3.3 V for 1 us in a hundred samples
    time = np.concatenate((np.linspace(0, 9e-6, 10), np.linspace(9.01e-6, 10e-6, 100)))
    vout = np.where(time < 9.005e-6, 3.0, 3.3)
    assert measure.mean_error_pct(time, vout, 0, 10e-6, 3.0) == pytest.approx(1.0, abs=0.05)


def test_regulation_window_from_low_rises():
    time = np.linspace(0, 100e-6, 100001)
    low = ((time % 30e-6) > 20e-6).astype(float)
    start, stop, cycles = measure.regulation_window(time, low, 15e-6)
    assert start == pytest.approx(20e-6, abs=2e-9)
    assert stop == pytest.approx(80e-6, abs=2e-9)
    assert cycles == 2


def test_regulation_window_needs_a_whole_cycle():
    time = np.linspace(0, 100e-6, 1001)
    low = (time > 50e-6).astype(float)
    with pytest.raises(measure.MeasureError):
        measure.regulation_window(time, low, 10e-6)
    assert measure.regulation_window(time, low, 10e-6, 30e-6) == (pytest.approx(70e-6), pytest.approx(100e-6), 0)
    with pytest.raises(measure.MeasureError):
        measure.regulation_window(time, low, 80e-6, 30e-6)


# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------

def test_efficiency_with_stored_energy_corrected():
    time = np.linspace(0, 10e-6, 1001)
    columns = trace_columns(
        time,
        e_coil=50e-3 * time,
        e_load=38e-3 * time,
        vout=3.0 + 1e-3 * time / 1e-6,
        vc2=1e6 * time,
        e_switch=2e-3 * time,
    )
    stored_out = 0.5 * 1e-6 * (3.01 ** 2 - 3.0 ** 2)
    stored_c2 = 0.5 * 580e-12 * 10.0 ** 2
    expected = (380e-9 + stored_out) / (500e-9 - stored_c2) * 100
    efficiency, split = measure.efficiency_pct(columns, 0, 10e-6)
    assert efficiency == pytest.approx(expected, rel=1e-4)
    assert split["loss_switch_mw"] == pytest.approx(2.0, rel=1e-4)
    assert split["coil_mw"] == pytest.approx((500e-9 - stored_c2) / 10e-6 * 1e3, rel=1e-4)


def test_efficiency_fails_without_coil_energy():
    time = np.linspace(0, 10e-6, 11)
    columns = trace_columns(time, e_load=1e-3 * time, vout=3.0 * np.ones_like(time))
    with pytest.raises(measure.MeasureError):
        measure.efficiency_pct(columns, 0, 10e-6)


def test_efficiency_window_outside_the_trace_fails():
    time = np.linspace(0, 10e-6, 11)
    columns = trace_columns(time, e_coil=time, e_load=time)
    with pytest.raises(measure.MeasureError):
        measure.efficiency_pct(columns, 0, 20e-6)


# ----------------------------------------------------------------------------
# Releases
# ----------------------------------------------------------------------------

def release_events(offsets, early_off):
    """Releases every third cycle, opened offsets[n] after the true peak."""
    events = {"zero_up": [], "zero_down": [], "release": [], "end": 30 * PERIOD}
    for cycle in range(30):
        events["zero_up"].append(cycle * PERIOD)
        events["zero_down"].append(cycle * PERIOD + PERIOD / 2)
    for number, offset in enumerate(offsets):
        zero = (3 + 3 * number) * PERIOD
        t_open = zero + PERIOD / 4 + offset
        t_off = zero + PERIOD / 2 - early_off
        events["release"].append([t_open, 0.5, t_open + 3e-9, t_off, t_off + 5e-9, 10e-9,
                                  zero, zero - PERIOD, 1])
    return events


def test_release_timing_signs():
    events = release_events([5e-9, -12e-9], early_off=2e-9)
    records = measure.releases(events, 0, 30 * PERIOD)
    assert [round(r["switch_open_ns"], 6) for r in records] == [5.0, -12.0]
    assert all(r["rectifier_off_ns"] == pytest.approx(-2.0, abs=1e-6) for r in records)
    assert records[0]["charge_nc"] == pytest.approx(10.0)
    assert records[0]["diode_on_ns"] == pytest.approx(3.0)
    assert records[0]["gp_pulses"] == 1
    assert records[1]["spacing_cycles"] == 3
    assert measure.spread(records, "switch_open_ns")[0] == pytest.approx(-12.0)


def test_late_rectifier_turn_off_is_positive():
    records = measure.releases(release_events([0.0], early_off=-1.5e-9), 0, 30 * PERIOD)
    assert records[0]["rectifier_off_ns"] == pytest.approx(1.5, abs=1e-6)


def test_worst_in_both_orders():
    assert measure.worst([0.4, 2.5]) == 2.5
    assert measure.worst([2.5, 0.4]) == 2.5
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


# ----------------------------------------------------------------------------
# Files and printed values
# ----------------------------------------------------------------------------

def test_trace_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "run.trace"
    write_trace(path, trace_columns(time, vout=3.0 + time))
    trace = measure.read_trace(path)
    assert trace["vout"][-1] == pytest.approx(3.0 + 1e-6)


def test_missing_and_garbled_traces_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_trace(tmp_path / "absent.trace")
    time = np.linspace(0, 1e-6, 11)
    renamed = tmp_path / "renamed.trace"
    write_trace(renamed, trace_columns(time), header=" ".join(reversed(measure.TRACE_COLUMNS)))
    with pytest.raises(measure.MeasureError):
        measure.read_trace(renamed)
    garbled = tmp_path / "garbled.trace"
    write_trace(garbled, trace_columns(time))
    garbled.write_text(garbled.read_text().replace("e-07", "e-0x", 1))
    with pytest.raises(measure.MeasureError):
        measure.read_trace(garbled)
    backwards = tmp_path / "backwards.trace"
    write_trace(backwards, trace_columns(time[::-1].copy()))
    with pytest.raises(measure.MeasureError):
        measure.read_trace(backwards)


def test_events_need_their_end_line(tmp_path):
    path = tmp_path / "run.events"
    path.write_text("zero_up 1.0e-7\nzero_down 1.7e-7\n")
    with pytest.raises(measure.MeasureError):
        measure.read_events(path)
    path.write_text("zero_up 1.0e-7\nrelease 1 2 3 4 5 6 7 8\nend 1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_events(path)
    path.write_text("zero_up 1.0e-7\nend 1e-6\n")
    assert measure.read_events(path)["zero_up"] == [1.0e-7]


def test_block_values_are_checked():
    values = blocks.parse("swn_ron_3.0 = 0.0283\nrectp_ron_3.0 = \nnoise\n")
    assert blocks.require(values, "swn_ron_3.0", 1e-3, 1.0) == pytest.approx(0.0283)
    with pytest.raises(blocks.BlockError):
        blocks.require(values, "rectp_ron_3.0", 1e-3, 1.0)
    with pytest.raises(blocks.BlockError):
        blocks.require(values, "swn_ron_3.0", 0.05, 1.0)
