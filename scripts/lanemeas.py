"""Lane figures from ngspice waveforms: bits, far-end eye and energy per bit."""

import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    pass


class Eye(NamedTuple):
    height_mv: float
    phase_ui: float
    width_ui: float


@dataclass(frozen=True)
class Match:
    errors: int
    bits: int
    latency: int
    inverted: bool = False

    # unpacks as (errors, bits, latency)
    def __iter__(self):
        return iter((self.errors, self.bits, self.latency))


# input checks

def _waveform(t, v, what="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"{what}: time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise MeasurementError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{what}: non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasurementError(f"{what}: time runs backwards")
    if t[-1] <= t[0]:
        raise MeasurementError(f"{what}: zero time span")
    return t, v


def _bit_array(bits, what="bits"):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{what}: need a non-empty 1-D sequence")
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{what}: values other than 0 and 1")
    return array.astype(np.uint8)


def _positive(value, what):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise MeasurementError(f"{what} must be positive, got {value}")
    return value


def _count(value, what, minimum=1):
    if isinstance(value, (bool, np.bool_)) or int(value) != value or value < minimum:
        raise MeasurementError(f"{what} must be an integer of at least {minimum}, got {value}")
    return int(value)


# wrdata files

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read a wrdata file into (time, {name: values}).

    Both ngspice layouts are accepted: a time and value pair for every vector
    (the default) and one shared time column (wr_singlescale), each with or
    without the wr_vecnames header line.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasurementError("need distinct vector names")
    path = Path(path)
    rows = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: empty file")

    paired = 2 * len(names)
    single = 1 + len(names)
    width = len(rows[0][1])
    if width not in (paired, single):
        raise MeasurementError(
            f"{path}: {width} columns for {len(names)} vectors, expected {paired} or {single}")

    header = None
    if rows[0][1][0].lower() == "time" and not any(_is_number(token) for token in rows[0][1]):
        header = [token.lower() for token in rows[0][1]]
        rows = rows[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data lines")

    table = np.empty((len(rows), width))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != width:
            raise MeasurementError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        try:
            table[index] = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number line") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")

    # layout
    # Four columns hold two vectors in pairs or three on one time scale. The
    # header decides if there is one. Without it, time columns repeated in a
    # file read as one time scale mean the vector count is wrong.
    time = table[:, 0]
    repeated = all(np.array_equal(table[:, column], time) for column in range(2, width, 2))
    if header is not None:
        is_paired = header.count("time") > 1
    else:
        is_paired = width == paired and len(names) > 1
    if width != (paired if is_paired else single):
        raise MeasurementError(f"{path}: {width} columns do not hold {len(names)} vectors")
    if is_paired and not repeated:
        raise MeasurementError(f"{path}: vectors do not share one time scale")
    if not is_paired and header is None and len(names) > 1 and repeated:
        raise MeasurementError(f"{path}: looks like time and value pairs, not {len(names)} vectors")
    values = table[:, 1::2] if is_paired else table[:, 1:]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: values[:, column] for column, name in enumerate(names)}


# reference sequences

def _prbs(count, length, tap, seed):
    count = _count(count, "bit count", minimum=0)
    if isinstance(seed, bool) or int(seed) != seed or not 0 < seed < (1 << length):
        raise MeasurementError(f"PRBS{length} seed must be 1 to {(1 << length) - 1}, got {seed}")
    seed = int(seed)
    bits = np.empty(length + count, dtype=np.uint8)
    bits[:length] = [(seed >> index) & 1 for index in range(length)]

    # blocks of `tap` bits never read their own outputs
    for start in range(length, bits.size, tap):
        stop = min(start + tap, bits.size)
        bits[start:stop] = bits[start - length:stop - length] ^ bits[start - tap:stop - tap]
    return bits[length:]


# The seed is the generator's history register, bit 0 the oldest, as in the
# RTL generator, and the first bit out is the first new one. Fibonacci form
# x^L + x^M + 1 gives b[n] = b[n-L] xor b[n-M].
def prbs7(count, seed=0x7F):
    return _prbs(count, 7, 6, seed)


def prbs31(count, seed=0x7FFFFFFF):
    return _prbs(count, 31, 28, seed)


# slicing and alignment

def sample_bits(t, v, ui, phase, t0=0.0):
    """Slice v at 0 V once per UI, at t0 + (k + phase) * ui, up to the end of t."""
    t, v = _waveform(t, v)
    ui = _positive(ui, "UI")
    phase = float(phase)
    if not 0 <= phase < 1:
        raise MeasurementError(f"phase must be in [0, 1) UI, got {phase}")
    if not t[0] <= t0 <= t[-1]:
        raise MeasurementError(f"t0 = {t0} outside the waveform")

    count = int(np.floor((t[-1] - t0) / ui - phase + 1e-9)) + 1
    times = t0 + (np.arange(max(count, 0)) + phase) * ui
    times = times[times <= t[-1]]
    if times.size == 0:
        raise MeasurementError("no sample falls inside the waveform")
    return (np.interp(times, t, v) > 0).astype(np.uint8)


def align_and_compare(received, sent, max_latency, bits, allow_inverted=False):
    """Compare received[latency + k] with sent[k] for k < bits at every latency up to max_latency.

    The fewest errors win, then the smaller latency, then true polarity.
    The inverted polarity is tried only when allowed.
    """
    received = _bit_array(received, "received")
    sent = _bit_array(sent, "sent")
    max_latency = _count(max_latency, "max_latency", minimum=0)
    bits = _count(bits, "bits")
    if sent.size < bits:
        raise MeasurementError(f"only {sent.size} bits sent, {bits} asked for")
    if received.size < max_latency + bits:
        raise MeasurementError(
            f"only {received.size} bits received, {max_latency + bits} needed for "
            f"{bits} bits at latency up to {max_latency}")

    reference = sent[:bits]
    best = None
    for latency in range(max_latency + 1):
        errors = int(np.count_nonzero(received[latency:latency + bits] != reference))
        candidates = [(errors, False)]
        if allow_inverted:
            candidates.append((bits - errors, True))
        for count, inverted in candidates:
            if best is None or count < best.errors:
                best = Match(count, bits, latency, inverted)
    return best


# eye

def eye_opening(t, v, ui, t0, bits, points=256):
    """Inner eye of the differential voltage v (volts) for bits[k] sent in UI k from t0.

    The height at a phase is the lowest one less the highest zero, read
    directly on v, so a clean +-A differential swing gives 2A. This is the
    peak-to-peak figure that the eye row names, and nothing is doubled or
    halved. The width is the part of the UI in which every one is above 0 V
    and every zero below it. The phase of the best height is returned in
    [0, 1) UI from t0. A t0 half a UI before the instant at which bits[0]
    was sampled centres the eye in its slot.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "UI")
    bits = _bit_array(bits)
    points = _count(points, "points", minimum=2)
    if bits.all() or not bits.any():
        raise MeasurementError("eye needs both ones and zeros")

    # Each bit is read from half a UI before its slot to half a UI after, so
    # the eye may sit anywhere within half a UI of the slot. Only the real eye
    # opens, because a neighbouring slot's bit differs from the label somewhere.
    low, high = -0.5, 1.5
    start = t0 + low * ui
    stop = t0 + (bits.size - 1 + high) * ui
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"eye needs the waveform from {start} to {stop} s, it has {t[0]} to {t[-1]} s")

    # fold grid
    # Every simulator point is folded into the grid, so each slot is linear
    # between grid points and the crossings below are exact, not quantised.
    inside = t[(t >= start) & (t <= stop)]
    base = np.concatenate([np.mod(inside - t0, ui) / ui, np.linspace(0.0, 1.0, points + 1)])
    base = np.unique(np.round(base, 12))
    grid = np.concatenate([base - 1, base, base + 1, [low, high]])
    grid = np.unique(grid[(grid >= low) & (grid <= high)])
    step = np.diff(grid)

    lowest_one = np.full(grid.size, np.inf)
    highest_zero = np.full(grid.size, -np.inf)
    open_start = np.zeros(step.size)
    open_stop = np.ones(step.size)
    for index, bit in enumerate(bits):
        slot = np.interp(t0 + (index + grid) * ui, t, v)
        if bit:
            lowest_one = np.minimum(lowest_one, slot)
            margin = slot
        else:
            highest_zero = np.maximum(highest_zero, slot)
            margin = -slot

        # open part of each grid step
        left, right = margin[:-1], margin[1:]
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = np.where(left != right, left / (left - right), 0.0)
        opens = np.where(left > 0, 0.0, np.where(right > 0, cross, 1.0))
        closes = np.where(right > 0, 1.0, np.where(left > 0, cross, 0.0))
        open_start = np.maximum(open_start, opens)
        open_stop = np.minimum(open_stop, closes)

    width = float(np.sum(np.clip(open_stop - open_start, 0.0, None) * step))

    # best phase
    # A flat top, as on a clean square wave, reports the middle of its plateau
    # rather than its first point. Values within 1 uV count as flat.
    height = lowest_one - highest_zero
    best = int(np.argmax(height))
    flat = height >= height[best] - 1e-6
    first = best
    while first > 0 and flat[first - 1]:
        first -= 1
    last = best
    while last < grid.size - 1 and flat[last + 1]:
        last += 1
    phase = float(np.mod(0.5 * (grid[first] + grid[last]), 1.0))
    return Eye(float(height[best] * 1e3), phase, width)


# edge timing

def crossing_offsets(t, v, ui, t0, bits):
    """Offsets from their bit boundary of the 0 V crossings between unequal neighbouring bits.

    bits[k] is sent in the UI that starts at t0 + k ui, so the edge into bit k
    belongs at t0 + k ui. Each edge is the crossing in its own direction
    nearest that boundary within half a UI. Returns the boundary indices and
    offsets (s) of the rising edges, then those of the falling edges. An edge
    that never crosses is an error.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "UI")
    bits = _bit_array(bits)
    if bits.all() or not bits.any():
        raise MeasurementError("edges need both ones and zeros")
    if t0 + 0.5 * ui < t[0] or t0 + (bits.size - 0.5) * ui > t[-1]:
        raise MeasurementError(f"edges need the waveform from {t0 + 0.5 * ui} to {t0 + (bits.size - 0.5) * ui} s")

    found = {True: ([], []), False: ([], [])}
    for rising in (True, False):
        times = crossings(t, v, 0.0, rising=rising)
        for k in np.flatnonzero(np.diff(bits.astype(int)) == (1 if rising else -1)) + 1:
            boundary = t0 + k * ui
            near = times[np.abs(times - boundary) <= 0.5 * ui]
            if near.size == 0:
                kind = "rising" if rising else "falling"
                raise MeasurementError(f"no {kind} crossing within half a UI of the edge into bit {k}")
            found[rising][0].append(int(k))
            found[rising][1].append(float(near[np.argmin(np.abs(near - boundary))] - boundary))
    return tuple(np.array(part) for rising in (True, False) for part in found[rising])


def periodic_source(t, v, start, period, repeats, step):
    """One period of a waveform from start, resampled every step and played repeats times (times, values).

    The lane's own pad waveform, played as a settled periodic source, gives
    the channel the driver's exact edges and levels with none of the
    line's start-up.
    """
    t, v = _waveform(t, v)
    period = _positive(period, "period")
    step = _positive(step, "step")
    repeats = _count(repeats, "repeats")
    if not (t[0] <= start and start + period <= t[-1]):
        raise MeasurementError(
            f"period {start} to {start + period} s is not inside the waveform ({t[0]} to {t[-1]} s)")
    points = int(round(period / step))
    if points < 2 or abs(points * step - period) > 1e-3 * step:
        raise MeasurementError(f"the period {period} s is not a whole number of {step} s steps")
    one = np.interp(start + np.arange(points) * step, t, v)
    times = np.arange(points * repeats + 1) * step
    values = np.concatenate([np.tile(one, repeats), one[:1]])
    return times, values


class Settling(NamedTuple):
    rise_first_ps: float
    rise_last_ps: float
    fall_first_ps: float
    fall_last_ps: float
    drift_ps: float


def crossing_settling(t, v, ui, t0, bits, reference):
    """Mean crossing offsets of rising and falling edges in the first and last third of the bits (ps).

    A lossy channel moves each crossing by tens of ps with the bits before it,
    so the thirds of a settled PRBS7 window differ by more than the start-up
    does. Each edge is therefore timed against the same edge of a settled
    reference, given as crossing_offsets of the same bits, less that
    reference's mean offset in its direction. drift_ps is the larger change
    from the first third to the last, of the rising and of the falling edges.
    """
    bits = _bit_array(bits)
    if bits.size < 6:
        raise MeasurementError(f"{bits.size} bits give no thirds to compare")
    measured = crossing_offsets(t, v, ui, t0, bits)
    if len(reference) != 4:
        raise MeasurementError("the reference must hold rising and falling edges and their offsets")
    first, last = bits.size / 3, 2 * bits.size / 3
    means = []
    for at, offsets, reference_at, reference_offsets, kind in (
            (measured[0], measured[1], reference[0], reference[1], "rising"),
            (measured[2], measured[3], reference[2], reference[3], "falling")):
        reference_at = np.asarray(reference_at)
        reference_offsets = np.asarray(reference_offsets, dtype=float)
        if reference_at.shape != at.shape or np.any(reference_at != at) or reference_offsets.shape != at.shape:
            raise MeasurementError(f"the reference's {kind} edges are not those of the bits")
        if not np.all(np.isfinite(reference_offsets)):
            raise MeasurementError(f"the reference's {kind} offsets are not finite")
        relative = offsets - (reference_offsets - np.mean(reference_offsets))
        for inside, third in ((at < first, "first"), (at >= last, "last")):
            if not np.any(inside):
                raise MeasurementError(f"no {kind} edge in the {third} third of the bits")
            means.append(float(np.mean(relative[inside])) * 1e12)
    drift = max(abs(means[1] - means[0]), abs(means[3] - means[2]))
    return Settling(*means, drift)


# energy

def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bits, *, sign):
    """Supply energy per bit in pJ over t_start to t_stop, holding `bits` bits.

    sign is the sign that a current delivered by the supply has in i_supply.
    ngspice reports a voltage source's current flowing into its positive
    terminal, so i(vdd) of a supply is negative (sign=-1). A series ammeter
    source from the supply into the slice reads positive (sign=+1).
    """
    t, current = _waveform(t, i_supply, "supply current")
    vdd = _positive(vdd, "vdd")
    bits = _count(bits, "bits")
    if sign not in (-1, 1):
        raise MeasurementError(f"sign must be -1 or +1, got {sign}")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasurementError(
            f"window {t_start} to {t_stop} s is not inside the waveform ({t[0]} to {t[-1]} s)")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([np.interp([t_start], t, current), current[inside],
                             np.interp([t_stop], t, current)])
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    energy = sign * vdd * charge
    if energy <= 0:
        raise MeasurementError(
            f"supply energy over the window is {energy * 1e12:.3g} pJ, not positive "
            f"(check the sign convention of the current)")
    return float(energy / bits * 1e12)


# clocked decisions

def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    t, v = _waveform(t, v)
    offset = v - level
    if rising:
        index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    else:
        index = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def read_decisions(t, v_out, t_clock_edges, delay, threshold):
    """The latched output, delay after every clock edge, as bits (above threshold is 1)."""
    t, v_out = _waveform(t, v_out, "comparator output")
    edges = np.asarray(t_clock_edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasurementError("no usable clock edges")
    times = edges + float(delay)
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError("a decision is read outside the waveform")
    return (np.interp(times, t, v_out) > threshold).astype(np.uint8)


def count_decisions(t, v_out, t_clock_edges, delay, threshold, expected):
    """(errors, decisions) of the latched output against the expected bit for every edge."""
    expected = _bit_array(expected, "expected")
    decisions = read_decisions(t, v_out, t_clock_edges, delay, threshold)
    if decisions.size != expected.size:
        raise MeasurementError(
            f"{decisions.size} clock edges but {expected.size} expected bits")
    return int(np.count_nonzero(decisions != expected)), int(decisions.size)


def rise_after_low(t, v, t_from, low):
    """First rising 0 V crossing after t_from that ends a low lasting more than `low` seconds.

    The low starts at a falling crossing after t_from, so a waveform that is
    already low at t_from does not count from there.
    """
    t, v = _waveform(t, v)
    low = _positive(low, "low time")
    after = t >= t_from
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"the waveform ends before {t_from} s")
    rises = crossings(t[after], v[after], 0.0, rising=True)
    falls = crossings(t[after], v[after], 0.0, rising=False)
    for rise in rises:
        before = falls[falls < rise]
        if before.size and rise - before[-1] > low:
            return float(rise)
    raise MeasurementError(f"no low of more than {low} s ends in a rising crossing after {t_from} s")


# scan sampler phase and code step

def centre_phase(pad_head, sampler_edge, ui, phase_step, running, codes=16):
    """Phase code whose sampling instant falls nearest the middle of a pad bit, and its offset in UI.

    pad_head is a bit boundary at the pad and sampler_edge the sampling
    instant of the running code, so code c samples (c - running) phase steps
    from it. Of two codes within 1e-6 UI of each other the lower wins, which
    the lane deck's own copy of this rule does too.
    """
    ui = _positive(ui, "UI")
    phase_step = _positive(phase_step, "phase step")
    codes = _count(codes, "phase codes")
    running = _count(running, "running code", minimum=0)
    if running >= codes:
        raise MeasurementError(f"running code {running} is not one of {codes}")
    if not (np.isfinite(pad_head) and np.isfinite(sampler_edge)):
        raise MeasurementError("pad head and sampler edge must be finite times")

    best, best_error, best_offset = None, 1.0, None
    for code in range(codes):
        offset = (sampler_edge + (code - running) * phase_step - pad_head) / ui - 0.5
        offset -= np.floor(offset + 0.5)
        if abs(offset) < best_error - 1e-6:
            best, best_error, best_offset = code, abs(offset), float(offset)
    return best, best_offset


def slot_bits(instants, bit0_middle, ui, bits):
    """Bit in whose slot each instant falls, and the instant's offset from the slot middle in UI.

    Slot k spans half a UI either side of bit0_middle + k ui. An instant
    before slot 0 or past the last bit given is an error.
    """
    ui = _positive(ui, "UI")
    bits = _bit_array(bits)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasurementError("no usable instants")
    place = (instants - bit0_middle) / ui
    index = np.floor(place + 0.5).astype(int)
    if index.min() < 0 or index.max() >= bits.size:
        raise MeasurementError(f"instants fall in slots {index.min()} to {index.max()}, "
                               f"only 0 to {bits.size - 1} are known")
    return bits[index], place - index


def step_place(step, bit0_middle, ui, word_bits=16):
    """(word, bit, offset in s) of the bit boundary nearest a code step.

    Bit 0 of word 0 starts half a UI before bit0_middle, so a step on that
    boundary is (0, 0, 0.0).
    """
    ui = _positive(ui, "UI")
    word_bits = _count(word_bits, "bits a word")
    if not (np.isfinite(step) and np.isfinite(bit0_middle)):
        raise MeasurementError("step and bit 0 must be finite times")
    boundary = int(np.floor((step - bit0_middle) / ui + 0.5 + 0.5))
    offset = float(step - (bit0_middle - ui / 2 + boundary * ui))
    if boundary < 0:
        raise MeasurementError(f"code step {step} s falls before bit 0")
    return boundary // word_bits, boundary % word_bits, offset


# run start and cost

def string_levels(netlist, cell="ladder"):
    """Level of every node of a cell's resistor string as a fraction of VDD.

    The kit poly resistors of the cell are read from its netlist text and
    solved as a network between vdd (1) and vss (0), each unit weighted by its
    length over its width. A node that reaches neither rail is an error.
    """
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", netlist)
    if not found:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    units = []
    for line in re.sub(r"\n\+", " ", found.group(1)).splitlines():
        words = line.split()
        model = next((word for word in words if re.search(r"__res_\w*_po_", word)), None)
        if not words or not words[0].lower().startswith("x") or model is None:
            continue
        width = re.search(r"_(\d+)p(\d+)$", model)
        length = re.search(r"(?i)\bl\s*=\s*([0-9.]+(?:e-?\d+)?)\b", line)
        if not (width and length) or float(length.group(1)) <= 0:
            raise MeasurementError(f"cannot read the size of {words[0]} in {cell}")
        squares = float(length.group(1)) / float(f"{width.group(1)}.{width.group(2)}")
        units.append((words[1].lower(), words[2].lower(), squares))
    nodes = sorted({node for a, b, _ in units for node in (a, b)} - {"vdd", "vss"})
    rails = {node for a, b, _ in units for node in (a, b)} & {"vdd", "vss"}
    if not nodes or rails != {"vdd", "vss"}:
        raise MeasurementError(f"no resistor string from vdd to vss in {cell}")

    index = {node: place for place, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))
    for a, b, squares in units:
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            conductance[index[here], index[here]] += 1 / squares
            if there in index:
                conductance[index[here], index[there]] -= 1 / squares
            elif there == "vdd":
                current[index[here]] += 1 / squares
    try:
        levels = np.linalg.solve(conductance, current)
    except np.linalg.LinAlgError:
        raise MeasurementError(f"a node of the string in {cell} reaches neither rail") from None
    return dict(zip(nodes, (float(level) for level in levels)))


def run_cost(log):
    """(time points, transient iterations) from the rusage report of an ngspice log."""
    points = re.search(r"(?m)^Transient timepoints\s*=\s*(\d+)\s*$", log)
    iterations = re.search(r"(?m)^Transient iterations\s*=\s*(\d+)\s*$", log)
    if not (points and iterations):
        raise MeasurementError("no transient time points or iterations in the log")
    return int(points.group(1)), int(iterations.group(1))
