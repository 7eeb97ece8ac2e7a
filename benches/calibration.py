#!/usr/bin/env python3
"""Calibration on transistors: the comparator null, the pull-up and pull-down searches on the replica, and one driver side's impedance at the found codes."""

import argparse
import math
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
TRIM_LOW, TRIM_HIGH = -(1 << (TRIM_BITS - 1)), (1 << (TRIM_BITS - 1)) - 1

# the logic's start code for both searches (CODE_START in lane_pkg), and the
# lowest and highest code a search decides at before it fails
START_CODE = 32
CODE_LOW, CODE_HIGH = 1, UNITS - 1

# pad levels about VDD/2 for the incremental impedance
PAD_STEP = 0.025

# Probe current into rzq for the residual: bisection steps between the two
# codes around the pull-up's flip, about 9 mV apart, so 4 steps leave a 0.6 mV bracket.
PROBE_STEPS = 4

# One decision: the 125 MHz clock rises at the start and reaches the sampler
# 0.2 ns in, and the latch has settled by 1.0 ns at ss and -40 C, so the
# decision is read at 1.4 ns.
DECISION = "tran 20p 1.4n 0 200p"

# Integration accuracy of the decision transients. With the default
# truncation tolerance the StrongARM's trip moved by -1.7 mV in the null's
# input configuration and +1.7 mV in the search's (ss, -40 C), an error of the
# time step alone: trtol=1 and reltol=1e-4 both put it within 0.05 mV of zero
# in either configuration, and trtol=3 within 0.15 mV. Bypass leaves the trip
# unchanged and saves a third of the time, most of it on the replica's gates,
# which do not move during a decision.
DECISION_OPTIONS = "rshunt=1e12 klu noinit trtol=3 bypass=1"

# At -40 C the operating point's direct Newton fails after its 100 iterations
# and falls back to gmin stepping (65 more), so cold runs start in gmin
# stepping. At 125 C the direct Newton converges in about 22. The impedance
# sweep's first point at each data level behaves the same way.
COLD_OPTIONS = "noopiter"

# Early regeneration, read to aim a search. The latch's lean (ob - oa) grows
# with the same exponent for every input, so two decisions compared at the
# latest time where both are above 2 mV and under 0.3 V give the input that
# would balance the latch. It only picks which codes are decided next, never
# the code found.
EARLY_TIMES = tuple(round(0.25e-9 + 0.05e-9 * step, 14) for step in range(20))
EARLY_FLOOR = 2e-3
EARLY_LIMIT = 0.3
AIMS = 2

# files the decks include beside the cells, and the capture flops' input
BENCH_FILES = [ROOT / "spice" / name for name in ("replica.spice", "calibration.spice")]
BENCH_FILES.append(ROOT / "benches" / "common" / "edges.spice")
CAPTURE_CELL = "sky130_fd_sc_hd__inv_1"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"(?im)^.*\b(error|failed|aborted|timestep too small|interrupted|not available|no such file)\b.*$")
SENTINEL = "@@calibration_batch_done"


class BenchError(RuntimeError):
    pass


def trim_bits(code):
    """Signed 6-bit trim code as cal_trim bits, bit 0 first (two's complement)."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"trim code must be an integer, got {code!r}")
    if not TRIM_LOW <= code <= TRIM_HIGH:
        raise ValueError(f"trim code {code} outside {TRIM_LOW}..{TRIM_HIGH}")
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
    trouble = TROUBLE.findall(text)
    if trouble:
        raise BenchError("ngspice reported: " + TROUBLE.search(text).group(0).strip())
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


# searches

def halve(ask, below, above):
    """Bisect between a code that asks 0 and one that asks 1 until they are adjacent."""
    while above - below > 1:
        middle = (below + above) // 2
        if ask(middle):
            above = middle
        else:
            below = middle
    return below, above


def find_edge(decide, low, high, guess):
    """Lowest code in low..high + 1 from which decide() returns 1.

    decide() must be 0 below one code and 1 from it on, as it is for the
    replica, whose units only add conductance, and for the trim taps; high + 1
    means it never turns within the range. The search starts at guess, widens
    one, two, four codes in the direction the first decision points, and then
    halves the bracket. A guess next to the edge costs two decisions.
    """
    if high < low:
        raise ValueError("empty code range")
    seen = {}

    def ask(code):
        if code not in seen:
            seen[code] = bool(decide(code))
        return seen[code]

    below, above = low - 1, high + 1
    code = min(max(int(guess), low), high)
    upward = not ask(code)
    if upward:
        below = code
    else:
        above = code

    # widen until the edge is bracketed
    step = 1
    while above - below > 1:
        probe = below + step if upward else above - step
        if upward and probe >= above or not upward and probe <= below:
            break
        if ask(probe):
            above = probe
            if upward:
                break
        else:
            below = probe
            if not upward:
                break
        step *= 2

    below, above = halve(ask, below, above)
    return above, len(seen)


def logic_code(edge, start, low, high, keep):
    """Code that the logic's one-unit walk from start ends on, and whether it fails.

    The walk moves up while the decision is 0 and down while it is 1, so it
    turns for the first time at edge (going up) or at edge - 1 (going down).
    The null keeps the code of that first reversal (keep = "reversal"). A search
    goes on to its fourth reversal, which falls on the code before the first
    reversal (keep = "before"). The walk fails where it reaches low or high
    still on the side it started from.
    """
    if keep not in ("reversal", "before"):
        raise ValueError(f"keep must be reversal or before, not {keep!r}")
    if not low <= start <= high or not low <= edge <= high + 1:
        raise ValueError("start or edge outside the code range")
    if edge > start:
        if edge > high:
            return high, True
        return (edge if keep == "reversal" else edge - 1), False
    if edge <= low:
        return low, True
    return (edge - 1 if keep == "reversal" else edge), False


def lean_zero(first, second):
    """Code at which the latch's early lean, taken as linear in the code, is zero.

    first and second are (code, lean) pairs of two decisions, lean being the
    latch's lean toward a 1 at each of EARLY_TIMES. None where no time has
    both leans readable, or where they do not grow toward the higher code, as
    a search's decisions must.
    """
    (code_a, lean_a), (code_b, lean_b) = first, second
    if code_a == code_b:
        raise ValueError("two decisions at the same code")
    lean_a, lean_b = [float(value) for value in lean_a], [float(value) for value in lean_b]
    if not lean_a or len(lean_a) != len(lean_b):
        raise ValueError("early leans of unequal or no length")
    for a, b in reversed(list(zip(lean_a, lean_b))):
        if max(abs(a), abs(b)) > EARLY_LIMIT or min(abs(a), abs(b)) < EARLY_FLOOR:
            continue
        slope = (b - a) / (code_b - code_a)
        if slope <= 0:
            return None
        return code_a - a / slope
    return None


def predicted_edge(first, second, low, high):
    """Lowest code in low..high + 1 at which lean_zero() puts a 1."""
    zero = lean_zero(first, second)
    return None if zero is None else min(max(math.floor(zero) + 1, low), high + 1)


def probe_bracket(decide, steps, aim=None):
    """Bisection of a range cut into 2**steps parts: the two grid points around decide()'s flip.

    decide(point) must be 0 below the flip and 1 from it on, and is never
    asked at the range ends 0 and 2**steps. An aim, the part predicted to hold
    the flip, is decided at both of its inner ends first, and every point of
    the bisection that those decisions settle is left undecided. With a right
    aim the bisection ends on the same two points at two decisions.
    """
    top = 1 << steps
    known = {}

    def ask(point):
        if any(known[seen] for seen in known if seen <= point):
            return True
        if any(not known[seen] for seen in known if seen >= point):
            return False
        known[point] = bool(decide(point))
        return known[point]

    if aim is not None:
        aim = min(max(int(aim), 0), top - 1)
        for point in (aim, aim + 1):
            if 0 < point < top:
                ask(point)

    return halve(ask, 0, top)


# ngspice in pipe mode

class Session:
    """One ngspice process on the sequence deck, fed one batch of commands at a time."""

    def __init__(self, folder, deck_name):
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        self.log = open(folder / f"{deck_name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{deck_name}.sp"], cwd=folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, commands):
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {SENTINEL}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError("ngspice stopped before the batch") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise BenchError(f"ngspice stopped with exit code {self.process.wait()}")
            if line.strip() == SENTINEL:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        trouble = TROUBLE.search(text)
        if trouble:
            raise BenchError("ngspice reported: " + trouble.group(0).strip())
        return text

    def values(self, commands, names):
        """Run commands, then echo each named vector expression and read it back."""
        text = self.run(commands + [f"echo \"{name} = $&{name}\"" for name in names])
        return read_figures(text, names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
        code = self.process.wait()
        self.log.close()
        return code


def kit_subckts(library, names):
    """The named subcircuits of a kit library, as SPICE text; a missing or unended one raises."""
    lines, found, keep = [], set(), None
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if keep:
                raise BenchError(f"{library}: subcircuit {keep} has no .ends")
            keep = words[1] if len(words) > 1 and words[1] in names else None
            if keep:
                found.add(keep)
        if keep:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                keep = None
    if keep:
        raise BenchError(f"{library}: subcircuit {keep} has no .ends")
    missing = sorted(set(names) - found)
    if missing:
        raise BenchError(f"{library} has no " + ", ".join(missing))
    return "\n".join(lines) + "\n"


def code_sources(name, level_vector):
    """Thermometer bits that follow a code source, for a code moved by alter."""
    return [f"b{name}{bit} {name}[{bit}] 0 v = v({level_vector}) > {bit}.5 ? {{vdd}} : 0" for bit in range(UNITS)]


def bus(name):
    return " ".join(f"{name}[{bit}]" for bit in reversed(range(UNITS)))


def sequence_deck(header, kit_cells, netlist, vdd, temp=25.0):
    lines = [
        "calibration sequence: null, pull-up search, pull-down search",
        f".include {header}",
        f".include {kit_cells}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'replica.spice'}",
        f".include {ROOT / 'spice' / 'calibration.spice'}",
        f".include {ROOT / 'benches' / 'common' / 'edges.spice'}",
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
        "* 125 MHz clock through the bench shaper, rising at the start of each decision",
        "vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 3.95n 8n)",
        "xclk clk_source clk vbench 0 bench_clock",
        "",
        f"xreplica {bus('up')} {bus('down')} rzq sel x half replica_supply 0 replica",
        f"xcomparator x half cal_null {trim_ports} clk outp outn supply 0 cal_comparator",
        "",
        "* the logic's capture flops, one D input each",
        f"xcapture_p outp 0 0 supply supply capture_p {CAPTURE_CELL}",
        f"xcapture_n outn 0 0 supply supply capture_n {CAPTURE_CELL}",
        "",
        "* The unused units' switches float between their neighbours, as in the code",
        "* search of the lane, so every node gets a 1e12 ohm shunt.",
        f".option {DECISION_OPTIONS}" + (f" {COLD_OPTIONS}" if temp < 0 else ""),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# failed decisions and steps

def decision_verdict(margin, regen, vdd):
    """One decision read at its end: whether outp won, whether it is unresolved, and whether the latches disagree.

    margin is outp - outn behind the output latch, which the logic captures,
    and regen the StrongARM's own lean ob - oa. The decision is unresolved when
    the latch output is within half the supply of balance, and the latches
    disagree when the lean has the other sign. A value that is not a finite
    number raises.

    The lean alone is not the test: at the null's flip the input sits within a
    fraction of a trim step of the threshold, and the lean is still small at
    the read while the output latch has already set (0.15 V against 1.71 V at
    ss and 125 C).
    """
    for name, value in (("outp - outn", margin), ("StrongARM lean", regen)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"unreadable {name} {value!r} in a decision")
    won = margin > 0
    unresolved = abs(margin) < 0.5 * vdd
    disagrees = (regen > 0) != won
    return won, unresolved, disagrees


def whole_figure(found, name, low, high=None):
    """found[name] as an integer in low..high; a missing, fractional or outlying value raises."""
    if name not in found:
        raise BenchError(f"the sequence gave no {name}")
    value = found[name]
    number = float(value) if isinstance(value, (bool, int, float)) else math.nan
    if not math.isfinite(number) or number != round(number) or number < low or high is not None and number > high:
        raise BenchError(f"unreadable {name} = {value!r}")
    return int(number)


STEPS = (("trim_end", "trim_code", "the comparator null ran to trim"),
         ("up_end", "code_up", "the pull-up search ran to code"),
         ("down_end", "code_down", "the pull-down search ran to code"))


def sequence_failures(found):
    """Why one bring-up sequence failed, as plain phrases, or none for a good run.

    A null or search that ends on its range fails, since the code it pins can
    still give an impedance inside the limits at a slow corner. So does any
    unresolved decision, and any decision where the output latch and the
    StrongARM disagree.
    """
    failures = []
    for end, code, phrase in STEPS:
        if whole_figure(found, end, 0, 1):
            failures.append(f"{phrase} {whole_figure(found, code, -UNITS, UNITS)}, the end of its range")

    decisions = whole_figure(found, "decisions", 1)
    unresolved = whole_figure(found, "unresolved_decisions", 0, decisions)
    disagreements = whole_figure(found, "latch_disagreements", 0, decisions)
    if unresolved:
        failures.append(f"{unresolved} of {decisions} decisions were unresolved when read")
    if disagreements:
        failures.append(f"the output latch disagreed with the StrongARM in {disagreements} of {decisions} decisions")
    return failures


class Sequence:
    """The bring-up steps on the replica and comparator, one decision a transient."""

    SAVED = ("outp outn x half xcomparator.refp xcomparator.refn "
             "xcomparator.xsampler.oa xcomparator.xsampler.ob vreplica#branch")

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.decisions = 0
        self.unresolved = 0
        self.disagreements = 0
        self.trace = []
        session.run(["set num_threads=1", f"save {self.SAVED}"])

    def set(self, **levels):
        sources = {"null": "vnull_level", "sel": "vsel_level", "trim": "vtrim",
                   "up": "vcode_up", "down": "vcode_down", "probe": "iprobe"}
        self.session.run([f"alter {sources[name]} dc={value}" for name, value in levels.items()])

    def decide(self, label):
        """One comparator decision: 1 when outp wins. Returns it with the levels at its start."""
        early = [f"early{step}" for step in range(len(EARLY_TIMES))]
        found = self.session.values([
            DECISION,
            "let last = length(v(outp)) - 1",
            "let margin = v(outp)[last] - v(outn)[last]",
            "let lean = v(xcomparator.xsampler.ob) - v(xcomparator.xsampler.oa)",
            "let regen = lean[last]",
            "let input = v(x)[0] - v(half)[0]",
            "let level = v(x)[0]",
            "let trim_level = v(xcomparator.refn)[0] - v(xcomparator.refp)[0]",
            "let current = -i(vreplica)[0]",
            *(f"meas tran {name} find lean at={time:.4g}" for name, time in zip(early, EARLY_TIMES)),
        ], ["margin", "regen", "input", "level", "trim_level", "current", *early])
        self.session.run(["destroy all"])
        found["early"] = [found.pop(name) for name in early]
        won, unresolved, disagrees = decision_verdict(found["margin"], found["regen"], self.vdd)
        self.decisions += 1
        self.unresolved += unresolved
        self.disagreements += disagrees
        notes = ", unresolved" * unresolved + ", latch disagrees" * disagrees
        self.trace.append(f"decision at {label}: {int(won)}, outp - outn {found['margin']:.4f} V, "
                          f"x - half {found['input'] * 1e3:.3f} mV{notes}")
        return won, found

    def level(self, expression):
        found = self.session.values(["op", f"let level = {expression}"], ["level"])
        self.session.run(["destroy all"])
        return found["level"]

    def sweep(self, source, codes, expressions):
        """Levels at each code of one source, from one DC sweep."""
        first, second = codes
        lets, names = [], ["points"]
        for index, expression in enumerate(expressions):
            lets.append(f"let level{index} = {expression}")
            for point in range(2):
                lets.append(f"let level{index}_{point} = level{index}[{point}]")
                names.append(f"level{index}_{point}")
        found = self.session.values([f"dc {source} {first} {second} {second - first}", *lets,
                                     f"let points = length(level0)"], names)
        self.session.run(["destroy all"])
        if found["points"] != 2:
            raise BenchError(f"the sweep of {source} gave {found['points']:g} points, not 2")
        return [(found[f"level{index}_0"], found[f"level{index}_1"]) for index in range(len(expressions))]


def search(sequence, source, span, guess, start, keep, inverted=False):
    """One of the logic's walks, decided on transistors at the codes that pin its edge.

    source is the level that the code moves, span its lowest and highest code,
    and inverted marks a search whose walk rises while outp wins. Returns the
    code that the walk keeps, whether it ended on the range, the edge and the
    levels at each decided code. The guess and its neighbour are decided
    first. While the edge is not pinned, the early leans of the two decided
    codes nearest it aim the next two, up to AIMS times, and find_edge()
    finishes. A code on the far side of a decided one is never decided.
    """
    low, high = span
    decided = {}

    def simulate(code):
        sequence.set(**{source: code})
        won, found = sequence.decide(f"{source} {code}")
        decided[code] = (won != inverted, found)
        return decided[code][0]

    def answer(code):
        if code in decided:
            return decided[code][0]
        if any(decided[seen][0] for seen in decided if seen <= code):
            return True
        if any(not decided[seen][0] for seen in decided if seen >= code):
            return False
        return simulate(code)

    def lean(code):
        sign = -1 if inverted else 1
        return code, [sign * value for value in decided[code][1]["early"]]

    guess = min(max(int(guess), low), high)
    neighbour = guess - 1 if answer(guess) else guess + 1
    if low <= neighbour <= high:
        answer(neighbour)

    for _ in range(AIMS):
        zeros = sorted(code for code in decided if not decided[code][0])
        ones = sorted(code for code in decided if decided[code][0])
        below, above = (zeros or [low - 1])[-1], (ones or [high + 1])[0]
        if above - below <= 1:
            break
        if zeros and ones:
            nearest = (below, above)
        else:
            nearest = tuple(zeros[-2:] or ones[:2])
        if len(nearest) < 2:
            break
        aim = predicted_edge(lean(nearest[0]), lean(nearest[1]), low, high)
        if aim is None:
            break
        guess = min(max(aim, below + 1), above)
        for code in (guess, guess - 1):
            if below < code < above:
                answer(code)

    edge, _ = find_edge(answer, low, high, guess)
    code, at_end = logic_code(edge, start, low, high, keep)
    if code not in decided:
        simulate(code)
    return code, at_end, edge, {code: found for code, (_, found) in decided.items()}


def run_sequence(sequence, vdd, residual_wanted=True):
    """Null, pull-up and pull-down searches and the residual, as the logic makes them.

    A step that ends on its range or a bad decision raises once all steps have
    run, so that the message names every failure of the run.
    """
    results = {}

    # null: both signal inputs on VDD/2, the trim walked from 0 to the flip
    sequence.set(null=1, sel=0, up=0, down=0, probe=0)
    start = sequence.decisions
    trim, trim_end, _, null_levels = search(sequence, "trim", (TRIM_LOW, TRIM_HIGH), 0, 0, "reversal")
    results["null_decisions"] = sequence.decisions - start
    results["trim_code"], results["trim_end"] = trim, trim_end
    results["trim_mv"] = null_levels[trim]["trim_level"] * 1e3
    sequence.set(null=0, trim=trim)

    # pull-up replica against the precision resistor
    # An op at the start code predicts the flip, with the unit's conductance
    # taken as constant; the decisions alone place it.
    sequence.set(sel=0, up=START_CODE)
    level = sequence.level("v(x)")
    unit = level / RZQ_OHM / (vdd - level) / START_CODE
    guess = int(1 / (RZQ_OHM * unit)) + 1
    code_up, up_end, edge, up_levels = search(sequence, "up", (CODE_LOW, CODE_HIGH), guess, START_CODE, "before")
    results["code_up"], results["up_end"] = code_up, up_end
    results["x_up_v"] = up_levels[code_up]["level"]

    # residual offset after the null: the probe current into rzq moves x from
    # the code below the flip to the trip, read as x - half there
    residual = None
    if residual_wanted and not up_end and edge - 1 in up_levels and edge in up_levels:
        parts = 1 << PROBE_STEPS
        inputs = {0: up_levels[edge - 1]["input"], parts: up_levels[edge]["input"]}
        thevenin = 1 / (1 / RZQ_OHM + unit * (edge - 1))
        probe_range = 1.1 * (inputs[parts] - inputs[0]) / thevenin

        def probe_decision(point):
            probe = probe_range * point / parts
            sequence.set(probe=f"{probe:.6e}")
            won, found = sequence.decide(f"probe {probe * 1e6:.3f} uA")
            inputs[point] = found["input"]
            return won

        # the probe range spans 1.1 code steps from the code below the flip
        zero = lean_zero((edge - 1, up_levels[edge - 1]["early"]), (edge, up_levels[edge]["early"]))
        aim = None if zero is None else math.floor((zero - edge + 1) / 1.1 * parts)
        sequence.set(up=edge - 1)
        low, high = probe_bracket(probe_decision, PROBE_STEPS, aim)
        residual = (inputs[low] + inputs[high]) / 2 * 1e3
        sequence.set(probe=0)
    results["residual_offset_mv"] = residual

    # pull-down replica against the second pull-up replica at the found code
    sequence.set(sel=1, up=code_up)
    (static, _), (_, level) = sequence.sweep("vcode_down", (0, START_CODE), ["-i(vreplica)", "v(x)"])
    ratio = (vdd - level) / level
    guess = int(START_CODE / ratio) + 1
    code_down, down_end, _, down_levels = search(sequence, "down", (CODE_LOW, CODE_HIGH), guess, START_CODE, "before",
                                                 inverted=True)
    results["code_down"], results["down_end"] = code_down, down_end
    results["x_down_v"] = down_levels[code_down]["level"]
    results["replica_current_a"] = down_levels[code_down]["current"]
    results["static_current_a"] = static

    results["decisions"] = sequence.decisions
    results["unresolved_decisions"] = sequence.unresolved
    results["latch_disagreements"] = sequence.disagreements

    failures = sequence_failures(results)
    if failures:
        raise BenchError("the sequence failed, so no impedance is measured: " + "; ".join(failures))
    return results


def tied_code(name, code):
    """Static thermometer code, each bit tied through 1 kohm as a flop output at rest."""
    return [f"r{name}{bit} {name}[{bit}] {'vbench' if bit < code else '0'} 1k" for bit in range(UNITS)]


def impedance_deck(header, kit_cells, netlist, vdd, code_up, code_down, temp=25.0):
    low, high = vdd / 2 - PAD_STEP, vdd / 2 + PAD_STEP
    lines = [
        "driver side impedance at the calibration codes",
        f".include {header}",
        f".include {kit_cells}",
        f".include {netlist}",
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
        ".option klu noinit" + (f" {COLD_OPTIONS}" if temp < 0 else ""),
        "",
        ".control",
        "set num_threads=1",
    ]
    # pad levels inside, data outside: down low, down high, up low, up high
    lines.append(f"dc vpad {low} {high} {high - low} vmain 0 {vdd} {vdd}")
    lines += ["let points = length(i(vpad))", "echo \"pad_points = $&points\""]
    for point, (pull, level) in enumerate((("down", "low"), ("down", "high"), ("up", "low"), ("up", "high"))):
        lines += [f"let current = i(vpad)[{point}]", f"echo \"pad_current_{pull}_{level} = $&current\""]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_settings(args):
    """Header, netlist and supply, from signoff's environment or a standalone typical run."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"calibration-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    temp = float(os.environ.get("SIGNOFF_TEMP") or args.temp)
    if not header:
        header = folder / "header.spice"
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        header.write_text(f".lib {library} {args.corner}\n.option seed=1\n.temp {args.temp}\n.param vdd={vdd}\n")
    if not netlist:
        # the drawn side from its extraction, every other leaf from its schematic
        drawn = ROOT / "build" / "extracted" / "driver_side.spice"
        cells = [cell for cell in sorted((ROOT / "build" / "cells").glob("*.spice")) if cell.name != drawn.name]
        if not cells or not drawn.is_file():
            raise BenchError("leaf cell netlists missing in build/cells or build/extracted: run make all")
        cells.append(drawn)
        netlist = folder / "cells.spice"
        netlist.write_text("".join(cell.read_text() for cell in cells))
    return folder, Path(header), Path(netlist), vdd, temp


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
        folder, header, netlist, vdd, temp = corner_settings(args)
        # Only the kit cells that the bench's own files place, since reading
        # the whole library costs each deck about 0.4 s.
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        placed = "\n".join([*(path.read_text() for path in BENCH_FILES), CAPTURE_CELL])
        kit_cells = folder / "kit_cells.spice"
        kit_cells.write_text(kit_subckts(library, sorted(set(KIT_CELL.findall(placed)))))
        spice_init(folder)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)

        (folder / "sequence.sp").write_text(sequence_deck(header, kit_cells, netlist, vdd, temp))
        session = Session(folder, "sequence")
        sequence = None
        try:
            # A mismatch sample skips the residual, which the corners measure,
            # to keep the twelve samples at both temperatures short.
            sequence = Sequence(session, vdd)
            found = run_sequence(sequence, vdd, residual_wanted=not os.environ.get("SIGNOFF_SEED"))
            session.run(["rusage all"])
        finally:
            if sequence:
                (folder / "decisions.txt").write_text("".join(line + "\n" for line in sequence.trace))
            exit_code = session.close()
        if exit_code:
            raise BenchError(f"ngspice exited {exit_code} on the sequence")
        code_up, code_down = found["code_up"], found["code_down"]

        array = simulate(folder, "impedance", impedance_deck(header, kit_cells, netlist, vdd, code_up, code_down, temp))
        currents = read_figures(array, ["pad_points"] + [f"pad_current_{pull}_{level}" for pull in ("up", "down") for level in ("low", "high")])
        if currents["pad_points"] != 4:
            raise BenchError(f"the pad sweep gave {currents['pad_points']:g} points, not 4")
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
    print(f"trim_code = {found['trim_code']}")
    print(f"trim_mv = {found['trim_mv']:.3f}")
    if found["residual_offset_mv"] is not None:
        print(f"residual_offset_mv = {found['residual_offset_mv']:.3f}")
    print(f"decisions = {found['decisions']}")
    print(f"null_decisions = {found['null_decisions']}")
    print(f"unresolved_decisions = {found['unresolved_decisions']}")
    print(f"latch_disagreements = {found['latch_disagreements']}")
    print(f"search_range_ends = {int(found['trim_end']) + int(found['up_end']) + int(found['down_end'])}")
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
