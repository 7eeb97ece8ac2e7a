#!/usr/bin/env python3
"""Duty-cycle distortion, serializer data-dependent jitter and supply sensitivity from one transient at the corner."""

import argparse
import importlib.util
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import lanemeas  # noqa: E402

UI = 500e-12
BYTE_BITS = 8
# one PRBS7 period and a 0, so the pattern repeats every 16 bytes and its
# longest runs stay at seven bits
PATTERN_BITS = 128

# bench clocks: rising crossing of each source, so that every clock sits on a
# plateau at the operating point and each slower one lags by 30 ps
CLOCK_RAMP = 30e-12
CLOCK_EDGES = {"clk1g": 0.25e-9, "clk1g_b": 0.75e-9, "clk500": 0.28e-9, "clk250": 0.31e-9}
CLOCK_HZ = {"clk1g": 1e9, "clk1g_b": 1e9, "clk500": 5e8, "clk250": 2.5e8}

# Bytes change 0.3 ns after their clk250 edge, as in the serializer bench.
BYTE_LAUNCH = 0.3e-9
BYTE_RAMP = 50e-12

# Stream layout in bits: a preamble that fills every latch with history, one
# period of the pattern at the corner's supply, a gap over which the step
# lands and settles, and the bits compared with their twins one period
# earlier, which left from the same byte position with the same history.
PREAMBLE_BITS = 8
GAP_BITS = 12
COMPARED_BITS = 24
END_BIT = PREAMBLE_BITS + PATTERN_BITS + GAP_BITS + COMPARED_BITS
STREAM_BYTES = END_BIT // BYTE_BITS + 2

# The step goes in 4 bits after the last bit of the period has left q at the
# slow corner, and every compared pad edge must come at least 2 ns after it.
STEP_AFTER_PERIOD_BITS = 4
# From a byte reaching the lines to its first bit at q, 1.68 ns at ss (jitter
# run by hand). The step and the run's end are placed with it, and the pads
# follow q by about 0.5 ns.
LATENCY = 1.7e-9
PAD_DELAY = 0.6e-9
STEP_MV = -30.0
STEP_RAMP = 50e-12
SETTLE = 2e-9

# cut of a driver side: one branch of eight legs on one strap
CUT_LEGS = 8
BRANCHES = 8
# pad cell (200 fF) and the other seven straps (12 fF each), before scaling
PAD_FF = 200.0 + 7 * 12.0
FAR_FF = 200.0
FAR_OHM = 50.0
TAP_PF = 10.0
MIM_FF_PER_UM2 = 2.0
MIM_EDGE_UM = 0.15

# A 10 ps cap on the step, as in the serializer bench, where 20 ps read the
# jitter 2.6 ps high.
TIME_STEP = "10p"
# a class of edges must hold at least this many for its mean to count
FEWEST_EDGES = 8


class MeasurementError(Exception):
    pass


# --- deck -----------------------------------------------------------------------

def stream_bits():
    pattern = np.append(lanemeas.prbs7(PATTERN_BITS - 1), 0).astype(np.uint8)
    return np.resize(pattern, STREAM_BYTES * BYTE_BITS)


def byte_time(index):
    """Time at which byte `index` reaches the lines; byte 0 is there from the start."""
    return CLOCK_EDGES["clk250"] + index * 4e-9 + BYTE_LAUNCH if index else 0.0


def step_time(latency):
    """Supply step: STEP_AFTER_PERIOD_BITS after the period's last bit leaves, at the given byte-to-q latency."""
    last = PREAMBLE_BITS + PATTERN_BITS - 1
    return byte_time(last // BYTE_BITS) + latency + (last % BYTE_BITS + 1 + STEP_AFTER_PERIOD_BITS) * UI


def bit_line(bits, position):
    """PWL of one serializer input: bit `position` of every byte."""
    values = [int(bits[index * BYTE_BITS + position]) for index in range(STREAM_BYTES)]
    points = [(0.0, values[0])]
    for index in range(1, STREAM_BYTES):
        if values[index] != values[index - 1]:
            start = byte_time(index) - BYTE_RAMP
            points += [(start, values[index - 1]), (start + BYTE_RAMP, values[index])]
    text = " ".join(f"{time:.5e} {'{vdd}' if value else '0'}" for time, value in points)
    return f"vbit{position} bit{position}_source 0 pwl({text})"


def squared_sine(name):
    frequency, edge = CLOCK_HZ[name], CLOCK_EDGES[name]
    slope = 1 / (math.pi * frequency * CLOCK_RAMP)
    return (f"b{name} {name}_source 0 v={{vdd/2}}*(1+tanh({slope:.6g}*sin({2 * math.pi * frequency:.9g}"
            f"*(time-{edge:.4e}))))")


def cut_scale(code_up, code_down):
    """Ratio of the cut's eight legs to the legs the side enables at the corner."""
    for name, code in (("up", code_up), ("down", code_down)):
        if isinstance(code, bool) or int(code) != code or not CUT_LEGS <= code <= 64:
            raise MeasurementError(f"{name} code {code!r} is not a leg count from {CUT_LEGS} to 64")
    return (code_up + code_down) / (2 * CUT_LEGS)


def mim_side_um(farads):
    """Side of a square kit MIM capacitor of the given value at nominal density."""
    return math.sqrt(farads * 1e15 / MIM_FF_PER_UM2) - MIM_EDGE_UM


def cut_side_lines(scale):
    pad_side = mim_side_um(PAD_FF * 1e-15 / scale)
    lines = [
        ".subckt cut_side d pad high low vdd vss",
        "* root and trunk as in the side, so q carries the side's own input load",
        "xroot d trunk vdd vss predriver",
    ]
    for branch in range(BRANCHES):
        lines += [
            f"rwire_trunk{branch} trunk feed{branch} 40",
            f"cwire_feed{branch} feed{branch} vss 4f",
            f"xbranch{branch} feed{branch} main{branch} vdd vss predriver",
            f"cwire_main{branch} main{branch} vss 10f",
        ]
    lines += ["* seven branches without legs, loaded by eight legs' data inputs at about 17 fF each"]
    lines += [f"clegs{branch} main{branch} vss 136f" for branch in range(1, BRANCHES)]
    lines += ["* one branch of legs, all on main, pull-up and pull-down enabled"]
    lines += [f"xleg{leg} main0 low low high high strap vdd vss driver_leg" for leg in range(CUT_LEGS)]
    lines += [
        "rwire_strap strap pad 1.5",
        "cwire_strap strap vss 12f",
        f"* pad cell and the other seven straps, {PAD_FF:g} fF divided by {scale:.4g}",
        f"xcpad pad vss sky130_fd_pr__cap_mim_m3_1 w={pad_side:.3f} l={pad_side:.3f}",
        ".ends cut_side",
    ]
    return lines


def deck(header, kit, netlist, code_up, code_down, latency, full_sides=False):
    """Clock buffers, both serializers and the two sides (cut, or whole for the hand check) on the pattern.

    The slice supply steps by STEP_MV once the measured period has left
    the pads. `latency` places the step: the time from a byte reaching the
    lines to its first bit at q.
    """
    bits = stream_bits()
    scale = cut_scale(code_up, code_down)
    stop = byte_time(END_BIT // BYTE_BITS) + latency + (END_BIT % BYTE_BITS + 1) * UI + PAD_DELAY + 0.5e-9
    step_at = step_time(latency)
    includes = ["spice/clocking.spice", "spice/serializer.spice", "benches/common/edges.spice"]
    if full_sides:
        includes += ["benches/common/far_end.spice"]
    lines = [
        "jitter terms: clock buffers, serializers and " + ("both driver sides" if full_sides else "a cut of both driver sides"),
        f".include {header}",
        f".include {kit}",
        f".include {netlist}",
        *(f".include {ROOT / path}" for path in includes),
        "",
        "* supplies",
        "* The slice supply carries the clock buffers, serializers and sides, and",
        "* steps once the measured period has left the pads.",
        f"vslice supply 0 pwl(0 {{vdd}} {step_at:.5e} {{vdd}} {step_at + STEP_RAMP:.5e} {{vdd{STEP_MV * 1e-3:+g}}})",
        "vbench vbench 0 {vdd}",
        "",
        "* bench clocks, squared sines with no breakpoints, through the lane's shapers",
        *(squared_sine(name) for name in CLOCK_EDGES),
        *(f"xedge_{name} {name}_source {name}_in vbench 0 bench_edge" for name in CLOCK_EDGES),
        "xclocking clk250_in clk500_in clk1g_in clk1g_b_in clk250 clk500 clk1g clk1g_b supply 0 clocking",
        "",
        "* pattern bytes, d[0] first on the line",
        *(bit_line(bits, position) for position in range(BYTE_BITS)),
        *(f"xedge_bit{position} bit{position}_source bit{position} vbench 0 bench_edge" for position in range(BYTE_BITS)),
        "",
        "* Both serializers take the same bytes, the post one as the second load on the clocks.",
        "xmain bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 clk250 clk500 clk1g clk1g_b q q_b supply 0 serializer",
        "xpost bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 clk250 clk500 clk1g clk1g_b post_q post_q_b supply 0 serializer",
        "",
    ]
    if full_sides:
        lines += [
            "* both whole sides at the corner's codes, post tap off, into the far-end load",
            *(f"rtap{leg} tap{leg} 0 1k" for leg in range(64)),
            *(f"rup{leg} up{leg} {'vbench' if leg < code_up else '0'} 1k" for leg in range(64)),
            *(f"rdown{leg} down{leg} {'vbench' if leg < code_down else '0'} 1k" for leg in range(64)),
            f"xside_p q post_q_b {bus('tap')} {bus('up')} {bus('down')} pad_p supply 0 driver_side",
            f"xside_n q_b post_q {bus('tap')} {bus('up')} {bus('down')} pad_n supply 0 driver_side",
            "xfar pad_p pad_n 0 far_end",
        ]
    else:
        lines += [
            *cut_side_lines(scale),
            "",
            "* post outputs into a side's post root and trunk",
            ".subckt post_input in vdd vss",
            "xroot in trunk vdd vss predriver",
            "* trunk wire and the eight branch predriver inputs",
            "ctrunk trunk vss 120f",
            ".ends post_input",
            "xpost_p post_q_b supply 0 post_input",
            "xpost_n post_q supply 0 post_input",
            "",
            "* cut sides on main q and q_b, enables tied through 1 kohm",
            "rhigh high vbench 1k",
            "rlow low 0 1k",
            "xcut_p q pad_p high low supply 0 cut_side",
            "xcut_n q_b pad_n high low supply 0 cut_side",
            "",
            f"* far-end load scaled by {scale:.4g}, so the pads keep the whole side's time constant",
            f"rfar_p pad_p far_tap {FAR_OHM * scale:.4g}",
            f"rfar_n pad_n far_tap {FAR_OHM * scale:.4g}",
            f"cfar_p pad_p 0 {FAR_FF / scale:.4g}f",
            f"cfar_n pad_n 0 {FAR_FF / scale:.4g}f",
            f"cfar_tap far_tap 0 {TAP_PF / scale:.4g}p",
        ]
    lines += [
        "",
        ".option klu bypass=1 vntol=1e-4 abstol=1e-9",
        ".save v(q) v(q_b) v(pad_p) v(pad_n)",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP} {stop:.5e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata jitter.dat v(q) v(q_b) v(pad_p) v(pad_n)",
        f'echo "jitter_step_at {step_at:.6e}"',
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bus(name):
    return " ".join(f"{name}{index}" for index in reversed(range(64)))


# --- measurement -------------------------------------------------------------

def edge_offsets(time, wave, sent, first, count, level=0.0, unit=UI):
    """Offsets (s) of the crossings from the bit grid for every transition in sent[first:first + count].

    The grid's phase is the circular mean of all crossings, and the stream
    is found in the wave by slicing it between grid lines. Returns the
    index of the bit each edge opens, the offsets and the crossing times.
    Fails on a bit error, a missing or extra crossing, or a crossing of the
    wrong direction.
    """
    try:
        time, wave = lanemeas._waveform(time, wave)
        sent = lanemeas._bit_array(sent, "sent")
        rising = lanemeas.crossings(time, wave, level, rising=True)
        falling = lanemeas.crossings(time, wave, level, rising=False)
    except lanemeas.MeasurementError as problem:
        raise MeasurementError(str(problem)) from None
    if first < 1 or first + count > sent.size:
        raise MeasurementError(f"bits {first} to {first + count} are not inside the {sent.size} sent")
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(times)
    times, directions = times[order], directions[order]
    if times.size < 4:
        raise MeasurementError(f"the wave crosses {level:g} V only {times.size} times")
    angle = 2 * np.pi * (times % unit) / unit
    phase = (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) % (2 * np.pi)) * unit / (2 * np.pi)

    # stream between grid lines, and where the sent bits start in it
    grid0 = time[0] + ((phase - time[0]) % unit)
    middles = grid0 + (np.arange(int((time[-1] - grid0) / unit)) + 0.5) * unit
    stream = (np.interp(middles, time, wave) > level).astype(np.uint8)
    window = sent[first - 1:first + count]
    places = [place for place in range(stream.size - window.size + 1)
              if np.array_equal(stream[place:place + window.size], window)]
    if len(places) != 1:
        best = min(int(np.count_nonzero(stream[place:place + window.size] != window))
                   for place in range(max(1, stream.size - window.size + 1))) if stream.size >= window.size else None
        raise MeasurementError(f"bits {first} to {first + count} found {len(places)} times in the wave"
                               + (f" (fewest errors {best})" if best is not None else " (wave too short)"))
    start = grid0 + (places[0] + 1 - first) * unit

    # one crossing of the right direction at each transition, none elsewhere
    lines = start + np.arange(first, first + count + 1) * unit - unit / 2
    inside = (times >= lines[0]) & (times < lines[-1])
    edges = np.flatnonzero(sent[first:first + count] != sent[first - 1:first + count - 1]) + first
    if np.count_nonzero(inside) != edges.size:
        raise MeasurementError(f"{np.count_nonzero(inside)} crossings for {edges.size} transitions"
                               f" in bits {first} to {first + count}")
    found = times[inside]
    ways = directions[inside]
    boundaries = start + edges * unit
    expected = np.where(sent[edges] == 1, 1.0, -1.0)
    if np.any(np.abs(found - boundaries) >= unit / 2) or np.any(ways != expected):
        raise MeasurementError("a crossing falls in the wrong bit or goes the wrong way")
    return edges, found - boundaries, found


def duty_and_ddj(edges, offsets):
    """Duty-cycle distortion, data-dependent jitter and raw spread (s) of a set of edge offsets.

    Edges are classed by the parity of the bit they open, since even and
    odd bits leave on the two halves of the 1 GHz clock. The distortion is
    the distance between the two classes' mean offsets, which is the peak
    to peak edge displacement it causes, half the difference of the even and
    odd bit widths. The data-dependent jitter is the peak to peak of the
    offsets with each class's mean taken out, and the raw spread is the
    peak to peak of the offsets as they stand, which holds both.
    """
    edges = np.asarray(edges, dtype=np.int64)
    offsets = np.asarray(offsets, dtype=float)
    if edges.size != offsets.size or not np.all(np.isfinite(offsets)):
        raise MeasurementError("edges and offsets do not pair up")
    even = edges % 2 == 0
    if np.count_nonzero(even) < FEWEST_EDGES or np.count_nonzero(~even) < FEWEST_EDGES:
        raise MeasurementError(f"{np.count_nonzero(even)} even and {np.count_nonzero(~even)} odd edges,"
                               f" at least {FEWEST_EDGES} of each needed")
    even_mean, odd_mean = offsets[even].mean(), offsets[~even].mean()
    centred = np.where(even, offsets - even_mean, offsets - odd_mean)
    return {
        "dcd": float(abs(even_mean - odd_mean)),
        "even_minus_odd": float(even_mean - odd_mean),
        "ddj": float(centred.max() - centred.min()),
        "spread": float(offsets.max() - offsets.min()),
    }


def supply_sensitivity(edges, offsets, times, step_at, step_v, compared_from, period=PATTERN_BITS):
    """Delay change per volt of supply, from each edge after the step against its twin one period earlier.

    The edges from bit `compared_from` on are compared. Each must come at
    least SETTLE after the step and have its twin before the step. Positive
    when the delay grows as the supply falls.
    """
    edges = np.asarray(edges, dtype=np.int64)
    offsets = np.asarray(offsets, dtype=float)
    times = np.asarray(times, dtype=float)
    if not edges.size == offsets.size == times.size:
        raise MeasurementError("edges, offsets and times do not pair up")
    if step_v == 0:
        raise MeasurementError("no supply step")
    place = {int(edge): index for index, edge in enumerate(edges)}
    before, after = [], []
    for index in np.flatnonzero(edges >= compared_from):
        edge = int(edges[index])
        twin = place.get(edge - period)
        if twin is None or times[twin] >= step_at:
            raise MeasurementError(f"edge {edge} has no twin before the step")
        if times[index] < step_at + SETTLE:
            raise MeasurementError(f"edge {edge} comes {(times[index] - step_at) * 1e9:.2f} ns after the step,"
                                   f" within the {SETTLE * 1e9:g} ns allowed to settle")
        before.append(offsets[twin])
        after.append(offsets[index])
    if len(before) < FEWEST_EDGES:
        raise MeasurementError(f"{len(before)} edges compared across the step, {FEWEST_EDGES} needed")
    shift = float(np.mean(after) - np.mean(before))
    return -shift / step_v, shift, len(before)


def read_run(path):
    try:
        return lanemeas.read_wrdata(path, ["q", "q_b", "pad_p", "pad_n"])
    except (lanemeas.MeasurementError, OSError) as problem:
        raise MeasurementError(f"jitter run: {problem}") from None


def measure_waves(time, waves, supply, step_at, step_v=STEP_MV * 1e-3):
    """The jitter terms (ps and ps/mV) from the run's waves."""
    sent = stream_bits()
    first = PREAMBLE_BITS
    stop = END_BIT
    pair = waves["q"] - waves["q_b"]
    pad = waves["pad_p"] - waves["pad_n"]

    edges, offsets, times = edge_offsets(time, pair, sent, first, PATTERN_BITS)
    if times.max() >= step_at:
        raise MeasurementError("the supply steps before the measured period has left q")
    terms = duty_and_ddj(edges, offsets)
    single_edges, single_offsets, _ = edge_offsets(time, waves["q"], sent, first, PATTERN_BITS, level=supply / 2)
    single = duty_and_ddj(single_edges, single_offsets)

    pad_edges, pad_offsets, pad_times = edge_offsets(time, pad, sent, first, stop - first)
    compared_from = END_BIT - COMPARED_BITS
    sensitivity, pad_shift, twins = supply_sensitivity(pad_edges, pad_offsets, pad_times, step_at, step_v,
                                                       compared_from)
    q_edges, q_offsets, q_times = edge_offsets(time, pair, sent, first, stop - first)
    q_sensitivity, _, _ = supply_sensitivity(q_edges, q_offsets, q_times, step_at, step_v, compared_from)
    period_pad = pad_edges < first + PATTERN_BITS
    pad_terms = duty_and_ddj(pad_edges[period_pad], pad_offsets[period_pad])
    return {
        "dcd_ps": terms["dcd"] * 1e12,
        "even_minus_odd_ps": terms["even_minus_odd"] * 1e12,
        "serializer_ddj_ps": terms["ddj"] * 1e12,
        "serializer_spread_ps": terms["spread"] * 1e12,
        "q_spread_ps": single["spread"] * 1e12,
        "pad_dcd_ps": pad_terms["dcd"] * 1e12,
        "pad_ddj_ps": pad_terms["ddj"] * 1e12,
        "supply_ps_per_mv": sensitivity * 1e12 * 1e-3,
        "supply_serializer_ps_per_mv": q_sensitivity * 1e12 * 1e-3,
        "supply_shift_ps": pad_shift * 1e12,
        "supply_twins": twins,
        "edges": int(edges.size),
    }


def read_step(text):
    found = [line.split()[1] for line in text.splitlines() if line.startswith("jitter_step_at ")]
    if len(found) != 1:
        raise MeasurementError("the jitter run printed no step time")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"bad step time {found[0]!r}") from None


def measure(folder, header, kit, netlist, supply, code_up, code_down, run, full_sides=False):
    """Run the deck through `run(folder, name, text)` and measure it; the CPU time of the run is added."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    name = "jitter_full" if full_sides else "jitter"
    text = run(folder, name, deck(header, kit, netlist, code_up, code_down, LATENCY, full_sides))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    time, waves = read_run(Path(folder) / "jitter.dat")
    terms = measure_waves(time, waves, supply, read_step(text))
    terms["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    terms["cut_scale"] = cut_scale(code_up, code_down)
    return terms


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--code-up", type=int, required=True)
    parser.add_argument("--code-down", type=int, required=True)
    parser.add_argument("--full-sides", action="store_true", help="both whole sides in place of the cut")
    args = parser.parse_args()

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    model = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model)
    try:
        folder, header, netlist, supply, _, _ = model.corner_settings(args)
        kit = model.kit_cells(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"], folder / "jitter_kit_cells.spice")
        terms = measure(folder, header, kit, netlist, supply, args.code_up, args.code_down, model.run_ngspice,
                        args.full_sides)
    except (MeasurementError, model.MeasurementError, OSError) as problem:
        print(f"jitter terms failed: {problem}", file=sys.stderr)
        return 1
    for name, value in terms.items():
        print(f"jitter_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
