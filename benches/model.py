#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's parameters, the drift ramp and the jitter estimate."""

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

# pulse run: the bit leaves the bench source at BIT_START, and the window
# closes at PULSE_STOP
BIT_START = 1.0e-9
PULSE_STOP = 13.0e-9
PULSE_STEP = "20p"
PULSE_TOTAL_UI = 80

# De-emphasis fraction in 64ths, as the lane and the numpy budget set it at
# the slow corner.
DEEMPHASIS_K64 = 17

# Offsets and noise with no bench behind them yet. The calibration
# comparator's offset is the untrimmed 20 mV of the plan's Driver and
# calibration section; the scan samplers' are taken inside the plan's
# +-30 mV trim range; the noise figures are assumed.
FIXED = {
    "comparator_offset": 0.020,
    "comparator_trim_step": 0.003,
    "comparator_noise": 0.5e-3,
    "sampler_upper_offset": 0.015,
    "sampler_lower_offset": -0.015,
    "sampler_noise": 1.0e-3,
    "replica_pair_mismatch": 0.0,
    "divider_error": 0.0,
    "ladder_error": 0.0,
    "ladder_units": 304,
    "ladder_middle": 78,
    "ladder_top": 156,
    "scan_latency_words": 0,
    "rzq_ohm": RZQ_OHM,
    "load_ohm": LOAD_OHM,
    "zout_min": 35.0,
    "zout_max": 75.0,
}

# jitter generation: assumptions until the clocking and serializer benches give them
CLOCK_RJ_RMS_PS = 2.0
SUPPLY_RIPPLE_MVPP = 20.0
SUPPLY_PS_PER_MV = 0.5
DCD_PS = 5.0
SERIALIZER_DDJ_PS = 5.0
HIGH_PASS_HZ = 2e9 / 1667
BER = 1e-12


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
    filtered = np.empty_like(errors)
    output = 0.0
    held = errors[0]
    filtered[0] = 0.0
    for index in range(1, edges.size):
        gap = int(edges[index] - edges[index - 1])
        # the held input is flat over the gap, so the output decays by a per UI
        output = output * a ** gap + a * (errors[index] - held)
        held = errors[index]
        filtered[index] = output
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
    if not header:
        header = folder / "header.spice"
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        header.write_text(f".lib {library} {args.corner}\n.temp {temperature}\n.param vdd={supply}\n")
    if not netlist:
        cells = [ROOT / "build" / "cells" / f"{name}.spice" for name in ("driver_leg", "predriver", "esd_pad")]
        if not all(cell.is_file() for cell in cells):
            raise MeasurementError("leaf cell netlists missing in build/cells: run make cells")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(cell.read_text() for cell in cells))
    return folder, Path(header).resolve(), Path(netlist).resolve(), supply, temperature, corner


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


def pulse_deck(header, netlist, cells, code_up, code_down):
    """Both transistor driver sides, pads, channel and far end, with one isolated 1 on the main stream."""
    rise, high_end = BIT_START + 30e-12, BIT_START + UI
    lines = [
        "model pulse response",
        f".include {header}",
        f".include {cells}",
        f".include {netlist}",
        *(f".include {ROOT / path}" for path in ("spice/driver_side.spice", "spice/channel.spice",
                                                 "benches/common/edges.spice", "benches/common/far_end.spice")),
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
        "xchannel pad_p pad_n far_p far_n channel",
        "xfar far_p far_n 0 far_end",
        "",
        "* Bypass skips the legs whose terminals have not moved.",
        ".option klu bypass=1",
        ".save v(far_p) v(far_n) v(pad_p) v(pad_n)",
        f".tran {PULSE_STEP} {PULSE_STOP:.4e}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pulse.dat v(far_p) v(far_n) v(pad_p) v(pad_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_pulse(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(far_p)", "v(far_n)", "v(pad_p)", "v(pad_n)"]:
        raise MeasurementError(f"{path}: unexpected header")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path}: bad number") from None
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 10:
        raise MeasurementError(f"{path}: short or ragged")
    return data[:, 0], data[:, 1] - data[:, 2], data[:, 3], data[:, 4]


def measure_blocks(folder, header, netlist, supply, temperature):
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

    cells = kit_cells(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"], folder / "kit_cells.spice")
    run_ngspice(folder, "pulse", pulse_deck(header, netlist, cells, code_up, code_down))
    time, far, pad_p, pad_n = read_pulse(folder / "pulse.dat")
    far_low = float(np.interp(BIT_START, time, far))
    channel_ohm = channel_resistance(far_low, code_up, code_down, g_up, g_down, supply)
    high = side_levels(code_up, code_down, g_up, g_down, 1, supply, channel_ohm)
    low = side_levels(code_up, code_down, g_up, g_down, 0, supply, channel_ohm)

    count = int(round((PULSE_STOP - BIT_START) / UI)) * SAMPLES_PER_UI
    step = UI / SAMPLES_PER_UI
    far_pulse = (sample_pulse(time, far, BIT_START, count, step) - far_low) / (high["far"] - low["far"])
    pad = pad_p - pad_n
    pad_low = float(np.interp(BIT_START, time, pad))
    pad_step = (high["pad_p"] - high["pad_n"]) - (low["pad_p"] - low["pad_n"])
    pad_pulse = (sample_pulse(time, pad, BIT_START, count, step) - pad_low) / pad_step
    far_whole, far_share, far_tail = extend_tail(far_pulse, PULSE_TOTAL_UI)
    pad_whole, pad_share, _ = extend_tail(pad_pulse, PULSE_TOTAL_UI)

    return {
        "leg_up": leg_up, "leg_down": leg_down,
        "replica_up_scale": replica_up, "replica_down_scale": replica_down,
        "fit_error_pct": max(error_up, error_down, error_replica_up, error_replica_down),
        "code_up": code_up, "code_down": code_down,
        "channel_dc_ohm": channel_ohm,
        "pulse_far": far_whole, "pulse_pad": pad_whole,
        "far_share": far_share, "pad_share": pad_share, "far_tail_ui": far_tail,
        "far_peak": float(far_pulse.max()),
    }


def write_parameters(path, blocks, corner):
    lines = [
        f"# Slice model parameters at corner {corner}, generated by benches/model.py from block runs at",
        "# that corner: unit conductances and replica ratios from DC operating points at -40, 25 and",
        "# 125 C and 1.71, 1.8 and 1.89 V, and the pulse responses from a transient of both transistor",
        "# driver sides, pads, channel and far end. Regenerate, do not edit.",
        f"corner {corner}",
        f"unit_time {UI:g}",
    ]
    for name in ("leg_up", "leg_down", "replica_up_scale", "replica_down_scale"):
        for field in ("base", "t1", "t2", "s1", "s2"):
            lines.append(f"{name}_{field} {blocks[name][field]:.9g}")
    lines.append(f"channel_dc_ohm {blocks['channel_dc_ohm']:.6g}")
    lines.append("# offsets, noise and ratios with no bench behind them yet (see benches/model.py)")
    for name, value in FIXED.items():
        lines.append(f"{name} {value:g}")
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
    parser.add_argument("--parameters", help="write the corner's parameter file here as well")
    args = parser.parse_args()

    try:
        folder, header, netlist, supply, temperature, corner = corner_settings(args)
        blocks = measure_blocks(folder, header, netlist, supply, temperature)
        parameters = folder / "model_params.txt"
        write_parameters(parameters, blocks, corner)
        if args.parameters:
            write_parameters(args.parameters, blocks, corner)

        # Jitter generation is taken with the post tap off, as a transmitter's
        # output jitter is, because de-emphasis moves the pad crossings by
        # design and the channel takes that back. The drift run's own figure,
        # with the tap on, is printed beside it.
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        drift_figures = run_drift(folder, parameters, seed, DEEMPHASIS_K64, "drift")
        run_drift(folder, parameters, seed, 0, "plain")
        model_dj = pad_jitter(folder / "plain_ties.txt")
        model_dj_deemphasis = pad_jitter(folder / "drift_ties.txt")
        others = (CLOCK_RJ_RMS_PS, SUPPLY_RIPPLE_MVPP * SUPPLY_PS_PER_MV, DCD_PS, SERIALIZER_DDJ_PS)
        jitter_ps = total_jitter(model_dj, *others)
        jitter_deemphasis_ps = total_jitter(model_dj_deemphasis, *others)
        trace = read_trace(folder / "drift_trace.txt")
        title = f"training trace at {corner}, model: 25 to 125 C and 1.8 to 1.71 V"
        draw_trace(trace, folder / "training_trace.png", title)
        if args.plot:
            draw_trace(trace, args.plot, title)
    except (MeasurementError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1

    # every figure below comes from the real-number model or the block runs that feed it
    print(f"unit_up_ohm = {1 / drift(blocks['leg_up'], temperature, supply):.2f}")
    print(f"unit_down_ohm = {1 / drift(blocks['leg_down'], temperature, supply):.2f}")
    print(f"replica_up_scale = {drift(blocks['replica_up_scale'], temperature, supply):.4f}")
    print(f"replica_down_scale = {drift(blocks['replica_down_scale'], temperature, supply):.4f}")
    print(f"unit_fit_error_pct = {blocks['fit_error_pct']:.3f}")
    print(f"channel_dc_ohm = {blocks['channel_dc_ohm']:.2f}")
    print(f"pulse_peak_fraction = {blocks['far_peak']:.4f}")
    print(f"pulse_window_share = {blocks['far_share']:.4f}")
    print(f"pulse_tail_ui = {blocks['far_tail_ui']:.2f}")
    for name in DRIFT_FIGURES:
        value = drift_figures[name]
        print(f"{name} = {value:.4f}" if name.endswith(("_ohm", "_mv", "_ui")) else f"{name} = {int(value)}")
    print(f"drift_zout_ohm = {drift_figures['drift_zout_lowest_ohm']:.3f}")
    print(f"drift_zout_ohm = {drift_figures['drift_zout_highest_ohm']:.3f}")
    print(f"jitter_model_dj_ps = {model_dj:.3f}")
    print(f"jitter_model_dj_deemphasis_ps = {model_dj_deemphasis:.3f}")
    print(f"jitter_clock_rj_assumed_ps_rms = {CLOCK_RJ_RMS_PS:g}")
    print(f"jitter_supply_ripple_assumed_mvpp = {SUPPLY_RIPPLE_MVPP:g}")
    print(f"jitter_supply_assumed_ps_per_mv = {SUPPLY_PS_PER_MV:g}")
    print(f"jitter_dcd_assumed_ps = {DCD_PS:g}")
    print(f"jitter_serializer_ddj_assumed_ps = {SERIALIZER_DDJ_PS:g}")
    print(f"jitter_gen_ps = {jitter_ps:.2f}")
    print(f"jitter_gen_uipp = {jitter_ps * 1e-12 / UI:.4f}")
    print(f"jitter_gen_deemphasis_uipp = {jitter_deemphasis_ps * 1e-12 / UI:.4f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
