import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import driver_sweep  # noqa: E402
import trained_deemphasis as trained  # noqa: E402
from ideal_sides import level as ideal_level  # noqa: E402

FIRST, HOLD, GRID = driver_sweep.FIRST, driver_sweep.HOLD, trained.GRID


def python_map():
    """The table that tb_tap_map would print, from the Python copy of the map."""
    return {(up, down, k): driver_sweep.tap_map(up, down, k)
            for up in range(65) for down in range(65) for k in range(64)}


@pytest.fixture(scope="module")
def table():
    return python_map()


def waves_for(order, level=ideal_level):
    """Codes and pads on a 50 ps grid that hold each state through its slot."""
    time = np.arange(0, FIRST + len(order) * HOLD, GRID)
    index = np.clip(np.floor((time - FIRST) / HOLD + 1).astype(int), 0, len(order) - 1)
    states = np.array(order, dtype=float)[index]
    volts = np.array([level(*state) for state in order])[index]
    waves = {"pad_p": 0.9 + volts / 2, "pad_n": 0.9 - volts / 2,
             "code_up": states[:, 0], "code_down": states[:, 1], "code_d": states[:, 2]}
    return time, waves


def run_rows(code_up, code_down, table, level=ideal_level):
    order = trained.states(trained.code_pairs(code_up, code_down), table)
    time, waves = waves_for(order, level)
    return trained.deemphasis(trained.sample_states(time, waves, order))


def test_pairs_cover_one_unit_either_side_and_move_one_code_a_unit():
    pairs = trained.code_pairs(42, 38)
    assert sorted(pairs) == [(up, down) for up in (41, 42, 43) for down in (37, 38, 39)]
    for (up, down), (next_up, next_down) in zip(pairs, pairs[1:]):
        assert abs(next_up - up) + abs(next_down - down) == 1
    assert (64, 65) not in trained.code_pairs(64, 64) and len(trained.code_pairs(64, 64)) == 4


def test_states_hold_each_landing_after_a_jump(table):
    order = trained.states(trained.code_pairs(50, 47), table)
    assert order[:4] == [(49, 46, 0), (49, 46, 13), (49, 46, 13), (49, 46, 14)]
    for before, after in zip(order, order[1:]):
        if abs(after[2] - before[2]) > 1:
            landing = order.index(after)
            assert order[landing + 1] == after
    assert {state[:2] for state in order} == set(trained.code_pairs(50, 47))


def test_ideal_sides_read_known_deemphasis(table):
    # Known answers of the ideal sides at 42 and 39 on the map's d = 11:
    # 6.818 dB with a last step of 0.894 dB; equal codes of 40 reach 6.936 dB.
    rows = {(row["code_up"], row["code_down"]): row for row in run_rows(42, 38, table)}
    assert rows[42, 39]["last"] == 11
    assert rows[42, 39]["deemphasis_db"] == pytest.approx(6.818, abs=2e-3)
    assert rows[42, 39]["step_db"] == pytest.approx(0.894, abs=2e-3)
    rows = {(row["code_up"], row["code_down"]): row for row in run_rows(41, 41, table)}
    assert rows[40, 40]["deemphasis_db"] == pytest.approx(6.936, abs=2e-3)


def test_a_level_twice_as_large_reads_6_dB(table):
    def halved(code_up, code_down, post):
        return 0.2 if post == driver_sweep.tap_map(code_up, code_down, 63) and post else 0.4

    rows = run_rows(50, 50, table, halved)
    assert all(row["deemphasis_db"] == pytest.approx(6.0206, abs=1e-4) for row in rows)
    assert all(row["step_db"] == pytest.approx(6.0206, abs=1e-4) for row in rows)


def test_worst_is_taken_whichever_pair_comes_first(table):
    order = trained.states(trained.code_pairs(50, 47), table)
    pairs = trained.code_pairs(50, 47)
    for weak_pair in (pairs[0], pairs[-1]):
        def one_weak(code_up, code_down, post):
            shallow = 1.3 if (code_up, code_down) == weak_pair and post else 1.0
            return ideal_level(code_up, code_down, post) * shallow

        time, waves = waves_for(order, one_weak)
        rows = trained.deemphasis(trained.sample_states(time, waves, order))
        least, step = trained.worst(rows)
        weak = next(row for row in rows if (row["code_up"], row["code_down"]) == weak_pair)
        assert least == weak["deemphasis_db"]
        assert least < min(row["deemphasis_db"] for row in rows if row is not weak) - 1
        assert step == max(row["step_db"] for row in rows)


def test_settling_reads_in_the_drift(table):
    order = trained.states(trained.code_pairs(50, 47), table)
    time, waves = waves_for(order)
    assert trained.drift_ppm(trained.sample_states(time, waves, order)) < 1
    moment = FIRST + 5 * HOLD - 2 * GRID
    waves["pad_p"] = np.where(np.abs(time - moment) < GRID / 2, waves["pad_p"] + 0.01, waves["pad_p"])
    assert trained.drift_ppm(trained.sample_states(time, waves, order)) > 1000


def test_codes_out_of_step_fail(table):
    order = trained.states(trained.code_pairs(50, 47), table)
    time, waves = waves_for(order)
    waves["code_down"] = waves["code_up"]
    with pytest.raises(trained.MeasurementError, match="codes"):
        trained.sample_states(time, waves, order)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(trained.MeasurementError):
        trained.read_levels(tmp_path / "absent.txt")
    garbled = tmp_path / "levels.txt"
    garbled.write_text("0 1 2 3\n1e-12 1 2 3\n2e-12 1 2 3\n")
    with pytest.raises(trained.MeasurementError, match="columns"):
        trained.read_levels(garbled)
    garbled.write_text("0 1 2 3 4 5\n1e-12 1 2 x 4 5\n")
    with pytest.raises(trained.MeasurementError):
        trained.read_levels(garbled)
    with pytest.raises(trained.MeasurementError, match="unparsed"):
        trained.read_map(["map 1 2 3", "tb_tap_map.sv:21: $finish called at 5"])
    with pytest.raises(trained.MeasurementError, match="printed"):
        trained.read_map(["map 40 40 63 11"])


def test_a_level_of_the_wrong_sign_fails():
    samples = [((40, 40, 0), 0.4, 0.4), ((40, 40, 10), -0.2, -0.2), ((40, 40, 11), 0.15, 0.15)]
    with pytest.raises(trained.MeasurementError, match="positive"):
        trained.deemphasis(samples)
    with pytest.raises(trained.MeasurementError, match="states"):
        trained.deemphasis(samples[1:])


def test_logic_map_is_read_from_the_rtl(tmp_path):
    table = trained.run_map(tmp_path)
    assert table == python_map()
