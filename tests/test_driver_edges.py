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


def synthetic(rise=0.46e-9, fall=0.47e-9, post=0.472e-9, later_rise=None):
    """Pad P built as the sum of its main and post legs' steps, each with a known delay.

    later_rise, where given, is the rising delay in the second window's state."""
    time = np.arange(0, 8e-9, 1e-12)
    main = bits(time, 0.5e-9, 4, 0)
    late = bits(time, 0.5e-9, 4, UI)
    waves = {"p_main": VDD * main, "p_post": VDD * (1 - late)}

    def edge_times(offset):
        starts = np.arange(0.5e-9, time[-1] + 2 * UI, 4 * UI) + offset
        return [(start, 1) for start in starts] + [(start + 2 * UI, -1) for start in starts]

    def rising(moment):
        return rise if later_rise is None or moment < 4.5e-9 else later_rise

    share = 13 / 48
    main_part = sum(sense * ramp(time, moment + (rising(moment) if sense > 0 else fall))
                    for moment, sense in edge_times(0))
    post_part = 1 + sum(-sense * ramp(time, moment + post) for moment, sense in edge_times(UI))
    waves["pad_p"] = 0.45 + 0.8 * (1 - share) * main_part + 0.8 * share * post_part
    waves["supply"] = np.full_like(time, VDD)
    waves["code_n"] = np.where(time < 4.5e-9, 48.0, 60.0)
    waves["code_d"] = np.where(time < 4.5e-9, 13.0, 21.0)
    return time, waves


def test_known_delays_are_read_back():
    time, waves = synthetic()
    report = driver_edges.measure(time, waves, WINDOWS)
    for row in report:
        assert row["rise"] == pytest.approx(0.46e-9, abs=0.3e-12)
        assert row["fall"] == pytest.approx(0.47e-9, abs=0.3e-12)
        assert row["post"] == pytest.approx(0.472e-9, abs=0.3e-12)
        assert row["main"] == pytest.approx(0.465e-9, abs=0.3e-12)
    edge_skew, tap_error, _ = driver_edges.worst(report)
    assert edge_skew == pytest.approx(10e-12, abs=0.5e-12)
    assert tap_error == pytest.approx(7e-12, abs=0.5e-12)


def test_a_late_post_tap_and_a_swapped_edge_are_seen():
    time, waves = synthetic(rise=0.47e-9, fall=0.46e-9, post=0.49e-9)
    report = driver_edges.measure(time, waves, WINDOWS)
    assert report[0]["rise"] > report[0]["fall"]
    edge_skew, tap_error, _ = driver_edges.worst(report)
    assert edge_skew == pytest.approx(10e-12, abs=0.5e-12)
    assert tap_error == pytest.approx(25e-12, abs=0.5e-12)


@pytest.mark.parametrize("first, second", [(0.465e-9, 0.477e-9), (0.477e-9, 0.465e-9)])
def test_the_worst_state_is_taken_in_either_order(first, second):
    time, waves = synthetic(rise=first, fall=0.465e-9, later_rise=second)
    report = driver_edges.measure(time, waves, WINDOWS)
    assert report[0]["rise"] == pytest.approx(first, abs=0.3e-12)
    assert report[1]["rise"] == pytest.approx(second, abs=0.3e-12)
    edge_skew, _, _ = driver_edges.worst(report)
    assert edge_skew == pytest.approx(12e-12, abs=0.5e-12)


def test_common_mode_pairs_pad_p_with_itself_2_ui_on():
    time = np.arange(0, 8e-9, 1e-12)
    period = 4 * UI
    pad = 0.85 + 0.4 * np.sin(2 * np.pi * time / period)
    flat = driver_edges.common_mode(time, pad, 1e-9, 3e-9)
    assert flat.max() - flat.min() == pytest.approx(0, abs=1e-6)
    assert flat.mean() == pytest.approx(0.85, abs=1e-6)
    rippled = driver_edges.common_mode(time, pad + 0.03 * np.sin(4 * np.pi * time / period), 1e-9, 3e-9)
    assert rippled.max() - rippled.min() == pytest.approx(0.06, abs=1e-4)
    with pytest.raises(driver_edges.MeasurementError):
        driver_edges.common_mode(time, pad, 1e-9, 1.5e-9)


def test_a_code_out_of_its_state_fails():
    time, waves = synthetic()
    waves["code_d"] = np.where(time < 6e-9, 13.0, 21.0)
    with pytest.raises(driver_edges.MeasurementError):
        driver_edges.measure(time, waves, WINDOWS)


def test_a_pad_that_never_moves_fails():
    time, waves = synthetic()
    waves["pad_p"] = np.full_like(time, 0.9)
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
