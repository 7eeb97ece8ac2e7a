import importlib.util
import math
import os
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


def offset_log(comparator, upper, lower, trim=True):
    """Offset run output whose last windows put each comparator at the offsets given (V)."""
    lines = ["offset_trim_level 0.0284503 -5.77193E-11"] if trim else []
    for name, offset in (("comparator", comparator), ("sampler_upper", upper), ("sampler_lower", lower)):
        lines.append(f"offset_window {name} {-offset - 0.5e-3:.6g} {-offset + 0.5e-3:.6g}")
    return "\n".join(lines) + "\n"


CELL = ROOT / "build" / "cells" / "ladder.spice"
UNIT = "sky130_fd_pr__res_high_po_5p73 L=4 mult=1 m=1"


def small_ladder(extra=""):
    """A ladder of the cell's ports and unit count with a known output side."""
    nodes = [f"n{index}" for index in range(305)]
    nodes[152] = "center"
    string = [f"XR{index} {nodes[index]} {nodes[index + 1]} vss {UNIT}" for index in range(304)]
    return "\n".join([
        ".subckt ladder tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0] ref mid center vdd vss",
        *string,
        "XMtree center s_t[0] lower vss sky130_fd_pr__nfet_01v8 L=0.15 W=1",
        "XMlast lower s_b[7] hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=1",
        "XMoff upper s_t[7] hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=1",
        "XChold hold vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31",
        "XCcenter center vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31",
        "XMseries hold vdd inner vss sky130_fd_pr__nfet_01v8 L=0.15 W=16",
        "XMnative inner vdd ref vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2",
        "XMmid center vdd mid vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2",
        "Cref ref vss 5f",
        *([extra] if extra else []),
        ".ends",
    ]) + "\n"


def ladder_cell():
    assert CELL.is_file(), "build/cells/ladder.spice is missing: run make cells"
    return CELL.read_text()


def test_measure_offsets_adds_the_worst_sample(tmp_path, monkeypatch):
    # nominal 0.5, 7.5 and -12.5 mV; the samples lie on both sides of it, in both orders
    samples = [(3.5e-3, 1.5e-3, -30.5e-3), (-4.5e-3, 20.5e-3, 1.5e-3), (0.5e-3, -3.5e-3, -14.5e-3)]
    logs = {"offsets": offset_log(0.5e-3, 7.5e-3, -12.5e-3)}
    logs.update({f"offsets_seed{seed}": offset_log(*values, trim=False)
                 for seed, values in zip(bench.MISMATCH_SEEDS, samples)})
    decks = {}

    def run(folder, name, text):
        decks[name] = text
        return logs[name]

    netlist = tmp_path / "cells.spice"
    netlist.write_text(ladder_cell())
    monkeypatch.setattr(bench, "MISMATCH_SEEDS", bench.MISMATCH_SEEDS[:3])
    monkeypatch.setattr(bench, "run_ngspice", run)
    headers = [tmp_path / f"header_seed{seed}.spice" for seed in bench.MISMATCH_SEEDS]
    found = bench.measure_offsets(tmp_path, tmp_path / "header.spice", netlist, tmp_path / "kit.spice", headers)
    assert found["mismatch"]["comparator"] == pytest.approx(-5.0e-3, abs=1e-9)
    assert found["mismatch"]["sampler_upper"] == pytest.approx(13.0e-3, abs=1e-9)
    assert found["mismatch"]["sampler_lower"] == pytest.approx(-18.0e-3, abs=1e-9)
    assert found["comparator_offset"] == pytest.approx(-4.5e-3, abs=1e-9)
    assert found["sampler_upper_offset"] == pytest.approx(20.5e-3, abs=1e-9)
    assert found["sampler_lower_offset"] == pytest.approx(-30.5e-3, abs=1e-9)
    assert found["comparator_trim_step"] == pytest.approx(1.778e-3, rel=1e-3)
    # each sample runs on its own header and skips the trim probe
    for seed, header in zip(bench.MISMATCH_SEEDS, headers):
        assert f".include {header}\n" in decks[f"offsets_seed{seed}"]
        assert "offset_trim_level" not in decks[f"offsets_seed{seed}"]
    assert "offset_trim_level" in decks["offsets"]


def test_measure_offsets_fails_on_a_stuck_sample(tmp_path, monkeypatch):
    logs = {"offsets": offset_log(0.5e-3, 7.5e-3, -12.5e-3)}
    stuck = (CASES / "model_offsets_stuck.log").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ladder_cell())
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, text: logs.get(name, stuck))
    with pytest.raises(bench.MeasurementError):
        bench.measure_offsets(tmp_path, tmp_path / "header.spice", netlist, tmp_path / "kit.spice",
                              [tmp_path / "header_seed1.spice"])


@pytest.mark.parametrize("samples, nominal, worst", [
    ([3.0, -5.0], 0.0, -5.0), ([-5.0, 3.0], 0.0, -5.0), ([5.0, -3.0], 0.0, 5.0), ([-3.0, 5.0], 0.0, 5.0),
    ([1.0, 2.0], 1.5, -0.5), ([12.0, 9.0], 10.0, 2.0)])
def test_worst_deviation(samples, nominal, worst):
    assert bench.worst_deviation(samples, nominal) == pytest.approx(worst)


def test_worst_deviation_needs_samples():
    with pytest.raises(bench.MeasurementError):
        bench.worst_deviation([], 0.0)


def test_offset_deck_bisects_every_comparator():
    ladder = bench.ladder_output(ladder_cell())
    deck = bench.offset_deck("header.spice", "cells.spice", "kit.spice", ladder)
    assert f"while step < {bench.OFFSET_STEPS}" in deck
    for source in ("vx", "vtap_upper", "vtap_lower"):
        assert f"alter {source} = $&" in deck
    # trim probe code 16 sets bit 4 alone
    assert "alter vtrim4 = $&vdd_run" in deck
    assert all(f"alter vtrim{bit} = $&vdd_run" not in deck for bit in (0, 1, 2, 3, 5))
    # the cell's own output side, fed through a quarter of the string
    assert ladder[0] in deck
    assert deck.count("sky130_fd_pr__res_high_po_5p73 L=4 mult=1 m=1") == 76
    assert deck.count(" 0 string_middle\n") == 4
    plain = bench.offset_deck("header.spice", "cells.spice", "kit.spice", ladder, probe=False)
    assert "offset_trim_level" not in plain and "alter vtrim4" not in plain
    assert f"while step < {bench.OFFSET_STEPS}" in plain


# netlist cuts
def test_ladder_output_of_a_known_cell():
    cut, unit, units = bench.ladder_output(small_ladder())
    lines = cut.splitlines()
    assert lines[0] == ".subckt ladder_output lower upper s_t[7] s_b[7] ref mid center vdd vss"
    assert lines[-1] == ".ends ladder_output"
    # the tree switch on center and the string stay out
    assert [line.split()[0] for line in lines[1:-1]] == ["XMlast", "XMoff", "XChold", "XCcenter", "XMseries",
                                                          "XMnative", "XMmid", "Cref"]
    assert (unit, units) == (UNIT, 304)


def test_ladder_output_is_the_cells_own():
    text = ladder_cell()
    cut, unit, units = bench.ladder_output(text)
    _, elements = bench.subckt_elements(text, "ladder")
    kept = cut.splitlines()[1:-1]
    assert all(line in elements for line in kept)
    names = {line.split()[0] for line in kept}
    assert {"XXChold", "XXCcenter", "XMref_n", "XMmid_n", "XMdummy1_n", "XMdummy2_n", "Cref", "Cmid"} <= names
    # every device of the cell on ref, mid or the held tap is in the cut
    for line in elements:
        nodes, _ = bench.element_nodes(line)
        if {"ref", "mid", "hold"} & {node.lower() for node in nodes}:
            assert line in kept
    assert (unit, units) == (UNIT, 304)


def test_ladder_output_rejects_a_changed_cell():
    text = small_ladder()
    shorter = text.replace(f"XR5 n5 n6 vss {UNIT}\n", "", 1)
    assert shorter != text
    with pytest.raises(bench.MeasurementError, match="303 string units"):
        bench.ladder_output(shorter)
    with pytest.raises(bench.MeasurementError, match="bias"):
        bench.ladder_output(small_ladder("XMleak ref bias hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=1"))
    with pytest.raises(bench.MeasurementError, match="not in the netlist"):
        bench.ladder_output(text.replace(".subckt ladder ", ".subckt ladder_old "))
    assert bench.ladder_output(ladder_cell())


def test_subckt_elements_joins_continuations():
    text = (".subckt other a b\nR1 a b 1k\n.ends\n"
            ".subckt pair a\n+ b vdd vss\nXM1 a g\n+ b vss sky130_fd_pr__nfet_01v8 L=0.15\n+ W=1\n* note\nC1 a vss 1f\n.ends\n")
    ports, elements = bench.subckt_elements(text, "pair")
    assert ports == ["a", "b", "vdd", "vss"]
    assert elements == ["XM1 a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1", "C1 a vss 1f"]
    assert bench.element_nodes(elements[0]) == (["a", "g", "b", "vss"], "sky130_fd_pr__nfet_01v8")
    assert bench.element_nodes(elements[1]) == (["a", "vss"], None)


@pytest.mark.parametrize("text", ["", ".subckt pair a b\nC1 a b 1f\n", ".subckt pair a b\n.ends\n.subckt pair a b\n.ends\n",
                                  ".subckt pair a b\nM1 a b 0 0 nmos\n.ends\n"])
def test_subckt_elements_rejects(text):
    with pytest.raises(bench.MeasurementError):
        _, elements = bench.subckt_elements(text, "pair")
        for line in elements:
            bench.element_nodes(line)


def test_resistor_string_is_the_replicas_divider():
    divider = bench.resistor_string((ROOT / "spice" / "replica.spice").read_text(), "replica", "half")
    lines = divider.splitlines()
    assert lines[0] == ".subckt divider half vdd vss" and lines[-1] == ".ends divider"
    names = sorted(line.split()[0] for line in lines[1:-1])
    assert names == sorted([f"xupper{index}" for index in range(1, 9)] + [f"xlower{index}" for index in range(1, 9)]
                           + ["cwire_half"])


def test_resistor_string_must_reach_both_rails():
    text = (".subckt cell half vdd vss\nxr1 vdd half vss sky130_fd_pr__res_high_po_1p41 L=8\n"
            "xr2 half open vss sky130_fd_pr__res_high_po_1p41 L=8\n.ends\n")
    with pytest.raises(bench.MeasurementError, match="vdd to vss"):
        bench.resistor_string(text, "cell", "half")


# headers
def test_mismatch_header_switches_mismatch_on():
    text = (CASES / "model_header.spice").read_text()
    header = bench.mismatch_header(text, 7)
    assert ".param MC_MM_SWITCH=1\n" in header and "MC_MM_SWITCH=0" not in header
    assert ".option seed=7 reltol=1e-3\n" in header
    assert header.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0").replace("seed=7", "seed=1") == text
    unseeded = bench.mismatch_header(text.replace(".option seed=1 reltol=1e-3\n", ""), 3)
    assert unseeded.endswith(".option seed=3\n")


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".param MC_MM_SWITCH=0\n", ""),
    lambda text: text.replace(".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=0\n"),
    lambda text: text.replace(".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=1\n"),
    lambda text: text + ".options seed=4\n",
    lambda text: "",
])
def test_mismatch_header_rejects(change):
    with pytest.raises(bench.MeasurementError):
        bench.mismatch_header(change((CASES / "model_header.spice").read_text()), 2)


# replica pair, divider and ladder
def test_parse_replica():
    found = bench.parse_replica((CASES / "model_replica.log").read_text())
    assert found["replica_pair_mismatch"] == pytest.approx(-7.93433e-05)
    assert found["divider_error"] == pytest.approx(0.00307446)


@pytest.mark.parametrize("text", [(CASES / "model_replica_garbled.log").read_text(), "",
                                  (CASES / "model_replica.log").read_text() * 2, "replica_pair 0.2 0\n"])
def test_parse_replica_rejects(text):
    with pytest.raises(bench.MeasurementError):
        bench.parse_replica(text)


def test_measure_replica_adds_the_worst_sample(tmp_path, monkeypatch):
    logs = {"replica": "replica_pair 0 0.001\n", "replica_seed1": "replica_pair 0.002 0.004\n",
            "replica_seed2": "replica_pair -0.003 -0.001\n"}
    decks = {}

    def run(folder, name, text):
        decks[name] = text
        return logs[name]

    monkeypatch.setattr(bench, "MISMATCH_SEEDS", (1, 2))
    monkeypatch.setattr(bench, "run_ngspice", run)
    found = bench.measure_replica(tmp_path, "header.spice", 48, ["seed1.spice", "seed2.spice"])
    assert found["replica_pair_mismatch"] == pytest.approx(-0.003)
    assert found["divider_error"] == pytest.approx(0.004)
    assert decks["replica"].count("replica_pull_up") == 2 * 48
    assert ".include seed2.spice" in decks["replica_seed2"]


def test_parse_ladder_takes_the_worst_tap():
    assert bench.parse_ladder((CASES / "model_ladder.log").read_text(), 1.8) == pytest.approx(0.005, abs=1e-6)
    # at half the supply the same taps are twice their share
    assert bench.parse_ladder((CASES / "model_ladder.log").read_text(), 1.71) == pytest.approx(
        -0.4284474 / (-72 * 1.71 / 304) - 1, abs=1e-9)


@pytest.mark.parametrize("text", [(CASES / "model_ladder_short.log").read_text(), "",
                                  (CASES / "model_ladder.log").read_text() + "ladder_tap 6 -0.43\n",
                                  (CASES / "model_ladder.log").read_text().replace("0.4253", "x"),
                                  (CASES / "model_ladder.log").read_text().replace("0.4253", "0.8526")])
def test_parse_ladder_rejects(text):
    with pytest.raises(bench.MeasurementError):
        bench.parse_ladder(text, 1.8)


def test_ladder_deck_selects_each_tap():
    deck = bench.ladder_deck("header.spice", "cells.spice", "kit.spice")
    # tap 6 is bits 1 and 2, tap 150 bits 1, 2, 4 and 7
    first, second = deck.split('echo "ladder_tap 6 $&threshold"')
    assert all(f"alter vbit{bit} = $&vdd_run" in first for bit in (1, 2))
    assert all(f"alter vbit{bit} = 0" in first for bit in (0, 3, 4, 5, 6, 7))
    assert all(f"alter vbit{bit} = $&vdd_run" in second for bit in (1, 2, 4, 7))
    assert all(f"alter vbit{bit} = 0" in second for bit in (0, 3, 5, 6))
    assert "xladder tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 ref mid center supply 0 ladder" in deck


# parameter file
def fake_blocks():
    fit = {"base": 4e-4, "t1": -5e-4, "t2": 1e-6, "s1": 0.07, "s2": -0.1}
    pulse = np.zeros(4 * bench.SAMPLES_PER_UI)
    pulse[bench.SAMPLES_PER_UI:2 * bench.SAMPLES_PER_UI] = 1.0
    return {"leg_up": fit, "leg_down": fit, "replica_up_scale": fit, "replica_down_scale": fit,
            "channel_dc_ohm": 12.9, "ladder_error": -4e-6, "ladder_time_constant": 3.6e-7,
            "offsets": {"comparator_offset": -0.004, "comparator_trim_step": 1.778e-3,
                        "sampler_upper_offset": 0.013, "sampler_lower_offset": -0.021},
            "replica": {"replica_pair_mismatch": -8e-5, "divider_error": 0.003},
            "pulse_far": pulse, "pulse_pad": pulse}


def test_written_parameters_carry_every_term(tmp_path):
    path = tmp_path / "params.txt"
    bench.write_parameters(path, fake_blocks(), "tt")
    bench.check_parameters(path)
    text = path.read_text()
    assert "\nladder_error -4e-06\n" in text and "\ndivider_error 0.003\n" in text
    assert "\nsampler_lower_offset -0.021\n" in text


@pytest.mark.parametrize("term", ["corner", *bench.PARAMETER_TERMS])
def test_check_parameters_refuses_a_missing_term(tmp_path, term):
    path = tmp_path / "params.txt"
    bench.write_parameters(path, fake_blocks(), "tt")
    lines = [line for line in path.read_text().splitlines() if line.split()[0] != term]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.MeasurementError, match=term):
        bench.check_parameters(path)


@pytest.mark.parametrize("change", [lambda text: text.replace("\nladder_error -4e-06\n", "\nladder_error x\n"),
                                    lambda text: text + "divider_error 0\n",
                                    lambda text: text.replace("\nrzq_ohm 800\n", "\nrzq_ohm 800 ohm\n"),
                                    lambda text: text.replace("\nzout_min 35\n", "\nzout_min nan\n")])
def test_check_parameters_refuses_a_garbled_file(tmp_path, change):
    path = tmp_path / "params.txt"
    bench.write_parameters(path, fake_blocks(), "tt")
    path.write_text(change(path.read_text()))
    with pytest.raises(bench.MeasurementError):
        bench.check_parameters(path)


def test_check_parameters_refuses_a_missing_file(tmp_path):
    with pytest.raises(bench.MeasurementError, match="missing"):
        bench.check_parameters(tmp_path / "none.txt")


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


def test_mismatch_header_expands_a_library_call():
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = bench.mismatch_header(f".lib {library} tt\n.option seed=1\n.temp 25\n.param vdd=1.8\n", 5)
    lines = header.splitlines()
    assert lines[0] == ".param MC_MM_SWITCH=1"
    assert f".include {library.parent}/continuous/parameters_fet_tt.spice" in lines
    assert ".option seed=5" in lines and ".lib" not in header
    typical = bench.kit_header("tt", 25, 1.8)
    assert typical.startswith("* tt\n.param MC_MM_SWITCH=0\n")
    assert bench.mismatch_header(typical, 5) == typical.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace(
        "seed=1", "seed=5")
