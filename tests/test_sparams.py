import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sparams  # noqa: E402
from sparams import MeasurementError  # noqa: E402

STEP = 5e-12
POINTS = 8192
WIDTH = 500e-12
EDGE = 20e-12
START = 200e-12


def ramp_through_rc(time, tau):
    time = np.maximum(time, 0.0)
    return time - tau * (1.0 - np.exp(-time / tau))


def trapezoid_through_rc(time, tau):
    first = START - EDGE / 2
    second = START + WIDTH - EDGE / 2
    return (ramp_through_rc(time - first, tau) - ramp_through_rc(time - first - EDGE, tau)
            - ramp_through_rc(time - second, tau) + ramp_through_rc(time - second - EDGE, tau)) / EDGE


def response(transfer_of):
    grid = sparams.frequency_grid(POINTS, STEP)
    spectrum = sparams.trapezoid_spectrum(grid, WIDTH, EDGE, START)
    return sparams.response_from_spectrum(grid, transfer_of(grid), spectrum, POINTS, STEP)


# closed-form cases

def test_rc_lowpass_pulse_matches_closed_form():
    tau = 100e-12
    time, pulse = response(lambda f: 1 / (1 + 2j * np.pi * f * tau))
    exact = trapezoid_through_rc(time, tau)
    assert sparams.pulse_error_pct(time, pulse, time, exact) < 0.5
    assert np.max(pulse) == pytest.approx(1 - np.exp(-WIDTH / tau), abs=0.01)


def test_rc_lowpass_loss_at_corner():
    tau = 100e-12
    corner = 1 / (2 * np.pi * tau)
    frequency = np.logspace(7, 11, 81)
    transfer = 1 / (1 + 1j * frequency / corner)
    assert sparams.loss_db(frequency, transfer, corner) == pytest.approx(3.0103, abs=0.01)
    assert sparams.loss_db(frequency, transfer, 10 * corner) == pytest.approx(20.04, abs=0.05)


def test_pure_delay_shifts_the_pulse():
    delay = 1e-9
    shift = round(delay / STEP)
    time, through = response(lambda f: np.ones_like(f))
    _, delayed = response(lambda f: np.exp(-2j * np.pi * f * delay))
    assert np.max(np.abs(delayed - np.roll(through, shift))) < 1e-9
    assert time[np.argmax(delayed)] == pytest.approx(START + delay + WIDTH / 2, abs=WIDTH / 2)

    # the edges hold only four samples, so the band-limited pulse rings a little
    exact = sparams.trapezoid(time - delay, WIDTH, EDGE, START)
    assert sparams.pulse_error_pct(time, delayed, time, exact) < 3.0


def test_inverted_delay_is_caught():
    delay = 1e-9
    time, pulse = response(lambda f: -np.exp(-2j * np.pi * f * delay))
    exact = sparams.trapezoid(time - delay, WIDTH, EDGE, START)
    assert sparams.pulse_error_pct(time, pulse, time, exact) == pytest.approx(200, abs=2)


def test_gain_of_two_is_caught():
    tau = 100e-12
    time, pulse = response(lambda f: 2 / (1 + 2j * np.pi * f * tau))
    exact = trapezoid_through_rc(time, tau)
    assert sparams.pulse_error_pct(time, pulse, time, exact) == pytest.approx(100, abs=1)
    assert sparams.pulse_error_pct(time, exact, time, pulse) == pytest.approx(50, abs=1)


# mixed mode

def test_sdd21_of_matched_through():
    assert sparams.sdd21(0.25, -0.25, 1.0) == pytest.approx(1.0)
    assert sparams.sdd21(-0.25, 0.25, 1.0) == pytest.approx(-1.0)
    assert sparams.sdd21(0.125, -0.125, 1.0) == pytest.approx(0.5)


def test_loss_outside_sweep_raises():
    frequency = np.array([1e8, 1e9])
    with pytest.raises(MeasurementError):
        sparams.loss_db(frequency, np.ones(2), 2e9)


def test_transfer_off_grid_raises():
    grid = sparams.frequency_grid(POINTS, STEP)[:100] * 1.01
    with pytest.raises(MeasurementError):
        sparams.response_from_spectrum(grid, np.ones(100), np.ones(100), POINTS, STEP)


# files

def test_reads_ac_output():
    path = ROOT / "tests" / "cases" / "wrdata_ac.txt"
    frequency, vectors = sparams.read_wrdata(path, ["v(out_p)", "v(out_n)"], complex_values=True)
    assert frequency.tolist() == [1e6, 2e6]
    assert vectors["v(out_p)"][1] == pytest.approx(0.2 - 0.1j)
    assert vectors["v(out_n)"][0] == pytest.approx(-0.25 + 0.0j)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_empty.txt"])
def test_bad_output_raises(name):
    with pytest.raises(MeasurementError):
        sparams.read_wrdata(ROOT / "tests" / "cases" / name, ["v(out_p)", "v(out_n)"], complex_values=True)


def test_wrong_columns_raise():
    with pytest.raises(MeasurementError):
        sparams.read_wrdata(ROOT / "tests" / "cases" / "wrdata_ac.txt", ["v(out_p)"], complex_values=False)


def test_missing_output_raises(tmp_path):
    with pytest.raises(MeasurementError):
        sparams.read_wrdata(tmp_path / "absent.txt", ["v(out_p)"], complex_values=False)


def test_failing_deck_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 {undefined_value}\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        sparams.run_ngspice(deck, tmp_path)


def test_empty_pulse_raises():
    with pytest.raises(MeasurementError):
        sparams.pulse_error_pct([], [], [0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        sparams.pulse_error_pct([0.0, 1.0], [0.0, 1.0], [0.0, 1.0], [0.0, 0.0])
