import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import budget  # noqa: E402


def stepped(cursors, samples_per_ui, lead=2, tail=2):
    """Pulse that holds each cursor for a whole UI."""
    values = [0.0] * lead + list(cursors) + [0.0] * tail
    return np.repeat(values, samples_per_ui)


def slow_tail(reverse=False):
    """Rises over one UI and falls over two, at 8 samples a UI."""
    rise = np.arange(0, 8) / 8
    fall = 1 - np.arange(0, 17) / 16
    pulse = np.concatenate([np.zeros(8), rise, fall, np.zeros(16)])
    return pulse[::-1].copy() if reverse else pulse


# peak distortion

def test_worst_case_eye_of_known_cursors():
    height, width, _ = budget.worst_case_eye(stepped([0.1, 1.0, 0.3, -0.1], 4), 4)
    assert height == pytest.approx(1.0)


def test_worst_case_eye_either_order():
    forward, _, _ = budget.worst_case_eye(stepped([0.1, 1.0, 0.3, -0.1], 4), 4)
    backward, _, _ = budget.worst_case_eye(stepped([-0.1, 0.3, 1.0, 0.1], 4), 4)
    assert forward == pytest.approx(backward)


def test_worst_case_eye_width_and_phase():
    # At the peak the post cursor is 0.5. The eye closes 4 samples later
    # on the slow side and 2 samples earlier on the fast side.
    height, width, best = budget.worst_case_eye(slow_tail(), 8)
    assert height == pytest.approx(1.0)
    assert width == pytest.approx(0.75)
    assert best == 16

    height, width, best = budget.worst_case_eye(slow_tail(reverse=True), 8)
    assert height == pytest.approx(1.0)
    assert width == pytest.approx(0.75)
    assert best == len(slow_tail()) - 1 - 16


def test_doubled_pulse_is_not_the_known_eye():
    height, _, _ = budget.worst_case_eye(2 * stepped([0.1, 1.0, 0.3, -0.1], 4), 4)
    assert height == pytest.approx(2.0)
    assert height != pytest.approx(1.0)


def test_closed_eye_is_negative():
    height, width, _ = budget.worst_case_eye(stepped([0.6, 1.0, 0.6], 4), 4)
    assert height == pytest.approx(-0.4)
    assert width == 0.0


# pattern

def test_prbs7_period():
    bits = budget.prbs7()
    assert len(bits) == 127
    assert np.count_nonzero(bits > 0) == 64
    words = {tuple(np.roll(bits, -shift)[:7]) for shift in range(127)}
    assert len(words) == 127


def test_prbs7_eye_meets_worst_case_when_every_pattern_occurs():
    pulse = stepped([0.2, 1.0, 0.3, 0.1], 4)
    height, width, _ = budget.pattern_eye(pulse, 4, budget.prbs7())
    assert height == pytest.approx(0.8)


def test_alternating_pattern_is_better_than_worst_case():
    pulse = stepped([1.0, 0.25, 0.25], 4, lead=0)
    height, _, _ = budget.pattern_eye(pulse, 4, np.array([1, -1] * 8))
    assert height == pytest.approx(2.0)


# taps and choice

def test_deemphasis_of_a_rectangular_pulse():
    shaped = budget.equalize(stepped([1.0], 4, lead=0, tail=3), 16, 4)
    assert shaped[0:4] == pytest.approx([0.75] * 4)
    assert shaped[4:8] == pytest.approx([-0.25] * 4)
    assert budget.deemphasis_db(16) == pytest.approx(6.02, abs=0.01)
    assert budget.deemphasis_db(0) == 0


def test_tap_map_reach():
    assert budget.post_legs(17, 40) == 11
    assert budget.held_everywhere(17)
    assert not budget.held_everywhere(18)


def test_choice_in_both_orders():
    assert budget.choose_k([3, 4, 5], [1.0, 2.0, 1.5]) == 4
    assert budget.choose_k([5, 4, 3], [1.5, 2.0, 1.0]) == 4
    assert budget.choose_k([6, 2], [1.0, 1.0]) == 2


# bad input

def test_empty_input_raises():
    with pytest.raises(ValueError):
        budget.worst_case_eye([], 4)
    with pytest.raises(ValueError):
        budget.pattern_eye([], 4, budget.prbs7())
    with pytest.raises(ValueError):
        budget.choose_k([], [])


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        budget.worst_case_eye([0.0, np.nan, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0], 4)
    with pytest.raises(ValueError):
        budget.pattern_eye(stepped([1.0], 4), 4, np.array([1, 0, -1]))
    with pytest.raises(ValueError):
        budget.worst_case_eye(np.zeros(16), 4)


def test_missing_saved_output_raises(tmp_path):
    with pytest.raises(budget.MeasurementError):
        budget.system_response(saved=tmp_path)
