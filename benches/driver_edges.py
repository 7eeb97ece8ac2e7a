#!/usr/bin/env python3
"""Edge balance and tap delay of a driver side at the tap map's own states.

The driver_edges bench runs side P alone into the far end's Thevenin load. On
its 1100 pattern side N's streams are side P's 2 UI later, so pad N repeats pad
P 2 UI later, and the pads' common mode at each moment is the mean of pad P now
and 2 UI on.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import driver_sweep  # noqa: E402

UI = 500e-12
COLUMNS = ("p_main", "p_post", "pad_p", "supply", "code_n", "code_d")
# side N repeats side P this much later on the 1100 pattern
N_SHIFT = 2 * UI


class MeasurementError(Exception):
    pass


def read(path):
    """Waveforms from ngspice's wrdata, one time column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"unreadable waveform file {path}: {error}") from None
    if table.shape[1] != 2 * len(COLUMNS) or table.shape[0] < 10:
        raise MeasurementError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def crossings(time, signal, level, start, stop):
    """Times and directions (+1 rising, -1 falling) where the signal passes the level."""
    above = signal >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        before, after = signal[index] - level, signal[index + 1] - level
        moment = time[index] + (time[index + 1] - time[index]) * before / (before - after)
        if start <= moment < stop:
            found.append((moment, 1 if after > before else -1))
    return found


def first_crossing(time, signal, level, direction, start, stop):
    for moment, sense in crossings(time, signal, level, start, stop):
        if sense == direction:
            return moment
    raise MeasurementError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4f} V "
                           f"between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")


def at(time, signal, moment):
    return float(np.interp(moment, time, signal))


def step_delay(time, pad, moment, sense, estimate):
    """Delay from an input crossing to the pad passing halfway between the levels
    it holds just before and just after the step, read a little before the
    neighbouring edges reach the pad."""
    before = at(time, pad, moment + estimate - 0.2 * UI)
    after = at(time, pad, moment + estimate + 0.8 * UI)
    direction = 1 if after > before else -1
    if direction != sense:
        raise MeasurementError(f"step at {moment * 1e9:.3f} ns moves the pad against its input")
    return first_crossing(time, pad, (before + after) / 2, direction, moment, moment + 2 * UI) - moment


def pad_edges(time, pad, main, post, half, start, stop):
    """Delays of one pad's data edges and post steps from the side's inputs.

    Every step is timed at its own 50% point, so a data edge that starts from
    the de-emphasized level and a post step, which only moves the pad between a
    full and a de-emphasized level, are read alike. The middle of the pad's
    whole swing only places the levels."""
    inside = (time >= start) & (time < stop)
    middle = (pad[inside].max() + pad[inside].min()) / 2
    edges = crossings(time, main, half, start, stop)
    rough = [first_crossing(time, pad, middle, sense, moment, moment + 2 * UI) - moment for moment, sense in edges]
    if not rough:
        raise MeasurementError(f"span {start * 1e9:.3f} ns holds no data edge")
    estimate = float(np.mean(rough))
    rise, fall = [], []
    for moment, sense in edges:
        (rise if sense > 0 else fall).append(step_delay(time, pad, moment, sense, estimate))
    if not rise or not fall:
        raise MeasurementError(f"span {start * 1e9:.3f} ns holds {len(rise)} rising and {len(fall)} falling data edges")
    steps = [step_delay(time, pad, moment, sense, estimate) for moment, sense in crossings(time, post, half, start, stop)]
    if len(steps) < 2:
        raise MeasurementError(f"span {start * 1e9:.3f} ns holds {len(steps)} post steps")
    return {"rise": float(np.mean(rise)), "fall": float(np.mean(fall)),
            "main": float(np.mean(rise + fall)), "post": float(np.mean(steps))}


def common_mode(time, pad, start, stop):
    """Mean of pad P and of pad N (pad P 2 UI on) over the span that has both, on a 1 ps grid."""
    grid = np.arange(start, stop - N_SHIFT, 1e-12)
    if grid.size < 2:
        raise MeasurementError(f"span from {start * 1e9:.3f} ns is shorter than 2 UI")
    return (np.interp(grid, time, pad) + np.interp(grid + N_SHIFT, time, pad)) / 2


def measure(time, waves, windows):
    """Worst edge imbalance, tap delay error and common-mode swing over the states."""
    half = waves["supply"][0] / 2
    report = []
    for legs, post, start, stop in windows:
        span = (time >= start) & (time < stop)
        for name, expected in (("code_n", legs), ("code_d", post)):
            if np.any(np.abs(waves[name][span] - expected) > 1e-6):
                raise MeasurementError(f"{name} is not {expected} through the span from {start * 1e9:.3f} ns")
        row = {"legs": legs, "d": post}
        row.update(pad_edges(time, waves["pad_p"], waves["p_main"], waves["p_post"], half, start, stop))
        common = common_mode(time, waves["pad_p"], start, stop)
        row["common_mode"] = float(common.mean())
        row["common_mode_swing"] = float(common.max() - common.min())
        report.append(row)
    return report


def worst(report):
    """Largest rise against fall imbalance, tap delay error and common-mode swing."""
    edge_skew = max(abs(row["rise"] - row["fall"]) for row in report)
    tap_error = max(abs(row["post"] - row["main"]) for row in report)
    swing = max(row["common_mode_swing"] for row in report)
    return edge_skew, tap_error, swing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves = read(folder / "driver_edges.txt")
        report = measure(time, waves, driver_sweep.tap_windows())
    except MeasurementError as error:
        print(f"driver edges: {error}", file=sys.stderr)
        return 1

    for row in report:
        print(f"N {row['legs']} d {row['d']}: pad_p rise {row['rise'] * 1e12:.1f} fall {row['fall'] * 1e12:.1f} "
              f"main {row['main'] * 1e12:.1f} post {row['post'] * 1e12:.1f} ps, "
              f"common mode {row['common_mode']:.4f} V, swing {row['common_mode_swing'] * 1e3:.1f} mV")
    edge_skew, tap_error, swing = worst(report)
    print("assumed: the post stream reaches each side exactly 1 UI (500 ps) after the main stream, "
          "as the post serializer sends it, so the tap delay is 1 UI plus the post path less the main path")
    print(f"edge_skew_ps = {edge_skew * 1e12:.3f}")
    print(f"tap_delay_error_ps = {tap_error * 1e12:.3f}")
    print(f"common_mode_swing_mv = {swing * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
