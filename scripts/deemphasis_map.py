#!/usr/bin/env python3
"""De-emphasis over the whole tap map at tt, to show which states bind the driver bench's rows.

The driver bench reads deemphasis_range and deemphasis_step at three states a
leg count N: d = 0 and the two largest d. This run (make deemphasis-map, outside
CI) reads every state of the map on transistors at tt through
benches/driver_map.sp and writes doc/deemphasis_map.md with, for each N, the
largest de-emphasis and the largest step and the d where each falls. It exits 1
when either falls anywhere but at the largest d, since the cut would then miss
the state that binds.
"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import driver_sweep  # noqa: E402
from crossed_corners import tree_state  # noqa: E402

STATE_LINE = re.compile(r"^map_state\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class MapError(Exception):
    pass


def parse(text):
    """(N, d, differential level in V) of every state the run printed, in order."""
    states = []
    for line in text.splitlines():
        if not line.startswith("map_state"):
            continue
        found = STATE_LINE.match(line.strip())
        if not found:
            raise MapError(f"unreadable line: {line.strip()}")
        try:
            legs, post, volts = (float(found[index]) for index in (1, 2, 3))
        except ValueError:
            raise MapError(f"unreadable line: {line.strip()}") from None
        if abs(legs - round(legs)) > 1e-6 or abs(post - round(post)) > 1e-6:
            raise MapError(f"codes out of step: {line.strip()}")
        if not volts > 0:
            raise MapError(f"no differential level: {line.strip()}")
        states.append((round(legs), round(post), volts))
    expected = driver_sweep.map_states()
    if [(legs, post) for legs, post, _ in states] != expected:
        raise MapError(f"the run printed {len(states)} states, not the map's {len(expected)} in order")
    return states


def rows(states):
    """For each N: de-emphasis and step at every d, with where the largest of each sits."""
    levels = {}
    for legs, post, volts in states:
        levels.setdefault(legs, {})[post] = volts
    table = []
    for legs in sorted(levels):
        by_post = levels[legs]
        last = max(by_post)
        decibels = [20 * math.log10(by_post[0] / by_post[post]) for post in range(last + 1)]
        steps = [decibels[post] - decibels[post - 1] for post in range(1, last + 1)]
        table.append({
            "legs": legs, "last": last,
            "largest_db": max(decibels), "largest_at": decibels.index(max(decibels)),
            "largest_step_db": max(steps), "step_at": steps.index(max(steps)) + 1,
            "first_step_db": steps[0], "smallest_step_db": min(steps),
        })
    return table


def write(table, path, run):
    binds = all(row["largest_at"] == row["last"] and row["step_at"] == row["last"] for row in table)
    lines = [
        "# De-emphasis over the whole tap map",
        "",
        "Written by scripts/deemphasis_map.py (make deemphasis-map) from one run of benches/driver_map.sp "
        "on transistors at tt; do not edit by hand.",
        "",
        f"Run: {run}.",
        "",
        "The driver bench reads its de-emphasis rows at d = 0 and the two largest d of each N. "
        + ("In this run the largest de-emphasis and the largest step of every N sit at its largest d, "
           "so those states bind." if binds else
           "In this run the largest de-emphasis or the largest step of some N does not sit at its largest d "
           "(marked below), so the driver bench's cut misses a state that binds."),
        "",
        "| N | largest d | largest de-emphasis (dB) | at d | largest step (dB) | at d | first step (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in table:
        mark = "" if row["largest_at"] == row["last"] and row["step_at"] == row["last"] else " **off**"
        lines.append(f"| {row['legs']} | {row['last']} | {row['largest_db']:.3f} | {row['largest_at']} | "
                     f"{row['largest_step_db']:.3f} | {row['step_at']}{mark} | {row['first_step_db']:.3f} |")
    path.write_text("\n".join(lines) + "\n")
    return binds


def run_map(folder):
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "map.toml"
    config.write_text("# Written by scripts/deemphasis_map.py: signoff/lane.toml and the map run\n"
                      'include = "signoff/lane.toml"\n\n[[bench]]\nname = "driver_map"\n'
                      'deck = "benches/driver_map.sp"\nminutes = 30\n')
    out = folder / "signoff"
    before = os.times()
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "driver_map", "--corner", "tt",
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = out / "spec" / "driver_map" / "tt" / "run.log"
    if not log.is_file():
        raise MapError(f"no run log {log}; signoff said: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    text = log.read_text(errors="replace")
    after = os.times()
    used = after.children_user - before.children_user + after.children_system - before.children_system
    return text, used


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "doc" / "deemphasis_map.md"))
    args = parser.parse_args()
    try:
        text, used = run_map(ROOT / "build" / "map")
        table = rows(parse(text))
    except MapError as error:
        print(f"deemphasis map: {error}", file=sys.stderr)
        return 1
    head, changed = tree_state()
    tree = f"tree {head}" + (f" with {len(changed)} changed files" if changed else "")
    run = f"driver_map at tt by signoff sim on the {tree}, {datetime.date.today().isoformat()}, {used:.0f} CPU s"
    binds = write(table, Path(args.out), run)
    print(f"deemphasis map: {'the largest d binds at every N' if binds else 'a state off the largest d binds'}; "
          f"{run}; table in {args.out}")
    return 0 if binds else 1


if __name__ == "__main__":
    sys.exit(main())
