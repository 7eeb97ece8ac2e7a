#!/usr/bin/env python3
"""Write the code sources of the driver benches.

benches/driver_sweep.spice holds the de-emphasis states that bind the rows, for
the driver bench at every corner; benches/driver_map_sweep.spice holds the
whole tap map, for the map run (make deemphasis-map) that shows which states
bind; benches/driver_program.spice holds the edge run of the driver_edges
bench.
"""

import sys
from pathlib import Path

FIRST = 1e-9
HOLD = 700e-12
RAMP = 100e-12
LEGS = range(40, 61)

# The edge run of the driver_edges bench, one transient:
# - 40 legs, none on post, P high (mode 0) from the operating point;
# - 48 legs at DELAY_LEGS, with 1010 from DELAY_MODE (mode 1), all on main;
# - all 48 on post at DELAY_POST, still with 1010;
# - from TAP_FIRST, 1100 (mode 2) at each of the tap-map states below, d at
#   and just past a branch of eight legs (8, 9, 16, 17), the smallest d and
#   the largest that the cap allows, each held TAP_SLOT and read from
#   TAP_SETTLE after its change for TAP_SPAN.
START_STATE = (40, 0)
DELAY_STATE = (48, 0)
DELAY_LEGS = 0.2e-9
DELAY_MODE = 1e-9
DELAY_POST = 4.5e-9
TAP_STATES = [(40, 1), (40, 8), (44, 9), (48, 13), (52, 16), (56, 17), (60, 20), (60, 21)]
TAP_FIRST = 8e-9
TAP_SLOT = 3.5e-9
TAP_SETTLE = 0.75e-9
TAP_SPAN = 2e-9


def map_states():
    """Every (N, d) of the tap map, in a snake so that each step moves one leg."""
    order = []
    for index, legs in enumerate(LEGS):
        posts = list(range((legs - 18) // 2 + 1))
        if index % 2:
            posts.reverse()
        order += [(legs, post) for post in posts]
    return order


def states():
    """The states that bind the rows: at each N, d = 0 and the two largest d.

    The de-emphasis 20 log10(level(0)/level(d)) grows faster than d, since the
    level falls about linearly with d, so at each N the largest step is the
    last one and the largest de-emphasis is at the largest d; d = 0 gives the
    level for the legs that make 50 ohm. The map run checks both on the whole
    map. The order snakes through N, so N moves by one leg between states.
    The jump between d = 0 and the next-to-largest d moves up to 20 legs at
    once, so the state it lands on is held for two slots and read in the
    second.
    """
    order = []
    for index, legs in enumerate(LEGS):
        last = (legs - 18) // 2
        posts = [0, last - 1, last - 1, last] if index % 2 == 0 else [last, last - 1, 0, 0]
        order += [(legs, post) for post in posts]
    return order


def changes(timed, column):
    """Start time and size of every change of one code over (start, N, d) states."""
    found = []
    for (_, *before), (start, *after) in zip(timed, timed[1:]):
        size = after[column] - before[column]
        if size:
            found.append((start, size))
    return found


def steps(column, order=None):
    """Changes of one code over sweep states, each held HOLD from FIRST."""
    order = states() if order is None else order
    return changes([(FIRST + (index - 1) * HOLD, *state) for index, state in enumerate(order)], column)


def tap_map(code_up, code_down, fraction):
    """Legs on the post tap for k = fraction/64 at the two codes, as the logic's map sets them."""
    legs = min(code_up, code_down)
    post = (legs * fraction + 32) // 64
    return min(post, max(code_up + code_down - 36, 0) // 4, max(legs - 12, 0) // 2)


def tap_windows():
    """Each tap state with the start and end of the span whose data edges are read."""
    windows = []
    for index, (legs, post) in enumerate(TAP_STATES):
        start = TAP_FIRST + index * TAP_SLOT + TAP_SETTLE
        windows.append((legs, post, start, start + TAP_SPAN))
    return windows


def program():
    """Each state of the edge run with the time its codes start to move."""
    legs = DELAY_STATE[0]
    order = [(0.0, *START_STATE), (DELAY_LEGS, *DELAY_STATE), (DELAY_POST, legs, legs)]
    order += [(TAP_FIRST + index * TAP_SLOT, *state) for index, state in enumerate(TAP_STATES)]
    return order


def tap_steps(column):
    """Changes of one code in the edge run."""
    return changes(program(), column)


def source(name, node, column, first, changes):
    terms = [f"{size:+d}*min(max((time - {start:.10g})/{RAMP:.10g}, 0), 1)" for start, size in changes]
    lines = [f"{name} {node} 0 v = {first}"]
    for group in range(0, len(terms), 3):
        lines.append("+ " + " ".join(terms[group:group + 3]))
    return lines


def write(out, order, what, writer="benches/driver_sweep.py"):
    """Sweep sources of (up, down, d) states for benches/driver_bench.spice."""
    lines = [
        f"* {what}, written by {writer};",
        "* change the script and run it again rather than editing this file.",
        f"* {len(order)} states of (up, down, d), each held {HOLD * 1e12:.0f} ps from {FIRST * 1e9:.0f} ns,"
        f" with a {RAMP * 1e12:.0f} ps ramp between them.",
        "* Each code is a sum of clipped ramps in time. Unlike a PWL source it sets no",
        "* breakpoints, so the time step follows the truncation error instead of",
        "* restarting small at every state, and unlike the B source's pwl() it has no",
        "* rounded corners, so every code is exact while it is held.",
    ]
    lines += source("bup_sweep", "up_sweep", 0, order[0][0], steps(0, order))
    if all(up == down for up, down, _ in order):
        lines.append("bdown_sweep down_sweep 0 v = v(up_sweep)")
    else:
        lines += source("bdown_sweep", "down_sweep", 1, order[0][1], steps(1, order))
    lines += source("bpost_sweep", "post_sweep", 2, order[0][2], steps(2, order))
    out.write_text("\n".join(lines) + "\n")


def both_ways(order):
    """(N, d) states as (up, down, d), with N legs enabled both ways."""
    return [(legs, legs, post) for legs, post in order]


def write_program(out):
    lines = [
        "* Edge run codes of the driver_edges bench, written by benches/driver_sweep.py;",
        "* change the script and run it again rather than editing this file.",
        f"* {START_STATE} from the operating point, {DELAY_STATE} from {DELAY_LEGS * 1e9:g} ns,"
        f" every leg on post from {DELAY_POST * 1e9:g} ns,",
        f"* then {len(TAP_STATES)} tap-map states, each from {TAP_FIRST * 1e9:g} ns + {TAP_SLOT * 1e9:g} ns"
        f" times its index, read from {TAP_SETTLE * 1e12:.0f} ps after its change for {TAP_SPAN * 1e9:g} ns,",
        f"* each change a {RAMP * 1e12:.0f} ps ramp with no breakpoints.",
    ]
    lines += source("bcode_n", "code_n", 0, START_STATE[0], tap_steps(0))
    lines += source("bcode_d", "code_d", 1, START_STATE[1], tap_steps(1))
    out.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    write(folder / "driver_sweep.spice", both_ways(states()), "De-emphasis states that bind, for the driver bench")
    write(folder / "driver_map_sweep.spice", both_ways(map_states()), "The whole tap map, for the de-emphasis map run")
    write_program(folder / "driver_program.spice")


if __name__ == "__main__":
    main()
