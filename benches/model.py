#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's parameters, training, the drift ramp and the jitter estimate."""

import argparse
import math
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

import jitter_terms  # noqa: E402
import ladder_settling  # noqa: E402
import lanemeas  # noqa: E402
import trained_deemphasis  # noqa: E402

LEGS = 64
UI = 500e-12
SAMPLES_PER_UI = 16
SUPPLY_REF = 1.8
TEMP_REF = 25.0
TEMPERATURES = (-40.0, 25.0, 125.0)
SUPPLIES = (1.71, 1.8, 1.89)
TARGET_OHM = 50.0
LOAD_OHM = 100.0
RZQ_OHM = 800.0

# pulse run: the bit leaves the bench source at BIT_START, after an idle
# lead-in from the operating point, and the window closes at PULSE_STOP
BIT_START = 1.0e-9
PULSE_STOP = BIT_START + 12.0e-9
PULSE_STEP = "20p"
PULSE_TOTAL_UI = 80
# largest drift of the far end or the pads over the lead-in (V)
SETTLED_V = 1e-3

# reference-load run: driver and pads straight into the far-end load, which
# settles within a few UI
REFERENCE_STOP = BIT_START + 5.0e-9

# The lane's pattern: alternating ones and zeros, then PRBS7 from the start of
# the sequence. The lane steps a code at the start of word 4 and compares the
# 128 bits after the first 40, by when the channel's slow skin and dielectric
# branches have settled from the start-up to within a few ps of crossing time.
LANE_SKIPPED_BITS = 40
LANE_COMPARED_BITS = 128
LANE_STEP_WORD = 4

# De-emphasis fraction in 64ths, as the lane and the numpy budget set it at
# the slow corner.
DEEMPHASIS_K64 = 17

# Noise is assumed, since ngspice adds no device noise in a transient. The
# ladder's geometry and the scan latency are design values.
ASSUMED = {
    "comparator_noise": 0.5e-3,
    "sampler_noise": 1.0e-3,
}
FIXED = {
    "ladder_units": 304,
    "ladder_middle": 78,
    "ladder_top": 156,
    "scan_latency_words": 0,
    "rzq_ohm": RZQ_OHM,
    "load_ohm": LOAD_OHM,
    "zout_min": 35.0,
    "zout_max": 75.0,
}

# Every term that the parameter file must carry; a file without one of them
# is refused rather than run on the reader's defaults.
PARAMETER_TERMS = (
    "unit_time",
    *(f"{name}_{field}" for name in ("leg_up", "leg_down", "replica_up_scale", "replica_down_scale")
      for field in ("base", "t1", "t2", "s1", "s2")),
    "channel_dc_ohm", "comparator_offset", "comparator_trim_step", "sampler_upper_offset",
    "sampler_lower_offset", "replica_pair_mismatch", "divider_error", "ladder_error",
    "ladder_time_constant", *ASSUMED, *FIXED, "pulse_samples",
)

# Mismatch set: the offset deck and the replica deck at these fixed seeds,
# each run one sample of the kit's mismatch. Each comparator's offset is its
# nominal decision point plus the sample furthest from it, and the replica
# pair mismatch and divider error are the worst of the same samples. Eight
# samples cost about 60 CPU s at tt, and their worst is roughly the 89th
# percentile of the offset's magnitude, not a 3 sigma bound.
MISMATCH_SEEDS = tuple(range(1, 9))

# ladder taps of the ladder error: the scan span's ends at zero trim
LADDER_ERROR_TAPS = (6, 150)

# offset run: decision window of each bisection step, first window and steps
# The samplers' first decision out of the operating point is weak, so the
# second, from the clock edge at 1.05 ns, is read at 2.2 ns as in the sampler
# bench, and the clock stops after it. At ss transistors, -40 C and 1.71 V a
# read at 2.0 ns came before the NMOS sampler's decision had reached its
# output, and at ff a third edge at 2.05 ns left every read at 0. The
# calibration comparator's first decision has settled by 1.0 ns.
OFFSET_DECISION = "tran 20p 2.2n"
OFFSET_SPAN = 0.064
OFFSET_STEPS = 7
# trim code of the operating point that gives the trim step
TRIM_PROBE_CODE = 16
OFFSET_COMPARATORS = ("comparator", "sampler_upper", "sampler_lower")

# jitter generation: the clock's random jitter and the supply ripple are
# assumed, and the other terms come from the jitter run at the corner
CLOCK_RJ_RMS_PS = 2.0
SUPPLY_RIPPLE_MVPP = 20.0
HIGH_PASS_HZ = 2e9 / 1667
BER = 1e-12


# leaf cells of the block runs, as the bench's entry in signoff/lane.toml lists them
MODEL_CELLS = ("mux2_latch", "clock_buffer", "splitter", "cross_pair",
               "driver_leg", "predriver", "driver_side", "cal_trim", "strongarm", "strongarm_pmos", "sense_mux",
               "ladder")

# Drawn cells are simulated from their extraction, which make writes into build/extracted.
DRAWN_CELLS = ("driver_side",)

# ports of the ladder cell's output side in the offset deck
LADDER_OUTPUT_PORTS = ("lower", "upper", "s_t[7]", "s_b[7]", "ref", "mid", "center", "vdd", "vss")


class MeasurementError(Exception):
    pass


# --- measurements -----------------------------------------------------------

def quadratic_coefficients(points, reference):
    """a1, a2 of y = y(ref) (1 + a1 dx + a2 dx^2) through three (x, y) points, one of them at ref."""
    points = sorted(points)
    if len(points) != 3 or len({x for x, _ in points}) != 3:
        raise MeasurementError(f"three distinct points needed, got {points}")
    at_reference = [y for x, y in points if abs(x - reference) < 1e-9]
    if not at_reference or at_reference[0] <= 0:
        raise MeasurementError(f"no positive value at the reference {reference} in {points}")
    base = at_reference[0]
    dx = np.array([x - reference for x, _ in points])
    ratio = np.array([y / base - 1.0 for _, y in points])
    a2, a1, _ = np.polyfit(dx, ratio, 2)
    return float(a1), float(a2)


def fit_drift(table):
    """Unit value against temperature and supply from the nine points {(temp, vdd): value}.

    The temperature terms come from the three points at 1.8 V and the supply
    terms from the three at 25 C. The error is the largest misfit at the four
    off-axis points, in percent.
    """
    wanted = {(t, v) for t in TEMPERATURES for v in SUPPLIES}
    if set(table) != wanted:
        raise MeasurementError(f"points {sorted(set(table) ^ wanted)} missing or extra")
    if any(not math.isfinite(value) or value <= 0 for value in table.values()):
        raise MeasurementError("a unit value is not positive")
    base = table[(TEMP_REF, SUPPLY_REF)]
    t1, t2 = quadratic_coefficients([(t, table[(t, SUPPLY_REF)]) for t in TEMPERATURES], TEMP_REF)
    s1, s2 = quadratic_coefficients([(v, table[(TEMP_REF, v)]) for v in SUPPLIES], SUPPLY_REF)
    fit = {"base": base, "t1": t1, "t2": t2, "s1": s1, "s2": s2}
    error = max(abs(drift(fit, t, v) / table[(t, v)] - 1.0) * 100 for t, v in wanted)
    return fit, error


def drift(fit, temperature, supply):
    dt = temperature - TEMP_REF
    dv = supply - SUPPLY_REF
    return fit["base"] * (1 + fit["t1"] * dt + fit["t2"] * dt * dt) * (1 + fit["s1"] * dv + fit["s2"] * dv * dv)


def parse_points(text):
    """Rows 'point T V g_up g_down g_replica_up g_replica_down' of the DC run, keyed by (T, V)."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise MeasurementError(f"bad point line {line!r}")
        try:
            temperature, supply, *values = (float(field) for field in fields[1:])
        except ValueError:
            raise MeasurementError(f"bad number in {line!r}") from None
        key = (temperature, supply)
        if key in rows:
            raise MeasurementError(f"point {key} twice")
        rows[key] = values
    if len(rows) != len(TEMPERATURES) * len(SUPPLIES):
        raise MeasurementError(f"{len(rows)} DC points, {len(TEMPERATURES) * len(SUPPLIES)} expected")
    return rows


def side_levels(code_up, code_down, g_up, g_down, bit, supply, channel_ohm):
    """Far-end and pad levels of the SST pair for one static bit, no post tap.

    Side P pulls up on a 1 through code_up legs and side N pulls down through
    code_down legs, and the reverse on a 0.
    """
    r_up = 1.0 / (code_up * g_up)
    r_down = 1.0 / (code_down * g_down)
    v_p, r_p, v_n, r_n = (supply, r_up, 0.0, r_down) if bit else (0.0, r_down, supply, r_up)
    current = (v_p - v_n) / (r_p + r_n + channel_ohm + LOAD_OHM)
    return {"far": current * LOAD_OHM, "pad_p": v_p - current * r_p, "pad_n": v_n + current * r_n}


def channel_resistance(far_low, code_up, code_down, g_up, g_down, supply):
    """Channel DC resistance, both conductors, from the far-end level of a steady 0."""
    if far_low >= 0:
        raise MeasurementError(f"far-end level of a steady 0 is {far_low:.4f} V, not negative")
    current = -far_low / LOAD_OHM
    resistance = supply / current - 1.0 / (code_up * g_up) - 1.0 / (code_down * g_down) - LOAD_OHM
    if not 0 <= resistance < 100:
        raise MeasurementError(f"channel resistance of {resistance:.1f} ohm is not plausible")
    return resistance


def sample_pulse(time, wave, start, count, step):
    """Wave at start + k step for k < count, interpolated; the run must cover them."""
    grid = start + np.arange(count) * step
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    if grid[0] < time[0] or grid[-1] > time[-1] + 1e-15:
        raise MeasurementError(f"run covers {time[0]:.3e} to {time[-1]:.3e} s, pulse needs {grid[0]:.3e} to {grid[-1]:.3e}")
    return np.interp(grid, time, wave)


def extend_tail(pulse, total_ui):
    """Pulse of unit DC gain: the measured window, then an exponential tail that holds the missing area.

    The tail starts from the window's last UI and decays by r a UI, with r
    chosen so the window and tail together sum to one UI of gain. The tail
    may be negative, as at the pad, where the line's impedance falls back
    from its skin-effect rise toward its DC value. Where the last UI and the
    missing area differ in sign no tail is drawn and the window is scaled.
    Returns the pulse, the window's share of the gain and the tail's time
    constant in UI.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.size % SAMPLES_PER_UI or pulse.size < 4 * SAMPLES_PER_UI:
        raise MeasurementError(f"pulse of {pulse.size} samples is not a whole number of UI")
    window = pulse.size // SAMPLES_PER_UI
    if total_ui < window:
        raise MeasurementError(f"{total_ui} UI is shorter than the {window} UI window")
    share = pulse.sum() / SAMPLES_PER_UI
    if not 0.5 < share < 1.5:
        raise MeasurementError(f"window holds {share:.3f} of the DC gain")
    last = pulse[-SAMPLES_PER_UI:]
    missing = 1.0 - share
    start = last.mean()
    ratio = missing / (start + missing) if missing * start > 0 else 0.0
    steps = np.arange(1, total_ui - window + 1)
    tail = np.concatenate([last * ratio ** step for step in steps]) if steps.size else np.zeros(0)
    whole = np.concatenate([pulse, tail])
    whole /= whole.sum() / SAMPLES_PER_UI
    constant = -1.0 / math.log(ratio) if 0 < ratio < 1 else 0.0
    return whole, share, constant


def high_pass(edges, errors, corner_hz, unit=UI):
    """First-order high-pass of the timing error, held between edges and sampled every UI.

    y[n] = a (y[n-1] + x[n] - x[n-1]) with a = RC / (RC + T). Returns the
    filtered error at each edge.
    """
    edges = np.asarray(edges, dtype=np.int64)
    errors = np.asarray(errors, dtype=float)
    if edges.size < 2 or edges.size != errors.size:
        raise MeasurementError("too few edges to filter")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges are not in order")
    resistance_capacitance = 1.0 / (2 * math.pi * corner_hz)
    a = resistance_capacitance / (resistance_capacitance + unit)
    log_a = math.log(a)
    steps = a * np.diff(errors)
    filtered = np.zeros(errors.size)

    # The held input is flat over a gap, so the output decays by a per UI:
    # y[i] = a^(e[i] - e[i-1]) y[i-1] + a (x[i] - x[i-1]). Within a block of
    # at most 20,000 UI from edge s this sums to
    # y[i] = a^(e[i] - e[s]) (y[s] + sum over j of a^(e[s] - e[j]) a (x[j] - x[j-1])),
    # which stays inside the range of a double.
    block = 20000
    start = 0
    while start < edges.size - 1:
        stop = int(np.searchsorted(edges, edges[start] + block, side="right")) - 1
        if stop <= start:
            gap = int(edges[start + 1] - edges[start])
            filtered[start + 1] = a ** gap * filtered[start] + steps[start]
            start += 1
            continue
        later = np.arange(start + 1, stop + 1)
        span = (edges[later] - edges[start]).astype(float)
        filtered[later] = np.exp(span * log_a) * (filtered[start] + np.cumsum(np.exp(-span * log_a) * steps[later - 1]))
        start = stop
    return filtered


def q_factor(ber):
    """Q of a Gaussian tail at one side's probability ber (dual-Dirac convention)."""
    low, high = 0.0, 20.0
    for _ in range(100):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def total_jitter(model_dj_ps, rj_rms_ps, ripple_pp_ps, dcd_ps, serializer_ps, ber=BER):
    """Dual-Dirac total jitter: deterministic parts add, random jitter counts 2 Q sigma."""
    return model_dj_ps + ripple_pp_ps + dcd_ps + serializer_ps + 2 * q_factor(ber) * rj_rms_ps


def read_ties(path):
    """Edges and timing errors (ps) from the model's jitter file."""
    path = Path(path)
    edges, errors = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected edge and error, got {line!r}")
        try:
            edges.append(int(fields[0]))
            errors.append(float(fields[1]))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: bad number in {line!r}") from None
    if len(edges) < 2:
        raise MeasurementError(f"{path}: fewer than two edges")
    return np.array(edges), np.array(errors)


def parse_figures(text, names):
    """Values printed as 'name = number'; every name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise MeasurementError(f"{match.group(1)} printed twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"bad value in {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found


def read_trace(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 9:
            raise MeasurementError(f"{path}:{number}: expected 9 columns")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasurementError(f"{path}: no trace")
    return np.array(rows)


# --- block runs ---------------------------------------------------------------

def corner_settings(args):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"model-{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    temperature = float(os.environ.get("SIGNOFF_TEMP", args.temp))
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if not header or not netlist:
        header, netlist = hand_inputs(folder, args.corner, temperature, supply)
    return folder, Path(header).resolve(), Path(netlist).resolve(), supply, temperature, corner


def hand_inputs(folder, corner, temperature, supply):
    """Header and cell netlist for runs outside the sign-off: the kit's corner, the leaf cells and the drawn side's extraction."""
    header = folder / "header.spice"
    header.write_text(kit_header(corner, temperature, supply))
    cells = [ROOT / "build" / ("extracted" if name in DRAWN_CELLS else "cells") / f"{name}.spice" for name in MODEL_CELLS]
    if not all(cell.is_file() for cell in cells):
        raise MeasurementError("leaf cell netlists missing in build/cells or build/extracted: run make all")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in cells))
    return header.resolve(), netlist.resolve()


def check_parameters(path):
    """Fails unless a parameter file names its corner and carries every term of PARAMETER_TERMS, each once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"parameter file {path} is missing")
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "sample":
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected a name and a value, got {line!r}")
        if fields[0] in seen:
            raise MeasurementError(f"{path}:{number}: {fields[0]} given twice")
        if fields[0] != "corner":
            try:
                if not math.isfinite(float(fields[1])):
                    raise ValueError
            except ValueError:
                raise MeasurementError(f"{path}:{number}: bad value in {line!r}") from None
        seen.add(fields[0])
    missing = [name for name in ("corner", *PARAMETER_TERMS) if name not in seen]
    if missing:
        raise MeasurementError(f"{path} has no {', '.join(missing)}")


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    init = folder / ".spiceinit"
    if not init.exists():
        given = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit" if os.environ.get("SPICE_USERINIT_DIR") else None
        base = given.read_text() if given and given.is_file() else "set ngbehavior=hsa\nset ng_nomodcheck\n"
        init.write_text(base + "set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*\b(error|aborted|timestep too small)\b.*$", text)
    if done.returncode or trouble:
        raise MeasurementError(f"{name}: ngspice exit {done.returncode} {trouble[:2]}, see {log}")
    return text


def dc_deck(header, netlist):
    """Leg pull-up at 3/4 VDD, leg pull-down at 1/4 VDD and one replica unit of each kind at VDD/2."""
    lines = [
        "model unit conductances",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'replica.spice'}",
        "",
        "* The supply node is not named vdd, which ngspice would read as the parameter.",
        "vsupply supply 0 {vdd}",
        "",
        "* leg pulling up, data high",
        "rmain_up main_up supply 1k",
        "rpost_up post_up 0 1k",
        "rtap_up tap_up 0 1k",
        "renable_up enable_up supply 1k",
        "rdisable_up disable_up 0 1k",
        "vpad_up pad_up 0 {0.75*vdd}",
        "xleg_up main_up post_up tap_up enable_up disable_up pad_up supply 0 driver_leg",
        "",
        "* leg pulling down, data low",
        "rmain_down main_down 0 1k",
        "rpost_down post_down 0 1k",
        "rtap_down tap_down 0 1k",
        "renable_down enable_down supply 1k",
        "rdisable_down disable_down 0 1k",
        "vpad_down pad_down 0 {0.25*vdd}",
        "xleg_down main_down post_down tap_down disable_down enable_down pad_down supply 0 driver_leg",
        "",
        "* replica units, each switched on, at the comparator's balance point",
        "vreplica_up replica_up 0 {0.5*vdd}",
        "xreplica_up 0 replica_up supply 0 replica_pull_up",
        "vreplica_down replica_down 0 {0.5*vdd}",
        "xreplica_down supply replica_down 0 replica_pull_down",
        "",
        ".control",
        "set num_threads=1",
    ]
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            lines += [
                f"option temp={temperature:g}",
                f"alter vsupply dc={supply:g}",
                f"alter vpad_up dc={0.75 * supply:.6g}",
                f"alter vpad_down dc={0.25 * supply:.6g}",
                f"alter vreplica_up dc={0.5 * supply:.6g}",
                f"alter vreplica_down dc={0.5 * supply:.6g}",
                "op",
                f"let g_up = i(vpad_up)/{0.25 * supply:.6g}",
                f"let g_down = -i(vpad_down)/{0.25 * supply:.6g}",
                f"let g_replica_up = i(vreplica_up)/{0.5 * supply:.6g}",
                f"let g_replica_down = -i(vreplica_down)/{0.5 * supply:.6g}",
                f'echo "point {temperature:g} {supply:g} $&g_up $&g_down $&g_replica_up $&g_replica_down"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bus(name):
    return " ".join(f"{name}{index}" for index in reversed(range(LEGS)))


def kit_cells(names, path):
    """The named standard cells, cut from the kit's netlist so the run does not parse the whole library."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", text)
        if not match:
            raise MeasurementError(f"{name} not found in {library}")
        blocks.append(match.group(0))
    Path(path).write_text("\n".join(blocks) + "\n")
    return Path(path)


# --- netlists and headers ---------------------------------------------------------

def subckt_elements(text, name):
    """Ports and element lines of subcircuit NAME in a netlist, continuation lines joined."""
    ports, elements, inside, found, current = [], [], False, False, None
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is not None:
                current.append(stripped[1:].strip())
            continue
        fields = stripped.split()
        keyword = fields[0].lower()
        current = None
        if keyword == ".subckt":
            if inside:
                raise MeasurementError(f"subcircuit {name} is not closed before the next one")
            inside = len(fields) > 1 and fields[1].lower() == name.lower()
            if inside:
                if found:
                    raise MeasurementError(f"subcircuit {name} is defined twice")
                found = True
                ports = fields[2:]
                current = ports
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            elements.append([stripped])
            current = elements[-1]
    if not found:
        raise MeasurementError(f"subcircuit {name} is not in the netlist")
    if inside:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return " ".join(ports).split(), [" ".join(parts) for parts in elements]


def element_nodes(line):
    """Nodes and the model or subcircuit name of one element line."""
    fields = line.split()
    kind = fields[0][0].lower()
    if kind in "rcl":
        if len(fields) < 4:
            raise MeasurementError(f"short element line {line!r}")
        return fields[1:3], None
    if kind == "x":
        named = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        if named < 3:
            raise MeasurementError(f"short instance line {line!r}")
        return fields[1:named - 1], fields[named - 1].lower()
    raise MeasurementError(f"element {fields[0]} of kind {kind!r} is not expected in a cell")


def ladder_output(text):
    """The ladder cell's output side as subcircuit ladder_output, and the string's unit and length.

    The cut keeps, line for line, the devices on the channel paths from ref
    and mid back to the held tap and center (the output switches, their
    dummies and any series devices), every device on the held tap (the hold
    capacitor and the last stage of the tap mux), and the capacitors on
    center. The rest of the mux is static through a decision and is left
    out. Returns the subcircuit text, the string unit's model and
    parameters, and the number of units.
    """
    _, elements = subckt_elements(text, "ladder")
    devices, units, unit = [], 0, None
    for line in elements:
        nodes, model = element_nodes(line)
        nodes = [node.lower() for node in nodes]
        if model and "res_high_po" in model:
            units += 1
            if "center" in nodes:
                unit = line.split(maxsplit=len(nodes) + 1)[-1]
            continue
        channel = [nodes[0], nodes[2]] if model and "fet" in model else nodes
        devices.append((line, nodes, model, channel))
    if unit is None or units != FIXED["ladder_units"]:
        raise MeasurementError(f"the ladder cell has {units} string units, not {FIXED['ladder_units']},"
                               " or none on its center")

    # output side: from ref and mid along device channels, up to the held tap and center
    stops = {"hold", "center", "vdd", "vss"}
    inner, frontier = set(), {"ref", "mid"}
    while frontier:
        inner |= frontier
        frontier = {node for _, _, _, channel in devices if set(channel) & frontier
                    for node in channel} - stops - inner
    kept = [(line, nodes) for line, nodes, model, _ in devices
            if set(nodes) & (inner | {"hold"}) or ("center" in nodes and (model is None or "cap" in model))]

    reached = {node for _, nodes in kept for node in nodes} - inner - {"hold"}
    expected = set(LADDER_OUTPUT_PORTS) - {"ref", "mid"}
    if reached != expected or not {"ref", "mid"} <= inner:
        raise MeasurementError(f"the ladder cell's output side reaches {sorted(reached ^ expected)} besides"
                               f" the nodes that the offset deck connects, {sorted(LADDER_OUTPUT_PORTS)}")
    lines = [f".subckt ladder_output {' '.join(LADDER_OUTPUT_PORTS)}", *(line for line, _ in kept),
             ".ends ladder_output"]
    return "\n".join(lines) + "\n", unit, units


def resistor_string(text, subckt, node):
    """The resistor string through NODE of a subcircuit, from its supply to its ground, as subcircuit 'divider'.

    Every resistor reached from NODE without passing vdd or vss is kept, with
    the capacitors on the nodes reached.
    """
    _, elements = subckt_elements(text, subckt)
    parsed = [(line, [name.lower() for name in nodes], model) for line, (nodes, model)
              in ((line, element_nodes(line)) for line in elements)]
    supplies = {"vdd", "vss"}
    reached, frontier, kept = set(), {node}, []
    while frontier:
        reached |= frontier
        following = set()
        for line, nodes, model in parsed:
            if model and model.startswith("sky130_fd_pr__res") and set(nodes[:2]) & frontier and line not in kept:
                kept.append(line)
                following |= set(nodes[:2]) - supplies - reached
        frontier = following
    touched = {name for _, nodes, model in parsed if model and model.startswith("sky130_fd_pr__res")
               and set(nodes[:2]) & reached for name in nodes[:2]}
    if not supplies <= touched:
        raise MeasurementError(f"the string through {node} in {subckt} does not run from vdd to vss")
    kept += [line for line, nodes, model in parsed if model is None and line[0].lower() == "c"
             and set(nodes) & reached]
    return "\n".join([f".subckt divider {node} vdd vss", *kept, ".ends divider"]) + "\n"


def library_section(corner):
    """Lines of the kit library's CORNER section with absolute includes, as signoff's header has them."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    match = re.search(rf"(?ms)^\.lib {re.escape(corner)}\s*$(.*?)^\.endl {re.escape(corner)}\s*$",
                      library.read_text())
    if not match:
        raise MeasurementError(f"no section {corner} in {library}")
    lines = []
    for line in match.group(1).splitlines():
        include = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line)
        lines.append(f".include {library.parent / include.group(1)}" if include else line)
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def kit_header(corner, temperature, supply):
    """A corner's header in the form signoff writes, for runs outside the sign-off."""
    return "\n".join([f"* {corner}", *library_section(corner), ".option seed=1", f".temp {temperature:g}",
                      f".param vdd={supply:g}"]) + "\n"


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch on and the given seed.

    A header that calls the kit library is expanded first. Without exactly
    one '.param MC_MM_SWITCH=0' line no mismatch sample can be made, and the
    run fails.
    """
    lines = []
    for line in text.splitlines():
        call = re.fullmatch(r"\s*\.lib\s+\S+\s+(\w+)\s*", line, flags=re.IGNORECASE)
        lines += library_section(call.group(1)) if call else [line]
    switches = [index for index, line in enumerate(lines)
                if re.fullmatch(r"\s*\.param\s+mc_mm_switch\s*=\s*0\s*", line, flags=re.IGNORECASE)]
    if len(switches) != 1:
        raise MeasurementError(f"the header has {len(switches)} lines '.param MC_MM_SWITCH=0', not one,"
                               " so no mismatch sample can be made from it")
    lines[switches[0]] = ".param MC_MM_SWITCH=1"
    seeded = [index for index, line in enumerate(lines)
              if re.match(r"\s*\.options?\s.*\bseed\s*=", line, flags=re.IGNORECASE)]
    if len(seeded) > 1:
        raise MeasurementError("the header sets the seed twice")
    if seeded:
        lines[seeded[0]] = re.sub(r"(?i)\bseed\s*=\s*\S+", f"seed={seed}", lines[seeded[0]])
    else:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def worst_deviation(samples, nominal):
    """The signed deviation from the nominal of the sample furthest from it."""
    if not samples:
        raise MeasurementError("no mismatch samples")
    return max((sample - nominal for sample in samples), key=abs)


def pulse_deck(header, netlist, cells, code_up, code_down, reference=False):
    """Both transistor driver sides, pads, channel and far end, with one isolated 1 on the main stream.

    With reference set, a second run in the same session moves the pads from
    the channel onto the far-end load alone, the reference load of jitter
    generation, so the kit and the driver sides are read once.
    """
    rise, high_end = BIT_START + 30e-12, BIT_START + UI
    lines = [
        "model pulse response",
        f".include {header}",
        f".include {cells}",
        f".include {netlist}",
        *(f".include {ROOT / path}" for path in ("spice/channel.spice", "benches/common/edges.spice",
                                                 "benches/common/far_end.spice")),
        "",
        "* supplies",
        "* Node names differ from the parameter vdd, which ngspice would substitute on",
        "* an instance line of over a hundred nodes.",
        "vsupply supply 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* one 1 in a run of 0s, true and complement, through the bench edge shapers",
        f"vmain main_source 0 pwl(0 0 {BIT_START:.4e} 0 {rise:.4e} {{vdd}} {high_end:.4e} {{vdd}} {high_end + 30e-12:.4e} 0)",
        f"vmain_b main_b_source 0 pwl(0 {{vdd}} {BIT_START:.4e} {{vdd}} {rise:.4e} 0 {high_end:.4e} 0 {high_end + 30e-12:.4e} {{vdd}})",
        "xmain_edge main_source d_main vbench 0 bench_edge",
        "xmain_b_edge main_b_source d_main_b vbench 0 bench_edge",
        "* no leg is on the post tap",
        "rpost d_post 0 1k",
        "rpost_b d_post_b vbench 1k",
        "",
        "* codes for 50 ohm at this corner, tied through 1 kohm",
    ]
    for index in range(LEGS):
        lines.append(f"rtap{index} tap{index} 0 1k")
        lines.append(f"rup{index} up{index} {'vbench' if index < code_up else '0'} 1k")
        lines.append(f"rdown{index} down{index} {'vbench' if index < code_down else '0'} 1k")
    lines += [
        "",
        f"xside_p d_main d_post {bus('tap')} {bus('up')} {bus('down')} pad_p supply 0 driver_side",
        f"xside_n d_main_b d_post_b {bus('tap')} {bus('up')} {bus('down')} pad_n supply 0 driver_side",
        "",
        "* pads onto the channel, or onto the reference load, through 1 mohm links",
        "rchannel_p pad_p line_p 1m",
        "rchannel_n pad_n line_n 1m",
        "xchannel line_p line_n far_p far_n channel",
        "xfar far_p far_n 0 far_end",
    ]
    if reference:
        # A load cut off by its links is parked on 50 ohm to ground, so that no
        # part of the deck floats: at ff and -40 C the operating point of a
        # floating channel failed both Newton and source stepping.
        lines += [
            "rchannel_park_p line_p 0 1e12",
            "rchannel_park_n line_n 0 1e12",
            "rreference_p pad_p reference_p 1e12",
            "rreference_n pad_n reference_n 1e12",
            "rreference_park_p reference_p 0 50",
            "rreference_park_n reference_n 0 50",
            "xreference reference_p reference_n 0 far_end",
        ]
    lines += [
        "",
        "* Bypass skips the legs whose terminals have not moved.",
        "* Source stepping in place of gmin stepping: at ff transistors, -40 C and",
        "* high passives, gmin stepping ended on a false point with the bench edge",
        "* shapers at mid-rail and both pads at 0.94 V.",
        ".option klu bypass=1 gminsteps=0",
        ".save v(far_p) v(far_n) v(pad_p) v(pad_n)",
        f".tran {PULSE_STEP} {PULSE_STOP:.4e}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pulse.dat v(far_p) v(far_n) v(pad_p) v(pad_n)",
    ]
    if reference:
        lines += [
            "alter rchannel_p = 1e12",
            "alter rchannel_n = 1e12",
            "alter rchannel_park_p = 50",
            "alter rchannel_park_n = 50",
            "alter rreference_p = 1m",
            "alter rreference_n = 1m",
            "alter rreference_park_p = 1e12",
            "alter rreference_park_n = 1e12",
            f"tran {PULSE_STEP} {REFERENCE_STOP:.4e}",
            "wrdata reference.dat v(pad_p) v(pad_n)",
        ]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled(time, wave, name):
    """Fails unless the wave holds its level over the lead-in before the bit."""
    lead_in = wave[time <= BIT_START]
    if lead_in.size < 2:
        raise MeasurementError(f"{name}: the run has no lead-in before the bit")
    drift_v = float(lead_in.max() - lead_in.min())
    if drift_v > SETTLED_V:
        raise MeasurementError(f"{name} moves by {drift_v * 1e3:.2f} mV before the bit, so the run did not"
                               " start from a settled state")


def read_pulse(path, nodes=("far_p", "far_n", "pad_p", "pad_n")):
    """Time and the named node voltages of a pulse run, in the order named."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", *(f"v({node})" for node in nodes)]:
        raise MeasurementError(f"{path}: unexpected header")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path}: bad number") from None
    if data.ndim != 2 or data.shape[1] != len(nodes) + 1 or data.shape[0] < 10:
        raise MeasurementError(f"{path}: short or ragged")
    return (data[:, 0], *(data[:, column] for column in range(1, len(nodes) + 1)))


def series_units(name, unit, count):
    """Subcircuit NAME, ports a b vss, of COUNT string units in series."""
    nodes = ["a", *(f"n{index}" for index in range(1, count)), "b"]
    return [f".subckt {name} a b vss",
            *(f"xunit{index} {nodes[index]} {nodes[index + 1]} vss {unit}" for index in range(count)),
            f".ends {name}"]


def offset_deck(header, netlist, cells, ladder, probe=True):
    """Decision points of the calibration comparator and both scan samplers, bisected together.

    Each step is one short transient from a DC-settled input. The samplers
    sit as the bring-up trim has them, the sense mux on the ladder middle,
    and the tap is moved. LADDER is the ladder cell's output side, its string
    unit and unit count, from ladder_output. With probe set, an operating
    point at trim code TRIM_PROBE_CODE gives the calibration trim step.
    """
    ladder, unit, units = ladder
    lines = [
        "model comparator offsets",
        f".include {header}",
        f".include {cells}",
        f".include {netlist}",
        *(f".include {ROOT / path}" for path in ("spice/calibration.spice", "spice/scan_sampler.spice",
                                                 "benches/common/edges.spice")),
        ".csparam vdd_run={vdd}",
        "",
        "* supplies",
        "vsupply supply 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* calibration comparator at 125 MHz, replica node and divider through about",
        "* their own 400 ohm, null off, the logic's capture flops as its load",
        "vclk_cal clk_cal_source 0 pulse(0 {vdd} 0 50p 50p 3.95n 8n)",
        "xclk_cal clk_cal_source clk_cal vbench 0 bench_clock",
        "vhalf half_source 0 {vdd/2}",
        "rhalf half_source half 400",
        "vx x_source 0 {vdd/2}",
        "rx x_source x 400",
        "rnull cal_null 0 1k",
        *(f"vtrim{bit} trim{bit} 0 0" for bit in range(6)),
        "xcomparator x half cal_null trim5 trim4 trim3 trim2 trim1 trim0 clk_cal cal_p cal_n supply 0 cal_comparator",
        "xcapture_p cal_p 0 0 supply supply capture_p sky130_fd_sc_hd__inv_1",
        "xcapture_n cal_n 0 0 supply supply capture_n sky130_fd_sc_hd__inv_1",
        "",
        "* scan samplers, two 1 GHz clock cycles from 0.05 ns, the sense mux on the",
        "* ladder middle",
        "vclk_scan clk_scan_source 0 pwl(0 0 0.05n 0 0.08n {vdd} 0.55n {vdd} 0.58n 0 1.05n 0 1.08n {vdd}"
        " 1.55n {vdd} 1.58n 0)",
        "xclk_scan clk_scan_source clk_scan vbench 0 bench_edge",
        "vsel_middle sel_middle_source 0 {vdd}",
        "xsel_middle sel_middle_source sel_middle vbench 0 bench_edge",
        "vsel_pad sel_pad_source 0 0",
        "xsel_pad sel_pad_source sel_pad vbench 0 bench_edge",
        "* pads at their common mode through 25 ohm, as in the sampler bench",
        "vpad pad_source 0 {vdd/2}",
        "rpad pad_source pad 25",
        "",
        "* The ladder's output side, cut from the ladder cell. The string is its",
        "* Thevenin source at the middle, a quarter of its units in series.",
        ladder.rstrip("\n"),
        *series_units("string_middle", unit, units // 4),
        "vmid middle_source 0 {vdd/2}",
    ]
    for name, lower in (("upper", 0), ("lower", 1)):
        lines += [
            f"vtap_{name} tap_{name}_source 0 {{vdd/2}}",
            f"xstring_tap_{name} tap_{name}_source tap_{name} 0 string_middle",
            f"xstring_center_{name} middle_source center_{name} 0 string_middle",
            "* The tap is below 128, so the last mux stage passes lower. Its off side",
            "* sees the same tap.",
            f"xladder_{name} tap_{name} tap_{name} 0 supply ref_{name} mid_{name} center_{name} supply 0 ladder_output",
            f"xmux_{name} pad pad center_{name} sel_middle sel_pad sig_{name} supply 0 sense_mux",
            f"rlower_{name} lower_{name} {'vbench' if lower else '0'} 1k",
            f"xsampler_{name} sig_{name} mid_{name} ref_{name} clk_scan lower_{name} out_{name} supply 0 scan_sampler",
            "* one kit inverter for the decimator's input switch",
            f"xload_{name} out_{name} 0 0 supply supply load_{name} sky130_fd_sc_hd__inv_1",
        ]
    lines += [
        "",
        "* Both decision latches start at 0, as in the sampler bench.",
        ".ic " + " ".join(f"v(xsampler_{name}.{node})={level}" for name in ("upper", "lower")
                          for node, level in (("outp_n", "0"), ("outn_n", "{vdd}"),
                                              ("outp_p", "0"), ("outn_p", "{vdd}"))),
        ".option klu noinit trtol=3 bypass=1",
        "",
        ".control",
        "set num_threads=1",
        "",
    ]
    if probe:
        lines.append("* trim level at the probe code, then code 0 for the decisions")
        lines += [f"alter vtrim{bit} = $&vdd_run" for bit in range(6) if (TRIM_PROBE_CODE >> bit) & 1]
        lines += [
            "op",
            "let probe_level = v(xcomparator.refn) - v(xcomparator.refp)",
            'set probe_seen = "$&probe_level"',
            "destroy all",
            *(f"alter vtrim{bit} = 0" for bit in range(6) if (TRIM_PROBE_CODE >> bit) & 1),
            "op",
            "let zero_level = v(xcomparator.refn) - v(xcomparator.refp)",
            'set zero_seen = "$&zero_level"',
            "destroy all",
            'echo "offset_trim_level $probe_seen $zero_seen"',
            "",
        ]
    lines += [
        "* Each comparator decides 1 when its input, plus its offset, is above zero:",
        "* x - half for the calibration comparator, middle - tap for the samplers.",
        f"let span = {OFFSET_SPAN}",
    ]
    for name in OFFSET_COMPARATORS:
        lines += [f"let {name}_low = -span", f"let {name}_high = span"]
    lines += ["let step = 0", f"while step < {OFFSET_STEPS}"]
    for name in OFFSET_COMPARATORS:
        source, level = {"comparator": ("vx", "vdd_run/2 + comparator_try"),
                         "sampler_upper": ("vtap_upper", "vdd_run/2 - sampler_upper_try"),
                         "sampler_lower": ("vtap_lower", "vdd_run/2 - sampler_lower_try")}[name]
        lines += [
            f"  let {name}_try = ({name}_low + {name}_high)/2",
            f"  let {name}_level = {level}",
            f"  alter {source} = $&{name}_level",
        ]
    lines += [f"  {OFFSET_DECISION}", "  let last = length(time) - 1"]
    readings = {"comparator": "v(cal_p)[last] - v(cal_n)[last]",
                "sampler_upper": "v(out_upper)[last] - vdd_run/2",
                "sampler_lower": "v(out_lower)[last] - vdd_run/2"}
    for name in OFFSET_COMPARATORS:
        lines += [f"  let {name}_now = {readings[name]}", f'  set {name}_seen = "$&{name}_now"']
    lines += ["  destroy all"]
    for name in OFFSET_COMPARATORS:
        lines += [
            f"  let {name}_one = ${name}_seen gt 0",
            f"  if {name}_one > 0",
            f"    let {name}_high = {name}_try",
            "  else",
            f"    let {name}_low = {name}_try",
            "  end",
            f'  echo "offset_decision $&step {name} $&{name}_try $&{name}_one"',
        ]
    lines += ["  let step = step + 1", "end"]
    lines += [f'echo "offset_window {name} $&{name}_low $&{name}_high"' for name in OFFSET_COMPARATORS]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_offsets(text, span=OFFSET_SPAN, steps=OFFSET_STEPS):
    """Input offset of each comparator (V) from the offset run's last windows.

    A comparator decides 1 when its input plus its offset is above zero, so
    the offset is minus the middle of its last window. A window that still
    touches an end of the first one means that the decision point lies
    outside it, or that the comparator never changed its decision.
    """
    offsets = {}
    width = 2 * span / 2 ** steps
    for name, low, high in re.findall(r"(?m)^offset_window (\w+) (\S+) (\S+)\s*$", text):
        if name not in OFFSET_COMPARATORS or name in offsets:
            raise MeasurementError(f"offset window of {name} unknown or printed twice")
        try:
            low, high = float(low), float(high)
        except ValueError:
            raise MeasurementError(f"bad offset window of {name}") from None
        if abs(high - low - width) > 1e-3 * width:
            raise MeasurementError(f"offset window of {name}, {low * 1e3:.3f} to {high * 1e3:.3f} mV,"
                                   f" is not {width * 1e3:.3f} mV wide")
        if low <= -span * (1 - 1e-9) or high >= span * (1 - 1e-9) or low < -span or high > span:
            raise MeasurementError(f"{name} decides at an end of +-{span * 1e3:g} mV")
        offsets[name] = -(low + high) / 2
    missing = [name for name in OFFSET_COMPARATORS if name not in offsets]
    if missing:
        raise MeasurementError(f"no offset window for {', '.join(missing)}")
    return offsets


def parse_trim_step(text, code=TRIM_PROBE_CODE):
    """Calibration trim step (V a code) from the offset run's reference-pair levels at the probe code and at 0.

    The four-input StrongARM adds refn - refp to its input, as the trim
    code x step of the model.
    """
    found = re.findall(r"(?m)^offset_trim_level (\S+) (\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError("the offset run printed no trim levels")
    try:
        probe, zero = (float(value) for value in found[0])
    except ValueError:
        raise MeasurementError(f"bad trim levels {found[0]!r}") from None
    step = (probe - zero) / code
    if not 0.5e-3 < step < 3e-3:
        raise MeasurementError(f"calibration trim step of {step * 1e3:.3f} mV is not plausible")
    return step


def kit_cells_for(folder, netlist):
    """The kit's standard cells that the netlist and the scan sampler use, with the inverters of the benches."""
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", Path(netlist).read_text()
                          + (ROOT / "spice" / "scan_sampler.spice").read_text()))
    return kit_cells(sorted(used | {f"sky130_fd_sc_hd__inv_{size}" for size in (1, 2, 4, 8, 16)}),
                     folder / "offset_cells.spice")


def mismatch_headers(folder, header):
    """One header a seed of the mismatch set, written into the run folder."""
    text = Path(header).read_text()
    paths = []
    for seed in MISMATCH_SEEDS:
        path = folder / f"header_seed{seed}.spice"
        path.write_text(mismatch_header(text, seed))
        paths.append(path)
    return paths


def measure_offsets(folder, header, netlist, cells, headers):
    """Nominal comparator offsets and the calibration trim step at the corner, and each one's mismatch term.

    The offset run is repeated on each mismatch header, and the term is the
    sample furthest from the nominal decision point.
    """
    ladder = ladder_output(Path(netlist).read_text())
    text = run_ngspice(folder, "offsets", offset_deck(header, netlist, cells, ladder))
    nominal = parse_offsets(text)
    samples = {name: [] for name in OFFSET_COMPARATORS}
    for seed, path in zip(MISMATCH_SEEDS, headers):
        found = parse_offsets(run_ngspice(folder, f"offsets_seed{seed}",
                                          offset_deck(path, netlist, cells, ladder, probe=False)))
        for name in OFFSET_COMPARATORS:
            samples[name].append(found[name])
    mismatch = {name: worst_deviation(samples[name], nominal[name]) for name in OFFSET_COMPARATORS}
    return {
        "nominal": nominal,
        "mismatch": mismatch,
        "samples": samples,
        "comparator_offset": nominal["comparator"] + mismatch["comparator"],
        "comparator_trim_step": parse_trim_step(text),
        "sampler_upper_offset": nominal["sampler_upper"] + mismatch["sampler_upper"],
        "sampler_lower_offset": nominal["sampler_lower"] + mismatch["sampler_lower"],
    }


def replica_deck(header, divider, count):
    """Two pull-up replicas of COUNT units each and the VDD/2 divider, at one operating point."""
    lines = [
        "model replica pair and divider",
        f".include {header}",
        f".include {ROOT / 'spice' / 'replica.spice'}",
        divider.rstrip("\n"),
        ".csparam vdd_run={vdd}",
        "",
        "vsupply supply 0 {vdd}",
        "",
        "* The pull-up replica held against the precision resistor and the one held",
        "* against the pull-down, at the same code and both at VDD/2. Each unit's",
        "* gate is low, as its NAND drives it when enabled.",
        "vpair_a pair_a 0 {vdd/2}",
        "vpair_b pair_b 0 {vdd/2}",
        *(f"xunit_a{index} 0 pair_a supply 0 replica_pull_up" for index in range(count)),
        *(f"xunit_b{index} 0 pair_b supply 0 replica_pull_up" for index in range(count)),
        "",
        "* the replica's own divider",
        "xdivider half supply 0 divider",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let pair_mismatch = i(vpair_b)/i(vpair_a) - 1",
        "let divider_error = v(half)/(vdd_run/2) - 1",
        'echo "replica_pair $&pair_mismatch $&divider_error"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_replica(text):
    """Pair mismatch and divider error, as fractions, from a replica run."""
    found = re.findall(r"(?m)^replica_pair (\S+) (\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"the replica run printed {len(found)} result lines, not one")
    try:
        values = [float(value) for value in found[0]]
    except ValueError:
        raise MeasurementError(f"bad replica result {found[0]!r}") from None
    if not all(math.isfinite(value) and abs(value) < 0.05 for value in values):
        raise MeasurementError(f"replica pair mismatch {values[0]:g} or divider error {values[1]:g} is not plausible")
    return {"replica_pair_mismatch": values[0], "divider_error": values[1]}


def measure_replica(folder, header, code, headers):
    """Replica pair mismatch and divider error at the code, nominal plus the worst of the mismatch set."""
    divider = resistor_string((ROOT / "spice" / "replica.spice").read_text(), "replica", "half")
    nominal = parse_replica(run_ngspice(folder, "replica", replica_deck(header, divider, code)))
    samples = {name: [] for name in nominal}
    for seed, path in zip(MISMATCH_SEEDS, headers):
        found = parse_replica(run_ngspice(folder, f"replica_seed{seed}", replica_deck(path, divider, code)))
        for name in nominal:
            samples[name].append(found[name])
    mismatch = {name: worst_deviation(samples[name], nominal[name]) for name in nominal}
    return {"nominal": nominal, "mismatch": mismatch, "samples": samples,
            **{name: nominal[name] + mismatch[name] for name in nominal}}


def ladder_deck(header, netlist, cells):
    """The whole ladder cell at the taps of LADDER_ERROR_TAPS, one operating point each."""
    lines = [
        "model ladder taps",
        f".include {header}",
        f".include {cells}",
        f".include {netlist}",
        ".csparam vdd_run={vdd}",
        "",
        "vsupply supply 0 {vdd}",
        *(f"vbit{bit} tap{bit} 0 0" for bit in range(8)),
        "xladder " + " ".join(f"tap{bit}" for bit in reversed(range(8))) + " ref mid center supply 0 ladder",
        "",
        ".control",
        "set num_threads=1",
    ]
    for tap in LADDER_ERROR_TAPS:
        lines += [f"alter vbit{bit} = {'$&vdd_run' if (tap >> bit) & 1 else '0'}" for bit in range(8)]
        lines += ["op", "let threshold = v(ref) - v(mid)", f'echo "ladder_tap {tap} $&threshold"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_ladder(text, supply):
    """Gain error of the ladder, the tap furthest from its ideal share of the supply.

    A tap t is ideally (t - middle) supply / units from the middle; the error
    is the tap's threshold over that, less one.
    """
    found = {}
    for tap, value in re.findall(r"(?m)^ladder_tap (\S+) (\S+)\s*$", text):
        try:
            tap, value = int(tap), float(value)
        except ValueError:
            raise MeasurementError(f"bad ladder tap line {tap} {value}") from None
        if tap in found:
            raise MeasurementError(f"ladder tap {tap} printed twice")
        found[tap] = value
    if sorted(found) != sorted(LADDER_ERROR_TAPS):
        raise MeasurementError(f"ladder taps {sorted(found)} printed, {list(LADDER_ERROR_TAPS)} expected")
    errors = [found[tap] / ((tap - FIXED["ladder_middle"]) * supply / FIXED["ladder_units"]) - 1
              for tap in LADDER_ERROR_TAPS]
    worst = max(errors, key=abs)
    if abs(worst) > 0.1:
        raise MeasurementError(f"ladder error of {worst * 100:.1f}% is not plausible")
    return worst


def measure_blocks(folder, header, netlist, supply, temperature, reference=False):
    """Unit conductances, replica ratios, comparator offsets and the pulse responses at the corner.

    With reference set, the pad pulse into the reference load is measured
    too, under "reference".
    """
    text = run_ngspice(folder, "units", dc_deck(header, netlist))
    points = parse_points(text)
    tables = [{key: values[column] for key, values in points.items()} for column in range(4)]
    leg_up, error_up = fit_drift(tables[0])
    leg_down, error_down = fit_drift(tables[1])
    replica_up, error_replica_up = fit_drift({key: tables[0][key] / tables[2][key] for key in points})
    replica_down, error_replica_down = fit_drift({key: tables[1][key] / tables[3][key] for key in points})

    g_up = drift(leg_up, temperature, supply)
    g_down = drift(leg_down, temperature, supply)
    code_up = min(LEGS, max(1, round(1 / (TARGET_OHM * g_up))))
    code_down = min(LEGS, max(1, round(1 / (TARGET_OHM * g_down))))

    # comparators, replica pair, divider and ladder, nominal and the mismatch set
    headers = mismatch_headers(folder, header)
    offset_cells = kit_cells_for(folder, netlist)
    offsets = measure_offsets(folder, header, netlist, offset_cells, headers)
    replica = measure_replica(folder, header, code_up, headers)
    ladder_error = parse_ladder(run_ngspice(folder, "ladder", ladder_deck(header, netlist, offset_cells)), supply)

    cells = kit_cells(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"], folder / "kit_cells.spice")
    run_ngspice(folder, "pulse", pulse_deck(header, netlist, cells, code_up, code_down, reference))
    time, far_p, far_n, pad_p, pad_n = read_pulse(folder / "pulse.dat")
    far = far_p - far_n
    pad = pad_p - pad_n
    settled(time, far, "far end")
    settled(time, pad, "pad")
    far_low = float(np.interp(BIT_START, time, far))
    channel_ohm = channel_resistance(far_low, code_up, code_down, g_up, g_down, supply)
    high = side_levels(code_up, code_down, g_up, g_down, 1, supply, channel_ohm)
    low = side_levels(code_up, code_down, g_up, g_down, 0, supply, channel_ohm)

    count = int(round((PULSE_STOP - BIT_START) / UI)) * SAMPLES_PER_UI
    step = UI / SAMPLES_PER_UI
    far_pulse = (sample_pulse(time, far, BIT_START, count, step) - far_low) / (high["far"] - low["far"])
    pad_low = float(np.interp(BIT_START, time, pad))
    pad_step = (high["pad_p"] - high["pad_n"]) - (low["pad_p"] - low["pad_n"])
    pad_pulse = (sample_pulse(time, pad, BIT_START, count, step) - pad_low) / pad_step
    far_whole, far_share, far_tail = extend_tail(far_pulse, PULSE_TOTAL_UI)
    pad_whole, pad_share, _ = extend_tail(pad_pulse, PULSE_TOTAL_UI)

    blocks = {
        "leg_up": leg_up, "leg_down": leg_down,
        "replica_up_scale": replica_up, "replica_down_scale": replica_down,
        "fit_error_pct": max(error_up, error_down, error_replica_up, error_replica_down),
        "offsets": offsets, "replica": replica, "ladder_error": ladder_error,
        "code_up": code_up, "code_down": code_down,
        "channel_dc_ohm": channel_ohm,
        "pulse_far": far_whole, "pulse_pad": pad_whole,
        "far_share": far_share, "pad_share": pad_share, "far_tail_ui": far_tail,
        "far_peak": float(far_pulse.max()),
    }
    blocks["ladder_time_constant"] = ladder_settling.measure(folder, header, netlist, offset_cells, run_ngspice)
    if reference:
        blocks["reference"] = reference_blocks(folder / "reference.dat", blocks, supply, temperature)
    return blocks


def reference_blocks(path, blocks, supply, temperature):
    """The blocks with the pad pulse into the far-end load alone in place of the channel's pulses."""
    code_up, code_down = blocks["code_up"], blocks["code_down"]
    g_up = drift(blocks["leg_up"], temperature, supply)
    g_down = drift(blocks["leg_down"], temperature, supply)
    time, pad_p, pad_n = read_pulse(path, ("pad_p", "pad_n"))
    pad = pad_p - pad_n
    settled(time, pad, "pad on the reference load")
    high = side_levels(code_up, code_down, g_up, g_down, 1, supply, 0.0)
    low = side_levels(code_up, code_down, g_up, g_down, 0, supply, 0.0)
    pad_low = float(np.interp(BIT_START, time, pad))
    count = int(round((REFERENCE_STOP - BIT_START) / UI)) * SAMPLES_PER_UI
    pulse = (sample_pulse(time, pad, BIT_START, count, UI / SAMPLES_PER_UI) - pad_low) / (high["far"] - low["far"])
    whole, share, _ = extend_tail(pulse, PULSE_TOTAL_UI)
    reference = {name: value for name, value in blocks.items() if name != "reference"}
    return dict(reference, channel_dc_ohm=0.0, pulse_far=whole, pulse_pad=whole, reference_share=share)


def write_parameters(path, blocks, corner, reference=False):
    pulses = ("# the far-end load alone, the reference load of jitter generation."
              if reference else "# the channel and far end.")
    lines = [
        f"# Slice model parameters at corner {corner}, generated by benches/model.py from block runs at",
        "# that corner: unit conductances and replica ratios from DC operating points at -40, 25 and",
        "# 125 C and 1.71, 1.8 and 1.89 V, comparator offsets from short decision runs, and the pulse",
        "# responses from a transient of both transistor driver sides and pads into",
        pulses,
        "# Regenerate, do not edit.",
        f"corner {corner}",
        f"unit_time {UI:g}",
    ]
    for name in ("leg_up", "leg_down", "replica_up_scale", "replica_down_scale"):
        for field in ("base", "t1", "t2", "s1", "s2"):
            lines.append(f"{name}_{field} {blocks[name][field]:.9g}")
    lines.append(f"channel_dc_ohm {blocks['channel_dc_ohm']:.6g}")
    offsets = blocks["offsets"]
    lines.append("# comparator offsets: nominal decision points from the offset run at this corner plus the")
    lines.append(f"# sample furthest from them in {len(MISMATCH_SEEDS)} mismatch samples, trim step from the same run")
    for name in ("comparator_offset", "comparator_trim_step", "sampler_upper_offset", "sampler_lower_offset"):
        lines.append(f"{name} {offsets[name]:.6g}")
    lines.append("# replica pair mismatch and divider error, nominal plus the worst of the same samples,")
    lines.append("# and the ladder's gain error at the scan span's ends")
    for name in ("replica_pair_mismatch", "divider_error"):
        lines.append(f"{name} {blocks['replica'][name]:.6g}")
    lines.append(f"ladder_error {blocks['ladder_error']:.6g}")
    lines.append(f"ladder_time_constant {blocks['ladder_time_constant']:.6g}")
    lines.append("# assumed noise, since a transient has no device noise")
    lines += [f"{name} {value:g}" for name, value in ASSUMED.items()]
    lines.append("# design values")
    lines += [f"{name} {value:g}" for name, value in FIXED.items()]
    lines.append(f"pulse_samples {blocks['pulse_far'].size}")
    lines += [f"sample pulse_far {index} {value:.9g}" for index, value in enumerate(blocks["pulse_far"])]
    lines += [f"sample pulse_pad {index} {value:.9g}" for index, value in enumerate(blocks["pulse_pad"])]
    Path(path).write_text("\n".join(lines) + "\n")


# --- drift ramp -----------------------------------------------------------------

DRIFT_FIGURES = ["bringup_words", "code_up_bringup", "code_down_bringup", "code_up_end", "code_down_end",
                 "calibration_frozen", "drift_zout_lowest_ohm", "drift_zout_highest_ohm",
                 "drift_prbs31_errors", "drift_prbs31_bits", "drift_eye_height_mv", "drift_eye_width_ui",
                 "model_assertion_failures"]


def run_drift(folder, parameters, seed, deemphasis, name):
    """The logic on the model through bring-up and the ramp; writes NAME.log, NAME_trace.txt and NAME_ties.txt."""
    check_parameters(parameters)
    binary = ROOT / "build" / "model" / "drift" / "Vdrift_bench"
    if not binary.is_file():
        raise MeasurementError(f"{binary} is missing: run make model")
    arguments = [str(binary), f"+model_params={parameters}", f"+model_trace={folder / f'{name}_trace.txt'}",
                 f"+model_jitter={folder / f'{name}_ties.txt'}", f"+model_seed={seed}", f"+deemphasis={deemphasis}"]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasurementError(f"drift bench exit {done.returncode}, see {folder / f'{name}.log'}")
    figures = parse_figures(done.stdout, DRIFT_FIGURES)
    if figures["model_assertion_failures"]:
        raise MeasurementError(f"the model's assertions fired, see {folder / f'{name}.log'}")
    return figures


def pad_jitter(path):
    """Peak-to-peak timing error of the pad crossings through the 1.2 MHz high-pass (ps)."""
    edges, errors = read_ties(path)
    filtered = high_pass(edges, errors, HIGH_PASS_HZ)
    return float(filtered.max() - filtered.min())


def tap_shift_removed(edges, errors):
    """Timing errors less the post tap's own shift, each edge taken against the mean of its kind.

    With the post tap on, an edge after a single bit starts from the full
    level and one after a longer run from the de-emphasized level, which
    crosses zero earlier by a fixed amount that the channel takes back out.
    The first edge, whose kind is not known, is dropped. Returns the edges,
    the errors less their kind's mean, and the shift (ps): the mean of the
    edges from the de-emphasized level less that of the edges from the full
    level.
    """
    edges = np.asarray(edges, dtype=np.int64)
    errors = np.asarray(errors, dtype=float)
    if edges.size != errors.size or edges.size < 5:
        raise MeasurementError("too few edges to sort by kind")
    gaps = np.diff(edges)
    if np.any(gaps <= 0):
        raise MeasurementError("edges are not in order")
    full = gaps == 1
    later = errors[1:].copy()
    if np.count_nonzero(full) < 2 or np.count_nonzero(~full) < 2:
        raise MeasurementError("edges of one kind are missing: need two from the full and two from the"
                               " de-emphasized level")
    full_mean, reduced_mean = later[full].mean(), later[~full].mean()
    later[full] -= full_mean
    later[~full] -= reduced_mean
    return edges[1:], later, float(reduced_mean - full_mean)


def pad_jitter_tap_removed(path):
    """Peak-to-peak pad timing error through the high-pass with the tap's own shift removed (ps), and that shift (ps)."""
    edges, errors = read_ties(path)
    edges, corrected, shift = tap_shift_removed(edges, errors)
    filtered = high_pass(edges, corrected, HIGH_PASS_HZ)
    return float(filtered.max() - filtered.min()), shift


# --- training on the model -------------------------------------------------------

TRAIN_FIGURES = ["bringup_words", "code_up", "code_down", "post_legs", "trim_upper", "trim_lower",
                 "step_code", "step_direction", "post_legs_stepped", "model_assertion_failures"]
STEP_CODES = {0: "up", 1: "down"}
STEP_NUMBERS = {"up": 0, "down": 1, None: -1}


def run_train(folder, parameters, temperature, supply, seed, scan=False):
    """The logic's bring-up on the model at the given conditions, then the lane pattern on its codes.

    Writes train.log and train_wave.txt and returns the bench's figures and output.
    """
    check_parameters(parameters)
    binary = ROOT / "build" / "model" / "train" / "Vtrain_bench"
    if not binary.is_file():
        raise MeasurementError(f"{binary} is missing: run make model")
    arguments = [str(binary), f"+model_params={parameters}", f"+model_wave={folder / 'train_wave.txt'}",
                 f"+model_seed={seed}", f"+deemphasis={DEEMPHASIS_K64}", f"+temperature={temperature:g}",
                 f"+supply={supply:g}", f"+step_word={LANE_STEP_WORD}", *(["+scan"] if scan else [])]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / "train.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasurementError(f"training bench exit {done.returncode}, see {folder / 'train.log'}")
    figures = parse_figures(done.stdout, TRAIN_FIGURES)
    if figures["model_assertion_failures"]:
        raise MeasurementError(f"the model's assertions fired, see {folder / 'train.log'}")
    return figures, done.stdout


def read_wave(path):
    """Samples at 1/16 UI from the model's wave file: sample, far, pad_p, pad_n, codes and the bit sent."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise MeasurementError(f"{path}:{number}: expected 8 columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: bad number in {line!r}") from None
    if len(rows) < 4 * SAMPLES_PER_UI:
        raise MeasurementError(f"{path}: {len(rows)} samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) != 1) or data[0, 0] % SAMPLES_PER_UI:
        raise MeasurementError(f"{path}: samples are not consecutive whole bit slots")
    names = ("sample", "far", "pad_p", "pad_n", "code_up", "code_down", "post_legs", "bit")
    return {name: data[:, column] for column, name in enumerate(names)}


def sequence_start(time, wave, time_from):
    """Middle of the open window of PRBS7 bit 0, from every phase at which the head of the sequence is found."""
    head = lanemeas.prbs7(64)
    found = []
    for phase in np.arange(0, 1, 1 / SAMPLES_PER_UI):
        try:
            bits = lanemeas.sample_bits(time, wave, UI, phase, t0=time_from)
        except lanemeas.MeasurementError as problem:
            raise MeasurementError(str(problem)) from None
        for place in range(bits.size - head.size):
            if np.array_equal(bits[place:place + head.size], head):
                found.append(time_from + (place + phase) * UI)
                break
    if not found:
        raise MeasurementError("the waveform never carries the head of the PRBS7 sequence")

    # A phase that misses the first period finds the next one, 127 UI on, so
    # only the phases within one UI of the earliest find count.
    found = np.array(found)
    return float(np.mean(found[found < found.min() + UI]))


def lane_eye(wave):
    """Far-end PRBS7 figures of the lane pattern, framed and measured as the transistor lane does.

    Returns the eye, the far-end errors in the compared bits, and the code step's
    place: its word of the sequence and its bit within the word.
    """
    time = (wave["sample"] - wave["sample"][0]) * UI / SAMPLES_PER_UI
    sent = lanemeas.prbs7(LANE_SKIPPED_BITS + LANE_COMPARED_BITS)
    try:
        pad_zero = sequence_start(time, wave["pad_p"] - wave["pad_n"], time[0])
        far_zero = sequence_start(time, wave["far"], pad_zero)
        first = far_zero + LANE_SKIPPED_BITS * UI
        received = lanemeas.sample_bits(time, wave["far"], UI, 0, t0=first)[:LANE_COMPARED_BITS]
        if received.size < LANE_COMPARED_BITS:
            raise MeasurementError(f"only {received.size} far-end bits after the preamble")
        eye = lanemeas.eye_opening(time, wave["far"], UI, first - UI / 2, sent[LANE_SKIPPED_BITS:])
    except lanemeas.MeasurementError as problem:
        raise MeasurementError(f"lane pattern on the model: {problem}") from None
    errors = int(np.count_nonzero(received != sent[LANE_SKIPPED_BITS:]))

    # the code step against the bits sent, slot by slot
    slots = wave["bit"][::SAMPLES_PER_UI].astype(np.uint8)
    head = lanemeas.prbs7(64)
    starts = [place for place in range(slots.size - head.size) if np.array_equal(slots[place:place + head.size], head)]
    if not starts:
        raise MeasurementError("the bits sent never carry the head of the PRBS7 sequence")
    codes = np.stack([wave["code_up"], wave["code_down"]], axis=1)[::SAMPLES_PER_UI]
    changes = np.flatnonzero(np.any(codes[1:] != codes[:-1], axis=1)) + 1
    if changes.size > 1:
        raise MeasurementError(f"codes change {changes.size} times in the lane pattern")
    step = int(changes[0]) - starts[0] if changes.size else None
    return {"eye": eye, "errors": errors, "bits": LANE_COMPARED_BITS,
            "step_word": None if step is None else step // 16, "step_bit": None if step is None else step % 16}


def train(folder, header, netlist, corner, vdd, temp, blocks=None, scan=False, seed=1):
    """Codes that the logic finds on the model at the corner, and the model's eye of the lane pattern on them.

    The block runs are made here unless given. The logic brings the slice up
    at the corner's own temperature and supply, with PRBS7 and de-emphasis
    k = 17/64. The step is the first move of the background loop from the
    found codes (code 'up' or 'down', direction +1 or -1), and the model takes
    it at the start of word 4 of the lane pattern, as the lane does.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if blocks is None:
        blocks = measure_blocks(folder, Path(header).resolve(), Path(netlist).resolve(), vdd, temp)
    parameters = folder / "model_params.txt"
    write_parameters(parameters, blocks, corner)
    figures, output = run_train(folder, parameters, temp, vdd, seed, scan)
    measured = lane_eye(read_wave(folder / "train_wave.txt"))

    step_code = STEP_CODES.get(int(figures["step_code"]))
    direction = int(figures["step_direction"])
    if (step_code is None) != (direction == 0) or abs(direction) > 1:
        raise MeasurementError(f"background step {figures['step_code']:g}, {direction} is not one unit of one code")
    if step_code is not None and (measured["step_word"], measured["step_bit"]) != (LANE_STEP_WORD, 0):
        raise MeasurementError(f"code step at word {measured['step_word']} bit {measured['step_bit']} of the"
                               f" sequence, not at the start of word {LANE_STEP_WORD}")
    return {
        "corner": corner,
        "code_up": int(figures["code_up"]), "code_down": int(figures["code_down"]),
        "post_legs": int(figures["post_legs"]), "post_legs_stepped": int(figures["post_legs_stepped"]),
        "step_code": step_code, "step_direction": direction,
        "bringup_words": int(figures["bringup_words"]),
        "trim_upper": int(figures["trim_upper"]), "trim_lower": int(figures["trim_lower"]),
        "eye_height_mv": measured["eye"].height_mv, "eye_width_ui": measured["eye"].width_ui,
        "prbs7_errors": measured["errors"], "prbs7_bits": measured["bits"],
        "scan": parse_scan(output, vdd) if scan else None,
        "blocks": blocks,
    }


def eye_height_model_error_pct(model_mv, lane_mv):
    """Model against transistor lane on far-end eye height, in percent of the lane's."""
    values = []
    for name, value in (("model", model_mv), ("lane", lane_mv)):
        if isinstance(value, bool):
            raise MeasurementError(f"{name} eye height {value!r} is not a number")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} eye height {value!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} eye height {value} is not finite")
        values.append(value)
    model, lane = values
    if lane <= 0:
        raise MeasurementError(f"lane eye height {lane} mV is closed, nothing to compare with")
    return 100.0 * abs(model - lane) / lane


# --- margin scan ------------------------------------------------------------------

def scan_level_mv(code, supply):
    """Pad level from the ladder middle at a scan code: two ladder units a code, the trim having taken the offset."""
    return 2 * code * supply / FIXED["ladder_units"] * 1e3


def decode_scan_result(value):
    """Highest and lowest open threshold codes from SCAN_RESULT (height, centre offset), or None if closed.

    The centre offset is the sum of the two halved toward minus infinity, and
    the sum's parity is the height's less one.
    """
    value = int(value)
    if not 0 <= value < 1 << 16:
        raise MeasurementError(f"scan result {value} is not a 16-bit word")
    height = value & 0x7F
    if height == 0:
        return None
    offset = (value >> 11) & 0xF
    offset = offset - 16 if offset >= 8 else offset
    if offset in (7, -8):
        raise MeasurementError(f"scan result {value:#06x} has its centre offset at the end of its range")
    spread = height - 1
    total = 2 * offset + (spread % 2)
    return (total + spread) // 2, (total - spread) // 2


def read_scan_line(line, phases, points, trims, supply):
    """One line of the training bench's scan output into the tables given; other lines are left alone."""
    fields = line.split()
    if not fields:
        return
    if fields[0] in ("trim_upper", "trim_lower") and len(fields) == 3:
        trims[fields[0]] = int(fields[2])
    elif fields[0] == "scan_phase":
        if len(fields) != 5:
            raise MeasurementError(f"bad scan line {line!r}")
        phase, finished, empty, value = (int(field) for field in fields[1:])
        if not finished:
            raise MeasurementError(f"scan of phase {phase} did not finish")
        if phase in phases:
            raise MeasurementError(f"phase {phase} scanned twice")
        phases[phase] = None if empty else decode_scan_result(value)
    elif fields[0] == "scan_point":
        if len(fields) != 7:
            raise MeasurementError(f"bad scan point {line!r}")
        phase, code, tap, errors, ones, decisions = (int(field) for field in fields[1:])
        points.append({"phase": phase, "code": code, "tap": tap, "errors": errors, "ones": ones,
                       "decisions": decisions, "level_mv": scan_level_mv(code, supply)})


def parse_scan(text, supply):
    """Scan lines of the training bench: per phase the open threshold range, and every point visited.

    The range is given in codes and in mV at the pad.
    """
    phases, points, trims = {}, [], {}
    for line in text.splitlines():
        try:
            read_scan_line(line, phases, points, trims, supply)
        except ValueError:
            raise MeasurementError(f"bad number in {line!r}") from None
    if sorted(phases) != list(range(16)):
        raise MeasurementError(f"scan covers phases {sorted(phases)}, not all 16")
    if set(trims) != {"trim_upper", "trim_lower"}:
        raise MeasurementError("no sampler trims printed")
    levels = {}
    for phase, codes in phases.items():
        if codes is None:
            levels[phase] = None
            continue
        upper, lower = codes
        levels[phase] = (scan_level_mv(upper, supply), scan_level_mv(lower, supply))
    return {"phases": phases, "levels": levels, "points": points, **trims}


def draw_margin(scan, path, title):
    """Open threshold range of pad_p against phase code, as the logic's scan found it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for point in scan["points"]:
        failed = point["errors"] > 0
        axes.plot(point["phase"], point["level_mv"], marker="x" if failed else ".", linestyle="none",
                  color="tab:red" if failed else "tab:blue", markersize=4 if failed else 2.5)
    open_phases = [phase for phase in range(16) if scan["levels"][phase] is not None]
    axes.vlines(open_phases, [scan["levels"][phase][1] for phase in open_phases],
                [scan["levels"][phase][0] for phase in open_phases], color="tab:blue", linewidth=3, alpha=0.3)
    for phase in range(16):
        if scan["levels"][phase] is None:
            axes.plot(phase, 0, marker="o", color="tab:red", fillstyle="none")
    axes.plot([], [], ".", color="tab:blue", label="no error")
    axes.plot([], [], "x", color="tab:red", label="errors")
    axes.set_xlabel("phase code (1/8 UI)")
    axes.set_ylabel("pad_p from ladder middle (mV)")
    axes.set_xticks(range(16))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_trace(trace, path, title, bringup_us=8.0):
    """Codes against time: bring-up on the left, the whole ramp with temperature on the right."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = trace[:, 1]
    figure, (start, ramp) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, gridspec_kw={"width_ratios": [1, 2.5]})
    early = time <= bringup_us
    for axes, rows in ((start, early), (ramp, slice(None))):
        axes.step(time[rows], trace[rows, 4], where="post", label="up code", linewidth=1)
        axes.step(time[rows], trace[rows, 5], where="post", label="down code", linewidth=1)
        axes.step(time[rows], trace[rows, 6], where="post", label="post-tap legs", linewidth=1)
        axes.set_xlabel("time (us)")
        axes.grid(True, linewidth=0.3)
        axes.set_ylim(0, 64)
    start.set_ylabel("legs")
    start.set_title("bring-up", fontsize=8)
    temperature = ramp.twinx()
    temperature.plot(time, trace[:, 2], color="tab:red", linewidth=0.8, label="temperature")
    temperature.set_ylabel("temperature (C)", color="tab:red")
    lines, labels = ramp.get_legend_handles_labels()
    more, more_labels = temperature.get_legend_handles_labels()
    ramp.legend(lines + more, labels + more_labels, fontsize=7, loc="lower right")
    ramp.set_title("drift ramp", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--plot", help="copy of the training trace plot")
    parser.add_argument("--margin", help="margin scan of pad_p by the logic on the model, as a PNG")
    parser.add_argument("--parameters", help="write the corner's parameter file here as well")
    args = parser.parse_args()

    try:
        folder, header, netlist, supply, temperature, corner = corner_settings(args)
        blocks = measure_blocks(folder, header, netlist, supply, temperature, reference=True)
        parameters = folder / "model_params.txt"
        write_parameters(parameters, blocks, corner)
        if args.parameters:
            write_parameters(args.parameters, blocks, corner)
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)

        # bring-up at the corner's own conditions and the lane pattern on its codes
        trained = train(folder, header, netlist, corner, supply, temperature, blocks=blocks,
                        scan=bool(args.margin), seed=seed)
        if args.margin:
            title = (f"pad_p margin scan at {corner} ({supply:g} V, {temperature:g} C), model, logic's scan, PRBS7,\n"
                     f"codes {trained['code_up']}/{trained['code_down']}, k = {DEEMPHASIS_K64}/64, "
                     f"64 decisions a point")
            draw_margin(trained["scan"], args.margin, title)

        # both driver sides at the found codes and one unit either side, over the tap map
        deemphasis_kit = kit_cells(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"],
                                   folder / "deemphasis_kit_cells.spice")
        try:
            deemphasis = trained_deemphasis.measure(folder / "deemphasis", header, deemphasis_kit, netlist,
                                                    trained["code_up"], trained["code_down"], run_ngspice)
        except trained_deemphasis.MeasurementError as problem:
            raise MeasurementError(f"de-emphasis at the trained codes: {problem}") from None

        # drift ramp, and the pad crossings into the channel with the post tap on and off
        drift_figures = run_drift(folder, parameters, seed, DEEMPHASIS_K64, "drift")
        run_drift(folder, parameters, seed, 0, "plain")
        channel_dj = pad_jitter(folder / "plain_ties.txt")
        channel_dj_deemphasis = pad_jitter(folder / "drift_ties.txt")

        # Jitter generation proper: the same ramp with the pads driving the
        # far-end load alone, post tap on, and once more with it off.
        reference = blocks["reference"]
        reference_parameters = folder / "model_params_reference.txt"
        write_parameters(reference_parameters, reference, corner, reference=True)
        run_drift(folder, reference_parameters, seed, DEEMPHASIS_K64, "reference")
        run_drift(folder, reference_parameters, seed, 0, "reference_plain")
        reference_dj = pad_jitter(folder / "reference_ties.txt")
        reference_plain_dj = pad_jitter(folder / "reference_plain_ties.txt")
        reference_tap_removed_dj, tap_shift = pad_jitter_tap_removed(folder / "reference_ties.txt")

        # duty cycle, serializer jitter and supply sensitivity from one run of the
        # clock buffers, both serializers and a cut of both sides at the corner
        jitter_kit = kit_cells(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"], folder / "jitter_kit_cells.spice")
        try:
            measured = jitter_terms.measure(folder, header, jitter_kit, netlist, supply, blocks["code_up"],
                                            blocks["code_down"], run_ngspice)
        except jitter_terms.MeasurementError as problem:
            raise MeasurementError(f"jitter run: {problem}") from None
        ripple_ps = SUPPLY_RIPPLE_MVPP * abs(measured["supply_ps_per_mv"])
        others = (CLOCK_RJ_RMS_PS, ripple_ps, measured["dcd_ps"], measured["serializer_ddj_ps"])
        jitter_ps = total_jitter(reference_dj, *others)
        reference_plain_ps = total_jitter(reference_plain_dj, *others)
        tap_removed_ps = total_jitter(reference_tap_removed_dj, *others)
        channel_ps = total_jitter(channel_dj, *others)
        channel_deemphasis_ps = total_jitter(channel_dj_deemphasis, *others)
        trace = read_trace(folder / "drift_trace.txt")
        title = f"training trace at {corner}, model: 25 to 125 C and 1.8 to 1.71 V"
        draw_trace(trace, folder / "training_trace.png", title)
        if args.plot:
            draw_trace(trace, args.plot, title)
    except (MeasurementError, ladder_settling.MeasurementError, jitter_terms.MeasurementError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1

    # every figure below comes from the real-number model or the block runs that feed it
    print(f"unit_up_ohm = {1 / drift(blocks['leg_up'], temperature, supply):.2f}")
    print(f"unit_down_ohm = {1 / drift(blocks['leg_down'], temperature, supply):.2f}")
    print(f"replica_up_scale = {drift(blocks['replica_up_scale'], temperature, supply):.4f}")
    print(f"replica_down_scale = {drift(blocks['replica_down_scale'], temperature, supply):.4f}")
    print(f"unit_fit_error_pct = {blocks['fit_error_pct']:.3f}")
    nominal = blocks["offsets"]["nominal"]
    print(f"comparator_nominal_offset_mv = {nominal['comparator'] * 1e3:.2f}")
    print(f"sampler_upper_nominal_offset_mv = {nominal['sampler_upper'] * 1e3:.2f}")
    print(f"sampler_lower_nominal_offset_mv = {nominal['sampler_lower'] * 1e3:.2f}")
    mismatch = blocks["offsets"]["mismatch"]
    print(f"mismatch_samples = {len(MISMATCH_SEEDS)}")
    print(f"comparator_mismatch_mv = {mismatch['comparator'] * 1e3:.2f}")
    print(f"sampler_upper_mismatch_mv = {mismatch['sampler_upper'] * 1e3:.2f}")
    print(f"sampler_lower_mismatch_mv = {mismatch['sampler_lower'] * 1e3:.2f}")
    print(f"comparator_offset_mv = {blocks['offsets']['comparator_offset'] * 1e3:.2f}")
    print(f"sampler_upper_offset_mv = {blocks['offsets']['sampler_upper_offset'] * 1e3:.2f}")
    print(f"sampler_lower_offset_mv = {blocks['offsets']['sampler_lower_offset'] * 1e3:.2f}")
    print(f"comparator_trim_step_mv = {blocks['offsets']['comparator_trim_step'] * 1e3:.3f}")
    print(f"replica_pair_mismatch_pct = {blocks['replica']['replica_pair_mismatch'] * 100:.4f}")
    print(f"divider_error_pct = {blocks['replica']['divider_error'] * 100:.4f}")
    print(f"ladder_error_pct = {blocks['ladder_error'] * 100:.4f}")
    print(f"comparator_noise_assumed_mv_rms = {ASSUMED['comparator_noise'] * 1e3:g}")
    print(f"sampler_noise_assumed_mv_rms = {ASSUMED['sampler_noise'] * 1e3:g}")
    print(f"channel_dc_ohm = {blocks['channel_dc_ohm']:.2f}")
    print(f"pulse_peak_fraction = {blocks['far_peak']:.4f}")
    print(f"pulse_window_share = {blocks['far_share']:.4f}")
    print(f"pulse_tail_ui = {blocks['far_tail_ui']:.2f}")
    print(f"reference_pulse_window_share = {reference['reference_share']:.4f}")

    print(f"training at {corner}, {supply:g} V and {temperature:g} C, PRBS7, k = {DEEMPHASIS_K64}/64:"
          f" next background step {trained['step_code'] or 'none'} {trained['step_direction']:+d},"
          f" taken at word {LANE_STEP_WORD} of the lane pattern")
    print(f"train_bringup_words = {trained['bringup_words']}")
    print(f"train_code_up = {trained['code_up']}")
    print(f"train_code_down = {trained['code_down']}")
    print(f"train_post_legs = {trained['post_legs']}")
    print(f"train_post_legs_stepped = {trained['post_legs_stepped']}")
    print(f"train_trim_upper = {trained['trim_upper']}")
    print(f"train_trim_lower = {trained['trim_lower']}")
    print(f"train_step_code = {STEP_NUMBERS[trained['step_code']]}")
    print(f"train_step_direction = {trained['step_direction']}")
    print(f"model_eye_height_mv = {trained['eye_height_mv']:.2f}")
    print(f"model_eye_width_ui = {trained['eye_width_ui']:.4f}")
    print(f"model_prbs7_errors = {trained['prbs7_errors']}")
    print(f"model_prbs7_bits = {trained['prbs7_bits']}")

    print("\n".join(trained_deemphasis.report(deemphasis, trained["code_up"], trained["code_down"])))

    for name in DRIFT_FIGURES:
        value = drift_figures[name]
        print(f"{name} = {value:.4f}" if name.endswith(("_ohm", "_mv", "_ui")) else f"{name} = {int(value)}")
    print(f"drift_zout_ohm = {drift_figures['drift_zout_lowest_ohm']:.3f}")
    print(f"drift_zout_ohm = {drift_figures['drift_zout_highest_ohm']:.3f}")

    print("jitter generation (jitter_gen_uipp): pads into the far-end load alone, 100 ohm differential and"
          " 200 fF a side, post tap off, through the drift ramp")
    print(f"jitter_gen_deemphasis_uipp: the same load with the post tap on at k = {DEEMPHASIS_K64}/64;"
          " jitter_gen_deemphasis_tap_removed_uipp: the same with each edge taken against the mean of the"
          " edges from its own starting level, full or de-emphasized;"
          " jitter_gen_channel_uipp and jitter_gen_channel_deemphasis_uipp: pads driving the channel,"
          f" post tap off and on at k = {DEEMPHASIS_K64}/64")
    print(f"jitter_model_dj_ps = {reference_plain_dj:.3f}")
    print(f"jitter_model_dj_deemphasis_ps = {reference_dj:.3f}")
    print(f"jitter_model_dj_deemphasis_tap_removed_ps = {reference_tap_removed_dj:.3f}")
    print(f"jitter_tap_shift_ps = {tap_shift:.3f}")
    print(f"jitter_model_dj_channel_ps = {channel_dj:.3f}")
    print(f"jitter_model_dj_channel_deemphasis_ps = {channel_dj_deemphasis:.3f}")
    print(f"jitter_clock_rj_assumed_ps_rms = {CLOCK_RJ_RMS_PS:g}")
    print(f"jitter_supply_ripple_assumed_mvpp = {SUPPLY_RIPPLE_MVPP:g}")
    print("jitter terms from the run of the clock buffers, both serializers and a cut of both sides at the"
          " corner: duty-cycle distortion and serializer data-dependent jitter on q - q_b over one pattern"
          f" period, supply sensitivity of the bench clock to pad delay from a {-jitter_terms.STEP_MV:g} mV drop"
          " of the slice supply")
    print(f"jitter_dcd_ps = {measured['dcd_ps']:.3f}")
    print(f"jitter_serializer_ddj_ps = {measured['serializer_ddj_ps']:.3f}")
    print(f"jitter_serializer_spread_ps = {measured['serializer_spread_ps']:.3f}")
    print(f"jitter_serializer_q_spread_ps = {measured['q_spread_ps']:.3f}")
    print(f"jitter_supply_ps_per_mv = {measured['supply_ps_per_mv']:.4f}")
    print(f"jitter_supply_serializer_ps_per_mv = {measured['supply_serializer_ps_per_mv']:.4f}")
    print(f"jitter_supply_ripple_ps = {ripple_ps:.2f}")
    print(f"jitter_run_cpu_s = {measured['cpu_s']:.1f}")
    print(f"jitter_gen_ps = {reference_plain_ps:.2f}")
    print(f"jitter_gen_uipp = {reference_plain_ps * 1e-12 / UI:.4f}")
    print(f"jitter_gen_deemphasis_uipp = {jitter_ps * 1e-12 / UI:.4f}")
    print(f"jitter_gen_deemphasis_tap_removed_uipp = {tap_removed_ps * 1e-12 / UI:.4f}")
    print(f"jitter_gen_channel_uipp = {channel_ps * 1e-12 / UI:.4f}")
    print(f"jitter_gen_channel_deemphasis_uipp = {channel_deemphasis_ps * 1e-12 / UI:.4f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
