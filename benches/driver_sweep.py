#!/usr/bin/env python3
"""Write benches/driver_sweep.spice, the code sources of the driver bench's de-emphasis sweep."""

import sys
from pathlib import Path

FIRST = 1e-9
HOLD = 700e-12
RAMP = 100e-12
LEGS = range(40, 61)


def states():
    order = []
    for index, legs in enumerate(LEGS):
        posts = list(range((legs - 18) // 2 + 1))
        if index % 2:
            posts.reverse()
        order += [(legs, post) for post in posts]
    return order


def steps(column):
    """Start time and size of every change of one code."""
    order = states()
    changes = []
    for index in range(1, len(order)):
        size = order[index][column] - order[index - 1][column]
        if size:
            changes.append((FIRST + (index - 1) * HOLD, size))
    return changes


def source(name, node, column):
    terms = [f"{size:+d}*min(max((time - {start:.10g})/{RAMP:.10g}, 0), 1)" for start, size in steps(column)]
    lines = [f"{name} {node} 0 v = {states()[0][column]}"]
    for first in range(0, len(terms), 3):
        lines.append("+ " + " ".join(terms[first:first + 3]))
    return lines


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("driver_sweep.spice")
    lines = [
        "* De-emphasis sweep codes of the driver bench, written by benches/driver_sweep.py;",
        "* change the script and run it again rather than editing this file.",
        f"* {len(states())} states of (N, d), each held {HOLD * 1e12:.0f} ps from {FIRST * 1e9:.0f} ns,"
        f" with a {RAMP * 1e12:.0f} ps ramp between them.",
        "* Each code is a sum of clipped ramps in time. Unlike a PWL source it sets no",
        "* breakpoints, so the time step follows the truncation error instead of",
        "* restarting small at every state, and unlike the B source's pwl() it has no",
        "* rounded corners, so every code is exact while it is held.",
    ]
    lines += source("blegs_sweep", "legs_sweep", 0)
    lines += source("bpost_sweep", "post_sweep", 1)
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
