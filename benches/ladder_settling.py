"""Time constant of the ladder's held tap, from one transient of the ladder cell."""

from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The tap settles slowest onto the middle, where the string's source
# resistance and the mux's switch resistance are both highest, so we walk it
# there from the ladder top one code a word, as the scan controller moves it.
TAP_FROM = 156
TAP_TO = 78
TAP_BITS = 8
WORD = 8e-9
MOVE_AT = 10e-9
EDGE = 0.5e-9
STOP = 3.6e-6

# The error is fitted from a tenth of the move down to 0.3% of it, after the
# mux's inner nodes have settled and well above the solver's tolerance.
FIT_HIGH = 0.1
FIT_LOW = 0.003
FIT_POINTS = 20
# largest disagreement of the window's two halves for a first-order tap
HALVES_AGREE = 0.15

DATA = "ladder_settling.dat"


class MeasurementError(Exception):
    pass


def bit_level(index, bit):
    return "{vdd}" if (index >> bit) & 1 else "0"


def walk(start, end, first=MOVE_AT):
    """Times and tap indices of a walk from START to END, one code (two indices) a word."""
    steps, index, time = [], start, first
    while index != end:
        index += max(-2, min(2, end - index))
        steps.append((time, index))
        time += WORD
    return steps


def arrival(steps=None):
    """Time at which the walk reaches TAP_TO."""
    return (steps or walk(TAP_FROM, TAP_TO))[-1][0]


def source(bit, steps, start=TAP_FROM):
    """PWL source of one tap bit along the walk, with the operating point at TAP_TO."""
    points, level = [f"0 {bit_level(start, bit)}"], bit_level(start, bit)
    for time, index in steps:
        if bit_level(index, bit) != level:
            points.append(f"{time:.6g} {level} {time + EDGE:.6g} {bit_level(index, bit)}")
            level = bit_level(index, bit)
    return f"vt{bit} st{bit} 0 dc {bit_level(TAP_TO, bit)} pwl({' '.join(points)})"


def deck(header, netlist, cells):
    """The ladder cell walked from TAP_FROM to TAP_TO, with its tap bits through the bench's edge shapers."""
    lines = [
        "ladder settling of the held tap",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".include {ROOT / 'benches' / 'common' / 'edges.spice'}",
        "",
        "* The supply node is not named vdd, which ngspice would read as the parameter.",
        "vsupply supply 0 {vdd}",
        "vbench bench 0 {vdd}",
        "",
        f"* tap index {TAP_TO} at the operating point, a walk from {TAP_FROM} to {TAP_TO} in the transient",
    ]
    steps = walk(TAP_FROM, TAP_TO)
    for bit in reversed(range(TAP_BITS)):
        lines.append(source(bit, steps))
        lines.append(f"xt{bit} st{bit} tap{bit} bench 0 bench_edge")
    lines += [
        "",
        "xladder " + " ".join(f"tap{bit}" for bit in reversed(range(TAP_BITS))) + " ref mid center supply 0 ladder",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let settled = v(ref)",
        'echo "ladder_settled $&settled"',
        "destroy all",
        f"tran 2n {STOP:.6g} 0 20n",
        f"wrdata {DATA} v(ref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_settled(text):
    values = [line.split()[1] for line in text.splitlines() if line.startswith("ladder_settled ")]
    if len(values) != 1:
        raise MeasurementError(f"{len(values)} settled levels printed, one expected")
    try:
        return float(values[0])
    except ValueError:
        raise MeasurementError(f"bad settled level {values[0]!r}") from None


def read_wave(path):
    """Time and v(ref) from the run's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected 2 columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: bad number in {line!r}") from None
    if len(rows) < FIT_POINTS:
        raise MeasurementError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def fit_time_constant(time, wave, settled, arrived):
    """First-order time constant of the approach to SETTLED once the tap has ARRIVED.

    The log of the error is fitted over the window from FIT_HIGH down to
    FIT_LOW of the error left at arrival, and the window's two halves must
    agree.
    """
    before = time <= arrived
    if not np.any(before):
        raise MeasurementError("no point before the arrival")
    size = wave[before][-1] - settled
    if abs(size) < 1e-3:
        raise MeasurementError(f"only {size * 1e3:.3f} mV left at the arrival")
    after = time > arrived
    error = (wave[after] - settled) / size
    time = time[after]
    if error[-1] > FIT_LOW:
        raise MeasurementError(f"the tap is still {error[-1]:.2%} of its move away at the run's end")
    if error[0] <= FIT_LOW:
        raise MeasurementError("the tap moved within the first time point")
    first = np.flatnonzero(error <= FIT_HIGH)[0]
    last = np.flatnonzero(error > FIT_LOW)[-1]
    window = slice(first, last + 1)
    if np.any(error[first:] < -FIT_LOW):
        raise MeasurementError("the tap overshoots its settled level")
    if last - first + 1 < FIT_POINTS:
        raise MeasurementError(f"only {last - first + 1} points between {FIT_HIGH:.0%} and {FIT_LOW:.1%} of the move")
    if np.any(error[window] <= 0):
        raise MeasurementError("the error changes sign inside the fit window")

    def slope(times, errors):
        return np.polyfit(times, np.log(errors), 1)[0]

    times, errors = time[window], error[window]
    middle = len(times) // 2
    whole = slope(times, errors)
    early = slope(times[:middle + 1], errors[:middle + 1])
    late = slope(times[middle:], errors[middle:])
    if whole >= 0 or early >= 0 or late >= 0:
        raise MeasurementError("the error does not fall")
    if abs(early - late) > HALVES_AGREE * abs(whole):
        raise MeasurementError(f"time constants {-1e9 / early:.1f} and {-1e9 / late:.1f} ns in the two halves"
                               " of the window: not a first-order approach")
    return -1.0 / whole


def measure(folder, header, netlist, cells, run):
    """The held tap's time constant at the run's corner, in seconds.

    RUN is the caller's ngspice runner, run(folder, name, text), which
    returns the log's text.
    """
    folder = Path(folder)
    text = run(folder, "ladder_settling", deck(header, netlist, cells))
    time, wave = read_wave(folder / DATA)
    return fit_time_constant(time, wave, parse_settled(text), arrival())
