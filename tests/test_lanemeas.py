"""Known answers for the lane measurements."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lanemeas import (MeasurementError, align_and_compare, centre_phase, count_decisions, crossing_offsets,
                      crossing_settling, crossings, energy_per_bit, eye_opening, periodic_source, prbs7, prbs31,
                      read_decisions, read_wrdata, rise_after_low, run_cost, sample_bits, slot_bits, step_place,
                      string_levels)

UI = 500e-12
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("lane_bench", Path(__file__).resolve().parents[1] / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def nrz(levels, ui=UI, rise=20e-12, delays=None, lead=1):
    """Piecewise-linear NRZ, level k from k * ui, each edge centred on its boundary plus delay."""
    levels = np.asarray(levels, dtype=float)
    delays = np.zeros(levels.size) if delays is None else np.asarray(delays, dtype=float)
    times = [-lead * ui]
    values = [levels[0]]
    for k in range(1, levels.size):
        centre = k * ui + delays[k]
        times += [centre - rise / 2, centre + rise / 2]
        values += [levels[k - 1], levels[k]]
    times.append((levels.size + lead) * ui)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def register_prbs(count, length, tap, seed):
    """Bit-serial shift register, history bit 0 the oldest."""
    history = [(seed >> index) & 1 for index in range(length)]
    bits = []
    for _ in range(count):
        bit = history[-tap] ^ history[-length]
        bits.append(bit)
        history = history[1:] + [bit]
    return bits


# wrdata

PAIRED = """\
 time            v(far_p)-v(far_n) time            i(vdd)
 0.00000000e+00  0.00000000e+00  0.00000000e+00 -1.80000000e-03
 1.00000000e-12  2.50000000e-01  1.00000000e-12 -2.00000000e-03
 2.00000000e-12 -1.25000000e-01  2.00000000e-12 -2.20000000e-03
"""


def test_wrdata_paired_with_header(tmp_path):
    path = tmp_path / "far.txt"
    path.write_text(PAIRED)
    time, columns = read_wrdata(path, ["far", "idd"])
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert columns["far"].tolist() == [0.0, 0.25, -0.125]
    assert columns["idd"].tolist() == [-1.8e-3, -2.0e-3, -2.2e-3]


def test_wrdata_single_scale(tmp_path):
    path = tmp_path / "far.txt"
    path.write_text("0 1 -1\n1e-12 2 -2\n2e-12 3 -3\n")
    time, columns = read_wrdata(path, ["a", "b"])
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert columns["a"].tolist() == [1, 2, 3] and columns["b"].tolist() == [-1, -2, -3]


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    PAIRED.replace(" 2.50000000e-01", " 2.5O000000e-01"),
    PAIRED.replace("-2.20000000e-03", ""),
    PAIRED + " 3e-12 0 3e-12 0 7\n",
    PAIRED.replace(" 2.00000000e-12 -2.20000000e-03", " 2.10000000e-12 -2.20000000e-03"),
    PAIRED.replace(" time ", " tame "),
    PAIRED.replace("-1.25000000e-01", "nan"),
    " 0 0 0 0\n",
], ids=["empty", "blank", "letter", "short", "long", "time scales", "header", "nan", "one line"])
def test_wrdata_garbled_raises(tmp_path, text):
    path = tmp_path / "far.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["far", "idd"])


def test_wrdata_wrong_vector_count_raises(tmp_path):
    path = tmp_path / "far.txt"
    path.write_text(PAIRED)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["far", "idd", "clock"])


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["far"])


# reference sequences

def test_prbs7_known_answer():
    bits = prbs7(254)
    assert "".join(map(str, bits[:28])) == "0000001000001100001010001111"
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    windows = {tuple(np.roll(bits[:127], -k)[:7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs_against_shift_register():
    assert prbs7(300, seed=0x25).tolist() == register_prbs(300, 7, 6, 0x25)
    assert prbs31(3000, seed=0x12345678).tolist() == register_prbs(3000, 31, 28, 0x12345678)
    assert prbs7(300, seed=0x25).tolist() != register_prbs(300, 7, 1, 0x25)


def test_prbs31_known_answer():
    bits = prbs31(64)
    assert bits[:28].sum() == 0 and bits[28:31].tolist() == [1, 1, 1]


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_prbs_bad_seed_raises(seed):
    with pytest.raises(MeasurementError):
        prbs7(10, seed=seed)


# sampling and alignment

def test_sample_bits_recovers_pattern():
    sent = prbs7(60)
    t, v = nrz(np.where(sent, 0.2, -0.2))
    assert np.array_equal(sample_bits(t, v, UI, 0.5, t0=0.0)[:60], sent)
    assert np.array_equal(sample_bits(t, v, UI, 0.5, t0=2 * UI)[:58], sent[2:])


def test_sample_bits_interpolates():
    t = np.array([0.0, 1e-9])
    v = np.array([-0.3, 0.7])
    assert sample_bits(t, v, 1e-9, 0.29).tolist() == [0]
    assert sample_bits(t, v, 1e-9, 0.31).tolist() == [1]
    assert sample_bits(t, v, 0.1e-9, 0.5).tolist() == [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("phase, t0", [(1.0, 0.0), (-0.1, 0.0), (0.5, -1e-9), (0.5, 2e-9)])
def test_sample_bits_bad_arguments_raise(phase, t0):
    with pytest.raises(MeasurementError):
        sample_bits([0.0, 1e-9], [0.0, 1.0], 0.1e-9, phase, t0=t0)


@pytest.mark.parametrize("latency", [3, 40])
def test_align_finds_latency(latency):
    sent = prbs7(200)
    received = np.concatenate([np.ones(latency, dtype=np.uint8), sent])
    assert tuple(align_and_compare(received, sent, 60, 127)) == (0, 127, latency)

    received[latency + np.array([5, 50, 100])] ^= 1
    assert tuple(align_and_compare(received, sent, 60, 127)) == (3, 127, latency)


def test_align_prefers_earliest_of_equal_matches():
    # PRBS7 repeats every 127 bits, so latencies 3 and 130 both match
    sent = prbs7(400)
    received = np.concatenate([np.zeros(3, dtype=np.uint8), sent])
    assert tuple(align_and_compare(received, sent, 140, 127)) == (0, 127, 3)


def test_align_inverted_only_when_asked():
    sent = prbs7(200)
    received = 1 - np.concatenate([np.zeros(7, dtype=np.uint8), sent])
    plain = align_and_compare(received, sent, 20, 127)
    assert not plain.inverted and plain.errors > 40
    either = align_and_compare(received, sent, 20, 127, allow_inverted=True)
    assert (either.errors, either.latency, either.inverted) == (0, 7, True)


def test_align_too_few_bits_raises():
    sent = prbs7(200)
    with pytest.raises(MeasurementError):
        align_and_compare(sent[:150], sent, 30, 127)
    with pytest.raises(MeasurementError):
        align_and_compare(sent, sent[:100], 10, 127)
    with pytest.raises(MeasurementError):
        align_and_compare(sent * 2, sent, 10, 127)


# eye

def test_eye_square_wave():
    bits = prbs7(127)
    t, v = nrz(np.where(bits, 0.15, -0.15))
    eye = eye_opening(t, v, UI, 0.0, bits)
    assert eye.height_mv == pytest.approx(300.0, abs=1e-6)
    assert eye.width_ui == pytest.approx(1.0, abs=1e-9)
    assert eye.phase_ui == pytest.approx(0.5, abs=1e-9)


def test_eye_swapped_bits_closed():
    bits = prbs7(127)
    t, v = nrz(np.where(bits, 0.15, -0.15))
    eye = eye_opening(t, v, UI, 0.0, 1 - bits)
    assert eye.height_mv == pytest.approx(-300.0, abs=1e-6)
    assert eye.width_ui == 0.0


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_eye_picks_worst_group(order):
    # Group one swings +-0.2 V with edges on the boundary, group two +-0.3 V
    # with edges 40 ps late. The split falls where no edge is, so every edge
    # joins equal levels and crosses 0 V at its centre.
    bits = prbs7(140)
    split = 68
    assert bits[split - 1] == bits[split]
    groups = [(0.2, 0.0), (0.3, 40e-12)]
    if order == "large first":
        groups.reverse()
    amplitude = np.where(np.arange(140) < split, groups[0][0], groups[1][0])
    delays = np.where(np.arange(140) < split, groups[0][1], groups[1][1])
    t, v = nrz(np.where(bits, amplitude, -amplitude), delays=delays)
    eye = eye_opening(t, v, UI, 0.0, bits[:139])
    assert eye.height_mv == pytest.approx(400.0, abs=1e-6)
    assert eye.width_ui == pytest.approx(1 - 40e-12 / UI, abs=1e-9)

    # The 0.3 V edges pass 0.2 V 5/6 of the way up, so the flat top runs from
    # there to where the 0.2 V bits start to fall.
    plateau = (30e-12 + 20e-12 * 5 / 6, 490e-12)
    assert eye.phase_ui == pytest.approx(sum(plateau) / 2 / UI, abs=1 / 256)


def rc_response(bits, ui, tau, amplitude, per_ui):
    """Exact single-pole response to +-amplitude NRZ, sampled on and between boundaries."""
    target = np.where(bits, amplitude, -amplitude)
    boundary = np.empty(bits.size + 1)
    boundary[0] = -amplitude
    decay = math.exp(-ui / tau)
    for k, level in enumerate(target):
        boundary[k + 1] = level + (boundary[k] - level) * decay
    s = np.arange(per_ui) / per_ui * ui
    t = (np.arange(bits.size)[:, None] * ui + s).ravel()
    v = (target[:, None] + (boundary[:-1, None] - target[:, None]) * np.exp(-s / tau)).ravel()
    return np.append(t, bits.size * ui), np.append(v, boundary[-1]), boundary


def test_eye_rc_alternating():
    # alternating bits settle to +-A tanh(T / 2 tau) at every boundary
    tau, amplitude = UI / 2, 0.25
    bits = np.tile([1, 0], 40).astype(np.uint8)
    t, v, _ = rc_response(bits, UI, tau, amplitude, 200)
    eye = eye_opening(t, v, UI, 20.5 * UI, bits[20:70])
    assert eye.height_mv == pytest.approx(2e3 * amplitude * math.tanh(UI / (2 * tau)), rel=1e-6)
    assert eye.phase_ui == pytest.approx(0.5, abs=1e-9)
    assert eye.width_ui == pytest.approx(1.0, abs=1e-6)


def test_eye_rc_prbs():
    # An edge from boundary voltage u crosses 0 V tau ln((A + |u|) / A) after
    # its boundary. Bit k is open from the latest crossing at a boundary into
    # a bit to the earliest crossing at a boundary out of one, and the best
    # height falls on the boundary out of it.
    tau, amplitude, first, count = 0.8 * UI, 0.25, 30, 127
    bits = prbs7(200)
    t, v, boundary = rc_response(bits, UI, tau, amplitude, 400)
    ones = [k + 1 for k in range(first, first + count) if bits[k]]
    zeros = [k + 1 for k in range(first, first + count) if not bits[k]]
    height = 1e3 * (boundary[ones].min() - boundary[zeros].max())

    def crossing(k):
        return tau * math.log((amplitude + abs(boundary[k])) / amplitude)

    opening = max(crossing(k) for k in range(first, first + count) if bits[k] != bits[k - 1])
    closing = min(crossing(k) for k in range(first + 1, first + count + 1) if bits[k] != bits[k - 1])
    width = 1 - (opening - closing) / UI
    assert 0.6 < width < 0.8 and 150 < height < 250

    for offset in (0.25, 0.5, 0.75):
        eye = eye_opening(t, v, UI, (first + offset) * UI, bits[first:first + count])
        assert eye.width_ui == pytest.approx(width, abs=1e-5)
        assert eye.height_mv == pytest.approx(height, abs=1e-3)
        assert eye.phase_ui == pytest.approx((1 - offset) % 1, abs=1e-9)


@pytest.mark.parametrize("t0, bits", [
    (-1e-9, prbs7(20)),
    (0.0, prbs7(200)),
    (0.0, np.ones(20, dtype=np.uint8)),
    (0.0, np.array([0, 1, 2] * 5)),
], ids=["early", "late", "no zeros", "not bits"])
def test_eye_bad_window_raises(t0, bits):
    t, v = nrz(np.where(prbs7(100), 0.15, -0.15))
    with pytest.raises(MeasurementError):
        eye_opening(t, v, UI, t0, bits)


# energy

def test_energy_constant_current_both_signs():
    t = np.linspace(0, 60e-9, 7)
    supply = np.full(t.size, -10e-3)
    assert energy_per_bit(t, supply, 1.8, 5e-9, 55e-9, 100, sign=-1) == pytest.approx(9.0, rel=1e-12)
    assert energy_per_bit(t, -supply, 1.8, 5e-9, 55e-9, 100, sign=+1) == pytest.approx(9.0, rel=1e-12)
    with pytest.raises(MeasurementError):
        energy_per_bit(t, supply, 1.8, 5e-9, 55e-9, 100, sign=+1)
    with pytest.raises(MeasurementError):
        energy_per_bit(t, -supply, 1.8, 5e-9, 55e-9, 100, sign=-1)


def test_energy_ramp_window_between_samples():
    slope = -1e6
    t = np.linspace(0, 100e-9, 11)
    start, stop = 13e-9, 91e-9
    expected = -1.8 * slope * (stop ** 2 - start ** 2) / 2 / 128 * 1e12
    assert energy_per_bit(t, slope * t, 1.8, start, stop, 128, sign=-1) == pytest.approx(expected, rel=1e-12)


def test_energy_bad_arguments_raise():
    t = np.linspace(0, 60e-9, 7)
    supply = np.full(t.size, -10e-3)
    for start, stop in ((-1e-9, 50e-9), (10e-9, 61e-9), (30e-9, 20e-9)):
        with pytest.raises(MeasurementError):
            energy_per_bit(t, supply, 1.8, start, stop, 100, sign=-1)
    with pytest.raises(MeasurementError):
        energy_per_bit(t, supply, 1.8, 0.0, 50e-9, 100, sign=0)
    with pytest.raises(TypeError):
        energy_per_bit(t, supply, 1.8, 0.0, 50e-9, 100)


# clocked decisions

def latch_output(decisions, period, resolve, vdd=1.8):
    """Latch that takes each decision resolve after its clock edge and holds it."""
    t, v = nrz(np.concatenate([[0], decisions]) * vdd, ui=period, rise=20e-12,
               delays=np.full(decisions.size + 1, resolve))
    return t, v


def test_crossings_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.8, 1.8, 0.0, 1.8])
    assert crossings(t, v, 0.9).tolist() == [0.5, 3.5]
    assert crossings(t, v, 0.9, rising=False).tolist() == [2.5]


def test_decisions_read_after_resolve():
    period, resolve = 2 * UI, 150e-12
    expected = prbs7(40)
    t, v = latch_output(expected, period, resolve)
    clock_t, clock_v = nrz(np.tile([1.8, 0.0], 41), ui=period / 2, rise=30e-12)
    edges = crossings(clock_t, clock_v, 0.9)
    assert np.allclose(edges, np.arange(1, 41) * period, rtol=0, atol=1e-18)

    assert tuple(count_decisions(t, v, edges, 300e-12, 0.9, expected)) == (0, 40)
    wrong = expected.copy()
    wrong[[3, 17]] ^= 1
    assert count_decisions(t, v, edges, 300e-12, 0.9, wrong) == (2, 40)

    # read before the latch resolves, every decision is the one before
    early = read_decisions(t, v, edges, 50e-12, 0.9)
    assert early[0] == 0 and np.array_equal(early[1:], expected[:-1])


def test_decisions_bad_input_raises():
    period = 2 * UI
    expected = prbs7(10)
    t, v = latch_output(expected, period, 150e-12)
    edges = np.arange(1, 11) * period
    with pytest.raises(MeasurementError):
        count_decisions(t, v, edges, 300e-12, 0.9, expected[:9])
    with pytest.raises(MeasurementError):
        count_decisions(t, v, edges + 5 * period, 300e-12, 0.9, expected)
    with pytest.raises(MeasurementError):
        read_decisions(t, v, [], 300e-12, 0.9)


# scan phase and code step

STEP = UI / 8


def test_centre_phase_known_answer():
    # code 4 samples 0.2 UI before a bit middle, code 5 0.075 UI before and code 6 0.05 UI after
    code, offset = centre_phase(10e-9, 10e-9 + 0.3 * UI, UI, STEP, running=4)
    assert code == 6 and offset == pytest.approx(0.05, abs=1e-9)


def test_centre_phase_follows_the_sampler_delay():
    # a later sampler clock moves the choice to an earlier code
    early, _ = centre_phase(0.0, 0.1 * UI, UI, STEP, running=4)
    late, _ = centre_phase(0.0, 0.4 * UI, UI, STEP, running=4)
    assert (early, late) == (7, 5)
    # the sampler edge and the pad head swapped put it on the other side of the bit
    swapped, _ = centre_phase(0.4 * UI, 0.0, UI, STEP, running=4)
    assert swapped == 3


def test_centre_phase_prefers_lower_of_equal_codes():
    # codes 0 and 8 sit one UI apart, both on a bit middle
    code, offset = centre_phase(0.0, 0.0, UI, STEP, running=4)
    assert code == 0 and offset == pytest.approx(0.0, abs=1e-9)
    code, offset = centre_phase(0.0, 0.0, UI, STEP, running=12)
    assert code == 0


@pytest.mark.parametrize("arguments", [
    (0.0, 0.0, 0.0, STEP, 4),
    (0.0, 0.0, UI, -STEP, 4),
    (0.0, 0.0, UI, STEP, 16),
    (0.0, float("nan"), UI, STEP, 4),
], ids=["zero UI", "negative step", "running code", "nan edge"])
def test_centre_phase_bad_arguments_raise(arguments):
    with pytest.raises(MeasurementError):
        centre_phase(*arguments[:4], running=arguments[4])


def test_slot_bits_takes_the_bit_at_each_instant():
    bits = prbs7(20)
    middle = 3e-9
    instants = middle + np.array([6.0, 6.45, 6.55, 12.2, 0.0]) * UI
    expected, offsets = slot_bits(instants, middle, UI, bits)
    assert expected.tolist() == [bits[6], bits[6], bits[7], bits[12], bits[0]]
    assert offsets == pytest.approx([0.0, 0.45, -0.45, 0.2, 0.0])


def test_slot_bits_late_clock_reads_the_next_bit():
    # instants 0.6 UI after each middle belong to the next bit, as a late sampler clock would
    bits = prbs7(40)
    instants = 1e-9 + (np.arange(0, 30, 2) + 0.6) * UI
    expected, _ = slot_bits(instants, 1e-9, UI, bits)
    assert np.array_equal(expected, bits[np.arange(1, 31, 2)])
    assert not np.array_equal(expected, bits[np.arange(0, 30, 2)])


@pytest.mark.parametrize("instants", [[-0.6 * UI], [19.6 * UI], [], [float("nan")]],
                         ids=["before bit 0", "past the bits", "none", "nan"])
def test_slot_bits_bad_instants_raise(instants):
    with pytest.raises(MeasurementError):
        slot_bits(np.asarray(instants, dtype=float), 0.0, UI, prbs7(20))


def test_step_place_on_and_off_the_word_boundary():
    middle = 20e-9
    boundary = middle - UI / 2 + 64 * UI
    assert step_place(boundary, middle, UI) == (4, 0, pytest.approx(0.0, abs=1e-18))
    word, bit, offset = step_place(boundary + 0.2 * UI, middle, UI)
    assert (word, bit) == (4, 0) and offset == pytest.approx(0.2 * UI)
    word, bit, offset = step_place(boundary - 0.2 * UI, middle, UI)
    assert (word, bit) == (4, 0) and offset == pytest.approx(-0.2 * UI)
    # one UI early lands on bit 15 of word 3, as the fixed step did at ss
    assert step_place(boundary - UI, middle, UI)[:2] == (3, 15)
    assert step_place(boundary + UI, middle, UI)[:2] == (4, 1)


def test_step_place_bad_arguments_raise():
    with pytest.raises(MeasurementError):
        step_place(0.0, 20e-9, UI)
    with pytest.raises(MeasurementError):
        step_place(float("nan"), 20e-9, UI)
    with pytest.raises(MeasurementError):
        step_place(30e-9, 20e-9, 0.0)


# ladder start levels

def string_netlist(*units, cell="ladder"):
    lines = [f".subckt {cell} tap mid vdd vss"]
    for index, (a, b, length, width) in enumerate(units):
        lines.append(f"XR{index} {a} {b} vss sky130_fd_pr__res_high_po_{width}\n+ L={length} mult=1 m=1")
    lines += ["xinv tap vss vss vdd vdd out sky130_fd_sc_hd__inv_1", "C1 mid vss 1p", ".ends"]
    return "\n".join(lines) + "\n"


def test_string_levels_equal_units():
    netlist = string_netlist(("vdd", "t[2]", 4, "5p73"), ("t[2]", "center", 4, "5p73"),
                             ("center", "t[0]", 4, "5p73"), ("t[0]", "vss", 4, "5p73"))
    levels = string_levels(netlist)
    assert levels == pytest.approx({"t[2]": 0.75, "center": 0.5, "t[0]": 0.25}, abs=1e-12)


def test_string_levels_weighs_length_over_width_both_ways():
    # two squares above the node and one below, then the other way round
    high = string_levels(string_netlist(("vdd", "a", 2, "1p00"), ("a", "vss", 1, "1p00")))
    low = string_levels(string_netlist(("vdd", "a", 1, "1p00"), ("a", "vss", 2, "1p00")))
    wide = string_levels(string_netlist(("vdd", "a", 2, "2p00"), ("a", "vss", 1, "1p00")))
    assert high["a"] == pytest.approx(1 / 3, abs=1e-12)
    assert low["a"] == pytest.approx(2 / 3, abs=1e-12)
    assert wide["a"] == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("netlist", [
    "",
    string_netlist(("vdd", "a", 4, "5p73"), ("a", "vss", 4, "5p73"), cell="other"),
    string_netlist(("vdd", "a", 4, "5p73"), ("a", "b", 4, "5p73")),
    string_netlist(("vdd", "a", 4, "5p73"), ("a", "vss", 4, "5p73"), ("c", "d", 4, "5p73")),
    string_netlist(("vdd", "a", 4, "5p73"), ("a", "vss", "x", "5p73")),
    string_netlist(("vdd", "a", 4, "5p73"), ("a", "vss", 4, "wide")),
], ids=["empty", "no ladder", "no vss", "floating pair", "garbled length", "garbled width"])
def test_string_levels_bad_netlist_raises(netlist):
    with pytest.raises(MeasurementError):
        string_levels(netlist)


# run cost

RUSAGE = """Total iterations = 12680
Transient iterations = 12680
Circuit Equations = 37670
Transient timepoints = 3018
Accepted timepoints = 3001
Total analysis time (seconds) = 400.1
"""


def test_run_cost_reads_points_and_iterations():
    assert run_cost("No. of Data Rows : 3001\n" + RUSAGE) == (3018, 12680)


@pytest.mark.parametrize("log", [
    "",
    RUSAGE.replace("Transient timepoints = 3018", ""),
    RUSAGE.replace("Transient iterations = 12680", "Transient iterations = many"),
], ids=["empty", "no points", "garbled iterations"])
def test_run_cost_missing_report_raises(log):
    with pytest.raises(MeasurementError):
        run_cost(log)


# lane bench: the deck's rule values and the stepping code bit

def test_rule_values_from_the_run_log():
    values = lane.rule_values((CASES / "lane_run.log").read_text())
    assert values["centre_code"] == 1 and values["pad_head"] == pytest.approx(23.37e-9)
    assert values["gate_high"] == pytest.approx(28.5e-9) and values["code_step"] == pytest.approx(52.29e-9)


@pytest.mark.parametrize("case", ["lane_run_garbled.log", "lane_run_short.log"])
def test_rule_values_garbled_or_missing_raise(case):
    with pytest.raises(MeasurementError):
        lane.rule_values((CASES / case).read_text())


@pytest.mark.parametrize("code, direction, node, rising", [
    ("up", 1, "up50", True), ("up", -1, "up49", False), ("down", 1, "down47", True), ("down", -1, "down46", False)])
def test_step_node_is_the_bit_that_moves(code, direction, node, rising):
    training = {"code_up": 50, "code_down": 47, "step_code": code, "step_direction": direction}
    assert lane.step_node(training) == (node, rising)
    before = training[f"code_{code}"]
    lines = lane.code_lines(code, before, before + direction)
    edges = [line for line in lines if line.startswith("x")]
    assert edges == [f"x{node}e {'step_rise' if rising else 'step_fall'} {node} vbench vss bench_edge"]


def test_step_node_none_without_a_step():
    assert lane.step_node({"code_up": 50, "code_down": 47, "step_code": None, "step_direction": 0}) is None


# far-end edge timing

def edge_delays(bits, rise_delay, fall_delay):
    """Delay of the edge into each bit, by its direction."""
    bits = np.asarray(bits, dtype=int)
    change = np.concatenate([[0], np.diff(bits)])
    return np.where(change > 0, rise_delay, np.where(change < 0, fall_delay, 0.0))


def test_crossing_offsets_known_delays():
    bits = prbs7(60)
    delays = edge_delays(bits, 30e-12, -20e-12)
    t, v = nrz(2.0 * bits - 1, delays=delays)
    rise_at, rise, fall_at, fall = crossing_offsets(t, v, UI, 0.0, bits)
    assert rise_at.tolist() == (np.flatnonzero(np.diff(bits.astype(int)) == 1) + 1).tolist()
    assert fall_at.tolist() == (np.flatnonzero(np.diff(bits.astype(int)) == -1) + 1).tolist()
    assert rise == pytest.approx(np.full(rise.size, 30e-12), abs=1e-15)
    assert fall == pytest.approx(np.full(fall.size, -20e-12), abs=1e-15)


def test_crossing_offsets_bad_input_raises():
    bits = prbs7(40)
    t, v = nrz(2.0 * bits - 1)
    with pytest.raises(MeasurementError):
        crossing_offsets(t, v, UI, 0.0, np.ones(40))
    with pytest.raises(MeasurementError):
        crossing_offsets(t, v, UI, 10 * UI, bits)
    # a bit flipped inside a run asks for edges the waveform does not have
    inside_run = next(k for k in range(1, bits.size - 1) if bits[k - 1] == bits[k] == bits[k + 1])
    wrong = bits.copy()
    wrong[inside_run] ^= 1
    with pytest.raises(MeasurementError):
        crossing_offsets(t, v, UI, 0.0, wrong)
    with pytest.raises(MeasurementError):
        crossing_offsets(t, np.full(t.size, np.nan), UI, 0.0, bits)


def settling_case(first_rise, first_fall, bits=None):
    """Edges late by first_rise and first_fall in the first third of 128 bits, on time after."""
    bits = prbs7(128) if bits is None else bits
    delays = np.where(np.arange(bits.size) < bits.size / 3, 1.0, 0.0) * edge_delays(bits, first_rise, first_fall)
    t, v = nrz(2.0 * bits - 1, delays=delays)
    return t, v, bits


def on_time_reference(bits, rise=0.0, fall=0.0):
    t, v = nrz(2.0 * bits - 1, delays=edge_delays(bits, rise, fall))
    return crossing_offsets(t, v, UI, 0.0, bits)


def test_crossing_settling_known_start_up():
    t, v, bits = settling_case(45e-12, -39e-12)
    result = crossing_settling(t, v, UI, 0.0, bits, on_time_reference(bits))
    assert result.rise_first_ps == pytest.approx(45.0, abs=0.01)
    assert result.fall_first_ps == pytest.approx(-39.0, abs=0.01)
    assert result.rise_last_ps == pytest.approx(0.0, abs=0.01)
    assert result.fall_last_ps == pytest.approx(0.0, abs=0.01)
    assert result.drift_ps == pytest.approx(45.0, abs=0.01)


@pytest.mark.parametrize("rise, fall, drift", [(3e-12, -8e-12, 8.0), (-8e-12, 3e-12, 8.0)])
def test_crossing_settling_takes_the_larger_direction(rise, fall, drift):
    t, v, bits = settling_case(rise, fall)
    assert crossing_settling(t, v, UI, 0.0, bits, on_time_reference(bits)).drift_ps == pytest.approx(drift, abs=0.01)


def test_crossing_settling_removes_the_reference_pattern():
    # a settled lane with the reference's own pattern timing and a fixed delay reads no drift
    bits = prbs7(128)
    pattern = np.where(np.arange(bits.size) < bits.size / 3, 20e-12, -5e-12)
    changed = edge_delays(bits, 1.0, 1.0) != 0
    t, v = nrz(2.0 * bits - 1, delays=np.where(changed, pattern + 7e-12, 0.0))
    reference_t, reference_v = nrz(2.0 * bits - 1, delays=np.where(changed, pattern, 0.0))
    reference = crossing_offsets(reference_t, reference_v, UI, 0.0, bits)
    result = crossing_settling(t, v, UI, 0.0, bits, reference)
    assert result.drift_ps == pytest.approx(0.0, abs=0.01)
    without = crossing_settling(t, v, UI, 0.0, bits, on_time_reference(bits))
    assert without.drift_ps > 5.0


def test_crossing_settling_bad_reference_raises():
    t, v, bits = settling_case(10e-12, -10e-12)
    reference = on_time_reference(bits)
    with pytest.raises(MeasurementError):
        crossing_settling(t, v, UI, 0.0, bits, reference[:3])
    with pytest.raises(MeasurementError):
        crossing_settling(t, v, UI, 0.0, bits, on_time_reference(prbs7(128, seed=0x3F)))
    with pytest.raises(MeasurementError):
        crossing_settling(t, v, UI, 0.0, bits, (reference[0], np.full(reference[1].size, np.nan), *reference[2:]))
    with pytest.raises(MeasurementError):
        crossing_settling(t, v, UI, 0.0, bits[:5], on_time_reference(bits[:5]))


def test_rise_after_low_finds_the_head_after_the_lead_in():
    lead_in = np.array([1, 0] * 12)
    bits = np.concatenate([lead_in, prbs7(40)])
    t, v = nrz(2.0 * bits - 1)
    head = lead_in.size + int(np.argmax(prbs7(40)))
    assert rise_after_low(t, v, 0.0, 4 * UI) == pytest.approx(head * UI, abs=1e-15)

    # a low that starts before t_from is not counted from there
    assert rise_after_low(t, v, (head - 3) * UI, 2 * UI) > head * UI


def test_rise_after_low_none_raises():
    t, v = nrz(2.0 * np.array([1, 0] * 20) - 1)
    with pytest.raises(MeasurementError):
        rise_after_low(t, v, 0.0, 4 * UI)
    with pytest.raises(MeasurementError):
        rise_after_low(t, v, t[-1] + UI, 4 * UI)


# lane bench: replica currents from its run

def test_replica_currents_from_the_log():
    currents = lane.replica_currents((CASES / "lane_replica.log").read_text())
    assert currents == {"zq": pytest.approx(1.17185e-3), "pair": pytest.approx(1.15831e-3)}


@pytest.mark.parametrize("text", [
    "",
    "replica branch zq = 0.00117185\n",
    "replica branch zq = 0.00117185\nreplica branch pair = lots\n",
    "replica branch zq = -0.00117185\nreplica branch pair = 0.00115831\n",
    "replica branch zq = 0.00117185\nreplica branch zq = 0.00117185\nreplica branch pair = 0.00115831\n",
], ids=["empty", "one branch", "garbled", "negative", "twice"])
def test_replica_currents_missing_or_garbled_raise(text):
    with pytest.raises(MeasurementError):
        lane.replica_currents(text)


def test_periodic_source_repeats_one_period_from_its_start():
    t = np.linspace(0, 10e-9, 10001)
    v = t / 1e-9
    times, values = periodic_source(t, v, 2e-9, 3e-9, 3, 10e-12)
    assert times[-1] == pytest.approx(9e-9)
    assert values.size == times.size == 901
    assert values[0] == pytest.approx(2.0)
    assert values[299] == pytest.approx(4.99)
    assert values[300] == pytest.approx(2.0)
    assert values[450] == pytest.approx(3.5)
    assert values[-1] == pytest.approx(2.0)


@pytest.mark.parametrize("start, period, step", [(-1e-9, 3e-9, 10e-12), (8e-9, 3e-9, 10e-12),
                                                 (2e-9, 3e-9, 7e-12), (2e-9, 0.0, 10e-12)])
def test_periodic_source_bad_window_raises(start, period, step):
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        periodic_source(t, np.sin(t / 1e-9), start, period, 2, step)


def test_periodic_source_garbled_waveform_raises():
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(t / 1e-9)
    v[500] = np.nan
    with pytest.raises(MeasurementError):
        periodic_source(t, v, 2e-9, 3e-9, 2, 10e-12)
