# ----------------------------------------------------------------------------
# synthetic.py -- idealised waveforms of releases with known timing
# ----------------------------------------------------------------------------

import numpy as np

PERIOD = 1 / 6.78e6
STEP = 0.05e-9
PEAK = 0.5
SLOPE = 20e6          # A/s after the opening
VOUT = 3.0


def edge(time, at, high_before):
    """Logic level 1 before (or after) at, with a 0.1 ns linear edge centred on it."""
    ramp = np.clip((time - at) / 0.1e-9 + 0.5, 0.0, 1.0)
    return 1.0 - ramp if high_before else ramp


def releases(openings, cycles=12, early_gp_off=2.5e-9, extra_pulse=False, active_at=0.2e-6):
    """Loop, gate and node waveforms with a release in each cycle index of openings.

    openings maps a cycle index to the opening time after the quarter period
    (seconds, negative is early). Every release ramps down at SLOPE and the
    rectifier gate turns off early_gp_off before the current zero.
    """
    start = 0.0
    time = np.arange(start, cycles * PERIOD, STEP)
    loop = PEAK * np.sin(2 * np.pi * time / PERIOD)
    gn = np.full_like(time, VOUT)
    gp = np.full_like(time, VOUT)
    vx = 0.025 * loop
    rect = np.zeros_like(time)
    truth = []

    for cycle, offset in sorted(openings.items()):
        zero = cycle * PERIOD
        t_open = zero + PERIOD / 4 + offset
        i_open = PEAK * np.sin(2 * np.pi * (t_open - zero) / PERIOD)
        t_zero = t_open + i_open / SLOPE
        t_bottom = t_zero + 20e-9
        t_next = zero + PERIOD
        t_close = t_zero + 12e-9

        ramp = (time >= t_open) & (time < t_bottom)
        loop[ramp] = i_open - SLOPE * (time[ramp] - t_open)
        back = (time >= t_bottom) & (time < t_next)
        floor = i_open - SLOPE * (t_bottom - t_open)
        loop[back] = floor * (t_next - time[back]) / (t_next - t_bottom)

        gn *= 1 - (1 - edge(time, t_open, True)) * (1 - edge(time, t_close, False))
        t_on, t_off = t_open + 2e-9, t_zero - early_gp_off
        # gp crosses vout - 0.7 where the edge is 0.7/3 of the way down
        gp -= VOUT * np.clip(edge(time, t_on, False) - edge(time, t_off, False), 0, 1)
        if extra_pulse:
            gp -= VOUT * np.clip(edge(time, t_zero + 2e-9, False) - edge(time, t_zero + 4e-9, False), 0, 1)

        release = (time >= t_open) & (time < t_close)
        vx[release] = np.where(loop[release] > 0, VOUT + 0.15 * loop[release], -0.8)
        vx[(time >= t_open) & (time < t_on)] = VOUT + 0.8
        rect[(time >= t_open) & (time < t_zero)] = loop[(time >= t_open) & (time < t_zero)]
        truth.append({"t_open": t_open, "t_zero": t_zero, "offset": offset, "t_off": t_off})

    signals = {
        "time": time,
        "loop": loop,
        "gn": gn,
        "gp": gp,
        "vx": vx,
        "vout": np.full_like(time, VOUT),
        "rect": rect,
        "vdd12": np.full_like(time, 1.2),
        "active": 1.2 * edge(time, active_at, False),
        "low": np.zeros_like(time),
    }
    return signals, truth


def run(guarded=21, release_cycles=(26, 29, 32, 35, 38, 41, 44, 47, 50), cycles=54,
        low_rises=(5.3e-6, 6.3e-6, 7.3e-6), tail_cycles=()):
    """A whole regulate run: guarded turn-offs, then active releases.

    Each of the first guarded cycles holds one rectifier turn-off, active rises
    half a cycle after them, and the trim code during cycle n is n. tail is
    high through cycle n for each n in tail_cycles, so a release in cycle n - 1
    reads it at the next zc rise. The supply currents are 10 uA into VDD12,
    20 uA into VCTL and 5 uA into VXS.
    """
    active_at = (guarded + 0.5) * PERIOD
    openings = {cycle: 0.0 for cycle in range(guarded)}
    openings.update({cycle: 0.0 for cycle in release_cycles})
    signals, truth = releases(openings, cycles=cycles, active_at=active_at)
    time = signals["time"]
    ones = np.ones_like(time)
    cycle_index = np.floor(time / PERIOD).astype(int)

    for bit in range(6):
        signals[f"trim{bit}"] = 1.2 * ((cycle_index % 64) >> bit & 1)
    signals["zc"] = 1.2 * (signals["loop"] > 0)
    half_index = np.floor(time / PERIOD + 0.5).astype(int)
    signals["tail"] = 1.2 * np.isin(half_index, list(tail_cycles))
    low = np.zeros_like(time)
    for rise in low_rises:
        low += edge(time, rise, False) - edge(time, rise + 0.5e-6, False)
    signals["low"] = 1.2 * low
    signals["replica"] = signals["vx"].copy()
    signals["term"] = 5.0 * signals["loop"]
    signals["preset"] = signals["vout"].copy()
    signals["load"] = 0.012 * ones
    signals["i_vdd12"] = 10e-6 * ones
    signals["i_vctl"] = 20e-6 * ones
    signals["i_vxs"] = 5e-6 * ones
    signals["i_vdrv"] = 1e-3 * ones
    return signals, truth
