"""Parsers and inputs of the logic bench and the reset test."""

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


logic = load("logic")
reset = load("reset")


# logic bench

def test_logic_parse_counts_cases_and_misses():
    cases, report, figures, checks = logic.parse((CASES / "logic_bench_output.txt").read_text())
    assert figures == {"failures": 2, "cases": 4}
    assert checks == 499999
    assert [name for name, _, _ in cases] == ["bringup_to_traffic", "comparator_null", "step_timeout", "scan_pad_p"]
    assert [passed for _, passed, _ in cases] == [True, True, False, True]
    assert cases[2][2] == "no time-out in the null; status flags after bring-up"
    assert "case step_timeout: MISS: no time-out in the null; status flags after bring-up" in report
    assert report.index("  codes 50 up, 47 down: 48.8 and 51.1 ohm") < report.index("case bringup_to_traffic: pass")
    assert any("assertion failed" in line for line in report)


def test_logic_parse_rejects_garbled_short_and_empty():
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse((CASES / "logic_bench_garbled.txt").read_text())
    with pytest.raises(logic.BenchError, match="4 cases counted but 3 printed"):
        logic.parse((CASES / "logic_bench_short.txt").read_text())
    with pytest.raises(logic.BenchError):
        logic.parse("")
    text = (CASES / "logic_bench_output.txt").read_text()
    with pytest.raises(logic.BenchError, match="disagrees"):
        logic.parse(text.replace("failures = 2", "failures = 0"))
    with pytest.raises(logic.BenchError, match="disagrees"):
        logic.parse(text.replace("case step_timeout FAIL; no time-out in the null; status flags after bring-up",
                                 "case step_timeout pass").replace("failures = 2", "failures = 1")
                    .replace("case comparator_null pass", "case comparator_null pass"))
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse(text.replace("case scan_pad_p pass", "case comparator_null pass"))


def test_pulses_keep_a_dc_level_and_their_delay():
    for step in (logic.step_pad, logic.step_far):
        values = logic.pulse(step)
        assert len(values) == logic.PULSE_UI * logic.SAMPLES_PER_UI
        for phase in range(logic.SAMPLES_PER_UI):
            assert sum(values[phase::logic.SAMPLES_PER_UI]) == pytest.approx(1.0, abs=1e-12)
    pad = logic.pulse(logic.step_pad)
    assert max(pad) == pytest.approx(1.0)
    assert pad.index(max(pad)) == 8                 # flat top reached 0.5 UI in
    far = logic.pulse(logic.step_far)
    assert all(value == 0.0 for value in far[:16])  # one UI of delay
    assert 0.5 < max(far) < 0.9                     # loss spreads the far-end pulse
    assert far.index(max(far)) > 16


def test_parameter_text_names_every_field_once():
    lines = logic.parameter_text().splitlines()
    names = [line.split()[0] for line in lines if line and not line.startswith(("#", "sample"))]
    assert len(names) == len(set(names))
    for name in ("leg_up_base", "leg_down_base", "replica_up_scale_base", "replica_down_scale_base",
                 "comparator_trim_step", "ladder_units", "scan_latency_words", "pulse_samples"):
        assert name in names
    samples = [line for line in lines if line.startswith("sample ")]
    assert len(samples) == 2 * logic.PULSE_UI * logic.SAMPLES_PER_UI
    assert logic.CONDITIONS["comparator_trim_step"] <= 3e-3


# reset test

def test_reset_parse():
    assert reset.parse((CASES / "reset_bench_output.txt").read_text()) == (2, ["main", "post"], 0x3085)


def test_reset_parse_rejects_garbled_and_short():
    text = (CASES / "reset_bench_output.txt").read_text()
    with pytest.raises(reset.BenchError, match="unparsed"):
        reset.parse(text + "unknown_outputs two\n")
    with pytest.raises(reset.BenchError, match="disagrees"):
        reset.parse(text.replace("unknown_outputs 2", "unknown_outputs 0"))
    with pytest.raises(reset.BenchError, match="only 12 checks"):
        reset.parse(text.replace("checks 3273", "checks 12"))
    with pytest.raises(reset.BenchError):
        reset.parse(text.replace("unknown_outputs 2\n", ""))
    with pytest.raises(reset.BenchError):
        reset.parse(text.replace("status 3085\n", ""))
    with pytest.raises(reset.BenchError):
        reset.parse("")


def test_reset_bench_finds_an_output_left_unknown(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in reset.SOURCES:
        shutil.copy(ROOT / "rtl" / name, rtl / name)
    stage = rtl / "serial_16to8.sv"
    text = stage.read_text()
    assert "      main  <= '0;\n" in text
    stage.write_text(text.replace("      main  <= '0;\n", "", 1))
    assert reset.run(tmp_path, [rtl / name for name in reset.SOURCES])[:2] == (2, ["main", "post"])
    # The logic as it is leaves nothing unknown, and its bring-up reaches
    # traffic (step 5) with calibration done and a scan finished.
    count, names, status = reset.run(tmp_path, [ROOT / "rtl" / name for name in reset.SOURCES])
    assert (count, names) == (0, [])
    assert status & 0x7 == 5 and status & 0x80 and status & 0x1000


# parameter files of the two passes

def test_parameter_text_carries_every_term(tmp_path):
    path = tmp_path / "logic_bench.params"
    path.write_text(logic.parameter_text())
    logic.model.check_parameters(path)


@pytest.mark.parametrize("term", ["sampler_lower_offset", "divider_error", "ladder_error", "comparator_noise"])
def test_run_refuses_typical_parameters_with_a_missing_term(tmp_path, monkeypatch, term):
    typical = tmp_path / "typical.txt"
    lines = [line for line in logic.parameter_text().splitlines() if not line.startswith(term + " ")]
    typical.write_text("\n".join(lines) + "\n")
    built = []
    monkeypatch.setattr(logic, "typical_parameters", lambda folder: (typical, "block runs at typical"))
    monkeypatch.setattr(logic, "build", lambda folder: built.append(folder))
    with pytest.raises(logic.BenchError, match=term):
        logic.run(tmp_path)
    assert not built


def test_run_refuses_a_failed_block_run(tmp_path, monkeypatch):
    def fail(*arguments, **options):
        raise logic.model.MeasurementError("offsets: ngspice exit 1")

    monkeypatch.setattr(logic.model, "measure_blocks", fail)
    monkeypatch.setattr(logic.model, "hand_inputs", lambda folder, *values: (folder / "h", folder / "c"))
    with pytest.raises(logic.BenchError, match="block runs at typical failed"):
        logic.run(tmp_path)
