import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("jitter_terms", ROOT / "benches" / "jitter_terms.py")
terms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(terms)

STEP_AT = terms.step_time(terms.LATENCY)


def run_case(name):
    time, waves = terms.read_run(CASES / name)
    return terms.measure_waves(time, waves, 1.71, STEP_AT)


# known run
# jitter_run.dat holds q and q_b (complements, 0 to 1.71 V) and the pads
# (+-0.2 V) on the bench's own stream, with 40 ps linear edges. An edge that
# opens bit n sits at the bit boundary plus 1 ps for even n and -1 ps for odd
# n, plus 1.5 ps when bits n-1 and n-2 are equal. The pads follow q by 500 ps.
# Edges after the step time come 3 ps later at q and 9 ps later at the pads.
# Of the pattern's 36 even edges 22 follow a run, and of its 28 odd edges 10.
def test_known_run():
    figures = run_case("jitter_run.dat")
    even_mean = 1.0 + 1.5 * 22 / 36
    odd_mean = -1.0 + 1.5 * 10 / 28
    assert figures["edges"] == 64
    assert figures["even_minus_odd_ps"] == pytest.approx(even_mean - odd_mean, abs=0.01)
    assert figures["dcd_ps"] == pytest.approx(2.381, abs=0.01)
    # peak to peak once each class's mean is taken out
    ddj = max(2.5 - even_mean, 0.5 - odd_mean) - min(1.0 - even_mean, -1.0 - odd_mean)
    assert figures["serializer_ddj_ps"] == pytest.approx(ddj, abs=0.01)
    assert figures["serializer_spread_ps"] == pytest.approx(3.5, abs=0.01)
    assert figures["q_spread_ps"] == pytest.approx(3.5, abs=0.01)
    assert figures["pad_dcd_ps"] == pytest.approx(2.381, abs=0.01)
    # 9 ps later after a 30 mV drop
    assert figures["supply_ps_per_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["supply_serializer_ps_per_mv"] == pytest.approx(0.1, abs=1e-3)
    assert figures["supply_shift_ps"] == pytest.approx(9.0, abs=0.01)
    assert figures["supply_twins"] == 12


# duty-cycle distortion
def test_duty_is_the_distance_between_class_means():
    edges = np.arange(2, 42)
    offsets = np.where(edges % 2 == 0, 2e-12, -2e-12)
    figures = terms.duty_and_ddj(edges, offsets)
    # even bits 8 ps wider than odd ones move their edges 4 ps apart
    assert figures["dcd"] == pytest.approx(4e-12, rel=1e-9)
    assert figures["even_minus_odd"] == pytest.approx(4e-12, rel=1e-9)
    assert figures["ddj"] == pytest.approx(0.0, abs=1e-18)
    assert figures["spread"] == pytest.approx(4e-12, rel=1e-9)


def test_duty_in_both_orders():
    edges = np.arange(2, 42)
    early_even = terms.duty_and_ddj(edges, np.where(edges % 2 == 0, -3e-12, 1e-12))
    late_even = terms.duty_and_ddj(edges, np.where(edges % 2 == 0, 1e-12, -3e-12))
    assert early_even["dcd"] == pytest.approx(4e-12) == late_even["dcd"]
    assert early_even["even_minus_odd"] == pytest.approx(-4e-12)
    assert late_even["even_minus_odd"] == pytest.approx(4e-12)


def test_ddj_excludes_the_duty_term():
    edges = np.arange(2, 42)
    offsets = np.where(edges % 2 == 0, 5e-12, 0.0) + np.where(edges % 4 < 2, 1e-12, 0.0)
    figures = terms.duty_and_ddj(edges, offsets)
    assert figures["ddj"] == pytest.approx(1e-12, rel=1e-6)
    assert figures["spread"] == pytest.approx(6e-12, rel=1e-6)


def test_duty_needs_edges_of_both_classes():
    edges = np.arange(2, 40, 2)
    with pytest.raises(terms.MeasurementError, match="odd edges"):
        terms.duty_and_ddj(edges, np.zeros(edges.size))


# supply sensitivity
def supply_case(shift, settle=3e-9):
    period = terms.PATTERN_BITS
    edges = np.concatenate([np.arange(20, 60), np.arange(20, 60) + period])
    times = np.concatenate([np.full(40, 10e-9), np.full(40, 10e-9 + settle)]) + edges * 0.0
    offsets = np.concatenate([np.zeros(40), np.full(40, shift)])
    return edges, offsets, times


def test_supply_sign_and_size():
    edges, offsets, times = supply_case(6e-12)
    drop = terms.supply_sensitivity(edges, offsets, times, 10e-9 + 1e-12, -0.03, 20 + terms.PATTERN_BITS)
    rise = terms.supply_sensitivity(edges, offsets, times, 10e-9 + 1e-12, 0.03, 20 + terms.PATTERN_BITS)
    # later after a drop: positive, 0.2 ps/mV
    assert drop[0] * 1e9 == pytest.approx(0.2, rel=1e-9)
    assert rise[0] * 1e9 == pytest.approx(-0.2, rel=1e-9)
    assert drop[2] == 40


def test_supply_refuses_an_unsettled_edge():
    edges, offsets, times = supply_case(6e-12, settle=1e-9)
    with pytest.raises(terms.MeasurementError, match="settle"):
        terms.supply_sensitivity(edges, offsets, times, 10e-9 + 1e-12, -0.03, 20 + terms.PATTERN_BITS)


def test_supply_refuses_a_missing_twin():
    edges, offsets, times = supply_case(6e-12)
    keep = edges != 30
    with pytest.raises(terms.MeasurementError, match="twin"):
        terms.supply_sensitivity(edges[keep], offsets[keep], times[keep], 10e-9 + 1e-12, -0.03,
                                 20 + terms.PATTERN_BITS)


# bad runs
def test_bit_error_fails():
    with pytest.raises(terms.MeasurementError, match="found 0 times"):
        run_case("jitter_run_bit_error.dat")


def test_short_run_fails():
    with pytest.raises(terms.MeasurementError):
        run_case("jitter_run_short.dat")


def test_garbled_run_fails():
    with pytest.raises(terms.MeasurementError, match="not a number"):
        run_case("jitter_run_garbled.dat")


def test_missing_run_fails(tmp_path):
    with pytest.raises(terms.MeasurementError):
        run_case(tmp_path / "jitter.dat")


def test_step_time_is_read_once():
    assert terms.read_step("x\njitter_step_at 7.7e-08\n") == pytest.approx(7.7e-8)
    with pytest.raises(terms.MeasurementError):
        terms.read_step("nothing here\n")
    with pytest.raises(terms.MeasurementError):
        terms.read_step("jitter_step_at 7.7e-08\njitter_step_at 7.7e-08\n")
    with pytest.raises(terms.MeasurementError):
        terms.read_step("jitter_step_at later\n")


# deck
def test_pattern_repeats_every_sixteen_bytes():
    bits = terms.stream_bits()
    assert bits.size > terms.END_BIT
    assert np.array_equal(bits[:bits.size - 128], bits[128:])
    assert bits[127] == 0 and bits[:127].sum() == 64


def test_cut_load_keeps_the_time_constant():
    text = terms.deck("header.spice", "kit.spice", "cells.spice", 56, 55, terms.LATENCY)
    scale = (56 + 55) / 16
    assert f"rfar_p pad_p far_tap {50 * scale:.4g}" in text
    assert f"cfar_p pad_p 0 {200 / scale:.4g}f" in text
    side = np.sqrt(284 / scale / 2) - 0.15
    assert f"w={side:.3f} l={side:.3f}" in text
    assert text.count("driver_leg") == terms.CUT_LEGS
    assert f"{STEP_AT:.5e} {{vdd}} {STEP_AT + terms.STEP_RAMP:.5e} {{vdd-0.03}}" in text


def test_codes_out_of_range_fail():
    for code in (4, 65, 50.5, True):
        with pytest.raises(terms.MeasurementError):
            terms.cut_scale(code, 50)


def test_mim_side():
    assert terms.mim_side_um(50e-15) == pytest.approx(4.85, abs=1e-9)
