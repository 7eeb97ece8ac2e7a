#!/usr/bin/env python3
"""Write benches/driver_sweep.spice, the code sources of the driver bench's de-emphasis sweep."""

import sys
from pathlib import Path

FIRST = 1e-9
HOLD = 700e-12
RAMP = 100e-12
LEGS = range(40, 61)

# Tap-map states for the edge and tap delay run: d at and just past a branch
# of eight legs (8, 9, 16, 17), the smallest d and the largest the cap allows.
TAP_STATES = [(40, 1), (40, 8), (44, 9), (48, 13), (52, 16), (56, 17), (60, 20), (60, 21)]
TAP_FIRST = 1e-9
TAP_SLOT = 3.5e-9
TAP_SETTLE = 0.75e-9
TAP_SPAN = 2e-9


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


def tap_map(legs, fraction):
    """Legs on the post tap for k = fraction/64 at N legs, as the logic's map sets them."""
    post = int(legs * fraction / 64 + 0.5)
    return min(post, (legs - 18) // 2)


def tap_windows():
    """Each tap state with the start and end of the span whose data edges are read."""
    windows = []
    for index, (legs, post) in enumerate(TAP_STATES):
        start = TAP_FIRST + index * TAP_SLOT + TAP_SETTLE
        windows.append((legs, post, start, start + TAP_SPAN))
    return windows


def tap_steps(column):
    changes = []
    for index in range(1, len(TAP_STATES)):
        size = TAP_STATES[index][column] - TAP_STATES[index - 1][column]
        if size:
            changes.append((TAP_FIRST + (index - 1) * TAP_SLOT + TAP_SLOT, size))
    return changes


def source(name, node, column, first=None, changes=None):
    first = states()[0][column] if first is None else first
    changes = steps(column) if changes is None else changes
    terms = [f"{size:+d}*min(max((time - {start:.10g})/{RAMP:.10g}, 0), 1)" for start, size in changes]
    lines = [f"{name} {node} 0 v = {first}"]
    for group in range(0, len(terms), 3):
        lines.append("+ " + " ".join(terms[group:group + 3]))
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
    lines += [
        f"* {len(TAP_STATES)} tap-map states for the edge run, each from {TAP_FIRST * 1e9:.0f} ns + {TAP_SLOT * 1e9:g} ns"
        " times its index, read from",
        f"* {TAP_SETTLE * 1e12:.0f} ps after its change for {TAP_SPAN * 1e9:g} ns.",
    ]
    lines += source("blegs_taps", "legs_taps", 0, TAP_STATES[0][0], tap_steps(0))
    lines += source("bpost_taps", "post_taps", 1, TAP_STATES[0][1], tap_steps(1))
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
