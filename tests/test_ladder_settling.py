"""Ladder settling: the time constant fit, the deck's tap sequence and the waits it is checked against."""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


settling = load("ladder_settling")

TIME = np.arange(0.0, 3.6e-6, 2e-9)


def approach(start, settled, time_constant, time=TIME, move_at=10e-9):
    after = np.clip(time - move_at, 0.0, None)
    return settled + (start - settled) * np.exp(-after / time_constant)


# time constant fit

@pytest.mark.parametrize("start, settled", [(1.30, 0.90), (0.50, 0.90)])
@pytest.mark.parametrize("time_constant", [150e-9, 340e-9])
def test_fit_finds_the_time_constant_either_way(start, settled, time_constant):
    wave = approach(start, settled, time_constant)
    assert settling.fit_time_constant(TIME, wave, settled, 10e-9) == pytest.approx(time_constant, rel=0.01)


def test_fit_uses_the_settled_level_given():
    # a settled level 1 mV off bends the tail, and the fit must notice
    wave = approach(1.30, 0.90, 200e-9)
    with pytest.raises(settling.MeasurementError):
        settling.fit_time_constant(TIME, wave, 0.899, 10e-9)
    with pytest.raises(settling.MeasurementError):
        settling.fit_time_constant(TIME, wave, 0.901, 10e-9)


def test_fit_takes_the_slow_pole_and_rejects_a_ramp():
    # the mux's fast inner nodes are gone from the window, and the hold's pole remains
    after = np.clip(TIME - 10e-9, 0.0, None)
    wave = 0.90 + 0.2 * np.exp(-after / 40e-9) + 0.2 * np.exp(-after / 300e-9)
    assert settling.fit_time_constant(TIME, wave, 0.90, 10e-9) == pytest.approx(300e-9, rel=0.02)
    ramp = 0.90 + 0.4 * np.clip(1.0 - after / 2e-6, 0.0, None) ** 2
    with pytest.raises(settling.MeasurementError, match="first-order"):
        settling.fit_time_constant(TIME, ramp, 0.90, 10e-9)


def test_fit_rejects_ringing_and_a_slow_tap():
    after = np.clip(TIME - 10e-9, 0.0, None)
    ringing = 0.90 + 0.4 * np.exp(-after / 200e-9) * np.cos(after / 150e-9)
    with pytest.raises(settling.MeasurementError):
        settling.fit_time_constant(TIME, ringing, 0.90, 10e-9)
    slow = approach(1.30, 0.90, 1e-6)
    with pytest.raises(settling.MeasurementError, match="still"):
        settling.fit_time_constant(TIME, slow, 0.90, 10e-9)
    with pytest.raises(settling.MeasurementError):
        settling.fit_time_constant(TIME, np.full(TIME.size, 0.90), 0.90, 10e-9)


# files of the run

def test_read_wave_and_settled_level(tmp_path):
    path = tmp_path / "wave.dat"
    wave = approach(1.30, 0.90, 200e-9)
    path.write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(TIME, wave)))
    time, read = settling.read_wave(path)
    assert np.allclose(read, wave, atol=1e-9) and time.size == TIME.size
    assert settling.parse_settled("Note: something\nladder_settled 9.000000e-01\n") == pytest.approx(0.9)


def test_garbled_short_and_missing_files_fail(tmp_path):
    path = tmp_path / "wave.dat"
    lines = [f" {t:.9e} {v:.9e}\n" for t, v in zip(TIME, approach(1.30, 0.90, 200e-9))]
    path.write_text("".join(lines[:5]))
    with pytest.raises(settling.MeasurementError, match="only 5 points"):
        settling.read_wave(path)
    path.write_text("".join(lines[:50]) + " 1.0e-7 nan-ish\n" + "".join(lines[50:]))
    with pytest.raises(settling.MeasurementError, match="bad number"):
        settling.read_wave(path)
    path.write_text("".join(reversed(lines)))
    with pytest.raises(settling.MeasurementError, match="increase"):
        settling.read_wave(path)
    with pytest.raises(settling.MeasurementError, match="not written"):
        settling.read_wave(tmp_path / "none.dat")
    with pytest.raises(settling.MeasurementError):
        settling.parse_settled("no level here\n")
    with pytest.raises(settling.MeasurementError):
        settling.parse_settled("ladder_settled 0.9\nladder_settled 0.9\n")
    with pytest.raises(settling.MeasurementError, match="bad"):
        settling.parse_settled("ladder_settled 0,9\n")


def test_measure_runs_the_deck_and_fits(tmp_path):
    def run(folder, name, text):
        assert name == "ladder_settling" and "xladder" in text
        path = folder / settling.DATA
        path.write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(TIME, approach(1.10, 0.90, 250e-9))))
        return "ladder_settled 0.9\n"
    assert settling.measure(tmp_path, "header.spice", "cells.spice", "kit.spice", run) == pytest.approx(250e-9, rel=0.01)


# the deck

def decoded_walk(text):
    """Tap index at the operating point and after each change in the transient, from the deck's bit sources."""
    settled, changes = 0, {}
    sources = re.findall(r"(?m)^vt(\d) st\d 0 dc (\S+) pwl\((.*)\)$", text)
    assert len(sources) == 8
    for bit, level, points in sources:
        bit = int(bit)
        settled |= (level == "{vdd}") << bit
        fields = points.split()
        assert fields[0] == "0"
        changes.setdefault(0.0, {})[bit] = fields[1]
        for index in range(2, len(fields), 4):
            start, before, end, after = fields[index:index + 4]
            assert float(end) - float(start) == pytest.approx(settling.EDGE) and before != after
            changes.setdefault(float(start), {})[bit] = after
    levels, walk = {}, []
    for time in sorted(changes):
        levels.update(changes[time])
        walk.append((time, sum((levels[bit] == "{vdd}") << bit for bit in range(8))))
    return settled, walk


def test_deck_walks_the_tap_from_the_top_onto_the_middle_one_code_a_word():
    text = settling.deck("header.spice", "cells.spice", "kit.spice")
    settled, walk = decoded_walk(text)
    assert settled == settling.TAP_TO == 78
    assert walk[0] == (0.0, 156)
    assert [index for _, index in walk[1:]] == list(range(154, 77, -2))
    times = [time for time, _ in walk[1:]]
    assert times[0] == pytest.approx(settling.MOVE_AT)
    assert np.allclose(np.diff(times), 8e-9)
    assert settling.arrival() == pytest.approx(times[-1])
    assert "xladder tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 ref mid center supply 0 ladder" in text
    assert "set num_threads=1" in text


# the waits of the ladder bench are the logic's own reset values

def test_ladder_bench_waits_are_the_reset_values_of_scan_settle():
    registers = (ROOT / "rtl" / "register_block.sv").read_text()
    reset = int(re.search(r"scan_settle <= 16'h([0-9a-f]{4});", registers).group(1), 16)
    bench = (ROOT / "benches" / "ladder.sp").read_text()
    step = int(re.search(r"settle_step_units=(\d+)", bench).group(1))
    jump = int(re.search(r"settle_jump_units=(\d+)", bench).group(1))
    assert (step, jump) == (reset & 0xff, reset >> 8)
    package = (ROOT / "rtl" / "lane_pkg.sv").read_text()
    assert f"| 13   | SCAN_SETTLE     | rw     | 0x{reset:04x} |" in package


def ladder_bench_walk():
    """Tap index after each change in the ladder bench's transient, with the times of the changes in seconds."""
    text = (ROOT / "benches" / "ladder.sp").read_text().replace("\n+ ", " ")
    sources = re.findall(r"(?m)^vt(\d) st\d 0 dc 0 pwl\((.*)\)$", text)
    assert len(sources) == 8
    changes = {}
    for bit, points in sources:
        fields = points.replace("{vdd}", "1").split()
        changes.setdefault(0.0, {})[int(bit)] = fields[1]
        for index in range(2, len(fields), 4):
            start, before, end, after = fields[index:index + 4]
            assert before != after
            changes.setdefault(float(start.rstrip("n")) * 1e-9, {})[int(bit)] = after
    levels, walk = {}, []
    for time in sorted(changes):
        levels.update(changes[time])
        walk.append((time, sum((levels[bit] == "1") << bit for bit in range(8))))
    return text, walk


def test_ladder_bench_moves_the_tap_as_the_controller_does():
    text, walk = ladder_bench_walk()
    indices = [index for _, index in walk]
    turn = list(range(156, 75, -2))
    assert indices == turn + [78] + list(range(76, -1, -2)) + list(range(2, 79, 2))
    times = [time for time, _ in walk]
    # one code a word inside each walk
    for first, last in ((1, 40), (42, 80), (81, 119)):
        assert np.allclose(np.diff(times[first:last + 1]), 8e-9)
    # the reads come a reset wait after each arrival
    assert times[40] == pytest.approx(322e-9) and "let turn_at = 322n + settle_jump_units" in text
    assert times[41] == pytest.approx(3.5e-6) and "let step_at = 3.5u + settle_step_units" in text
    assert times[-1] == pytest.approx(7.804e-6) and "let stop_at = 7804n + settle_jump_units" in text
