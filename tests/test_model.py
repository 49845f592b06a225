# ----------------------------------------------------------------------------
# test_model.py -- figures of the real-number model runs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import blocks, measure
from model import agreement
from model import run as model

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
                                  zero, zero - PERIOD, 1, 30 + number])
    events["turnoff"] = []
    events["active"] = []
    return events


def test_release_timing_signs():
    events = release_events([5e-9, -12e-9], early_off=2e-9)
    records = measure.releases(events, 0, 30 * PERIOD)
    assert [round(r["switch_open_ns"], 6) for r in records] == [5.0, -12.0]
    assert all(r["rectifier_off_ns"] == pytest.approx(-2.0, abs=1e-6) for r in records)
    assert records[0]["charge_nc"] == pytest.approx(10.0)
    assert records[0]["diode_on_ns"] == pytest.approx(3.0)
    assert records[0]["gp_pulses"] == 1
    assert [r["trim_code"] for r in records] == [30, 31]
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
    path.write_text("zero_up 1.0e-7\nrelease 1 2 3 4 5 6 7 8 9\nend 1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_events(path)
    path.write_text("zero_up 1.0e-7\nturnoff 1e-7 1 32\nend 1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_events(path)
    path.write_text("active 1e-6 35\nactive 2e-6 35\nend 3e-6\n")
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



def test_recovered_singular_matrix_passes_and_others_fail():
    stepping = ("Note: Starting source stepping\n"
                "Warning: singular matrix:  check node xbias.lr3\n")
    assert blocks.failures(stepping + "Note: Source stepping completed\nvcmp_rise_3.0 = 1.01\n") == []
    assert blocks.failures(stepping + "Warning: source stepping failed\n") != []
    assert blocks.failures("Note: Source stepping completed\n"
                           "Warning: singular matrix:  check node vfb\n") != []
    assert blocks.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n") != []
    assert blocks.failures("Error: no such vector vout\n") != []


# ----------------------------------------------------------------------------
# Guarded start, first release and trim code
# ----------------------------------------------------------------------------

def guarded_events():
    """Three guarded turn-offs, active at cycle 6, then releases that turn off
    2 ns late, then 1, 2 and 3 ns early."""
    events = release_events([0.0, 0.0, 0.0, 0.0], early_off=0.0)
    offsets = [-2e-9, 1e-9, 2e-9, 3e-9]
    for record, offset in zip(events["release"], offsets):
        record[3] -= offset
    events["turnoff"] = [[(n + 0.5) * PERIOD, n % 2, 32 - n, 0] for n in range(3)] + [[13.5 * PERIOD, 1, 30, 1]]
    events["active"] = [[5.2 * PERIOD, 34]]
    return events


def test_activation_and_guarded_turnoffs():
    events = guarded_events()
    assert measure.activation(events) == (pytest.approx(5.2 * PERIOD), 34)
    assert measure.guarded_turnoffs(events) == 3


def test_releases_after_active_start_with_the_first():
    events = guarded_events()
    records = measure.after_active(events)
    # the release at cycle 3 opens before active and is left out
    assert [round(r["rectifier_off_ns"], 6) for r in records] == [-1.0, -2.0, -3.0]
    events["active"] = [[2.0 * PERIOD, 34]]
    assert [round(r["rectifier_off_ns"], 6) for r in measure.after_active(events)] == [2.0, -1.0, -2.0, -3.0]


def test_no_activation_or_release_fails():
    events = guarded_events()
    events["active"] = []
    with pytest.raises(measure.MeasureError):
        measure.activation(events)
    with pytest.raises(measure.MeasureError):
        measure.guarded_turnoffs(events)
    events["active"] = [[29 * PERIOD, 34]]
    with pytest.raises(measure.MeasureError):
        measure.after_active(events)


# ----------------------------------------------------------------------------
# Block figures into model parameters
# ----------------------------------------------------------------------------

def device_values():
    power, driver = {}, {}
    for vs, scale in (("3.0", 1.0), ("2.0", 1.5)):
        power.update({f"swn_ron_{vs}": 0.028 * scale, f"rectp_ron_{vs}": 0.14 * scale,
                      f"swn_qg_{vs}": 0.7e-9, f"rectp_qg_{vs}": 0.3e-9})
        driver.update({f"drvn_off_{vs}": 3.2e-9 * scale, f"drvn_on_{vs}": 2.1e-9, f"drvp_on_{vs}": 1.8e-9,
                       f"drvp_off_{vs}": 2.2e-9, f"drvp_dead_{vs}": 2.4e-9, f"drvn_q_{vs}": 0.79e-9,
                       f"drvp_q_{vs}": 0.39e-9})
        # TAIL low for pulses that end up to 3.5 ns after the PON fall
        for index, end in enumerate(blocks.BLANK_ENDS):
            driver[f"drvp_tail{index}_{vs}"] = 1.2 if end > 3.6e-9 * scale else 1e-7
    for device, low, high in (("swn", 0.56, 0.63), ("rectp", 0.59, 0.73)):
        power[f"{device}_vd015_3.0"] = low
        power[f"{device}_vd050_3.0"] = high
    return power, driver


def test_device_parameters_from_their_decks():
    p = model.device_parameters(*device_values(), 1.2)
    assert p["swn_ron_3"] == pytest.approx(0.028)
    assert p["rectp_ron_2"] == pytest.approx(0.21)
    assert p["drvn_off_2"] == pytest.approx(4.8e-9)
    assert p["rectp_rd"] == pytest.approx(0.4)
    assert p["rectp_vf"] == pytest.approx(0.59 - 0.15 * 0.4)
    assert p["swn_rd"] == pytest.approx(0.2)
    assert p["drvp_blank_3"] == pytest.approx(3.75e-9)
    assert p["drvp_blank_2"] == pytest.approx(5.5e-9)


def test_device_parameters_missing_or_outside_fail():
    power, driver = device_values()
    del driver["drvp_off_2.0"]
    with pytest.raises(blocks.BlockError):
        model.device_parameters(power, driver, 1.2)
    power, driver = device_values()
    power["rectp_vd050_3.0"] = 0.5
    with pytest.raises(blocks.BlockError):
        model.device_parameters(power, driver, 1.2)


def test_blanking_from_tail_levels():
    low, high = 2e-3, 1.19
    levels = [low, low, low, high, high, high, high]
    assert blocks.blanking(levels, 1.2) == pytest.approx((blocks.BLANK_ENDS[2] + blocks.BLANK_ENDS[3]) / 2)
    levels = [low, low, low, low, low, high, high]
    assert blocks.blanking(levels, 1.2) == pytest.approx((blocks.BLANK_ENDS[4] + blocks.BLANK_ENDS[5]) / 2)


def test_blanking_that_cannot_be_read_fails():
    low, high = 2e-3, 1.19
    for levels in ([low] * 7, [high] * 7, [low, low, high, low, high, high, high],
                   [low, low, 0.6, high, high, high, high], [low, low, math.nan, high, high, high, high],
                   [low, low, high]):
        with pytest.raises(blocks.BlockError):
            blocks.blanking(levels, 1.2)


def trim_values(scale=1.0):
    values = {}
    for vs, ron in (("3.0", 0.14), ("2.0", 0.19)):
        for code in blocks.TRIM_CODES:
            values[f"zcdp_trip_c{code}_{vs}"] = (-0.25 + code / 63) * ron * scale
    return values


def test_trim_parameters_keep_every_code():
    p = model.trim_parameters(trim_values())
    assert p["zcdp_trip_c0_3"] == pytest.approx(-0.035)
    assert p["zcdp_trip_c63_2"] == pytest.approx(0.75 * 0.19)
    assert len(p) == 2 * len(blocks.TRIM_CODES)


def test_trim_that_falls_with_the_code_fails():
    with pytest.raises(model.RunError):
        model.trim_parameters(trim_values(scale=-1.0))
    values = trim_values()
    values["zcdp_trip_c48_2.0"], values["zcdp_trip_c32_2.0"] = values["zcdp_trip_c32_2.0"], values["zcdp_trip_c48_2.0"]
    with pytest.raises(model.RunError):
        model.trim_parameters(values)
    values = trim_values()
    del values["zcdp_trip_c16_3.0"]
    with pytest.raises(blocks.BlockError):
        model.trim_parameters(values)


def sense_values():
    sense = {"zcdn_trip_up_3.0": 0.4e-3, "zcdn_trip_down_3.0": -1.6e-3, "zcdn_rise_3.0": 7.4e-9,
             "zcdn_fall_3.0": 13e-9, "zcdn_swing_3.0": 1e-9, "dly_delay_3.0": 24.5e-9}
    regulation = {"ready_delay_3.0": 2e-6}
    for vs in ("3.0", "2.0"):
        sense.update({f"zcdp_delay_{vs}": 3.8e-9, f"zcdp_on_{vs}": 2e-9, f"zcdp_swing_{vs}": 0.8e-9,
                      f"control_current_{vs}": 82e-6})
        regulation.update({f"vcmp_lo_{vs}": 0.996, f"vcmp_hi_{vs}": 1.006, f"vcmp_rise_{vs}": 42e-9,
                           f"vcmp_fall_{vs}": 41e-9})
    return sense, regulation


def test_sense_delays_counted_from_the_trips():
    p = model.device_parameters(*device_values(), 1.2)
    q = model.sense_parameters(*sense_values(), p)
    slope = 0.028 * blocks.ZERO_SLOPE
    assert q["zcdn_rise"] == pytest.approx(7.4e-9 - 0.4e-3 / slope)
    assert q["zcdn_fall"] == pytest.approx(13e-9 - 1.6e-3 / slope)
    assert q["vcmp_hi_2"] == pytest.approx(1.006)


def test_sense_thresholds_in_the_wrong_order_fail():
    p = model.device_parameters(*device_values(), 1.2)
    sense, regulation = sense_values()
    regulation["vcmp_hi_3.0"] = 0.99
    with pytest.raises(blocks.BlockError):
        model.sense_parameters(sense, regulation, p)
    sense, regulation = sense_values()
    sense["zcdn_trip_down_3.0"] = 1e-3
    with pytest.raises(blocks.BlockError):
        model.sense_parameters(sense, regulation, p)
    sense, regulation = sense_values()
    sense["zcdn_rise_3.0"] = 0.5e-9
    with pytest.raises(model.RunError):
        model.sense_parameters(sense, regulation, p)


def test_sense_stimulus_takes_the_middle_code():
    p = model.device_parameters(*device_values(), 1.2)
    p.update(model.trim_parameters(trim_values()))
    slope_n, slope_p, middle = model.sense_stimulus(p)
    assert slope_n == pytest.approx(0.028 * 20e6)
    assert slope_p == pytest.approx(0.14 * 20e6)
    assert middle[3.0] == pytest.approx((-0.25 + 32 / 63) * 0.14)
    assert middle[2.0] == pytest.approx((-0.25 + 32 / 63) * 0.19)


# ----------------------------------------------------------------------------
# Parameter files and printed grid figures
# ----------------------------------------------------------------------------

def test_settings_round_trip_and_garbled_files_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "ss_cold", "vtx": 1.65, "parameters": {"swn_ron_3": 0.03}}')
    settings = model.read_settings(path)
    assert settings["vtx"] == 1.65 and settings["parameters"]["swn_ron_3"] == 0.03
    for text in ('{"vtx": 1.65, "parameters": {}}', '{"vtx": 1.65, "parameters": {"a": "x"}}',
                 '{"parameters": {"a": 1.0}}', '{"vtx": 1.65, "parameters": {"a": NaN}}', "{"):
        path.write_text(text)
        with pytest.raises(model.RunError):
            model.read_settings(path)
    with pytest.raises(model.RunError):
        model.read_settings(tmp_path / "absent.json")


def grid_results():
    results = {}
    for number, (vset, k) in enumerate(((2.0, 0.07), (2.0, 0.15), (3.0, 0.07), (3.0, 0.10), (3.0, 0.15))):
        results[vset, 12e-3, k] = {
            "vout_error_pct": [0.5, 2.9, 0.1, 0.2, 0.3][number],
            "ripple_mv": [30.0, 20.0, 44.0, 10.0, 12.0][number],
            "cycles": 3, "guarded_turnoffs": [18, 25, 40, 41, 60][number],
            "code_at_active": 30 + number, "first_off_ns": -1.0 - number,
            "turn_offs": [-1.0 - number, 0.5 * number], "codes": [20 + number, 40 - number],
        }
    split = {"coil_mw": 46.0}
    records = [{"switch_open_ns": -2.0, "rectifier_off_ns": -1.5, "charge_nc": 9.0, "spacing_cycles": 3,
                "diode_on_ns": 3.0, "gp_pulses": 1}]
    results[3.0, 12e-3, 0.10]["efficiency"] = 77.0, split, records
    return results


def figures(lines):
    values = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def test_grid_lines_one_name_per_group():
    values = figures(model.grid_lines(grid_results()))
    assert values["vout_error_pct"] == [2.9]
    assert values["ripple_mv"] == [44.0]
    assert values["efficiency_pct"] == [77.0]
    assert values["first_off_ns"] == [-1.0, -2.0, -3.0, -4.0, -5.0]
    assert values["code_at_active"] == [30, 31, 32, 33, 34]
    assert values["rectifier_off_k007_ns"] == [-1.0, 0.0, -3.0, 1.0]
    assert values["rectifier_off_k015_ns"] == [-2.0, 0.5, -5.0, 2.0]
    assert values["trim_code_min"] == [20] and values["trim_code_max"] == [40]
    assert values["guarded_turnoffs_min"] == [18]


def test_grid_lines_worst_in_both_orders():
    results = grid_results()
    reordered = dict(reversed(list(results.items())))
    for given in (results, reordered):
        values = figures(model.grid_lines(given))
        assert values["vout_error_pct"] == [2.9]
        assert values["ripple_mv"] == [44.0]


def test_grid_lines_without_the_efficiency_point_fail():
    results = grid_results()
    del results[3.0, 12e-3, 0.10]["efficiency"]
    with pytest.raises(model.RunError):
        model.grid_lines(results)


# ----------------------------------------------------------------------------
# Agreement with the transistor run
# ----------------------------------------------------------------------------

def test_agreement_reads_the_one_efficiency():
    text = "vout_error_pct = 0.4\nefficiency_pct = 77.24\nloss_switch_mw = 3.1\n"
    assert agreement.efficiency(text) == pytest.approx(77.24)


def test_agreement_missing_repeated_or_garbled_efficiency_fails():
    for text in ("vout_error_pct = 0.4\n", "efficiency_pct = 77.2\nefficiency_pct = 70.1\n",
                 "efficiency_pct = seventy\n", "efficiency_pct = -3\n",
                 "efficiency_pct = nan\n"):
        with pytest.raises(model.RunError):
            agreement.efficiency(text)


def test_agreement_gap_in_both_orders():
    assert agreement.gap(77.24, 75.0) == pytest.approx(2.24)
    assert agreement.gap(75.0, 77.24) == pytest.approx(2.24)
