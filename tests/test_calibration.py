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


def test_deck_searches_step_the_right_way():
    # a decision of 1 means the selected node is above VDD/2 (or the trim is too high)
    deck = calibration.sequence_deck("header.spice", "cells.spice", "netlist.spice", 1.8)
    assert deck.count("let step = -1*(2*$first - 1)") == 2
    assert deck.count("let step = 1*(2*$first - 1)") == 1
    assert deck.index("alter vnull_level dc=1") < deck.index("set up = 48") < deck.index("set down = $up")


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
