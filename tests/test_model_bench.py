import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TEMPERATURES = bench.TEMPERATURES
SUPPLIES = bench.SUPPLIES


def product_table(base=4e-4, t1=-5e-4, t2=2e-6, s1=0.3, s2=-0.5):
    fit = {"base": base, "t1": t1, "t2": t2, "s1": s1, "s2": s2}
    return {(t, v): bench.drift(fit, t, v) for t in TEMPERATURES for v in SUPPLIES}


# temperature and supply fit
def test_quadratic_coefficients_known():
    points = [(t, 2.0 * (1 + 0.01 * (t - 25) + 2e-4 * (t - 25) ** 2)) for t in (125, -40, 25)]
    a1, a2 = bench.quadratic_coefficients(points, 25)
    assert a1 == pytest.approx(0.01, rel=1e-9)
    assert a2 == pytest.approx(2e-4, rel=1e-9)


def test_quadratic_coefficients_need_the_reference():
    with pytest.raises(bench.MeasurementError):
        bench.quadratic_coefficients([(-40, 1.0), (0, 1.1), (125, 1.2)], 25)
    with pytest.raises(bench.MeasurementError):
        bench.quadratic_coefficients([(25, 1.0), (25, 1.1), (125, 1.2)], 25)


def test_fit_drift_recovers_a_product():
    fit, error = bench.fit_drift(product_table())
    assert fit["base"] == pytest.approx(4e-4)
    assert fit["t1"] == pytest.approx(-5e-4, rel=1e-6)
    assert fit["t2"] == pytest.approx(2e-6, rel=1e-6)
    assert fit["s1"] == pytest.approx(0.3, rel=1e-6)
    assert fit["s2"] == pytest.approx(-0.5, rel=1e-6)
    assert error < 1e-9


@pytest.mark.parametrize("first, second", [((125.0, 1.71), (-40.0, 1.89)), ((-40.0, 1.89), (125.0, 1.71))])
def test_fit_drift_reports_the_worst_cross_term(first, second):
    table = product_table()
    table[first] *= 1.02
    table[second] *= 0.995
    _, error = bench.fit_drift(table)
    assert error == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-6)


@pytest.mark.parametrize("change", ["drop", "negative"])
def test_fit_drift_rejects_bad_tables(change):
    table = product_table()
    if change == "drop":
        del table[(-40.0, 1.89)]
    else:
        table[(-40.0, 1.89)] = -1e-4
    with pytest.raises(bench.MeasurementError):
        bench.fit_drift(table)


# DC points
def test_parse_points_reads_nine():
    rows = bench.parse_points((CASES / "model_points.txt").read_text())
    assert len(rows) == 9
    assert rows[(-40.0, 1.71)] == pytest.approx([0.000416653, 0.000434538, 2.53532e-05, 2.75027e-05])
    assert rows[(125.0, 1.89)][3] == pytest.approx(2.51e-05)


@pytest.mark.parametrize("name", ["model_points_garbled.txt", "model_points_short.txt"])
def test_parse_points_rejects(name):
    with pytest.raises(bench.MeasurementError):
        bench.parse_points((CASES / name).read_text())


def test_parse_points_rejects_a_repeat():
    text = (CASES / "model_points.txt").read_text()
    first = next(line for line in text.splitlines() if line.startswith("point"))
    with pytest.raises(bench.MeasurementError):
        bench.parse_points(text + first + "\n")


# line levels, by hand: 40 legs of 4e-4 S up (62.5 ohm), 50 legs of 5e-4 S down (40 ohm)
def test_side_levels_by_hand():
    high = bench.side_levels(40, 50, 4e-4, 5e-4, 1, 1.8, 20)
    low = bench.side_levels(40, 50, 4e-4, 5e-4, 0, 1.8, 20)
    current = 1.8 / (62.5 + 40 + 20 + 100)
    assert high["far"] == pytest.approx(100 * current)
    assert high["pad_p"] == pytest.approx(1.8 - 62.5 * current)
    assert high["pad_n"] == pytest.approx(40 * current)
    assert low["far"] == pytest.approx(-100 * current)
    assert low["pad_p"] == pytest.approx(40 * current)
    assert low["pad_n"] == pytest.approx(1.8 - 62.5 * current)


def test_channel_resistance_round_trip():
    low = bench.side_levels(48, 46, 4.1e-4, 4.3e-4, 0, 1.8, 12.3)
    assert bench.channel_resistance(low["far"], 48, 46, 4.1e-4, 4.3e-4, 1.8) == pytest.approx(12.3)
    with pytest.raises(bench.MeasurementError):
        bench.channel_resistance(-low["far"], 48, 46, 4.1e-4, 4.3e-4, 1.8)


# pulse sampling and tail
def test_sample_pulse_interpolates_and_checks_the_span():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 1.0, 3.0])
    assert bench.sample_pulse(time, wave, 0.5e-9, 3, 0.5e-9) == pytest.approx([0.5, 1.0, 2.0])
    with pytest.raises(bench.MeasurementError):
        bench.sample_pulse(time, wave, 0.5e-9, 5, 0.5e-9)


def test_extend_tail_keeps_unit_gain():
    # 0.6 in the first UI, then a tail falling by 0.8 a UI over 7 UI
    per_ui = [0.6] + [0.1 * 0.8 ** k for k in range(7)]
    pulse = np.repeat(per_ui, bench.SAMPLES_PER_UI)
    whole, share, constant = bench.extend_tail(pulse, 40)
    assert share == pytest.approx(sum(per_ui))
    assert whole.size == 40 * bench.SAMPLES_PER_UI
    assert whole.sum() / bench.SAMPLES_PER_UI == pytest.approx(1.0)
    missing = 1 - share
    start = per_ui[-1]
    assert constant == pytest.approx(-1 / math.log(missing / (start + missing)), rel=1e-9)
    # the window itself is kept, up to the last scaling of the truncated tail
    assert whole[0] == pytest.approx(0.6, rel=0.02)


def test_extend_tail_negative_tail():
    per_ui = [1.2, -0.02, -0.02, -0.02]
    pulse = np.repeat(per_ui, bench.SAMPLES_PER_UI)
    whole, share, _ = bench.extend_tail(pulse, 200)
    assert share == pytest.approx(1.14)
    tail = whole[4 * bench.SAMPLES_PER_UI:]
    assert np.all(tail <= 0)
    assert whole.sum() / bench.SAMPLES_PER_UI == pytest.approx(1.0)


@pytest.mark.parametrize("size", [40, 3 * 16])
def test_extend_tail_rejects_short_or_ragged(size):
    with pytest.raises(bench.MeasurementError):
        bench.extend_tail(np.ones(size) / 16, 40)


# jitter
def sine_ties(frequency, amplitude_ps, bits=400000):
    edges = np.arange(0, bits, 2)
    return edges, amplitude_ps * np.sin(2 * np.pi * frequency * edges * bench.UI)


def test_high_pass_passes_fast_jitter():
    edges, errors = sine_ties(40e6, 5.0)
    filtered = bench.high_pass(edges, errors, 1.2e6)
    settled = filtered[edges > 100000]
    assert settled.max() - settled.min() == pytest.approx(10.0, rel=0.02)


def test_high_pass_rejects_slow_wander():
    edges, errors = sine_ties(120e3, 5.0, bits=4000000)
    filtered = bench.high_pass(edges, errors, 1.2e6)
    settled = filtered[edges > 1000000]
    # first order: |H| = f / sqrt(f^2 + fc^2) at a tenth of the corner
    assert settled.max() - settled.min() == pytest.approx(10.0 * 0.1 / math.sqrt(1.01), rel=0.03)


def test_high_pass_step_decays_with_the_corner():
    edges = np.arange(0, 20000)
    errors = np.where(edges >= 1000, 1.0, 0.0)
    filtered = bench.high_pass(edges, errors, 1.2e6)
    tau_ui = 1 / (2 * math.pi * 1.2e6) / bench.UI
    after = int(round(tau_ui))
    assert filtered[1000] == pytest.approx(1.0, rel=0.01)
    assert filtered[1000 + after] == pytest.approx(math.exp(-1), rel=0.02)


def test_high_pass_rejects_disorder():
    with pytest.raises(bench.MeasurementError):
        bench.high_pass([0, 4, 2], [0.0, 1.0, 2.0], 1.2e6)
    with pytest.raises(bench.MeasurementError):
        bench.high_pass([0], [1.0], 1.2e6)


def test_q_factor_at_1e_12():
    assert bench.q_factor(1e-12) == pytest.approx(7.034, abs=2e-3)


def test_total_jitter_of_the_budget():
    # 28.1 ps of random jitter, 10 of ripple, 5 of duty cycle, 5 of serializer, 3 from the model
    assert bench.total_jitter(3.0, 2.0, 10.0, 5.0, 5.0) == pytest.approx(51.14, abs=0.02)
    assert bench.total_jitter(0.0, 4.0, 0.0, 0.0, 0.0) == pytest.approx(56.27, abs=0.02)


def test_read_ties(tmp_path):
    path = tmp_path / "ties.txt"
    path.write_text("# bit tie_ps\n3 1.5\n5 -2.0\n")
    edges, errors = bench.read_ties(path)
    assert edges.tolist() == [3, 5]
    assert errors.tolist() == [1.5, -2.0]


@pytest.mark.parametrize("text", ["", "# bit tie_ps\n3 1.5\n", "3 1.5\n5 x\n", "3 1.5 2\n5 1\n"])
def test_read_ties_rejects(tmp_path, text):
    path = tmp_path / "ties.txt"
    path.write_text(text)
    with pytest.raises(bench.MeasurementError):
        bench.read_ties(path)


# figures from the drift bench
def test_parse_figures():
    text = "noise\ndrift_prbs31_errors = 0\ndrift_zout_lowest_ohm = 47.25\n"
    assert bench.parse_figures(text, ["drift_prbs31_errors", "drift_zout_lowest_ohm"]) == {
        "drift_prbs31_errors": 0.0, "drift_zout_lowest_ohm": 47.25}


@pytest.mark.parametrize("text", ["drift_prbs31_errors = 0\n", "drift_prbs31_errors = 0\ndrift_prbs31_errors = 1\nbits = 2\n",
                                  "drift_prbs31_errors = zero\nbits = 2\n"])
def test_parse_figures_rejects(text):
    with pytest.raises(bench.MeasurementError):
        bench.parse_figures(text, ["drift_prbs31_errors", "bits"])


def test_read_pulse_rejects_a_wrong_header(tmp_path):
    path = tmp_path / "pulse.dat"
    path.write_text("time v(far_p) v(far_n)\n" + "0 0 0\n" * 20)
    with pytest.raises(bench.MeasurementError):
        bench.read_pulse(path)
    with pytest.raises(bench.MeasurementError):
        bench.read_pulse(tmp_path / "missing.dat")


# model against lane on eye height
@pytest.mark.parametrize("model, lane, error", [(300.0, 250.0, 20.0), (250.0, 300.0, 100 * 50 / 300),
                                                (323.3, 323.3, 0.0)])
def test_eye_height_model_error_pct(model, lane, error):
    assert bench.eye_height_model_error_pct(model, lane) == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("model, lane", [("abc", 300.0), (300.0, None), (float("nan"), 300.0), (300.0, 0.0),
                                         (300.0, -12.0), (True, 300.0)])
def test_eye_height_model_error_pct_rejects(model, lane):
    with pytest.raises(bench.MeasurementError):
        bench.eye_height_model_error_pct(model, lane)


# scan results as the logic reports them
@pytest.mark.parametrize("value, codes", [(0x00A4, (18, -17)), (0x7893, (8, -10)), (0x00A3, (17, -17)),
                                          (0x7088, (2, -5)), (0x0000, None)])
def test_decode_scan_result(value, codes):
    assert bench.decode_scan_result(value) == codes


@pytest.mark.parametrize("value", [0x38A4, 0x40A4, 1 << 16, -1])
def test_decode_scan_result_rejects(value):
    with pytest.raises(bench.MeasurementError):
        bench.decode_scan_result(value)


def test_parse_scan():
    scan = bench.parse_scan((CASES / "model_scan.txt").read_text(), 1.71)
    assert scan["phases"][5] == (17, -17)
    assert scan["phases"][9] == (7, -9)
    assert (scan["trim_upper"], scan["trim_lower"]) == (3, -2)
    upper, lower = scan["levels"][5]
    assert upper == pytest.approx(2 * 17 * 1.71 / 304 * 1e3)
    assert lower == pytest.approx(-2 * 17 * 1.71 / 304 * 1e3)
    assert scan["points"][-1] == {"phase": 5, "code": -18, "tap": 40, "errors": 3, "ones": 34, "decisions": 64,
                                  "level_mv": pytest.approx(-2 * 18 * 1.71 / 304 * 1e3)}


@pytest.mark.parametrize("name", ["model_scan_short.txt", "model_scan_garbled.txt"])
def test_parse_scan_rejects(name):
    with pytest.raises(bench.MeasurementError):
        bench.parse_scan((CASES / name).read_text(), 1.71)


def test_parse_scan_rejects_an_unfinished_phase():
    text = (CASES / "model_scan.txt").read_text().replace("scan_phase 3 1 0 163", "scan_phase 3 0 0 163")
    with pytest.raises(bench.MeasurementError):
        bench.parse_scan(text, 1.71)


# lane pattern on the model
def lane_wave(path, amplitude=0.1, delay=37, step_word=4, start_slot=40, slots=260, broken_phases=(),
              rising_late=0):
    """Far end +-amplitude on the bits sent, delay samples late, with jumps between samples.

    The pad carries the bits with no delay. Zero bits precede the sequence from
    start_slot, and the up code steps at the start of word step_word. Far-end
    samples in broken_phases of one bit in the first period sit at 0 V, and
    rising edges come rising_late samples after the falling ones.
    """
    per = bench.SAMPLES_PER_UI
    bits = np.zeros(slots, dtype=int)
    bits[start_slot:] = bench.lanemeas.prbs7(slots - start_slot)
    samples = np.arange(slots * per)
    level = np.where(np.repeat(bits, per) > 0, amplitude, -amplitude)
    far = np.concatenate([np.full(delay, -amplitude), level[:level.size - delay]])
    rising = np.flatnonzero((far[1:] > 0) & (far[:-1] < 0)) + 1
    for late in range(rising_late):
        far[rising + late] = -amplitude
    for phase in broken_phases:
        far[(start_slot + 20) * per + delay + phase] = 0.0
    up = np.where(samples >= (start_slot + 16 * step_word) * per, 51, 50)
    rows = [f"{1000 * per + sample} {far[sample]:.7f} {0.9 + level[sample]:.7f} {0.9 - level[sample]:.7f}"
            f" {up[sample]} 48 13 {bits[sample // per]}" for sample in samples]
    path.write_text("# sample far_v pad_p_v pad_n_v code_up code_down post_legs bit\n" + "\n".join(rows) + "\n")
    return path


def test_lane_eye_of_a_square_wave(tmp_path):
    measured = bench.lane_eye(bench.read_wave(lane_wave(tmp_path / "wave.txt", rising_late=2)))
    # +-100 mV, and rising edges two samples late take 2/16 UI off the width
    assert measured["eye"].height_mv == pytest.approx(200.0, abs=1e-6)
    assert measured["eye"].width_ui == pytest.approx(1 - 2 / 16, abs=1e-6)
    assert (measured["errors"], measured["bits"]) == (0, 128)
    assert (measured["step_word"], measured["step_bit"]) == (4, 0)


@pytest.mark.parametrize("step_word", [3, 5])
def test_lane_eye_places_the_code_step(tmp_path, step_word):
    measured = bench.lane_eye(bench.read_wave(lane_wave(tmp_path / "wave.txt", step_word=step_word)))
    assert (measured["step_word"], measured["step_bit"]) == (step_word, 0)


def test_sequence_start_keeps_the_first_period(tmp_path):
    # Phases 8 to 15 miss the first period and would find the sequence again 127 UI on.
    wave = bench.read_wave(lane_wave(tmp_path / "wave.txt", delay=0, broken_phases=range(8, 16)))
    time = (wave["sample"] - wave["sample"][0]) * bench.UI / 16
    start = bench.sequence_start(time, wave["far"], time[0])
    assert start == pytest.approx((40 + 3.5 / 16) * bench.UI, abs=1e-15)


def test_lane_eye_rejects_a_short_pattern(tmp_path):
    with pytest.raises(bench.MeasurementError):
        bench.lane_eye(bench.read_wave(lane_wave(tmp_path / "wave.txt", slots=150)))


@pytest.mark.parametrize("change", ["columns", "gap", "number"])
def test_read_wave_rejects(tmp_path, change):
    path = lane_wave(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    if change == "columns":
        lines[10] = " ".join(lines[10].split()[:7])
    elif change == "gap":
        del lines[10]
    else:
        lines[10] = lines[10].replace(" 50 ", " fifty ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.MeasurementError):
        bench.read_wave(path)


def test_read_pulse_of_the_reference_load(tmp_path):
    path = tmp_path / "reference.dat"
    path.write_text("time v(pad_p) v(pad_n)\n" + "".join(f"{k}e-12 0.{k} 0.9\n" for k in range(10, 22)))
    time, pad_p, pad_n = bench.read_pulse(path, ("pad_p", "pad_n"))
    assert time[0] == pytest.approx(10e-12) and pad_p[-1] == pytest.approx(0.21) and pad_n[0] == 0.9
    with pytest.raises(bench.MeasurementError):
        bench.read_pulse(path)


# comparator offsets
def test_parse_offsets_of_a_run():
    offsets = bench.parse_offsets((CASES / "model_offsets.log").read_text())
    assert offsets["comparator"] == pytest.approx(0.5e-3, abs=1e-9)
    assert offsets["sampler_upper"] == pytest.approx(7.5e-3, abs=1e-9)
    assert offsets["sampler_lower"] == pytest.approx(-12.5e-3, abs=1e-9)


@pytest.mark.parametrize("name", ["model_offsets_garbled.log", "model_offsets_short.log", "model_offsets_stuck.log"])
def test_parse_offsets_rejects(name):
    with pytest.raises(bench.MeasurementError):
        bench.parse_offsets((CASES / name).read_text())


def test_parse_offsets_rejects_a_wide_window():
    text = (CASES / "model_offsets.log").read_text().replace("-0.008 -0.007", "-0.009 -0.007")
    with pytest.raises(bench.MeasurementError):
        bench.parse_offsets(text)


def test_parse_offsets_rejects_a_repeat():
    text = (CASES / "model_offsets.log").read_text() + "offset_window comparator -0.001 0\n"
    with pytest.raises(bench.MeasurementError):
        bench.parse_offsets(text)


def test_parse_trim_step():
    step = bench.parse_trim_step((CASES / "model_offsets.log").read_text())
    assert step == pytest.approx(28.4503e-3 / 16, rel=1e-6)


@pytest.mark.parametrize("text", ["", "offset_trim_level -0.0284503 0\n", "offset_trim_level 0.0284503 x\n",
                                  "offset_trim_level 0.0569 0\n"])
def test_parse_trim_step_rejects(text):
    with pytest.raises(bench.MeasurementError):
        bench.parse_trim_step(text)


def test_measure_offsets_adds_the_mismatch_terms(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no kit cells\n")
    monkeypatch.setattr(bench, "kit_cells", lambda names, path: Path(path))
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, text: (CASES / "model_offsets.log").read_text())
    found = bench.measure_offsets(tmp_path, tmp_path / "header.spice", netlist)
    assert found["comparator_offset"] == pytest.approx(0.5e-3 + bench.COMPARATOR_MISMATCH)
    assert found["sampler_upper_offset"] == pytest.approx(7.5e-3 + bench.SAMPLER_UPPER_MISMATCH)
    assert found["sampler_lower_offset"] == pytest.approx(-12.5e-3 + bench.SAMPLER_LOWER_MISMATCH)
    assert found["comparator_trim_step"] == pytest.approx(1.778e-3, rel=1e-3)


def test_offset_deck_bisects_every_comparator():
    deck = bench.offset_deck("header.spice", "cells.spice", "kit.spice")
    assert f"while step < {bench.OFFSET_STEPS}" in deck
    for source in ("vx", "vtap_upper", "vtap_lower"):
        assert f"alter {source} = $&" in deck
    # trim probe code 16 sets bit 4 alone
    assert "alter vtrim4 = $&vdd_run" in deck
    assert all(f"alter vtrim{bit} = $&vdd_run" not in deck for bit in (0, 1, 2, 3, 5))


# pulse run
def test_pulse_deck_reference_run_moves_the_pads():
    plain = bench.pulse_deck("header.spice", "cells.spice", "kit.spice", 50, 47)
    both = bench.pulse_deck("header.spice", "cells.spice", "kit.spice", 50, 47, reference=True)
    assert "gminsteps=0" in plain and "gminsteps=0" in both
    assert "reference" not in plain.split(".control")[1]
    control = both.split(".control")[1]
    assert control.index("wrdata pulse.dat") < control.index("alter rreference_p = 1m") < control.index(
        "wrdata reference.dat")
    assert "alter rchannel_n = 1e12" in control
    # the load cut off is parked, never left floating
    assert control.index("alter rchannel_park_p = 50") < control.index("wrdata reference.dat")
    assert "rreference_park_p reference_p 0 50" in both


def test_settled_lead_in():
    time = np.linspace(0, 2e-9, 201)
    flat = np.where(time < bench.BIT_START + 50e-12, -0.8, 0.3)
    bench.settled(time, flat, "far end")
    creeping = flat + np.where(time < bench.BIT_START, time / bench.BIT_START * 5e-3, 0.0)
    with pytest.raises(bench.MeasurementError):
        bench.settled(time, creeping, "far end")
    with pytest.raises(bench.MeasurementError):
        bench.settled(time[time > bench.BIT_START], flat[time > bench.BIT_START], "far end")


# jitter with the post tap's own shift removed
def tap_edges(full_ps, reduced_ps, spread_ps=0.1):
    # runs of 1, 2, 1, 3, ... bits between edges
    gaps = np.tile([1, 2, 1, 3, 1, 1, 4, 2], 50)
    edges = np.concatenate([[0], np.cumsum(gaps)])
    errors = np.empty(edges.size)
    errors[0] = 9.0
    errors[1:] = np.where(gaps == 1, full_ps, reduced_ps)
    # a spread of zero mean within each kind
    for kind in (gaps == 1, gaps != 1):
        places = np.flatnonzero(kind) + 1
        errors[places] += spread_ps * np.where(np.arange(places.size) % 2, -1.0, 1.0)
    return edges, errors


def test_tap_shift_removed_takes_out_the_shift():
    edges, errors = tap_edges(-2.0, 3.0)
    kept, corrected, shift = bench.tap_shift_removed(edges, errors)
    assert kept.tolist() == edges[1:].tolist()
    assert shift == pytest.approx(5.0, abs=1e-9)
    assert corrected.max() - corrected.min() == pytest.approx(0.2, abs=1e-9)


def test_tap_shift_removed_keeps_the_sign():
    _, _, shift = bench.tap_shift_removed(*tap_edges(3.0, -2.0))
    assert shift == pytest.approx(-5.0, abs=1e-9)


def test_tap_shift_removed_rejects():
    edges = np.arange(0, 40, 2)
    with pytest.raises(bench.MeasurementError):
        bench.tap_shift_removed(edges, np.zeros(edges.size))
    with pytest.raises(bench.MeasurementError):
        bench.tap_shift_removed([0, 1, 3, 2, 5, 6], np.zeros(6))
    with pytest.raises(bench.MeasurementError):
        bench.tap_shift_removed([0, 1], [0.0, 1.0])


def test_pad_jitter_tap_removed(tmp_path):
    edges, errors = tap_edges(-2.0, 3.0, spread_ps=0.0)
    path = tmp_path / "ties.txt"
    path.write_text("# bit tie_ps\n" + "".join(f"{edge} {error}\n" for edge, error in zip(edges, errors)))
    removed, shift = bench.pad_jitter_tap_removed(path)
    assert removed == pytest.approx(0.0, abs=1e-9)
    assert shift == pytest.approx(5.0)
    assert bench.pad_jitter(path) > 4.0


def test_high_pass_matches_the_recursion():
    generator = np.random.default_rng(7)
    gaps = generator.integers(1, 9, size=30000)
    gaps[100] = 50000
    edges = np.concatenate([[0], np.cumsum(gaps)])
    errors = generator.normal(0.0, 3.0, edges.size)
    a = 1 / (2 * math.pi * 1.2e6) / (1 / (2 * math.pi * 1.2e6) + bench.UI)
    expected = np.zeros(edges.size)
    for index in range(1, edges.size):
        expected[index] = a ** int(edges[index] - edges[index - 1]) * expected[index - 1] + a * (errors[index] - errors[index - 1])
    assert np.allclose(bench.high_pass(edges, errors, 1.2e6), expected, rtol=1e-9, atol=1e-9)
