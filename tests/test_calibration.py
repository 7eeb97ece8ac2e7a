import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("calibration", ROOT / "benches" / "calibration.py")
calibration = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibration)

SEQUENCE = ["code_up", "code_down", "trim_code", "residual_offset_mv", "decisions"]


# trim code bits
@pytest.mark.parametrize("code, bits", [
    (0, [0, 0, 0, 0, 0, 0]),
    (5, [1, 0, 1, 0, 0, 0]),
    (31, [1, 1, 1, 1, 1, 0]),
    (-1, [1, 1, 1, 1, 1, 1]),
    (-32, [0, 0, 0, 0, 0, 1]),
    (-6, [0, 1, 0, 1, 1, 1]),
])
def test_trim_bits_twos_complement(code, bits):
    assert calibration.trim_bits(code) == bits


@pytest.mark.parametrize("code", [-33, 32])
def test_trim_bits_out_of_range(code):
    with pytest.raises(ValueError):
        calibration.trim_bits(code)


def test_trim_bits_rejects_fraction():
    with pytest.raises(TypeError):
        calibration.trim_bits(1.5)


def test_deck_trim_sources_match_the_code():
    # evaluate the deck's bit sources as ngspice would, for every code
    deck = calibration.sequence_deck("header.spice", "cells.spice", "netlist.spice", 1.8)
    sources = {}
    for line in deck.splitlines():
        match = re.match(r"btrim(\d) \S+ 0 v = \((.*)\) > 0\.5 \? \{vdd\} : 0$", line)
        if match:
            sources[int(match.group(1))] = match.group(2)
    assert sorted(sources) == list(range(6))
    for code in range(-32, 32):
        levels = [eval(sources[bit].replace("v(trim)", str(code)), {"floor": math.floor}) for bit in range(6)]
        assert [int(level > 0.5) for level in levels] == calibration.trim_bits(code)


def test_deck_runs_the_decisions_accurately():
    deck = calibration.sequence_deck("header.spice", "cells.spice", "netlist.spice", 1.8)
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [".option " + calibration.DECISION_OPTIONS]
    assert "trtol=3" in options[0]
    assert "noopiter" not in options[0]
    cold = calibration.sequence_deck("header.spice", "cells.spice", "netlist.spice", 1.8, temp=-40)
    assert [line for line in cold.splitlines() if line.startswith(".option")][0].endswith(" noopiter")
    assert ".control" not in deck
    assert "pulse(0 {vdd} 0 50p" in deck


# searches, against the logic's own walk
REVERSALS = 4


def logic_search(above, start, pull, low=1, high=63):
    """The bring-up search of impedance_cal one decision a code, as its always_ff block runs it."""
    code, first, last_move_down, reversals = start, True, None, 0
    for _ in range(1000):
        decision = above(code)
        move_down = decision if pull == "up" else not decision
        reversal = not first and move_down != last_move_down
        if reversal and reversals == REVERSALS - 1:
            return code, False
        reversals += reversal
        first, last_move_down = False, move_down
        rising = not decision if pull == "up" else decision
        if (not rising and code == low) or (rising and code == high):
            return code, True
        code += 1 if rising else -1
    raise AssertionError("walk did not end")


def logic_null(above, low=-32, high=31):
    """The comparator null of impedance_cal, one majority a trim point."""
    trim, reference = 0, None
    for _ in range(1000):
        majority = above(trim)
        if reference is None:
            reference = majority
        elif majority != reference:
            return trim, False
        elif trim in (low, high):
            return trim, True
        trim += -1 if reference else 1
    raise AssertionError("null did not end")


def counted(decide):
    calls = []

    def wrapped(code):
        calls.append(code)
        return decide(code)
    return wrapped, calls


@pytest.mark.parametrize("turn", range(0, 66))
@pytest.mark.parametrize("guess", [0, -1, 1, 5, -9, 40])
def test_pull_up_matches_the_logic(turn, guess):
    # above from code turn on: more legs pull x higher
    above = lambda code: code >= turn  # noqa: E731
    expected = logic_search(above, 32, "up")
    edge, _ = calibration.find_edge(above, 1, 63, turn + guess)
    assert calibration.logic_code(edge, 32, 1, 63, "before") == expected


@pytest.mark.parametrize("turn", range(0, 66))
@pytest.mark.parametrize("guess", [0, -1, 1, 7, -20])
def test_pull_down_matches_the_logic(turn, guess):
    # above below code turn: too few pull-down legs leave x high
    above = lambda code: code < turn  # noqa: E731
    expected = logic_search(above, 32, "down")
    edge, _ = calibration.find_edge(lambda code: not above(code), 1, 63, turn + guess)
    assert calibration.logic_code(edge, 32, 1, 63, "before") == expected


@pytest.mark.parametrize("turn", range(-34, 35))
def test_null_matches_the_logic(turn):
    above = lambda trim: trim >= turn  # noqa: E731
    expected = logic_null(above)
    edge, _ = calibration.find_edge(above, -32, 31, 0)
    assert calibration.logic_code(edge, 0, -32, 31, "reversal") == expected


def test_known_pull_up_codes():
    # flip between 49 and 50: the walk from 32 turns at 50 and keeps 49
    edge, _ = calibration.find_edge(lambda code: code >= 50, 1, 63, 50)
    assert edge == 50
    assert calibration.logic_code(edge, 32, 1, 63, "before") == (49, False)
    # the same flip below the start keeps 50
    assert calibration.logic_code(20, 32, 1, 63, "before") == (20, False)
    assert calibration.logic_code(20, 32, 1, 63, "reversal") == (19, False)


def test_a_guess_next_to_the_edge_costs_two_decisions():
    for guess in (50, 49):
        decide, calls = counted(lambda code: code >= 50)
        assert calibration.find_edge(decide, 1, 63, guess) == (50, 2)
        assert sorted(calls) == [49, 50]


def test_a_far_guess_still_finds_the_edge():
    decide, calls = counted(lambda code: code >= 57)
    edge, count = calibration.find_edge(decide, 1, 63, 33)
    assert edge == 57
    assert count == len(set(calls)) <= 9


def test_edge_past_the_range():
    assert calibration.find_edge(lambda code: False, 1, 63, 32)[0] == 64
    assert calibration.find_edge(lambda code: True, 1, 63, 32)[0] == 1
    assert calibration.logic_code(64, 32, 1, 63, "before") == (63, True)
    assert calibration.logic_code(1, 32, 1, 63, "before") == (1, True)


@pytest.mark.parametrize("edge, start, keep", [(70, 32, "before"), (0, 32, "before"), (40, 64, "before"), (40, 32, "middle")])
def test_logic_code_rejects_bad_input(edge, start, keep):
    with pytest.raises(ValueError):
        calibration.logic_code(edge, start, 1, 63, keep)


# ngspice session
def divider(tmp_path):
    (tmp_path / "divider.sp").write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.end\n")
    return calibration.Session(tmp_path, "divider")


def test_session_reads_a_known_level(tmp_path):
    session = divider(tmp_path)
    try:
        assert session.values(["op", "let level = v(b)"], ["level"]) == {"level": pytest.approx(0.75)}
        session.run(["alter v1 dc=2"])
        assert session.values(["op", "let level = v(b)"], ["level"]) == {"level": pytest.approx(1.5)}
    finally:
        assert session.close() == 0


@pytest.mark.parametrize("commands", [["alter nosuch dc=1"], ["let level = v(nonode)"], ["tran 1n"]])
def test_session_fails_on_an_ngspice_error(tmp_path, commands):
    session = divider(tmp_path)
    try:
        with pytest.raises(calibration.BenchError):
            session.run(commands)
    finally:
        session.close()


def test_session_fails_on_a_missing_deck(tmp_path):
    session = calibration.Session(tmp_path, "missing")
    try:
        with pytest.raises(calibration.BenchError):
            session.run(["op"])
    finally:
        session.close()


# figures from an ngspice log
def test_read_figures_known_values():
    found = calibration.read_figures((CASES / "calibration_sequence.log").read_text(), SEQUENCE)
    assert found == {"code_up": 51, "code_down": 48, "trim_code": -1, "residual_offset_mv": 1.52344, "decisions": 16}


def test_read_figures_keeps_the_last_value():
    found = calibration.read_figures("code_up = 40\ncode_up = 52\n", ["code_up"])
    assert found["code_up"] == 52


def test_read_figures_missing_name():
    with pytest.raises(calibration.BenchError, match="code_down"):
        calibration.read_figures((CASES / "calibration_sequence_short.log").read_text(), SEQUENCE)


def test_read_figures_garbled_value():
    with pytest.raises(calibration.BenchError, match="unreadable"):
        calibration.read_figures((CASES / "calibration_sequence_garbled.log").read_text(), SEQUENCE)


def test_check_log_passes_a_clean_run():
    calibration.check_log((CASES / "calibration_sequence.log").read_text())


def test_check_log_catches_a_missing_vector():
    with pytest.raises(calibration.BenchError, match="not available"):
        calibration.check_log((CASES / "calibration_sequence_error.log").read_text())


def test_check_log_needs_an_analysis():
    with pytest.raises(calibration.BenchError, match="no analysis"):
        calibration.check_log("code_up = 51\n")


# impedance from two pad levels
def pull_up(ohm, level, supply=1.8):
    return (supply - level) / ohm


def test_impedance_pull_up_known():
    levels = (0.875, 0.925)
    currents = tuple(pull_up(50, level) for level in levels)
    assert calibration.impedance(levels, currents, "up") == pytest.approx(50)


def test_impedance_pull_down_known():
    levels = (0.875, 0.925)
    currents = tuple(-level / 25 for level in levels)
    assert calibration.impedance(levels, currents, "down") == pytest.approx(25)


def test_impedance_swapped_currents_fail():
    levels = (0.875, 0.925)
    currents = tuple(pull_up(50, level) for level in levels)
    with pytest.raises(ValueError):
        calibration.impedance(levels, currents[::-1], "up")


def test_impedance_wrong_sign_fails():
    levels = (0.875, 0.925)
    currents = tuple(pull_up(50, level) for level in levels)
    with pytest.raises(ValueError):
        calibration.impedance(levels, currents, "down")


@pytest.mark.parametrize("levels, currents, pull", [
    ((0.925, 0.875), (0.0175, 0.0185), "up"),
    ((0.875, 0.925), (0.018, 0.018), "up"),
    ((0.875, 0.925), (0.0185, 0.0175), "sideways"),
])
def test_impedance_bad_input(levels, currents, pull):
    with pytest.raises(ValueError):
        calibration.impedance(levels, currents, pull)
