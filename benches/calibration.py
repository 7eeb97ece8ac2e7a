#!/usr/bin/env python3
"""Calibration on transistors: the comparator null, the pull-up and pull-down searches on the replica, and one driver side's impedance at the found codes."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import replica_codes  # noqa: E402

UNITS = replica_codes.UNITS
RZQ_OHM = replica_codes.RZQ_OHM
TRIM_BITS = 6

# the logic's start code for the pull-up search, the typical answer
START_CODE = 48

# Pad levels about VDD/2 for the incremental impedance, and the bench current
# into rzq that moves x by about +-10 mV for the residual offset.
PAD_STEP = 0.025
PROBE_AMPS = 25e-6
PROBE_STEPS = 6

# One decision: the 125 MHz clock reaches the sampler 0.3 ns in and falls at 4.1 ns.
# The decision is read at 3.5 ns, from the latch and from the regeneration pair.
DECISION = "tran 20p 3.5n 0 200p"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def trim_bits(code):
    """Signed 6-bit trim code as cal_trim bits, bit 0 first (two's complement)."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"trim code must be an integer, got {code!r}")
    if not -(1 << (TRIM_BITS - 1)) <= code < 1 << (TRIM_BITS - 1):
        raise ValueError(f"trim code {code} outside -32..31")
    word = code & ((1 << TRIM_BITS) - 1)
    return [(word >> bit) & 1 for bit in range(TRIM_BITS)]


def read_figures(text, wanted):
    """The last value printed under each wanted name; a missing or unreadable one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line {line.strip()!r}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError("ngspice printed no " + ", ".join(missing))
    return found


def check_log(text):
    """Raise on any ngspice error, failed measure or unfinished analysis."""
    trouble = re.findall(r"(?im)^.*\b(error|failed|aborted|timestep too small|interrupted|not available|no such file)\b.*$", text)
    if trouble:
        raise BenchError("ngspice reported: " + trouble[0].strip())
    if "No. of Data Rows" not in text:
        raise BenchError("ngspice finished no analysis")


def impedance(levels, currents, pull):
    """Incremental impedance of one pull direction from two pad levels.

    levels are the pad voltages (low, high) and currents the currents that the
    pad drives into the bench source at each, so a pull-up gives positive
    currents and a pull-down negative ones.
    """
    (low, high), (current_low, current_high) = levels, currents
    if high <= low:
        raise ValueError("pad levels must rise")
    if current_high == current_low:
        raise ValueError("no current step between the pad levels")
    incremental = -(high - low) / (current_high - current_low)
    if pull == "up":
        if current_low <= 0 or current_high <= 0:
            raise ValueError("a pull-up must source current into the pad")
    elif pull == "down":
        if current_low >= 0 or current_high >= 0:
            raise ValueError("a pull-down must sink current from the pad")
    else:
        raise ValueError(f"pull must be up or down, not {pull!r}")
    if incremental <= 0:
        raise ValueError("impedance came out negative, so a current sign is swapped")
    return incremental


def code_sources(name, level_vector):
    """Thermometer bits that follow a code source, for a code moved by alter."""
    return [f"b{name}{bit} {name}[{bit}] 0 v = v({level_vector}) > {bit}.5 ? {{vdd}} : 0" for bit in range(UNITS)]


def bus(name):
    return " ".join(f"{name}[{bit}]" for bit in reversed(range(UNITS)))


def decide(variable, label):
    """Control lines for one comparator decision, kept in a shell variable (1 when outp wins)."""
    return [
        DECISION,
        "let margin = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]",
        "let won = margin gt 0",
        f"set {variable} = \"$&won\"",
        f"echo \"decision at {label}: $&won, outp - outn $&margin V\"",
        "let last = length(v(outp)) - 1",
        "let regen = v(xcomparator.xsampler.ob)[last] - v(xcomparator.xsampler.oa)[last]",
        "let weak = abs(regen) lt 0.5*vdd_run",
        "if weak",
        "  let count = $unresolved + 1",
        "  set unresolved = \"$&count\"",
        "end",
        "let split = (regen gt 0) ne won",
        "if split",
        "  let count = $disagreements + 1",
        "  set disagreements = \"$&count\"",
        "end",
        "let count = $decisions + 1",
        "set decisions = \"$&count\"",
    ]


def search(code, source, low, high, sign):
    """One unit a decision until the decision turns, as the logic steps at bring-up.

    sign is the step for a decision of 1. The search stops on the first reversal
    and keeps that code, or at an end of the range.
    """
    return [
        f"alter {source} dc=${code}",
        *decide("first", f"{code} ${code}"),
        f"let step = {sign}*(2*$first - 1)",
        "set step = \"$&step\"",
        "repeat 64",
        f"  let next = ${code} + $step",
        f"  if next lt {low} or next gt {high}",
        f"    set {code}_end = 1",
        "    break",
        "  end",
        f"  set {code} = \"$&next\"",
        f"  alter {source} dc=${code}",
        *("  " + line for line in decide("now", f"{code} ${code}")),
        "  if $now ne $first",
        "    break",
        "  end",
        "end",
    ]


def sequence_deck(header, kit_cells, netlist, vdd):
    lines = [
        "calibration sequence: null, pull-up search, pull-down search",
        f".include {header}",
        f".include {kit_cells}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'replica.spice'}",
        f".include {ROOT / 'spice' / 'calibration.spice'}",
        f".include {ROOT / 'benches' / 'common' / 'edges.spice'}",
        f".csparam vdd_run={vdd}",
        "",
        "* supplies, the replica on its own so that its branch current reads apart",
        "* The supply nodes are not called vdd: on an instance line past 100 nodes",
        "* ngspice reads a node named like a parameter as that parameter.",
        "vsupply supply 0 {vdd}",
        "vreplica replica_supply 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* bench precision resistor, and a probe current into it for the residual offset",
        f"rzq rzq 0 {RZQ_OHM}",
        "iprobe 0 rzq dc 0",
        "",
        "* logic outputs, moved by alter between decisions",
        "vcode_up code_up 0 0",
        "vcode_down code_down 0 0",
        "vsel_level sel_level 0 0",
        "vnull_level null_level 0 0",
        "vtrim trim 0 0",
        "bsel sel 0 v = v(sel_level) > 0.5 ? {vdd} : 0",
        "bnull cal_null 0 v = v(null_level) > 0.5 ? {vdd} : 0",
        *code_sources("up", "code_up"),
        *code_sources("down", "code_down"),
    ]
    for bit in range(TRIM_BITS):
        # bit of the two's complement of the trim code, from trim + 64
        word = "(v(trim) + 64.25)"
        lines.append(f"btrim{bit} cal_trim[{bit}] 0 v = (floor({word}/{1 << bit}) - 2*floor({word}/{2 << bit})) > 0.5 ? {{vdd}} : 0")
    trim_ports = " ".join(f"cal_trim[{bit}]" for bit in reversed(range(TRIM_BITS)))
    lines += [
        "",
        "* 125 MHz clock through the bench shaper, rising 0.1 ns into each decision",
        "vclk clk_source 0 pulse(0 {vdd} 0.1n 50p 50p 3.95n 8n)",
        "xclk clk_source clk vbench 0 bench_clock",
        "",
        f"xreplica {bus('up')} {bus('down')} rzq sel x half replica_supply 0 replica",
        f"xcomparator x half cal_null {trim_ports} clk outp outn supply 0 cal_comparator",
        "",
        "* the logic's capture flops, one D input each",
        "xcapture_p outp 0 0 supply supply capture_p sky130_fd_sc_hd__inv_1",
        "xcapture_n outn 0 0 supply supply capture_n sky130_fd_sc_hd__inv_1",
        "",
        "* The unused units' switches float between their neighbours, as in the code",
        "* search of the lane, so every node gets a 1e12 ohm shunt.",
        ".option rshunt=1e12 klu noinit",
        "",
        ".control",
        "set num_threads=1",
        "save outp outn x half xcomparator.refp xcomparator.refn xcomparator.xsampler.oa xcomparator.xsampler.ob vreplica#branch",
        "set decisions = 0",
        "set unresolved = 0",
        "set disagreements = 0",
        "set trim_end = 0",
        "set up_end = 0",
        "set down_end = 0",
        "",
        "* null: both signal inputs on VDD/2, the trim stepped to the flip and kept",
        "alter vnull_level dc=1",
        "set trim = 0",
        *search("trim", "vtrim", -32, 31, -1),
        "set null_decisions = $decisions",
        "alter vnull_level dc=0",
        "",
        "* pull-up replica against the precision resistor",
        f"set up = {START_CODE}",
        "alter vsel_level dc=0",
        *search("up", "vcode_up", 0, UNITS, -1),
        "",
        "* pull-down replica against the second pull-up replica at the found code",
        "* It starts from the pull-up's code, which lies within a few units of it.",
        "alter vsel_level dc=1",
        "alter vcode_up dc=$up",
        "set down = $up",
        *search("down", "vcode_down", 0, UNITS, 1),
        "",
        "* residual offset after the null: bisect the probe current to the flip of",
        "* the pull-up balance and read x - half there",
        "alter vsel_level dc=0",
        "alter vcode_up dc=$up",
        f"set probe_low = {-PROBE_AMPS}",
        f"set probe_high = {PROBE_AMPS}",
        "alter iprobe dc=$probe_low",
        "op",
        "let input = v(x) - v(half)",
        "set input_low = \"$&input\"",
        "alter iprobe dc=$probe_high",
        "op",
        "let input = v(x) - v(half)",
        "set input_high = \"$&input\"",
        f"repeat {PROBE_STEPS}",
        "  let middle = ($probe_low + $probe_high)/2",
        "  set probe = \"$&middle\"",
        "  alter iprobe dc=$probe",
        *("  " + line for line in decide("probe_decision", "probe $probe A")),
        "  let input = v(x)[0] - v(half)[0]",
        "  if $probe_decision eq 1",
        "    set probe_high = $probe",
        "    set input_high = \"$&input\"",
        "  else",
        "    set probe_low = $probe",
        "    set input_low = \"$&input\"",
        "  end",
        "end",
        "alter iprobe dc=0",
        "",
        "* replica branches at the found codes, from the resistor's and the replica's own supply current",
        "op",
        "let level = v(x)",
        "set x_up = \"$&level\"",
        "let trim_mv = (v(xcomparator.refn) - v(xcomparator.refp))*1e3",
        "set trim_mv = \"$&trim_mv\"",
        "alter vsel_level dc=1",
        "alter vcode_down dc=$down",
        "op",
        "let level = v(x)",
        "set x_down = \"$&level\"",
        "let current = -i(vreplica)",
        "set replica_current = \"$&current\"",
        "alter vcode_down dc=0",
        "op",
        "let current = -i(vreplica)",
        "set static_current = \"$&current\"",
        "",
        "let residual = ($input_low + $input_high)/2*1e3",
        "echo \"code_up = $up\"",
        "echo \"code_down = $down\"",
        "echo \"trim_code = $trim\"",
        "echo \"trim_mv = $trim_mv\"",
        "echo \"residual_offset_mv = $&residual\"",
        "echo \"x_up_v = $x_up\"",
        "echo \"x_down_v = $x_down\"",
        "echo \"replica_current_a = $replica_current\"",
        "echo \"static_current_a = $static_current\"",
        "echo \"decisions = $decisions\"",
        "echo \"null_decisions = $null_decisions\"",
        "echo \"unresolved_decisions = $unresolved\"",
        "echo \"latch_disagreements = $disagreements\"",
        "echo \"trim_end = $trim_end\"",
        "echo \"up_end = $up_end\"",
        "echo \"down_end = $down_end\"",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tied_code(name, code):
    """Static thermometer code, each bit tied through 1 kohm as a flop output at rest."""
    return [f"r{name}{bit} {name}[{bit}] {'vbench' if bit < code else '0'} 1k" for bit in range(UNITS)]


def impedance_deck(header, kit_cells, netlist, vdd, code_up, code_down):
    low, high = vdd / 2 - PAD_STEP, vdd / 2 + PAD_STEP
    lines = [
        "driver side impedance at the calibration codes",
        f".include {header}",
        f".include {kit_cells}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'driver_side.spice'}",
        f".include {ROOT / 'benches' / 'common' / 'edges.spice'}",
        "",
        "vsupply supply 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* data held high for the pull-up, low for the pull-down, through the bench shaper",
        "vmain main_source 0 {vdd}",
        "xmain main_source d_main vbench 0 bench_edge",
        "vpost post_source 0 0",
        "xpost post_source d_post vbench 0 bench_edge",
        *(f"rtap{bit} tap[{bit}] 0 1k" for bit in range(UNITS)),
        *tied_code("up", code_up),
        *tied_code("down", code_down),
        "",
        "* the pad held near VDD/2 by the bench",
        f"vpad pad 0 {low}",
        f"xdriver d_main d_post {bus('tap')} {bus('up')} {bus('down')} pad supply 0 driver_side",
        "",
        ".option klu noinit",
        "",
        ".control",
        "set num_threads=1",
    ]
    for pull, data in (("up", "{vdd}"), ("down", "0")):
        level = vdd if pull == "up" else 0
        lines += [
            f"alter vmain dc={level}",
            f"alter vpad dc={low}",
            "op",
            f"echo \"pad_current_{pull}_low = $&i(vpad)\"",
            f"alter vpad dc={high}",
            "op",
            f"echo \"pad_current_{pull}_high = $&i(vpad)\"",
        ]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_settings(args):
    """Header, netlist and supply, from signoff's environment or a standalone typical run."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"calibration-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    if not header:
        header = folder / "header.spice"
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        header.write_text(f".lib {library} {args.corner}\n.option seed=1\n.temp {args.temp}\n.param vdd={vdd}\n")
    if not netlist:
        cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
        if not cells:
            raise BenchError("no leaf cell netlists in build/cells: run make cells")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(cell.read_text() for cell in cells))
    return folder, Path(header), Path(netlist), vdd


def spice_init(folder):
    given = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit" if os.environ.get("SPICE_USERINIT_DIR") else None
    text = given.read_text() if given and given.is_file() else "set ngbehavior=hsa\nset ng_nomodcheck\n"
    (folder / ".spiceinit").write_text(text + "set num_threads=1\n")


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"ngspice exited {done.returncode} on {name}, see {log}")
    check_log(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=25)
    args = parser.parse_args(argv)

    try:
        folder, header, netlist, vdd = corner_settings(args)
        kit_cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        spice_init(folder)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)

        sequence = simulate(folder, "sequence", sequence_deck(header, kit_cells, netlist, vdd))
        found = read_figures(sequence, [
            "code_up", "code_down", "trim_code", "trim_mv", "residual_offset_mv", "x_up_v", "x_down_v",
            "replica_current_a", "static_current_a", "decisions", "null_decisions", "unresolved_decisions", "latch_disagreements",
            "trim_end", "up_end", "down_end"])
        code_up, code_down = int(found["code_up"]), int(found["code_down"])

        array = simulate(folder, "impedance", impedance_deck(header, kit_cells, netlist, vdd, code_up, code_down))
        currents = read_figures(array, [f"pad_current_{pull}_{level}" for pull in ("up", "down") for level in ("low", "high")])
        after = resource.getrusage(resource.RUSAGE_CHILDREN)

        levels = (vdd / 2 - PAD_STEP, vdd / 2 + PAD_STEP)
        zout = {pull: impedance(levels, (currents[f"pad_current_{pull}_low"], currents[f"pad_current_{pull}_high"]), pull)
                for pull in ("up", "down")}

        # replica branches at VDD/2 against the array's chord there, ideally the scale of 16
        x_up, x_down = found["x_up_v"], found["x_down_v"]
        replica_up = (vdd - x_up) / (x_up / RZQ_OHM)
        branch = found["replica_current_a"] - found["static_current_a"]
        if branch <= 0:
            raise BenchError("the pull-down branch draws no current at the found codes")
        replica_down = x_down / branch
        middle = {pull: (currents[f"pad_current_{pull}_low"] + currents[f"pad_current_{pull}_high"]) / 2 for pull in ("up", "down")}
        array_up = (vdd / 2) / middle["up"]
        array_down = (vdd / 2) / -middle["down"]
    except (OSError, ValueError, BenchError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    print(f"code_up = {code_up}")
    print(f"code_down = {code_down}")
    print(f"trim_code = {int(found['trim_code'])}")
    print(f"trim_mv = {found['trim_mv']:.3f}")
    print(f"residual_offset_mv = {found['residual_offset_mv']:.3f}")
    print(f"decisions = {int(found['decisions'])}")
    print(f"null_decisions = {int(found['null_decisions'])}")
    print(f"unresolved_decisions = {int(found['unresolved_decisions'])}")
    print(f"latch_disagreements = {int(found['latch_disagreements'])}")
    print(f"search_range_ends = {int(found['trim_end'] + found['up_end'] + found['down_end'])}")
    print(f"zout_up_ohm = {zout['up']:.3f}")
    print(f"zout_down_ohm = {zout['down']:.3f}")
    print(f"zout_ohm = {zout['up']:.3f}")
    print(f"zout_ohm = {zout['down']:.3f}")
    print(f"zout_chord_up_ohm = {array_up:.3f}")
    print(f"zout_chord_down_ohm = {array_down:.3f}")
    print(f"replica_ratio_up = {replica_up / array_up:.4f}")
    print(f"replica_ratio_down = {replica_down / array_down:.4f}")
    print(f"calibration_cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
