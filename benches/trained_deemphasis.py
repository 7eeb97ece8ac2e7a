#!/usr/bin/env python3
"""De-emphasis of both driver sides at the codes that the logic found, and one unit either side of each."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import driver_sweep  # noqa: E402

LEGS = 64
FRACTIONS = 64

# read as in the driver bench: 50 ps apart, one step before each state's end
GRID = 50e-12
COLUMNS = ("pad_p", "pad_n", "code_up", "code_down", "code_d")

MAP_SOURCES = ("lane_pkg.sv", "tap_map.sv", "tb_tap_map.sv")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


class MeasurementError(Exception):
    pass


def code_pairs(code_up, code_down):
    """The found codes and one unit either side of each, in a snake so that one code moves a unit at a time.

    Codes past the ends of the thermometer (0 and 64) are left out, since the
    logic cannot reach them.
    """
    pairs = []
    for row, up in enumerate((code_up - 1, code_up, code_up + 1)):
        downs = [code_down - 1, code_down, code_down + 1]
        if row % 2:
            downs.reverse()
        pairs += [(up, down) for down in downs if 0 < up <= LEGS and 0 < down <= LEGS]
    if not pairs:
        raise MeasurementError(f"codes {code_up} and {code_down} are outside the thermometer")
    return pairs


def read_map(lines):
    """Post legs of the logic's tap map for every (up, down, k), from tb_tap_map's printed lines."""
    table = {}
    for line in lines:
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] != "map" or not all(field.isdigit() for field in fields[1:]):
            raise MeasurementError(f"unparsed line of the tap map: {line!r}")
        code_up, code_down, fraction, post = (int(field) for field in fields[1:])
        table[code_up, code_down, fraction] = post
    if len(table) != (LEGS + 1) ** 2 * FRACTIONS:
        raise MeasurementError(f"the tap map printed {len(table)} states, not {(LEGS + 1) ** 2 * FRACTIONS}")
    return table


def run_map(folder):
    """The logic's own tap map, from rtl/tap_map.sv in Icarus."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise MeasurementError("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = folder / "tap_map.vvp"
    built = subprocess.run([iverilog, "-g2012", "-s", "tb_tap_map", "-o", str(image),
                            *(str(ROOT / "rtl" / name) for name in MAP_SOURCES)], capture_output=True, text=True)
    if built.returncode:
        raise MeasurementError(f"tap map did not compile: {built.stderr.strip()[:300]}")
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    if ran.returncode:
        raise MeasurementError(f"tap map run exit {ran.returncode}: {ran.stderr.strip()[:300]}")
    return read_map(ran.stdout.splitlines())


def largest_two(table, code_up, code_down):
    """The two largest d that the map sets at these codes over every k."""
    posts = sorted({table[code_up, code_down, fraction] for fraction in range(FRACTIONS)})
    if len(posts) < 3:
        raise MeasurementError(f"the tap map sets only d = {posts} at codes {code_up} and {code_down}")
    return posts[-2], posts[-1]


def states(pairs, table):
    """Slots of (up, down, d): at each pair d = 0 and the map's two largest d.

    The order runs up and down through d at alternate pairs, so that the codes
    move one unit between pairs. A jump of more than one leg lands on a state
    held for two slots, which is read in the second, since the enables take up
    to about 550 ps to settle through the legs' gates at ss.
    """
    order = []
    for index, (code_up, code_down) in enumerate(pairs):
        following, last = largest_two(table, code_up, code_down)
        posts = (0, following, last) if index % 2 == 0 else (last, following, 0)
        for post in posts:
            state = (code_up, code_down, post)
            if order and abs(post - order[-1][2]) > 1:
                order.append(state)
            order.append(state)
    return order


def deck(header, cells, netlist, sweep, finish):
    return "\n".join([
        "de-emphasis of both driver sides at the trained codes",
        f".include {header}",
        f".include {cells}",
        f".include {netlist}",
        f".include {ROOT / 'benches/common/edges.spice'}",
        f".include {sweep}",
        f".include {ROOT / 'benches/driver_codes.spice'}",
        f".include {ROOT / 'benches/driver_bench.spice'}",
        ".control",
        "set num_threads=1",
        "alter vsweep dc=1",
        f"save {' '.join(f'v({name})' for name in COLUMNS)}",
        f"tran {GRID:.4g} {finish:.6e} 0 {GRID:.4g}",
        f"linearize {' '.join(f'v({name})' for name in COLUMNS)}",
        "set wr_singlescale",
        f"wrdata levels.txt {' '.join(f'v({name})' for name in COLUMNS)}",
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def read_levels(path):
    """Time and the five vectors of wrdata with one time column."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise MeasurementError(f"{path}: {problem}") from None
    if table.shape[1] != 1 + len(COLUMNS) or table.shape[0] < 3:
        raise MeasurementError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(COLUMNS)}


def sample_states(time, waves, order):
    """The differential level of each state one grid step before its last slot ends, and 50 ps earlier.

    A code that is not the state's own at its sample fails, since the levels
    would be read out of order.
    """
    level = waves["pad_p"] - waves["pad_n"]
    samples = []
    for index, state in enumerate(order):
        if index + 1 < len(order) and order[index + 1] == state:
            continue
        moment = driver_sweep.FIRST + index * driver_sweep.HOLD - GRID
        at = int(np.argmin(np.abs(time - moment)))
        if abs(time[at] - moment) > GRID / 10 or at < 1:
            raise MeasurementError(f"no sample at {moment * 1e9:.3f} ns for state {index}")
        codes = tuple(waves[name][at] for name in ("code_up", "code_down", "code_d"))
        if any(abs(code - expected) > 1e-6 for code, expected in zip(codes, state)):
            raise MeasurementError(f"codes {codes} at state {index}, not {state}")
        samples.append((state, level[at], level[at - 1]))
    return samples


def deemphasis(samples):
    """Largest de-emphasis and its last step at each pair, from the last slot of each state.

    De-emphasis is 20 log10 of the full level (d = 0) over the level at the
    map's largest d, and the step is the one from the next-largest d to it,
    the largest step, since the level falls about linearly in d.
    """
    levels = {}
    for (code_up, code_down, post), level, _ in samples:
        levels.setdefault((code_up, code_down), {})[post] = level
    rows = []
    for (code_up, code_down), by_post in levels.items():
        if len(by_post) != 3 or 0 not in by_post:
            raise MeasurementError(f"codes {code_up} and {code_down} have states {sorted(by_post)}")
        following, last = sorted(by_post)[1:]
        full = by_post[0]
        if min(full, by_post[following], by_post[last]) <= 0:
            raise MeasurementError(f"a level at codes {code_up} and {code_down} is not positive")
        largest = 20 * np.log10(full / by_post[last])
        step = 20 * np.log10(by_post[following] / by_post[last])
        rows.append({"code_up": code_up, "code_down": code_down, "following": following, "last": last,
                     "full_v": full, "deemphasis_db": float(largest), "step_db": float(step)})
    return rows


def worst(rows):
    """The smallest largest de-emphasis and the largest step over the pairs."""
    if not rows:
        raise MeasurementError("no code pair was read")
    return min(row["deemphasis_db"] for row in rows), max(row["step_db"] for row in rows)


def drift_ppm(samples):
    """Largest relative change of a level over the last 50 ps of its slot."""
    return max(abs(level - earlier) / abs(level) for _, level, earlier in samples) * 1e6


def measure(folder, header, cells, netlist, code_up, code_down, run_ngspice):
    """The nine code pairs at the map's largest d, on the netlist's driver sides."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = run_map(folder)
    pairs = code_pairs(code_up, code_down)
    order = states(pairs, table)
    sweep = folder / "trained_sweep.spice"
    driver_sweep.write(sweep, order, "De-emphasis states at the trained codes", "benches/trained_deemphasis.py")
    finish = driver_sweep.FIRST + (len(order) - 1) * driver_sweep.HOLD
    run_ngspice(folder, "trained_deemphasis", deck(header, cells, netlist, sweep, finish))
    time, waves = read_levels(folder / "levels.txt")
    samples = sample_states(time, waves, order)
    rows = deemphasis(samples)
    least, step = worst(rows)
    return {
        "rows": rows,
        "deemphasis_db": least,
        "step_db": step,
        "drift_ppm": drift_ppm(samples),
        "states": len(order),
    }


def report(figures, code_up, code_down):
    """Lines for the bench's output, the two figures last."""
    lines = [f"de-emphasis at the trained codes {code_up}/{code_down} and one unit either side,"
             f" both driver sides into the far-end load, {figures['states']} states:"]
    for row in figures["rows"]:
        lines.append(f"  up {row['code_up']} down {row['code_down']}: d {row['following']} and {row['last']},"
                     f" full level {row['full_v'] * 1e3:.1f} mV, de-emphasis {row['deemphasis_db']:.3f} dB,"
                     f" last step {row['step_db']:.3f} dB")
    lines += [
        f"deemphasis_trained_drift_ppm = {figures['drift_ppm']:.1f}",
        f"deemphasis_trained_db = {figures['deemphasis_db']:.3f}",
        f"deemphasis_trained_step_db = {figures['step_db']:.3f}",
    ]
    return lines


def main():
    import model

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--codes", required=True, help="UP,DOWN found by the logic")
    args = parser.parse_args()
    code_up, code_down = (int(word) for word in args.codes.split(","))
    folder = ROOT / "build" / "run" / f"trained_deemphasis-{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = model.hand_inputs(folder, args.corner, args.temp, args.vdd)
    cells = model.kit_cells(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"], folder / "kit_cells.spice")
    try:
        figures = measure(folder, header, cells, netlist, code_up, code_down, model.run_ngspice)
    except (MeasurementError, model.MeasurementError) as problem:
        print(f"trained de-emphasis failed: {problem}", file=sys.stderr)
        return 1
    print("\n".join(report(figures, code_up, code_down)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
