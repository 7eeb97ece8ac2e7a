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

import driver_sweep  # noqa: E402
import lanemeas  # noqa: E402
import model  # noqa: E402

UI = 500e-12
WORD = 16 * UI
LEGS = 64

DECK = ROOT / "benches" / "lane.sp"

# timing of the run
# The logic's first PRBS7 byte leaves two words after the bench clocks start
# (reset is released before their first clk250 edge), after alternating ones
# and zeros. The run ends once the compared bits and one and a half UI more
# have reached the far end, which the serializer, driver and channel delay by
# up to about 7 ns.
START = 2e-9
LOGIC_WORDS = 2
PAD_AND_CHANNEL = 7e-9

# The first bits of the sequence are not compared, since the channel's skin
# and dielectric branches carry the start-up for some time. The model takes
# its eye on the same bits.
SKIPPED = model.LANE_SKIPPED_BITS
COMPARED = model.LANE_COMPARED_BITS
STOP = START + LOGIC_WORDS * WORD + PAD_AND_CHANNEL + (SKIPPED + COMPARED + 2) * UI

# The sequence starts with six zeros after a zero of the lead-in, and no run
# of the lead-in is longer than one UI.
HEAD_LOW = 4 * UI

# settled reference: periods of the lane's pad waveform played, and their resampling step
REFERENCE_PERIODS = 4
REFERENCE_STEP = 5e-12

# replica and comparator runs: a word for the calibration to settle, then one
# word on each branch, as the logic alternates them
CALIBRATION_SETTLE = WORD
CALIBRATION_WORDS = 2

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
        # the drawn side from its extraction, every other leaf from its schematic
        drawn = ROOT / "build" / "extracted" / "driver_side.spice"
        cells = [cell for cell in sorted((ROOT / "build" / "cells").glob("*.spice")) if cell.name != drawn.name]
        if not cells or not drawn.is_file():
            raise SystemExit("leaf cell netlists missing in build/cells or build/extracted: run make all")
        cells.append(drawn)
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


def run_deck(folder, deck, log_name):
    """One ngspice run in its folder; returns its log text and CPU seconds. Any error fails."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(folder)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / log_name, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / log_name).read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(error|aborted|timestep too small).*$", text)
    if done.returncode or trouble:
        raise SystemExit(f"{deck.name} failed (exit {done.returncode}): {trouble[:3]}; see {folder / log_name}")
    return text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def code_sources(name, code):
    return [f"r{name}{index} {name}{index} {'vbench' if index < code else 'vss'} 1k" for index in range(LEGS)]


REPLICA_PORTS = " ".join([*(f"up{index}" for index in reversed(range(LEGS))),
                          *(f"down{index}" for index in reversed(range(LEGS)))])


def replica_energy(folder, header, netlist, codes, vdd):
    """Replica supply energy per bit at the found codes (pJ), from an operating point of each branch."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "replica.sp"
    deck.write_text("\n".join([
        "Corsift replica at the lane's codes, one branch at a time",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'replica.spice'}",
        "vreplica supply 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "vground vss 0 0",
        "vselect cal_sel 0 0",
        "rzq rzq 0 800",
        *code_sources("up", codes[0]),
        *code_sources("down", codes[1]),
        f"xreplica {REPLICA_PORTS} rzq cal_sel cal_x cal_half supply vss replica",
        ".control",
        "set num_threads=1",
        "op",
        "let current_zq = -i(vreplica)",
        "echo \"replica branch zq = $&current_zq\"",
        f"alter vselect dc = {vdd}",
        "op",
        "let current_pair = -i(vreplica)",
        "echo \"replica branch pair = $&current_pair\"",
        ".endc",
        ".end",
        "",
    ]))
    text, cpu = run_deck(folder, deck, "replica.log")
    currents = replica_currents(text)
    power = vdd * 0.5 * (currents["zq"] + currents["pair"])
    return power * UI * 1e12, currents, cpu


def replica_currents(log):
    """Supply current of each replica branch (A), from the replica run's echo lines."""
    currents = {}
    for branch in ("zq", "pair"):
        found = re.findall(rf"(?m)^replica branch {branch} = (\S+)\s*$", log)
        if len(found) != 1:
            raise lanemeas.MeasurementError(f"the replica run printed {len(found)} currents of branch {branch}")
        try:
            currents[branch] = float(found[0])
        except ValueError:
            raise lanemeas.MeasurementError(f"replica branch {branch} current {found[0]!r} is not a number") from None
        if not (np.isfinite(currents[branch]) and currents[branch] > 0):
            raise lanemeas.MeasurementError(f"replica branch {branch} draws {currents[branch]} A, not a positive current")
    return currents


def comparator_energy(folder, header, netlist, codes, vdd):
    """Calibration comparator supply energy per bit (pJ) over one word on each replica branch, at 125 MHz."""
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    stop = START + CALIBRATION_SETTLE + CALIBRATION_WORDS * WORD
    deck = folder / "comparator.sp"
    deck.write_text("\n".join([
        "Corsift calibration comparator at 125 MHz on the replica's node, trim at code 0, null off",
        f".include {header}",
        f".include {kit_cells}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'replica.spice'}",
        f".include {ROOT / 'spice' / 'calibration.spice'}",
        f".include {ROOT / 'benches' / 'common' / 'edges.spice'}",
        f".param start={START}",
        f".param word={WORD}",
        "",
        "* The replica has a supply of its own, so vcomparator carries only the comparator.",
        "vcomparator supply 0 {vdd}",
        "vreplica supply_replica 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "vground vss 0 0",
        "",
        "* comparator clock and branch select, as in the lane",
        "bclk125s clk125s 0 v={vdd/2}*(1+tanh({1/(3.14159265*1.25e8*30p)}*sin(2*pi*1.25e8*(time-({start+90p+15p})))))",
        "xclk125e clk125s clk125_bench vbench vss bench_edge",
        "bsels sels 0 v={vdd/2}*(1+tanh({1/(3.14159265*6.25e7*50p)}*sin(2*pi*6.25e7*(time-({start+word/2+25p})))))",
        "xsele sels cal_sel vbench vss bench_edge",
        "",
        "rzq rzq 0 800",
        *code_sources("up", codes[0]),
        *code_sources("down", codes[1]),
        f"xreplica {REPLICA_PORTS} rzq cal_sel cal_x cal_half supply_replica vss replica",
        *(f"rcal_{pin} cal_{pin} vss 1k" for pin in ("null", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")),
        "xcalibration cal_x cal_half cal_null cal_trim5 cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0",
        "+ clk125_bench cal_p cal_n supply vss cal_comparator",
        "",
        ".option klu",
        f".tran 10p {stop:.5e}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata comparator.dat i(vcomparator) v(clk125_bench) v(cal_p) v(cal_sel)",
        ".endc",
        ".end",
        "",
    ]))
    _, cpu = run_deck(folder, deck, "comparator.log")
    t, wave = lanemeas.read_wrdata(folder / "comparator.dat", ["supply", "clock", "decision", "select"])

    # both branches must be seen and the comparator must have made its decisions
    begin, end = START + CALIBRATION_SETTLE, stop
    edges = lanemeas.crossings(t, wave["clock"], vdd / 2)
    edges = edges[(edges > begin) & (edges < end)]
    if edges.size != CALIBRATION_WORDS:
        raise lanemeas.MeasurementError(f"{edges.size} comparator clock edges in the window, {CALIBRATION_WORDS} wanted")
    window = (t >= begin) & (t <= end)
    if np.ptp(wave["select"][window]) < 0.8 * vdd:
        raise lanemeas.MeasurementError("the replica branch select does not change in the window")
    bits = CALIBRATION_WORDS * 16
    return lanemeas.energy_per_bit(t, wave["supply"], vdd, begin, end, bits, sign=-1), cpu


# The replica and calibration comparator run apart from the lane deck. They
# sit on the same ideal supply and drive nothing that the lane measures, and in
# the lane's transient their 1,411 transistors cost about a quarter of its time.
def calibration_energy(folder, header, netlist, codes, vdd):
    """Replica and comparator energy per bit (pJ) from their own runs, with the currents and CPU time printed."""
    replica, currents, replica_cpu = replica_energy(folder / "replica", header, netlist, codes, vdd)
    comparator, comparator_cpu = comparator_energy(folder / "comparator", header, netlist, codes, vdd)
    print(f"replica_current_zq_ma = {currents['zq'] * 1e3:.3f}")
    print(f"replica_current_pair_ma = {currents['pair'] * 1e3:.3f}")
    print(f"calibration_cpu_s = {replica_cpu + comparator_cpu:.0f}")
    return {"replica": replica, "comparator": comparator}


def settled_reference(folder, t, pad, pad_zero):
    """Far-end crossing offsets of the compared bits, from the lane's own pad waveform played as a settled period.

    One PRBS7 period of the differential pad waveform, from the first
    compared bit, drives the channel from ideal sources for a whole period
    before the compared bits, so the far end carries the driver's own edges,
    levels and code step with none of the line's start-up.
    """
    folder.mkdir(parents=True, exist_ok=True)
    period = 127 * UI
    times, values = lanemeas.periodic_source(t, pad, pad_zero + (SKIPPED - 0.5) * UI, period,
                                             REFERENCE_PERIODS, REFERENCE_STEP)
    # An XSPICE file source plays the period, since a PWL source of this many
    # points slows every time step of ngspice.
    (folder / "pad.txt").write_text("".join(f"{time:.6e} {0.5 * value:.6f} {-0.5 * value:.6f}\n"
                                            for time, value in zip(times, values)))
    sources = ["apad %vd([pad_p 0 pad_n 0]) pad_period",
               ".model pad_period filesource (file=\"pad.txt\" amploffset=[0 0] amplscale=[1 1]"
               " timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    deck = folder / "reference.sp"
    deck.write_text("\n".join([
        "Corsift settled reference: the lane's pad period through the channel",
        f".include {ROOT / 'spice' / 'channel.spice'}",
        f".include {ROOT / 'benches' / 'common' / 'far_end.spice'}",
        *sources,
        "xchannel pad_p pad_n far_p far_n channel",
        "xfar far_p far_n 0 far_end",
        f".tran 5p {times[-1]:.6e} 0 10p",
        ".control",
        "set num_threads=1",
        "run",
        "let far = v(far_p) - v(far_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata reference.dat far",
        ".endc",
        ".end",
        "",
    ]))
    _, cpu = run_deck(folder, deck, "reference.log")
    t_far, wave = lanemeas.read_wrdata(folder / "reference.dat", ["far"])
    far_zero = sequence_start(t_far, wave["far"], period)
    sent = lanemeas.prbs7(SKIPPED + COMPARED)[SKIPPED:]
    print(f"reference_cpu_s = {cpu:.0f}")
    return lanemeas.crossing_offsets(t_far, wave["far"], UI, far_zero + (SKIPPED - 0.5) * UI, sent)


def simulate(folder):
    vvp = ROOT / "build" / "rtl" / "lane_logic.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing: run make rtl")
    link = folder / "lane_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    text, cpu = run_deck(folder, DECK, "run.log")
    if not (folder / "lane.dat").is_file():
        raise SystemExit(f"lane simulation wrote no lane.dat; see {folder / 'run.log'}")

    points, iterations = lanemeas.run_cost(text)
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

    # A phase that misses the first period finds the next one, 127 UI on, so
    # only the phases within one UI of the earliest find count.
    found = np.array(found)
    return float(np.mean(found[found < found.min() + UI]))


def measure(folder, vdd, corner, codes, rule, stepping, calibration, plot=None):
    """Far-end bits, eye, energy, scan decisions and code step of a run; returns the eye height in mVppd.

    calibration holds the replica's and the comparator's energy per bit (pJ)
    from their own runs, which the energy row includes.
    """
    names = ["far", "pad", "supply", "scan_p", "clk_s", "scan_word", "clk125", "ladder_mid",
             "sampler_clock", "phase_source", "step_enable"]
    t, wave = lanemeas.read_wrdata(folder / "lane.dat", names)
    compared = COMPARED
    sent = lanemeas.prbs7(SKIPPED + compared)

    # The logic sends alternating ones and zeros after reset and then PRBS7 from
    # the start of a word. Bit 0 of the sequence frames the words at the pad and
    # the bits at the far end.
    pad_zero = sequence_start(t, wave["pad"], START + 2e-9)
    far_zero = sequence_start(t, wave["far"], pad_zero)

    # far-end bits at the middle of the eye, against the bits sent
    first = far_zero + SKIPPED * UI
    received = lanemeas.sample_bits(t, wave["far"], UI, 0, t0=first)[:compared]
    if received.size < compared:
        raise lanemeas.MeasurementError(f"only {received.size} far-end bits after the skipped ones, {compared} wanted")
    errors = int(np.count_nonzero(received != sent[SKIPPED:]))
    eye = lanemeas.eye_opening(t, wave["far"], UI, first - UI / 2, sent[SKIPPED:])
    reference = settled_reference(folder / "reference", t, wave["pad"], pad_zero)
    settling = lanemeas.crossing_settling(t, wave["far"], UI, first - UI / 2, sent[SKIPPED:], reference)
    energy_lane = lanemeas.energy_per_bit(t, wave["supply"], vdd, first, first + compared * UI, compared, sign=-1)
    energy = energy_lane + calibration["replica"] + calibration["comparator"]

    # the deck's phase choice, made again from the waveforms it saw
    after = t >= rule["head_from"]
    pad_head = lanemeas.rise_after_low(t, wave["pad"], rule["head_from"], HEAD_LOW)
    source = lanemeas.crossings(t[after], wave["phase_source"][after], vdd / 2)
    if source.size == 0:
        raise lanemeas.MeasurementError("no running phase edge after the lead-in")
    clock = lanemeas.crossings(t, wave["sampler_clock"], vdd / 2)
    clock = clock[clock >= source[0]]
    if clock.size == 0:
        raise lanemeas.MeasurementError("the sampler clock never rises after the running phase")
    # Codes within 1e-3 UI of each other count as one choice, since the deck
    # reads its crossings with ngspice's meas and the rounding may differ.
    centre, centre_offset = lanemeas.centre_phase(pad_head, clock[0], UI, PHASE_STEP, RUNNING_CODE)
    chosen = int(rule["centre_code"])
    chosen_instant = clock[0] + (chosen - RUNNING_CODE) * PHASE_STEP
    _, chosen_offset = lanemeas.centre_phase(pad_head, chosen_instant, UI, PHASE_STEP, 0, codes=1)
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
    print(f"energy_lane_pj_per_bit = {energy_lane:.3f}")
    print(f"energy_replica_pj_per_bit = {calibration['replica']:.3f}")
    print(f"energy_comparator_pj_per_bit = {calibration['comparator']:.3f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"crossing_rise_first_ps = {settling.rise_first_ps:.2f}")
    print(f"crossing_rise_last_ps = {settling.rise_last_ps:.2f}")
    print(f"crossing_fall_first_ps = {settling.fall_first_ps:.2f}")
    print(f"crossing_fall_last_ps = {settling.fall_last_ps:.2f}")
    print(f"crossing_drift_ps = {settling.drift_ps:.2f}")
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

    title = f"far end at {corner}, {compared} settled PRBS7 bits, schematic"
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
    parser.add_argument("--measure-only", action="store_true", help="measure the waveforms of an earlier run again;"
                        " the replica and comparator runs are made again at --codes")
    args = parser.parse_args()

    folder, header, netlist, vdd, temp, corner = corner_settings(args)
    if args.measure_only:
        if not args.codes:
            raise SystemExit("--measure-only needs the run's --codes for the replica and comparator runs")
        codes = tuple(int(word) for word in args.codes.split(","))
        rule = rule_values((folder / "run.log").read_text(errors="replace"))
        calibration = calibration_energy(folder, header, netlist, codes, vdd)
        measure(folder, vdd, corner, codes, rule, stepping_of(folder), calibration, args.plot)
        return
    if args.codes:
        up, down = (int(word) for word in args.codes.split(","))
        training = {"code_up": up, "code_down": down, "step_code": "up", "step_direction": 1,
                    "post_legs": driver_sweep.tap_map(up, down, DEEMPHASIS_K64),
                    "post_legs_stepped": driver_sweep.tap_map(up + 1, down, DEEMPHASIS_K64)}
    else:
        training = model.train(folder / "model", header, netlist, corner, vdd, temp)
        print(f"model_eye_height_mv = {training['eye_height_mv']:.2f}")
        print(f"model_eye_width_ui = {training['eye_width_ui']:.4f}")
        print(f"model_prbs7_errors = {training['prbs7_errors']}")
    codes = (training["code_up"], training["code_down"])
    print(f"background step of the logic: {training['step_code'] or 'none'} {training['step_direction']:+d}")
    write_inputs(folder, header, netlist, training, corner)
    calibration = calibration_energy(folder, header, netlist, codes, vdd)
    cost = simulate(folder)
    height = measure(folder, vdd, corner, codes, cost["rule"], step_node(training), calibration, args.plot)
    if not args.codes:
        print(f"eye_height_model_error_pct = {model.eye_height_model_error_pct(training['eye_height_mv'], height):.2f}")
    print(f"time_points = {cost['time_points']}")
    print(f"iterations = {cost['iterations']}")
    print(f"lane_cpu_s = {cost['cpu_s']:.0f}")


if __name__ == "__main__":
    main()
