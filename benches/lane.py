#!/usr/bin/env python3
"""Whole transistor lane on the codes that the logic finds on the model, against the model's own eye."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import lanemeas  # noqa: E402
import model  # noqa: E402

UI = 500e-12
WORD = 16 * UI
LEGS = 64

DECK = ROOT / "benches" / "lane.sp"

# timing of the run
# The logic's first PRBS7 byte leaves two words after the bench clocks start
# (reset is released before their first clk250 edge). The run ends once the
# compared bits and one and a half UI more have reached the far end, which the
# serializer, driver and channel delay by up to about 7 ns.
START = 2e-9
LOGIC_WORDS = 2
PAD_AND_CHANNEL = 7e-9
COMPARED_WORDS = 8

# bits of the sequence not compared, so the preamble's zero bytes stay out
SKIPPED = 8
STOP = START + LOGIC_WORDS * WORD + PAD_AND_CHANNEL + (SKIPPED + COMPARED_WORDS * 16 + 2) * UI

# from the code source to the legs' enables, through the bench edge shaper
LEG_DELAY = 80e-12

# scan sampler: phase code running until the deck's phase change, 1/8 UI a code
RUNNING_CODE = 4
PHASE_STEP = UI / 8

# The SR latch holds each decision until the next one resolves, so it is read
# late in the sampler's 1 ns cycle.
DECISION_READ = 0.9e-9

# de-emphasis: post fraction in 64ths, from the numpy budget at the slow corner
DEEMPHASIS_K64 = 17

# the ladder's ports reach the deck under the lane's own net names
LADDER_PORTS = {"center": "ladder_center", "ref": "ladder_ref", "mid": "ladder_mid"}


def corner_settings(args):
    """Header, netlist and corner values, from signoff's environment or a standalone typical run."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"lane-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    temp = float(os.environ.get("SIGNOFF_TEMP", args.temp))
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if not header:
        header = folder / "header.spice"
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        header.write_text(f".lib {library} {args.corner}\n.option seed=1\n.temp {args.temp}\n.param vdd={vdd}\n")
    if not netlist:
        cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
        if not cells:
            raise SystemExit("no leaf cell netlists in build/cells: run make cells")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(cell.read_text() for cell in cells))
    return folder, Path(header), Path(netlist), vdd, temp, corner


def code_lines(name, before, after):
    """Thermometer code lines: bits that never change are tied through a resistor, a stepping bit takes the deck's step edge."""
    lines = []
    for index in range(LEGS):
        was, now = index < before, index < after
        if was == now:
            lines.append(f"r{name}{index} {name}{index} {'vbench' if was else 'vss'} 1k")
        else:
            lines.append(f"x{name}{index}e {'step_rise' if now else 'step_fall'} {name}{index} vbench vss bench_edge")
    return lines


def step_node(training):
    """Enable line of the pull-up or pull-down bit that steps, and whether it rises; None without a step."""
    if not training["step_code"]:
        return None
    code = training[f"code_{training['step_code']}"]
    direction = training["step_direction"]
    index = code if direction > 0 else code - 1
    return f"{training['step_code']}{index}", direction > 0


def post_legs(code_up, code_down):
    """Legs on the post tap, as the logic's tap map sets them: d = round(kN/64) with N - 2d at least 18."""
    legs = min(code_up, code_down)
    return max(0, min(int(np.floor(DEEMPHASIS_K64 * legs / 64 + 0.5)), (legs - 18) // 2))


def write_inputs(folder, header, netlist, training, corner):
    """Corner, codes and ladder start of the run, included by benches/lane.sp."""
    up, down = training["code_up"], training["code_down"]
    step = {"up": 0, "down": 0}
    if training["step_code"]:
        step[training["step_code"]] = training["step_direction"]
    post, post_stepped = training["post_legs"], training["post_legs_stepped"]
    kit_cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    stepping = step_node(training)
    head_bit = int(np.argmax(lanemeas.prbs7(16)))
    (folder / "lane_settings.spice").write_text("\n".join([
        f"* Lane settings at corner {corner}, written by benches/lane.py",
        f".include {header}",
        f".include {kit_cells}",
        f".include {netlist}",
        f".param stop_time={STOP:.5e}",
        f".param head_bit={head_bit}",
        f".param step_word={model.LANE_STEP_WORD}",
        f".param leg_delay={LEG_DELAY:.4e}",
        "",
    ]))
    node = stepping[0] if stepping else "step_rise"
    (folder / "lane_codes.spice").write_text("\n".join([
        f"* Tap, pull-up and pull-down codes (post legs {post} to {post_stepped}, up {up} to {up + step['up']},"
        f" down {down} to {down + step['down']}), written by benches/lane.py",
        *code_lines("tap", post, post_stepped),
        *code_lines("up", up, up + step["up"]),
        *code_lines("down", down, down + step["down"]),
        "",
        "* enable line of the stepping bit, for the step's place at the pad",
        f".save v({node})",
        ".control",
        f"set step_node = {node}",
        ".endc",
        "",
    ]))
    text = Path(netlist).read_text()
    levels = lanemeas.string_levels(text)
    ports = set(re.search(r"(?im)^\.subckt\s+ladder\s+(.*)$", text).group(1).lower().split())
    lines = []
    for node, level in levels.items():
        if node in ports and node not in LADDER_PORTS:
            raise lanemeas.MeasurementError(f"ladder string node {node} is a port the lane does not name")
        name = LADDER_PORTS.get(node, f"xladder.{node}") if node in ports else f"xladder.{node}"
        lines.append(f".ic v({name})={{vdd*{level:.6f}}}")
    (folder / "lane_ladder.spice").write_text("\n".join([
        "* Ladder string levels as fractions of VDD, written by benches/lane.py from the ladder's string",
        *lines,
        "",
    ]))


def simulate(folder):
    vvp = ROOT / "build" / "rtl" / "lane_logic.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing: run make rtl")
    link = folder / "lane_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(folder)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / "run.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(error|aborted|timestep too small).*$", text)
    if done.returncode or trouble or not (folder / "lane.dat").is_file():
        raise SystemExit(f"lane simulation failed (exit {done.returncode}): {trouble[:3]}; see {folder / 'run.log'}")

    points, iterations = lanemeas.run_cost(text)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return {"time_points": points, "iterations": iterations, "cpu_s": cpu, "rule": rule_values(text)}


RULE_NAMES = ("pad_head", "sampler_edge", "centre_code", "code_step", "head_from", "gate_high")


def rule_values(log):
    """What the deck's own rules found at the phase change, from its echo lines."""
    values = {}
    for name, value in re.findall(r"(?m)^lane rule: (\w+) = (\S+)\s*$", log):
        try:
            values[name] = float(value)
        except ValueError:
            raise lanemeas.MeasurementError(f"lane rule {name} = {value!r} is not a number") from None
    missing = [name for name in RULE_NAMES if name not in values]
    if missing:
        raise lanemeas.MeasurementError(f"the run log lacks the lane rule values {missing}")
    return values


def spice_init(folder):
    """Start-up file of the run: signoff's where it has one, and the lane's own settings.

    ngspice cuts trtol to 1 for a deck with XSPICE devices, which takes the time
    step down several times across the whole analog lane. The bridges here only
    carry the logic's clock and bytes, so the analog default of 7 is kept.
    """
    given = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit" if os.environ.get("SPICE_USERINIT_DIR") else None
    text = given.read_text() if given and given.is_file() else "set ngbehavior=hsa\nset ng_nomodcheck\n"
    (folder / ".spiceinit").write_text(text + "set num_threads=1\nset xtrtol=7\n")
    return folder


def sequence_start(t, wave, t_from):
    """Middle of the open window of PRBS7 bit 0 on a waveform, from every phase that finds the sequence's head."""
    head = lanemeas.prbs7(64)
    found = []
    for phase in np.arange(0, 1, 1 / 16):
        bits = lanemeas.sample_bits(t, wave, UI, phase, t0=t_from)
        for place in range(bits.size - head.size):
            if np.array_equal(bits[place:place + head.size], head):
                found.append(t_from + (place + phase) * UI)
                break
    if not found:
        raise lanemeas.MeasurementError("the waveform never carries the head of the PRBS7 sequence")
    return float(np.mean(found))


def measure(folder, vdd, corner, codes, rule, stepping, plot=None):
    """Far-end bits, eye, energy, scan decisions and code step of a run; returns the eye height in mVppd."""
    names = ["far", "pad", "supply", "scan_p", "clk_s", "scan_word", "clk125", "cal_p", "ladder_mid",
             "sampler_clock", "phase_source", "step_enable"]
    t, wave = lanemeas.read_wrdata(folder / "lane.dat", names)
    compared = COMPARED_WORDS * 16
    sent = lanemeas.prbs7(SKIPPED + compared)

    # The logic sends zero bytes after reset and then PRBS7 from the start of a word.
    # Bit 0 of the sequence frames the words at the pad and the bits at the far end.
    pad_zero = sequence_start(t, wave["pad"], START + 2e-9)
    far_zero = sequence_start(t, wave["far"], pad_zero)

    # far-end bits at the middle of the eye, against the bits sent
    first = far_zero + SKIPPED * UI
    received = lanemeas.sample_bits(t, wave["far"], UI, 0, t0=first)[:compared]
    if received.size < compared:
        raise lanemeas.MeasurementError(f"only {received.size} far-end bits after the preamble, {compared} wanted")
    errors = int(np.count_nonzero(received != sent[SKIPPED:]))
    eye = lanemeas.eye_opening(t, wave["far"], UI, first - UI / 2, sent[SKIPPED:])
    energy = lanemeas.energy_per_bit(t, wave["supply"], vdd, first, first + compared * UI, compared, sign=-1)

    # the deck's phase choice, made again from the waveforms it saw
    after = t >= rule["head_from"]
    pad_head = lanemeas.crossings(t[after], wave["pad"][after], 0.0)
    source = lanemeas.crossings(t[after], wave["phase_source"][after], vdd / 2)
    if pad_head.size == 0 or source.size == 0:
        raise lanemeas.MeasurementError("no pad head or running phase edge after the preamble")
    clock = lanemeas.crossings(t, wave["sampler_clock"], vdd / 2)
    clock = clock[clock >= source[0]]
    if clock.size == 0:
        raise lanemeas.MeasurementError("the sampler clock never rises after the running phase")
    # Codes within 1e-3 UI of each other count as one choice, since the deck
    # reads its crossings with ngspice's meas and the rounding may differ.
    centre, centre_offset = lanemeas.centre_phase(pad_head[0], clock[0], UI, PHASE_STEP, RUNNING_CODE)
    chosen = int(rule["centre_code"])
    chosen_instant = clock[0] + (chosen - RUNNING_CODE) * PHASE_STEP
    _, chosen_offset = lanemeas.centre_phase(pad_head[0], chosen_instant, UI, PHASE_STEP, 0, codes=1)
    if chosen != centre and abs(chosen_offset) > abs(centre_offset) + 1e-3:
        raise lanemeas.MeasurementError(f"the run chose phase code {chosen}, the rule gives {centre}")

    # scan sampler on pad_p after the phase change: each decision against the
    # pad bit at the sampler's own clock edge
    # The phase mux's first edge comes about 2 ns after the gate rises, two
    # falling edges of the new phase later, so the count starts 2 ns after it.
    edges = lanemeas.crossings(t, wave["sampler_clock"], vdd / 2)
    edges = edges[(edges > rule["gate_high"] + 2e-9) & (edges < t[-1] - 1e-9)]
    if edges.size == 0:
        raise lanemeas.MeasurementError("the sampler clock never rises after the phase change")
    decisions = lanemeas.read_decisions(t, wave["scan_p"], edges, DECISION_READ, vdd / 2)
    last = int(np.floor((edges[-1] - pad_zero) / UI + 0.5))
    expected, offsets = lanemeas.slot_bits(edges, pad_zero, UI, lanemeas.prbs7(last + 1))
    scan_errors = int(np.count_nonzero(decisions != expected))

    # The ladder middle at the sampler, averaged over the scan, shows that the
    # ladder started settled. Kickback moves it by tens of mV at each decision.
    scanning = (t >= edges[0]) & (t <= edges[-1])
    span, level = t[scanning], wave["ladder_mid"][scanning]
    middle = float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span)) / (span[-1] - span[0]))

    print(f"code_up = {codes[0]}")
    print(f"code_down = {codes[1]}")
    print(f"prbs7_errors = {errors}")
    print(f"prbs7_bits = {compared}")
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"scan_phase_code = {chosen}")
    print(f"scan_phase_offset_ui = {float(np.mean(offsets)):.3f}")
    print(f"scan_errors = {scan_errors}")
    print(f"scan_decisions = {decisions.size}")
    print(f"ladder_middle_v = {middle:.3f}")
    print(f"channel_delay_ns = {(far_zero - pad_zero) * 1e9:.3f}")

    # where the code step landed at the pad: the stepping enable's crossing
    # against the nearest bit boundary of the sequence
    if stepping:
        steps = lanemeas.crossings(t, wave["step_enable"], vdd / 2, rising=stepping[1])
        if steps.size != 1:
            raise lanemeas.MeasurementError(f"the stepping enable {stepping[0]} crosses {steps.size} times, not once")
        word, bit, offset = lanemeas.step_place(steps[0], pad_zero, UI)
        print(f"code_step_word = {word}")
        print(f"code_step_bit = {bit}")
        print(f"code_step_offset_ps = {offset * 1e12:.1f}")
        if (word, bit) != (model.LANE_STEP_WORD, 0):
            raise lanemeas.MeasurementError(f"code step at word {word} bit {bit}, not at the start of word"
                                            f" {model.LANE_STEP_WORD} as in the model")

    title = f"far end at {corner}, {compared} PRBS7 bits, schematic"
    draw_eye(t, wave["far"], first - UI / 2, compared, plot or folder / "eye.png", title)
    return eye.height_mv


def draw_eye(t, far, start, bits, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for index in range(bits):
        begin = start + index * UI
        window = (t >= begin - 0.5 * UI) & (t <= begin + 1.5 * UI)
        axes.plot((t[window] - begin) / UI, far[window] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_xlim(-0.5, 1.5)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def stepping_of(folder):
    """Stepping enable line and its direction, read back from the run's lane_codes.spice."""
    text = (folder / "lane_codes.spice").read_text()
    node = re.search(r"(?m)^set step_node = (\S+)$", text)
    if not node:
        raise lanemeas.MeasurementError(f"{folder / 'lane_codes.spice'} names no stepping enable")
    edge = re.search(rf"(?m)^x\S+ (step_rise|step_fall) {re.escape(node.group(1))} ", text)
    return (node.group(1), edge.group(1) == "step_rise") if edge else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--plot")
    parser.add_argument("--codes", help="UP,DOWN in place of the training on the model, for a run by hand;"
                        " the pull-up then steps up by one")
    parser.add_argument("--measure-only", action="store_true", help="measure the waveforms of an earlier run again")
    args = parser.parse_args()

    folder, header, netlist, vdd, temp, corner = corner_settings(args)
    if args.measure_only:
        codes = tuple(int(word) for word in (args.codes or "0,0").split(","))
        rule = rule_values((folder / "run.log").read_text(errors="replace"))
        measure(folder, vdd, corner, codes, rule, stepping_of(folder), args.plot)
        return
    if args.codes:
        up, down = (int(word) for word in args.codes.split(","))
        training = {"code_up": up, "code_down": down, "step_code": "up", "step_direction": 1,
                    "post_legs": post_legs(up, down), "post_legs_stepped": post_legs(up + 1, down)}
    else:
        training = model.train(folder / "model", header, netlist, corner, vdd, temp)
        print(f"model_eye_height_mv = {training['eye_height_mv']:.2f}")
        print(f"model_eye_width_ui = {training['eye_width_ui']:.4f}")
        print(f"model_prbs7_errors = {training['prbs7_errors']}")
    codes = (training["code_up"], training["code_down"])
    print(f"background step of the logic: {training['step_code'] or 'none'} {training['step_direction']:+d}")
    write_inputs(folder, header, netlist, training, corner)
    cost = simulate(folder)
    height = measure(folder, vdd, corner, codes, cost["rule"], step_node(training), args.plot)
    if not args.codes:
        print(f"eye_height_model_error_pct = {model.eye_height_model_error_pct(training['eye_height_mv'], height):.2f}")
    print(f"time_points = {cost['time_points']}")
    print(f"iterations = {cost['iterations']}")
    print(f"lane_cpu_s = {cost['cpu_s']:.0f}")


if __name__ == "__main__":
    main()
