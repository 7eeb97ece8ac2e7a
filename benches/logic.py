#!/usr/bin/env python3
"""Logic bench: corsift_logic with its loops closed around the real-number model, in Verilator."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

RTL = ROOT / "rtl"
MODEL = ROOT / "model"
LOGIC_SOURCES = ["lane_pkg.sv", "prbs_gen.sv", "serial_16to8.sv", "tap_map.sv", "bringup_sequencer.sv",
                 "impedance_cal.sv", "prbs_checker.sv", "scan_controller.sv", "register_block.sv",
                 "corsift_logic.sv"]
MODEL_SOURCES = ["slice_params.sv", "driver_side.sv", "calibration.sv", "eye_monitor.sv",
                 "channel_response.sv", "prbs31_checker.sv", "corsift_model.sv"]
BENCH = "tb_corsift_logic.sv"

# The cases run twice: on the bench's own conditions, and on the model's
# parameters from the bench's own block runs at the typical corner.
TYPICAL = {"corner": "tt", "temperature": 25.0, "supply": 1.8}

SAMPLES_PER_UI = 16
PULSE_UI = 8

# Conditions of the bench: unit conductances near the driver bench's at
# typical (48.8 and 48.0 legs for 50 ohm), replica ratios that put the
# codes near the transistor replica's (50 and 48), drifts that move the
# codes by several units over the ramp, comparator and sampler offsets
# large enough that the null and the trim have work to do, and a held tap
# with the slow corner's time constant onto the middle (360 ns), where the
# scan controller's waits bind.
CONDITIONS = {
    "unit_time": 5e-10,
    "leg_up_base": 1 / (50 * 48.8), "leg_up_t1": -8e-4, "leg_up_t2": 0, "leg_up_s1": 0.5, "leg_up_s2": 0,
    "leg_down_base": 1 / (50 * 48.0), "leg_down_t1": -9e-4, "leg_down_t2": 0, "leg_down_s1": 0.6,
    "leg_down_s2": 0,
    "replica_up_scale_base": 16 * 50 / 48.8, "replica_up_scale_t1": 1e-5, "replica_up_scale_t2": 0,
    "replica_up_scale_s1": 0.01, "replica_up_scale_s2": 0,
    "replica_down_scale_base": 16.0, "replica_down_scale_t1": -1e-5, "replica_down_scale_t2": 0,
    "replica_down_scale_s1": 0.01, "replica_down_scale_s2": 0,
    "replica_pair_mismatch": 0.002,
    "rzq_ohm": 800,
    "divider_error": 0,
    "comparator_offset": 0.012, "comparator_trim_step": 0.003, "comparator_noise": 0.0005,
    "ladder_units": 304, "ladder_middle": 78, "ladder_top": 156, "ladder_error": 0,
    "ladder_time_constant": 360e-9,
    "sampler_upper_offset": 0.014, "sampler_lower_offset": -0.009, "sampler_noise": 0.0005,
    "scan_latency_words": 2,
    "load_ohm": 100, "channel_dc_ohm": 6,
    "zout_min": 35, "zout_max": 75,
}


def step_pad(time_ui):
    """Pad step response: a 0.4 UI edge."""
    return min(max((time_ui - 0.1) / 0.4, 0.0), 1.0)


def step_far(time_ui):
    """Far-end step response: one UI of delay, then a fast and a slow settling term."""
    if time_ui < 1.0:
        return 0.0
    late = time_ui - 1.0
    return 1.0 - 0.75 * math.exp(-late / 0.45) - 0.25 * math.exp(-late / 1.5)


def pulse(step):
    """One-UI pulse sampled at 1/16 UI. The step is scaled to settle at 1 one UI before the
    window ends, so every phase of the pulse sums to exactly 1 and a DC level is kept."""
    settled = PULSE_UI - 1

    def settling(time_ui):
        return 1.0 if time_ui >= settled else step(time_ui) / step(settled)

    return [settling(index / SAMPLES_PER_UI) - settling(index / SAMPLES_PER_UI - 1.0)
            for index in range(PULSE_UI * SAMPLES_PER_UI)]


def parameter_text():
    lines = ["# Model conditions of the logic bench, written by benches/logic.py", "corner logic_bench"]
    lines += [f"{name} {value!r}" for name, value in CONDITIONS.items()]
    lines.append(f"pulse_samples {PULSE_UI * SAMPLES_PER_UI}")
    for name, step in (("pulse_far", step_far), ("pulse_pad", step_pad)):
        lines += [f"sample {name} {index} {value:.9f}" for index, value in enumerate(pulse(step))]
    return "\n".join(lines) + "\n"


class BenchError(RuntimeError):
    pass


CASE = re.compile(r"^case (\w+) (pass|FAIL)(;.*)?$")
FIGURE = re.compile(r"^(failures|cases) = (\d+)$")
CHECKS = re.compile(r"^checks (\d+)$")
NOTE = re.compile(r"^  \S.*$")
ASSERTION = re.compile(r"^corsift_model: assertion failed at .*$")
VERILATOR = re.compile(r"^- (\S+:\d+: Verilog \$finish|S i m u l a t i o n|Verilator: ).*$")


def parse(text):
    """Cases with their verdicts, the report lines in order, the check count and the two figures."""
    cases, report, figures, checks = [], [], {}, None
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line:
            continue
        if match := CASE.match(line):
            cases.append((match.group(1), match.group(2) == "pass", (match.group(3) or "").lstrip("; ")))
            verdict = "pass" if cases[-1][1] else "MISS: " + cases[-1][2]
            report.append(f"case {cases[-1][0]}: {verdict}")
        elif match := FIGURE.match(line):
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif match := CHECKS.match(line):
            checks = int(match.group(1))
        elif NOTE.match(line) or ASSERTION.match(line):
            report.append("  " + line.strip())
        elif VERILATOR.match(line):
            continue
        else:
            raise BenchError(f"unparsed line: {line!r}")
    if set(figures) != {"failures", "cases"} or checks is None:
        raise BenchError("bench printed no failure count, case count or check count")
    if figures["cases"] != len(cases):
        raise BenchError(f"{figures['cases']} cases counted but {len(cases)} printed")
    missed = [name for name, passed, _ in cases if not passed]
    if bool(missed) != (figures["failures"] > 0):
        raise BenchError(f"failure count {figures['failures']} disagrees with the cases missed: {missed}")
    if len({name for name, _, _ in cases}) != len(cases):
        raise BenchError("a case is printed twice")
    return cases, report, figures, checks


def build(folder):
    verilator = shutil.which("verilator")
    if verilator is None:
        raise BenchError("verilator is not on PATH")
    version = subprocess.run([verilator, "--version"], capture_output=True, text=True).stdout
    if not version.startswith("Verilator 5."):
        raise BenchError(f"{verilator} is not Verilator 5: {version.strip()}")
    sources = [RTL / name for name in LOGIC_SOURCES] + [MODEL / name for name in MODEL_SOURCES] + [RTL / BENCH]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    # Assertions are compiled in; the C++ is built for any x86-64 host.
    command = [verilator, "--binary", "--timing", "--assert", "-j", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--x-assign", "unique", "--x-initial", "unique",
               "--top-module", "tb_corsift_logic", "--Mdir", str(folder / "obj"), "-o", "bench"]
    built = subprocess.run(command + [str(source) for source in sources],
                           capture_output=True, text=True, timeout=900)
    if built.returncode != 0:
        raise BenchError("Verilator build failed:\n" + built.stdout[-4000:] + built.stderr[-4000:])
    return folder / "obj" / "bench"


def typical_parameters(folder):
    """The model's parameters from block runs at typical, made here, and a line on what they hold.

    The bench has no corner of its own, so it builds the typical header
    from the kit and takes the cells netlisted in build/cells.
    """
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = model.hand_inputs(folder, TYPICAL["corner"], TYPICAL["temperature"], TYPICAL["supply"])
        blocks = model.measure_blocks(folder, header, netlist, TYPICAL["supply"], TYPICAL["temperature"])
        path = folder / "model_params.txt"
        model.write_parameters(path, blocks, TYPICAL["corner"])
    except (model.MeasurementError, OSError) as problem:
        raise BenchError(f"block runs at typical failed: {problem}") from None
    offsets = blocks["offsets"]
    summary = (f"block runs at typical: offsets {offsets['comparator_offset'] * 1e3:+.2f} mV (comparator),"
               f" {offsets['sampler_upper_offset'] * 1e3:+.2f} and {offsets['sampler_lower_offset'] * 1e3:+.2f} mV"
               f" (samplers), each with the worst of {len(model.MISMATCH_SEEDS)} mismatch samples, and noise"
               f" assumed at {model.ASSUMED['comparator_noise'] * 1e3:g} and {model.ASSUMED['sampler_noise'] * 1e3:g}"
               " mV rms")
    return path, summary


def run(folder):
    """Build once, run on both parameter sets, and add up their cases and failures."""
    folder = Path(folder)
    own = folder / "logic_bench.params"
    own.write_text(parameter_text())
    typical, summary = typical_parameters(folder / "typical")
    for parameters in (own, typical):
        try:
            model.check_parameters(parameters)
        except model.MeasurementError as problem:
            raise BenchError(str(problem)) from None
    binary = build(folder)
    report, figures, checks = [summary], {"failures": 0, "cases": 0}, 0
    # Only the bench's own conditions are built to drive the pads past the
    # ladder's end, so only there must the scan_clipped case clip.
    for label, parameters, extra in (("bench", own, ["+clip_expected"]), ("tt", typical, [])):
        ran = subprocess.run([str(binary), f"+model_params={parameters}", "+model_seed=1", *extra],
                             capture_output=True, text=True, timeout=1800, cwd=folder)
        if ran.returncode != 0:
            raise BenchError(f"bench run on {label} parameters failed:\n" + ran.stdout[-4000:] + ran.stderr[-4000:])
        _, lines, counted, checked = parse(ran.stdout)
        report.append(f"{label} parameters ({parameters.name}):")
        report += ["  " + line for line in lines]
        for name in figures:
            figures[name] += counted[name]
        checks += checked
    return report, figures, checks


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        if os.environ.get("SIGNOFF_DIR"):
            report, figures, checks = run(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                report, figures, checks = run(folder)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    for line in report:
        print(line)
    print(f"checks: {checks}")
    print(f"failures = {figures['failures']}")
    print(f"cases = {figures['cases']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
