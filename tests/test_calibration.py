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


def test_impedance_deck_starts_cold_runs_in_gmin_stepping():
    hot = calibration.impedance_deck("header.spice", "kit.spice", "netlist.spice", 1.8, 49, 45, temp=125)
    cold = calibration.impedance_deck("header.spice", "kit.spice", "netlist.spice", 1.8, 49, 45, temp=-40)
    assert ".option klu noinit" in hot.splitlines()
    assert ".option klu noinit noopiter" in cold.splitlines()


# kit cells for the capture flops
def test_kit_subckts_takes_the_named_cell():
    text = calibration.kit_subckts(CASES / "calibration_kit_cells.spice", ["sky130_fd_sc_hd__inv_1"])
    assert text.splitlines()[0].startswith(".subckt sky130_fd_sc_hd__inv_1 A VGND")
    assert text.splitlines()[-1] == ".ends"
    assert "X0 " in text and "+ l=0.15" in text
    assert "nand2" not in text and "buf_1" not in text


def test_kit_subckts_takes_two_cells_in_any_order():
    names = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"]
    text = calibration.kit_subckts(CASES / "calibration_kit_cells.spice", names)
    assert text.count(".subckt") == 2 and text.count(".ends") == 2


def test_kit_subckts_missing_cell():
    with pytest.raises(calibration.BenchError, match="nokit_cell"):
        calibration.kit_subckts(CASES / "calibration_kit_cells.spice", ["sky130_fd_sc_hd__inv_1", "nokit_cell"])


def test_kit_subckts_unended_cell():
    with pytest.raises(calibration.BenchError, match="no .ends"):
        calibration.kit_subckts(CASES / "calibration_kit_cells_garbled.spice", ["sky130_fd_sc_hd__inv_1"])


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


# aiming a search with the latch's early lean
def leans(lean, growth=2.0):
    """Lean at each early time, growing as regeneration does from lean at the first."""
    return [lean * growth ** step for step in range(len(calibration.EARLY_TIMES))]


def test_lean_zero_known():
    # 30 mV a code at the first time, zero at -8.26
    first, second = (0, leans(30e-3 * 8.26 / 64)), (-1, leans(30e-3 * 7.26 / 64))
    assert calibration.lean_zero(first, second) == pytest.approx(-8.26)
    assert calibration.lean_zero(second, first) == pytest.approx(-8.26)
    assert calibration.predicted_edge(first, second, -32, 31) == -8
    assert calibration.predicted_edge(second, first, -32, 31) == -8


def test_lean_zero_between_the_codes():
    # opposite leans at 49 and 50, zero a quarter of the way up
    first, second = (49, leans(-1e-3)), (50, leans(3e-3))
    assert calibration.lean_zero(first, second) == pytest.approx(49.25)
    assert calibration.lean_zero(second, first) == pytest.approx(49.25)


def test_lean_zero_reads_the_latest_readable_time():
    # late times saturate at 0.9 V and would put the zero at 0
    first = (0, [0.01, 0.1, 0.9, 0.9])
    second = (1, [0.02, 0.2, 0.9, 0.9])
    times = calibration.EARLY_TIMES
    calibration.EARLY_TIMES = times[:4]
    try:
        assert calibration.lean_zero(first, second) == pytest.approx(-1)
    finally:
        calibration.EARLY_TIMES = times


@pytest.mark.parametrize("first, second", [
    ((0, [0.5] * 20), (1, [0.6] * 20)),
    ((0, [1e-4] * 20), (1, [2e-4] * 20)),
])
def test_lean_zero_unreadable(first, second):
    assert calibration.lean_zero(first, second) is None
    assert calibration.predicted_edge(first, second, 1, 63) is None


def test_lean_zero_falling_with_the_code():
    # a lean that shrinks toward the higher code contradicts the decisions
    assert calibration.lean_zero((0, leans(0.02 / 64)), (1, leans(0.01 / 64))) is None


def test_predicted_edge_stays_in_the_range():
    first, second = (2, leans(0.05 / 64)), (3, leans(0.06 / 64))
    assert calibration.lean_zero(first, second) == pytest.approx(-3)
    assert calibration.predicted_edge(first, second, 1, 63) == 1
    assert calibration.predicted_edge((61, leans(-0.06 / 64)), (62, leans(-0.05 / 64)), 1, 63) == 64


@pytest.mark.parametrize("first, second, error", [
    ((0, leans(1e-3)), (0, leans(2e-3)), ValueError),
    ((0, leans(1e-3)), (1, leans(2e-3)[:5]), ValueError),
    ((0, []), (1, []), ValueError),
    ((0, ["nan?"] * 20), (1, leans(2e-3)), ValueError),
])
def test_lean_zero_bad_input(first, second, error):
    with pytest.raises(error):
        calibration.lean_zero(first, second)


class Replica:
    """Comparator on a replica whose latch leans linearly with the code, flipping at trip.

    inverted gives the pull-down's sense, where outp wins below trip. bend
    makes the lean grow faster than the code, so that an aim can miss.
    """

    def __init__(self, source, trip, inverted=False, bend=0.0):
        self.source, self.trip, self.inverted, self.bend = source, trip, inverted, bend
        self.levels, self.asked = {}, []

    def set(self, **levels):
        self.levels.update(levels)

    def decide(self, label):
        code = self.levels[self.source]
        offset = code - self.trip
        lean = 1e-3 * (offset + self.bend * offset ** 3) * (-1 if self.inverted else 1)
        self.asked.append(code)
        return lean > 0, {"early": leans(lean / 64), "level": code}


@pytest.mark.parametrize("trip", [x + 0.5 for x in range(-34, 34)])
@pytest.mark.parametrize("bend", [0.0, 0.05])
def test_null_search_matches_the_logic(trip, bend):
    replica = Replica("trim", trip, bend=bend)
    trim, at_end, _, levels = calibration.search(replica, "trim", (-32, 31), 0, 0, "reversal")
    assert (trim, at_end) == logic_null(lambda code: code > trip)
    assert trim in levels and levels[trim]["level"] == trim
    if bend == 0 and -30 < trip < 30:
        assert len(replica.asked) <= 4


@pytest.mark.parametrize("trip", [x + 0.5 for x in range(0, 65)])
@pytest.mark.parametrize("guess", [32, 49, 5, 60])
@pytest.mark.parametrize("bend", [0.0, 0.05])
def test_pull_up_search_matches_the_logic(trip, guess, bend):
    replica = Replica("up", trip, bend=bend)
    code, at_end, edge, _ = calibration.search(replica, "up", (1, 63), guess, 32, "before")
    assert (code, at_end) == logic_search(lambda step: step > trip, 32, "up")
    assert len(replica.asked) == len(set(replica.asked))
    if 1 < trip < 63:
        assert {edge - 1, edge} <= set(replica.asked)


@pytest.mark.parametrize("trip", [x + 0.5 for x in range(0, 65)])
@pytest.mark.parametrize("guess", [32, 45, 3])
def test_pull_down_search_matches_the_logic(trip, guess):
    # outp wins below trip, where too few pull-down units leave x high
    replica = Replica("down", trip, inverted=True)
    code, at_end, _, _ = calibration.search(replica, "down", (1, 63), guess, 32, "before", inverted=True)
    assert (code, at_end) == logic_search(lambda step: step < trip, 32, "down")


def test_search_with_a_right_guess_costs_two_decisions():
    replica = Replica("up", 49.5)
    assert calibration.search(replica, "up", (1, 63), 50, 32, "before")[:3] == (49, False, 50)
    assert replica.asked == [50, 49]


def test_search_aims_a_far_null():
    # unaimed, the search decides at 0, -1, -3, -7, -15, -11, -9 and -8
    replica = Replica("trim", -8.26)
    assert calibration.search(replica, "trim", (-32, 31), 0, 0, "reversal")[:3] == (-9, False, -8)
    assert replica.asked == [0, -1, -8, -9]


def test_search_without_leans_still_finds_the_edge():
    replica = Replica("trim", -8.26)
    decide = replica.decide
    replica.decide = lambda label: (decide(label)[0], {"early": [0.9] * 20, "level": 0})
    assert calibration.search(replica, "trim", (-32, 31), 0, 0, "reversal")[:2] == (-9, False)
    assert len(replica.asked) == 8


def plain_bisection(flip, steps):
    low, high = 0, 1 << steps
    while high - low > 1:
        middle = (low + high) // 2
        if middle >= flip:
            high = middle
        else:
            low = middle
    return low, high


@pytest.mark.parametrize("flip", range(1, 17))
@pytest.mark.parametrize("aim", [None, -3, 0, 4, 7, 8, 15, 20])
def test_probe_bracket_matches_the_bisection(flip, aim):
    decide, calls = counted(lambda point: point >= flip)
    assert calibration.probe_bracket(decide, 4, aim) == plain_bisection(flip, 4)
    assert 0 not in calls and 16 not in calls
    assert len(calls) == len(set(calls)) <= 6


@pytest.mark.parametrize("flip", range(2, 16))
def test_probe_bracket_right_aim_costs_two_decisions(flip):
    decide, calls = counted(lambda point: point >= flip)
    assert calibration.probe_bracket(decide, 4, flip - 1) == (flip - 1, flip)
    assert calls == [flip - 1, flip]


def test_probe_bracket_without_aim_costs_every_step():
    decide, calls = counted(lambda point: point >= 11)
    assert calibration.probe_bracket(decide, 4) == (10, 11)
    assert calls == [8, 12, 10, 11]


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


def test_halve_ends_on_the_two_codes_around_the_flip():
    assert calibration.halve(lambda code: code >= 37, 0, 64) == (36, 37)
    assert calibration.halve(lambda code: code >= 1, 0, 64) == (0, 1)
    assert calibration.halve(lambda code: code >= 64, 0, 64) == (63, 64)


# failed steps and decisions
@pytest.mark.parametrize("margin, regen, verdict", [
    (1.8, 1.8, (True, False, False)),
    (-1.8, -1.8, (False, False, False)),
    (1.8, 0.3, (True, False, False)),
    (-1.8, -0.3, (False, False, False)),
    (0.4, 1.8, (True, True, False)),
    (-0.4, -1.8, (False, True, False)),
    (1.8, -1.8, (True, False, True)),
    (-1.8, 1.8, (False, False, True)),
])
def test_decision_verdict_known(margin, regen, verdict):
    assert calibration.decision_verdict(margin, regen, 1.8) == verdict


def test_decision_verdict_threshold_is_half_the_supply():
    assert calibration.decision_verdict(0.91, 0.91, 1.8)[1] is False
    assert calibration.decision_verdict(0.89, 0.91, 1.8)[1] is True
    assert calibration.decision_verdict(0.91, 0.05, 1.8)[1] is False
    assert calibration.decision_verdict(-0.89, -1.8, 1.8)[1] is True


@pytest.mark.parametrize("margin, regen", [(math.nan, 1.8), (1.8, math.inf), ("1.8", 1.8), (1.8, None), (True, 1.8)])
def test_decision_verdict_garbled(margin, regen):
    with pytest.raises(calibration.BenchError, match="unreadable"):
        calibration.decision_verdict(margin, regen, 1.8)


CHECKED = ["code_up", "code_down", "trim_code", "decisions", "unresolved_decisions", "latch_disagreements",
           "trim_end", "up_end", "down_end"]


def logged(name):
    return calibration.read_figures((CASES / f"calibration_sequence_{name}.log").read_text(), CHECKED)


def test_sequence_failures_passes_a_good_run():
    assert calibration.sequence_failures(logged("clean")) == []


def test_sequence_failures_range_end():
    assert calibration.sequence_failures(logged("range_end")) == ["the pull-up search ran to code 63, the end of its range"]


def test_sequence_failures_unresolved():
    assert calibration.sequence_failures(logged("unresolved")) == ["1 of 16 decisions were unresolved when read"]


def test_sequence_failures_latch_disagreement():
    assert calibration.sequence_failures(logged("disagreement")) == [
        "the output latch disagreed with the StrongARM in 1 of 16 decisions"]


def test_sequence_failures_the_original_case_has_an_unresolved_decision():
    found = calibration.read_figures((CASES / "calibration_sequence.log").read_text(), CHECKED)
    assert calibration.sequence_failures(found) == ["1 of 16 decisions were unresolved when read"]


@pytest.mark.parametrize("ends, codes, expected", [
    ((0, 1, 0), (-1, 63, 48), ["the pull-up search ran to code 63, the end of its range"]),
    ((0, 0, 1), (-1, 51, 63), ["the pull-down search ran to code 63, the end of its range"]),
    ((0, 1, 0), (-1, 1, 48), ["the pull-up search ran to code 1, the end of its range"]),
    ((0, 0, 1), (-1, 51, 1), ["the pull-down search ran to code 1, the end of its range"]),
    ((1, 0, 0), (-32, 51, 48), ["the comparator null ran to trim -32, the end of its range"]),
    ((1, 0, 0), (31, 51, 48), ["the comparator null ran to trim 31, the end of its range"]),
    ((1, 1, 1), (-32, 1, 63), ["the comparator null ran to trim -32, the end of its range",
                               "the pull-up search ran to code 1, the end of its range",
                               "the pull-down search ran to code 63, the end of its range"]),
])
def test_sequence_failures_names_the_step_that_ended(ends, codes, expected):
    found = logged("clean")
    found.update(zip(("trim_end", "up_end", "down_end"), ends))
    found.update(zip(("trim_code", "code_up", "code_down"), codes))
    assert calibration.sequence_failures(found) == expected


@pytest.mark.parametrize("unresolved, disagreements", [(3, 1), (1, 3)])
def test_sequence_failures_counts_each_kind(unresolved, disagreements):
    found = dict(logged("clean"), unresolved_decisions=unresolved, latch_disagreements=disagreements)
    assert calibration.sequence_failures(found) == [
        f"{unresolved} of 16 decisions were unresolved when read",
        f"the output latch disagreed with the StrongARM in {disagreements} of 16 decisions"]


@pytest.mark.parametrize("name, value", [
    ("up_end", 0.5), ("down_end", 2), ("trim_end", -1), ("unresolved_decisions", 1.5),
    ("latch_disagreements", -1), ("unresolved_decisions", 17), ("decisions", 0), ("decisions", math.nan),
    ("code_down", "48"),
])
def test_sequence_failures_garbled_figure(name, value):
    found = dict(logged("clean"), **{name: value})
    if name == "code_down":
        found["down_end"] = 1
    with pytest.raises(calibration.BenchError, match="unreadable"):
        calibration.sequence_failures(found)


@pytest.mark.parametrize("name", ["trim_end", "up_end", "down_end", "decisions", "unresolved_decisions",
                                  "latch_disagreements"])
def test_sequence_failures_missing_figure(name):
    found = logged("clean")
    del found[name]
    with pytest.raises(calibration.BenchError, match=name):
        calibration.sequence_failures(found)


class Deck:
    """ngspice stand-in for the sequence deck, whose comparator flips at fixed trim and code edges.

    The null's decision is 1 from trim_edge up, the pull-up's from up_edge up,
    and the pull-down's below down_edge. faults scales outp - outn and the
    StrongARM's lean of the decision with that index.
    """

    def __init__(self, trim_edge=-3, up_edge=50, down_edge=47, faults=None):
        self.trim_edge, self.up_edge, self.down_edge = trim_edge, up_edge, down_edge
        self.faults = dict(faults or {})
        self.sources, self.count = {}, 0

    def run(self, commands):
        for command in commands:
            match = re.fullmatch(r"alter (\w+) dc=(\S+)", command)
            if match:
                self.sources[match.group(1)] = float(match.group(2))
        return ""

    def values(self, commands, names):
        self.run(commands)
        if "margin" in names:
            return self.decision(names)
        if "points" in names:
            return {"points": 2, "level0_0": 5e-5, "level0_1": 1e-3, "level1_0": 0.9, "level1_1": 0.9}
        return {"level": 0.9}

    def decision(self, names):
        if self.sources["vnull_level"] > 0.5:
            won = self.sources["vtrim"] >= self.trim_edge
        elif self.sources["vsel_level"] < 0.5:
            won = self.sources["vcode_up"] >= self.up_edge
        else:
            won = self.sources["vcode_down"] < self.down_edge
        margin_scale, regen_scale = self.faults.get(self.count, (1, 1))
        self.count += 1
        swing = 1.8 if won else -1.8
        found = dict.fromkeys(names, 0.0)
        found.update(margin=swing * margin_scale, regen=swing * regen_scale, level=0.9, current=1e-3)
        return found

    def close(self):
        return 0


def sequence_on(deck):
    return calibration.run_sequence(calibration.Sequence(deck, 1.8), 1.8, residual_wanted=False)


def test_run_sequence_good():
    found = sequence_on(Deck())
    assert (found["trim_code"], found["code_up"], found["code_down"]) == (-4, 49, 46)
    assert (found["trim_end"], found["up_end"], found["down_end"]) == (False, False, False)
    assert (found["decisions"], found["null_decisions"]) == (23, 6)
    assert found["unresolved_decisions"] == found["latch_disagreements"] == 0
    assert calibration.sequence_failures(found) == []


@pytest.mark.parametrize("edges, message, other", [
    ({"up_edge": 70}, "the pull-up search ran to code 63,", "pull-down"),
    ({"up_edge": -5}, "the pull-up search ran to code 1,", "pull-down"),
    ({"down_edge": 70}, "the pull-down search ran to code 63,", "pull-up"),
    ({"down_edge": -5}, "the pull-down search ran to code 1,", "pull-up"),
    ({"trim_edge": 40}, "the comparator null ran to trim 31,", "search"),
    ({"trim_edge": -40}, "the comparator null ran to trim -32,", "search"),
])
def test_run_sequence_pinned_step_fails(edges, message, other):
    with pytest.raises(calibration.BenchError) as failure:
        sequence_on(Deck(**edges))
    assert message in str(failure.value)
    assert other not in str(failure.value)


def test_run_sequence_stuck_comparator_fails_every_step():
    # outp always wins, as with a comparator output stuck high
    with pytest.raises(calibration.BenchError) as failure:
        sequence_on(Deck(trim_edge=-99, up_edge=-99, down_edge=99))
    text = str(failure.value)
    assert "null ran to trim -32," in text
    assert "pull-up search ran to code 1," in text
    assert "pull-down search ran to code 63," in text


@pytest.mark.parametrize("faults, message", [
    ({2: (0.2, 1)}, "1 of 23 decisions were unresolved"),
    ({0: (0.3, 1), 20: (0.1, 1)}, "2 of 23 decisions were unresolved"),
    ({3: (1, -1)}, "disagreed with the StrongARM in 1 of 23 decisions"),
])
def test_run_sequence_bad_decision_fails(faults, message):
    with pytest.raises(calibration.BenchError, match=message):
        sequence_on(Deck(faults=faults))


def test_run_sequence_garbled_decision_fails():
    with pytest.raises(calibration.BenchError, match="unreadable"):
        sequence_on(Deck(faults={1: (math.nan, 1)}))


# the bench as signoff runs it, with a stand-in for ngspice
def bench(monkeypatch, tmp_path, deck, pad_currents):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "netlist.spice", "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_TEMP": "125", "PDK_ROOT": tmp_path}.items():
        monkeypatch.setenv(name, str(value))
    for name in ("SIGNOFF_SEED", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(calibration, "kit_subckts", lambda library, names: "")
    monkeypatch.setattr(calibration, "Session", lambda folder, name: deck)
    simulated = []

    def simulate(folder, name, text):
        simulated.append(name)
        return "pad_points = 4\n" + "".join(f"pad_current_{key} = {value}\n" for key, value in pad_currents.items())

    monkeypatch.setattr(calibration, "simulate", simulate)
    return simulated


FIFTY_OHM = {"up_low": (1.8 - 0.875) / 50, "up_high": (1.8 - 0.925) / 50, "down_low": -0.875 / 50, "down_high": -0.925 / 50}


def test_bench_prints_the_impedance_of_a_good_run(monkeypatch, tmp_path, capsys):
    simulated = bench(monkeypatch, tmp_path, Deck(), FIFTY_OHM)
    assert calibration.main([]) == 0
    out = capsys.readouterr().out
    assert simulated == ["impedance"]
    assert re.findall(r"^zout_ohm = (\S+)$", out, re.M) == ["50.000", "50.000"]
    assert "search_range_ends = 0" in out


@pytest.mark.parametrize("deck, message", [
    (Deck(up_edge=70), "the pull-up search ran to code 63, the end of its range"),
    (Deck(down_edge=-5), "the pull-down search ran to code 1, the end of its range"),
    (Deck(faults={4: (0.2, 1)}), "1 of 27 decisions were unresolved when read"),
    (Deck(faults={4: (1, -1)}), "the output latch disagreed with the StrongARM in 1 of 27 decisions"),
])
def test_bench_prints_no_impedance_for_a_failed_run(monkeypatch, tmp_path, capsys, deck, message):
    simulated = bench(monkeypatch, tmp_path, deck, FIFTY_OHM)
    assert calibration.main([]) == 1
    printed = capsys.readouterr()
    assert simulated == []
    assert "zout" not in printed.out
    assert message in printed.err
    assert (tmp_path / "decisions.txt").read_text().count("decision at") == deck.count
