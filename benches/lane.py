#!/usr/bin/env python3
"""Whole transistor lane: PRBS7 from the logic through serializers, drivers, pads and channel to the far end."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import lanemeas  # noqa: E402
import replica_codes  # noqa: E402

UI = 500e-12
WORD = 16 * UI
LEGS = 64

# timing of the run, in words of the 125 MHz clock
START = 2e-9                 # first rising edge of every bench clock
RESET_RELEASE = START + 2e-9  # between clk250 edges
PREAMBLE_WORDS = 3
COMPARED_WORDS = 8
STOP = START + (PREAMBLE_WORDS + COMPARED_WORDS + 1) * WORD

# bits of the sequence not compared, so the preamble's zero bytes stay out
SKIPPED = 8

# from the code source to the legs' enables, through the bench edge shaper
LEG_DELAY = 80e-12

# The code step falls on a word boundary at the pad: word 4 of the sequence starts
# 54.47 ns after the bench clocks, as the typical lane places it.
STEP_TIME = 54.47e-9 - LEG_DELAY

# de-emphasis: post fraction in 64ths, from the numpy budget at the slow corner
DEEMPHASIS_K64 = 17

# eye monitor settings for the scan figure
LADDER_MIDDLE = 36
# puts the rising edge of clk_s near the middle of a pad bit at typical
SCAN_PHASE = 4


def corner_settings(args):
    """Header, netlist and corner values, from signoff's environment or a standalone typical run."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"lane-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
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
    return folder, Path(header), Path(netlist), vdd, corner


def bus(name, count=LEGS):
    return " ".join(f"{name}{index}" for index in reversed(range(count)))


def code_sources(name, before, after, step_time):
    """Thermometer code lines: bits that never change are tied through a resistor, the stepping bit gets real edges."""
    lines = []
    for index in range(LEGS):
        was, now = index < before, index < after
        if was == now:
            lines.append(f"r{name}{index} {name}{index} {'vbench' if was else 'vss'} 1k")
        else:
            low, high = ("0", "{vdd}") if now else ("{vdd}", "0")
            lines.append(f"v{name}{index}s {name}{index}s 0 pwl(0 {low} {step_time:.4e} {low} {step_time + 50e-12:.4e} {high})")
            lines.append(f"x{name}{index}e {name}{index}s {name}{index} vbench vss bench_edge")
    return lines


def tap_lines(post_legs):
    return [f"rtap{index} tap{index} {'vbench' if index < post_legs else 'vss'} 1k" for index in range(LEGS)]


def static_bits(name, value, width):
    return [f"r{name}{bit} {name}{bit} {'vbench' if value >> bit & 1 else 'vss'} 1k" for bit in range(width)]


def deck(folder, header, netlist, codes):
    up, down = codes
    step_time = START + STEP_TIME
    post_legs = round(DEEMPHASIS_K64 * min(up, down) / 64)
    kit_cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = [
        "Corsift lane",
        f".include {header}",
        f".include {kit_cells}",
        f".include {netlist}",
        *(f".include {ROOT / path}" for path in (
            "spice/clocking.spice", "spice/serializer.spice", "spice/driver_side.spice", "spice/replica.spice",
            "spice/channel.spice", "benches/common/edges.spice", "benches/common/far_end.spice")),
        "",
        "* supplies",
        "* The slice supply node is not named vdd. On an instance line of over a hundred nodes",
        "* ngspice takes a node named like a parameter for that parameter.",
        "* Supplies ramp up from zero and the run starts from zero (uic). A lane this size",
        "* with latches and the logic finds no operating point in reasonable time.",
        "vslice supply 0 pwl(0 0 1n {vdd})",
        "vbench vbench 0 pwl(0 0 1n {vdd})",
        "vground vss 0 0",
        "",
        "* bench clocks, aligned as a divider chain would align them",
    ]
    # each slower clock lags the faster one by 30 ps, as a divider's clock-to-output would
    for name, period, delay in (("clk1g", 1e-9, 0), ("clk1g_b", 1e-9, 0.5e-9), ("clk500", 2e-9, 30e-12),
                                ("clk250", 4e-9, 60e-12), ("clk125", 8e-9, 90e-12)):
        lines.append(f"v{name}s {name}s 0 pulse(0 {{vdd}} {START + delay:.4e} 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})")
        lines.append(f"x{name}e {name}s {name}_bench vbench vss bench_edge")
    lines += [
        "xclocks clk250_bench clk500_bench clk1g_bench clk1g_b_bench clk250 clk500 clk1g clk1g_b supply vss clocking",
        "",
        "* phases of 1 GHz for the scan sampler",
        "* Only the selected phase and its neighbours run. The others are held low to save",
        "* simulation time; the phase mux bench steps through all sixteen.",
    ]
    for phase in range(16):
        if abs(phase - SCAN_PHASE) <= 1:
            lines.append(f"vph{phase}s ph{phase}s 0 pulse(0 {{vdd}} {START + phase * 62.5e-12:.4e} 30p 30p 470p 1n)")
            lines.append(f"xph{phase}e ph{phase}s ph{phase} vbench vss bench_edge")
        else:
            lines.append(f"rph{phase} ph{phase} vss 1k")

    lines += [
        "",
        "* logic: 16:8 stage and PRBS7 generator in Icarus",
        f"vresets resets 0 pwl(0 0 0.5n 0 0.55n {{vdd}} {RESET_RELEASE:.4e} {{vdd}} {RESET_RELEASE + 50e-12:.4e} 0)",
        "xresete resets rst vbench vss bench_edge",
        "ainput [rst clk250_bench] [rst_logic clk250_logic] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        "alogic [rst_logic clk250_logic] [" + " ".join(f"post_logic{bit}" for bit in reversed(range(8)))
        + " " + " ".join(f"main_logic{bit}" for bit in reversed(range(8))) + "] lane_logic",
        '.model lane_logic d_cosim simulation="ivlng" sim_args=["./lane_logic.vvp"] delay=100p',
        "aoutput [" + " ".join(f"{stream}_logic{bit}" for stream in ("main", "post") for bit in range(8)) + "] ["
        + " ".join(f"{stream}_bridge{bit}" for stream in ("main", "post") for bit in range(8)) + "] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "* kit inverters give the serializer inputs real edges",
    ]
    for stream in ("main", "post"):
        for bit in range(8):
            lines.append(f"x{stream}{bit}e {stream}_bridge{bit} {stream}{bit} vbench vss bench_edge")
    lines += [
        "",
        "* serializers",
        "xser_main " + " ".join(f"main{bit}" for bit in reversed(range(8))) + " clk250 clk500 clk1g clk1g_b d_main d_main_b supply vss serializer",
        "xser_post " + " ".join(f"post{bit}" for bit in reversed(range(8))) + " clk250 clk500 clk1g clk1g_b d_post d_post_b supply vss serializer",
        "",
        "* driver sides, codes shared",
        f"xside_p d_main d_post {bus('tap')} {bus('up')} {bus('down')} pad_p supply vss driver_side",
        f"xside_n d_main_b d_post_b {bus('tap')} {bus('up')} {bus('down')} pad_n supply vss driver_side",
        *tap_lines(post_legs),
        *code_sources("up", up, up + 1, step_time),
        *code_sources("down", down, down + 1, step_time),
        "",
        "* channel and far end",
        "xchannel pad_p pad_n far_p far_n channel",
        "xfar far_p far_n vss far_end",
        "",
        "* eye monitor on pad_p, eye centre, threshold code 0",
        *static_bits("msel", 0, 2),
        "xsense pad_p pad_n ladder_mid msel1 msel0 sense_out supply vss sense_mux",
        *static_bits("tapp", LADDER_MIDDLE, 7),
        *static_bits("tapn", LADDER_MIDDLE, 7),
        "xladder " + " ".join(f"tapp{bit}" for bit in reversed(range(7))) + " "
        + " ".join(f"tapn{bit}" for bit in reversed(range(7))) + " ref_p ref_n ladder_mid supply vss ladder",
        *static_bits("psel", SCAN_PHASE, 4),
        "rgate gate vbench 1k",
        "xphase " + " ".join(f"ph{phase}" for phase in reversed(range(16))) + " "
        + " ".join(f"psel{bit}" for bit in reversed(range(4))) + " gate clk_s supply vss phase_mux",
        "xsampler sense_out ladder_mid ref_p ref_n clk_s scan_p scan_n supply vss strongarm",
        "vrestarts restarts 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)",
        "xrestarte restarts restart vbench vss bench_edge",
        "xdecimator scan_p clk_s clk125_bench restart scan_word supply vss decimator",
        "",
        "* impedance calibration: replica and comparator at 125 MHz, branches alternating every word",
        f"vsels sels 0 pulse(0 {{vdd}} {START + WORD / 2:.4e} 50p 50p {WORD - 50e-12:.4e} {2 * WORD:.4e})",
        "xsele sels cal_sel vbench vss bench_edge",
        f"xreplica {bus('up')} {bus('down')} rzq cal_sel cal_x cal_half supply vss replica",
        f"rzq rzq 0 {replica_codes.RZQ_OHM}",
        "xcalibration cal_x cal_half cal_half cal_half clk125_bench cal_p cal_n supply vss strongarm",
        "",
        "* Bypass skips the evaluation of devices whose terminals have not moved, which most",
        "* of the replica and ladder are in a run at fixed codes.",
        ".option klu bypass=1",
        "* Keep only what is measured. Every node of the lane at every step would take gigabytes.",
        ".save v(far_p) v(far_n) v(pad_p) v(pad_n) i(vslice) v(scan_p) v(clk_s) v(scan_word) v(clk125_bench) v(cal_p)",
        ".tran 5p {:.4e} uic".format(STOP),
        ".control",
        "set num_threads=1",
        "run",
        "let far = v(far_p) - v(far_n)",
        "let pad = v(pad_p) - v(pad_n)",
        "let supply = i(vslice)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lane.dat far pad supply v(scan_p) v(clk_s) v(scan_word) v(clk125_bench) v(cal_p)",
        ".endc",
        ".end",
    ]
    path = folder / "lane.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, path):
    vvp = ROOT / "build" / "rtl" / "lane_logic.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing: run make rtl")
    link = folder / "lane_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(folder)))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(error|aborted|timestep too small).*$", text)
    if done.returncode or trouble or not (folder / "lane.dat").is_file():
        raise SystemExit(f"lane simulation failed (exit {done.returncode}): {trouble[:3]}; see {folder / 'run.log'}")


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


def measure(folder, vdd, corner, codes, plot=None):
    names = ["far", "pad", "supply", "scan_p", "clk_s", "scan_word", "clk125", "cal_p"]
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

    # scan sampler on pad_p: each decision against the bit at the pad when its clock rose
    edges = lanemeas.crossings(t, wave["clk_s"], vdd / 2)
    edges = edges[(edges > pad_zero + SKIPPED * UI) & (edges < t[-1] - 1e-9)]
    # the SR latch holds each decision until the next one resolves, so read it late in the cycle
    decisions = lanemeas.read_decisions(t, wave["scan_p"], edges, 0.9e-9, vdd / 2)
    index = np.rint((edges - pad_zero) / UI).astype(int)
    expected = lanemeas.prbs7(int(index.max()) + 1)[index]
    scan_errors = int(np.count_nonzero(decisions != expected))

    # position of the code step in its word, at the pad (0 is the first bit of a word)
    step = START + STEP_TIME + LEG_DELAY
    step_bit = int(np.floor((step - pad_zero) / UI + 0.5)) % 16

    print(f"code_up = {codes[0]}")
    print(f"code_down = {codes[1]}")
    print(f"prbs7_errors = {errors}")
    print(f"prbs7_bits = {compared}")
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"scan_errors = {scan_errors}")
    print(f"scan_decisions = {decisions.size}")
    print(f"code_step_bit = {step_bit}")
    print(f"channel_delay_ns = {(far_zero - pad_zero) * 1e9:.3f}")

    title = f"far end at {corner}, {compared} PRBS7 bits, schematic"
    draw_eye(t, wave["far"], first - UI / 2, compared, plot or folder / "eye.png", title)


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--plot")
    parser.add_argument("--codes", help="UP,DOWN in place of the replica search, for a run by hand")
    parser.add_argument("--measure-only", action="store_true", help="measure the waveforms of an earlier run again")
    args = parser.parse_args()

    folder, header, netlist, vdd, corner = corner_settings(args)
    if args.measure_only:
        codes = tuple(int(word) for word in (args.codes or "0,0").split(","))
        measure(folder, vdd, corner, codes, args.plot)
        return
    if args.codes:
        codes = tuple(int(word) for word in args.codes.split(","))
    else:
        found = replica_codes.find_codes(header, netlist, folder / "replica")
        codes = (found["code_up"], found["code_down"])
    path = deck(folder, header, netlist, codes)
    simulate(folder, path)
    measure(folder, vdd, corner, codes, args.plot)


if __name__ == "__main__":
    main()
