import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import driver_edges  # noqa: E402

UI = driver_edges.UI
VDD = 1.8
WINDOWS = [(48, 13, 1.75e-9, 3.75e-9), (60, 21, 5.25e-9, 7.25e-9)]


def ramp(time, moment, width=60e-12):
    return np.clip((time - moment) / width + 0.5, 0, 1)


def bits(time, first, period_bits, offset):
    """1100 repeating from the first edge, as a 0/1 waveform with 30 ps input edges."""
    level = np.zeros_like(time)
    for start in np.arange(first, time[-1] + 2 * UI, period_bits * UI):
        level += ramp(time, start + offset, 30e-12) - ramp(time, start + offset + 2 * UI, 30e-12)
    return level


def synthetic(rise=0.46e-9, fall=0.47e-9, post=0.472e-9, skew_n=0.0, swap=False):
    """Two pads built as the sum of their main and post legs' steps, each with a known delay."""
    time = np.arange(0, 8e-9, 1e-12)
    main = bits(time, 0.5e-9, 4, 0)
    late = bits(time, 0.5e-9, 4, UI)
    waves = {"p_main": VDD * main, "p_post": VDD * (1 - late), "n_main": VDD * (1 - main), "n_post": VDD * late}

    def edge_times(offset):
        starts = np.arange(0.5e-9, time[-1] + 2 * UI, 4 * UI) + offset
        return [(start, 1) for start in starts] + [(start + 2 * UI, -1) for start in starts]

    def pad(side_p, rise_delay, fall_delay, post_delay, share_post):
        main_sign = 1 if side_p else -1
        main_part = (0 if side_p else 1) + sum(
            main_sign * sense * ramp(time, moment + (rise_delay if main_sign * sense > 0 else fall_delay))
            for moment, sense in edge_times(0))
        post_part = (1 if side_p else 0) + sum(
            -main_sign * sense * ramp(time, moment + post_delay) for moment, sense in edge_times(UI))
        return 0.45 + 0.8 * (1 - share_post) * main_part + 0.8 * share_post * post_part

    share = 13 / 48
    p_args = (rise, fall, post)
    n_args = (rise + skew_n, fall, post)
    if swap:
        p_args, n_args = n_args, p_args
    waves["pad_p"] = pad(True, *p_args, share)
    waves["pad_n"] = pad(False, *n_args, share)
    waves["supply"] = np.full_like(time, VDD)
    waves["code_n"] = np.where(time < 4.5e-9, 48.0, 60.0)
    waves["code_d"] = np.where(time < 4.5e-9, 13.0, 21.0)
    return time, waves


def test_known_delays_are_read_back():
    time, waves = synthetic()
    report = driver_edges.measure(time, waves, WINDOWS)
    for row in report:
        for pad in ("pad_p", "pad_n"):
            assert row[pad]["rise"] == pytest.approx(0.46e-9, abs=0.3e-12)
            assert row[pad]["fall"] == pytest.approx(0.47e-9, abs=0.3e-12)
            assert row[pad]["post"] == pytest.approx(0.472e-9, abs=0.3e-12)
            assert row[pad]["main"] == pytest.approx(0.465e-9, abs=0.3e-12)
    edge_skew, tap_error, _ = driver_edges.worst(report)
    assert edge_skew == pytest.approx(10e-12, abs=0.5e-12)
    assert tap_error == pytest.approx(7e-12, abs=0.5e-12)


def test_a_late_post_tap_and_a_swapped_edge_are_seen():
    time, waves = synthetic(rise=0.47e-9, fall=0.46e-9, post=0.49e-9)
    report = driver_edges.measure(time, waves, WINDOWS)
    assert report[0]["pad_p"]["rise"] > report[0]["pad_p"]["fall"]
    edge_skew, tap_error, _ = driver_edges.worst(report)
    assert edge_skew == pytest.approx(10e-12, abs=0.5e-12)
    assert tap_error == pytest.approx(25e-12, abs=0.5e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_the_worst_pad_is_taken_in_either_order(swap):
    time, waves = synthetic(rise=0.465e-9, fall=0.465e-9, skew_n=12e-12, swap=swap)
    edge_skew, _, _ = driver_edges.worst(driver_edges.measure(time, waves, WINDOWS))
    assert edge_skew == pytest.approx(12e-12, abs=0.5e-12)


def test_a_code_out_of_its_state_fails():
    time, waves = synthetic()
    waves["code_d"] = np.where(time < 6e-9, 13.0, 21.0)
    with pytest.raises(driver_edges.MeasurementError):
        driver_edges.measure(time, waves, WINDOWS)


def test_a_pad_that_never_moves_fails():
    time, waves = synthetic()
    waves["pad_n"] = np.full_like(time, 0.9)
    with pytest.raises(driver_edges.MeasurementError):
        driver_edges.measure(time, waves, WINDOWS)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(driver_edges.MeasurementError):
        driver_edges.read(tmp_path / "driver_edges.txt")
    with pytest.raises(driver_edges.MeasurementError):
        driver_edges.read(ROOT / "tests" / "cases" / "driver_edges_garbled.txt")


def test_the_bench_fails_without_its_waveforms(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_edges.main() == 1
    assert "edge_skew_ps" not in capsys.readouterr().out
