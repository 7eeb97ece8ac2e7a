#!/usr/bin/env python3
"""Far-end eye budget of an ideal SST driver on the project channel, and the de-emphasis choice."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sparams  # noqa: E402
from sparams import MeasurementError  # noqa: E402

UNIT_INTERVAL = 500e-12
SAMPLES_PER_UI = 64
POINTS = 8192
AC_POINTS = 1280
LARGEST_K = 19
FEWEST_LEGS = 40
MOST_LEGS = 60
LEAST_DIFFERENCE = 18

# circuit share of the eye, from the architecture's Budgets section
CIRCUIT_SHARE_MV = 65.0
CIRCUIT_SHARE_PS = 13.0
ROW_HEIGHT_MV = 150.0
ROW_WIDTH_UI = 0.6
WORST_CASE_FLOOR_MV = 120.0

DECK = """\
* eye budget, ideal SST driver through pads and channel into the far end
.include {root}/spice/channel.spice
.include {root}/benches/common/far_end.spice

* 50 ohm a side, so 1 V differential at the sources gives 0.5 V into a matched load
vdrivep sp 0 dc 0 ac 0.5
vdriven sn 0 dc 0 ac 0.5 180
rdrivep sp pad_p 50
rdriven sn pad_n 50
cpadp pad_p 0 200f
cpadn pad_n 0 200f
xchannel pad_p pad_n far_p far_n channel
xfar far_p far_n 0 far_end

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {ac_points} {first} {last}
wrdata budget_grid.txt v(far_p) v(far_n)
ac lin 1 1k 1k
wrdata budget_dc.txt v(far_p) v(far_n)
.endc
.end
"""


# pattern and taps

def prbs7():
    """One period of PRBS7 (x^7 + x^6 + 1) as +1 and -1."""
    state = 0x7F
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits) * 2 - 1


def deemphasis_db(k):
    return 20 * np.log10(1 / (1 - 2 * k / 64))


def equalize(pulse, k, samples_per_ui):
    """Main tap 1 - k/64 and an inverted post tap k/64, one UI later."""
    pulse = _checked(pulse, samples_per_ui)
    post = k / 64
    delayed = np.concatenate([np.zeros(samples_per_ui), pulse[:-samples_per_ui]])
    return (1 - post) * pulse - post * delayed


# eyes

def _checked(pulse, samples_per_ui):
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or len(pulse) < 2 * samples_per_ui:
        raise ValueError("pulse response must span at least two UI")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("pulse response holds a value that is not finite")
    if np.max(pulse) <= 0:
        raise ValueError("pulse response has no positive cursor")
    return pulse


def _opening(heights, samples_per_ui):
    """Best height, and the open width around it in UI with linear edges."""
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return float(heights[best]), 0.0, best
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < len(heights) - 1 and heights[right + 1] > 0:
        right += 1
    span = float(right - left)
    if left > 0:
        span += heights[left] / (heights[left] - heights[left - 1])
    if right < len(heights) - 1:
        span += heights[right] / (heights[right] - heights[right + 1])
    return float(heights[best]), span / samples_per_ui, best


def worst_case_eye(pulse, samples_per_ui):
    """Peak-distortion eye: height (peak to peak), width in UI and the sample of the best phase."""
    pulse = _checked(pulse, samples_per_ui)
    length = len(pulse)
    absolute_sum = np.array([np.sum(np.abs(pulse[phase::samples_per_ui])) for phase in range(samples_per_ui)])
    phases = np.arange(length) % samples_per_ui
    heights = 2 * (pulse - (absolute_sum[phases] - np.abs(pulse)))
    return _opening(heights, samples_per_ui)


def pattern_eye(pulse, samples_per_ui, bits):
    """Eye of a repeating pattern: height (peak to peak), width in UI and the best sample."""
    pulse = _checked(pulse, samples_per_ui)
    bits = np.asarray(bits)
    if len(bits) < 2 or not np.all(np.abs(bits) == 1):
        raise ValueError("pattern must be +1 and -1 bits")
    if not (np.any(bits > 0) and np.any(bits < 0)):
        raise ValueError("pattern needs both bit values")
    period = len(bits) * samples_per_ui

    folded = np.zeros(period)
    for start in range(0, len(pulse), period):
        chunk = pulse[start:start + period]
        folded[:len(chunk)] += chunk
    impulses = np.zeros(period)
    impulses[::samples_per_ui] = bits
    wave = np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(folded), n=period)

    # Scan the sampling instant over a UI either side of the pulse peak.
    peak = int(np.argmax(pulse))
    offsets = np.arange(peak - samples_per_ui, peak + samples_per_ui + 1)
    starts = np.arange(len(bits)) * samples_per_ui
    heights = np.empty(len(offsets))
    for index, offset in enumerate(offsets):
        values = wave[(starts + offset) % period]
        heights[index] = values[bits > 0].min() - values[bits < 0].max()
    height, width, best = _opening(heights, samples_per_ui)
    return height, width, int(offsets[best])


def post_legs(k, legs):
    """Legs on the post tap, d = round(kN/64) with halves rounded up."""
    return int(np.floor(k * legs / 64 + 0.5))


def held_everywhere(k):
    """True when the tap map sets k without its cap at every leg count calibration can reach."""
    return all(legs - 2 * post_legs(k, legs) >= LEAST_DIFFERENCE
               for legs in range(FEWEST_LEGS, MOST_LEGS + 1))


def choose_k(candidates, heights):
    """The candidate k of the largest height, the smallest k on a tie."""
    candidates = list(candidates)
    heights = np.asarray(heights, dtype=float)
    if not candidates or len(candidates) != len(heights) or not np.all(np.isfinite(heights)):
        raise ValueError("no eye heights to choose from")
    order = np.lexsort((candidates, -heights))
    return int(candidates[order[0]])


# system response

def system_response(saved=None, folder=None):
    """Differential far-end voltage per volt of differential driver EMF, on the FFT grid."""
    names = ["v(far_p)", "v(far_n)"]
    step = UNIT_INTERVAL / SAMPLES_PER_UI
    if saved is None:
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        spacing = 1 / (POINTS * step)
        deck = folder / "budget.sp"
        deck.write_text(DECK.format(root=ROOT, ac_points=AC_POINTS, first=f"{spacing:.12g}",
                                    last=f"{AC_POINTS * spacing:.12g}"))
        for name in ["budget_grid.txt", "budget_dc.txt"]:
            (folder / name).unlink(missing_ok=True)
        sparams.run_ngspice(deck, folder)
        saved = folder
    saved = Path(saved)
    grid, nodes = sparams.read_wrdata(saved / "budget_grid.txt", names, complex_values=True)
    _, dc = sparams.read_wrdata(saved / "budget_dc.txt", names, complex_values=True)
    frequency = np.concatenate([[0.0], grid])
    transfer = np.concatenate([(dc["v(far_p)"] - dc["v(far_n)"]).real, nodes["v(far_p)"] - nodes["v(far_n)"]])
    return frequency, transfer


def bit_response(frequency, transfer):
    """Far-end response to one UI of 1 V differential EMF, from t = 0."""
    step = UNIT_INTERVAL / SAMPLES_PER_UI
    spectrum = sparams.trapezoid_spectrum(frequency, UNIT_INTERVAL, 0.0, 0.0)
    _, pulse = sparams.response_from_spectrum(frequency, transfer, spectrum, POINTS, step)
    return pulse


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vdd", type=float, default=1.71)
    parser.add_argument("--saved", help="folder holding budget_grid.txt and budget_dc.txt from an earlier run")
    parser.add_argument("--folder", default=str(ROOT / "build" / "run" / "channel" / "budget"))
    arguments = parser.parse_args()

    try:
        frequency, transfer = system_response(arguments.saved, arguments.folder)
    except MeasurementError as problem:
        print(f"budget failed: {problem}", file=sys.stderr)
        return 1

    # SST swing is VDD differential at the sources, VDD/2 into a matched load
    pulse = arguments.vdd * bit_response(frequency, transfer)
    bits = prbs7()

    rows = []
    for k in range(LARGEST_K + 1):
        shaped = equalize(pulse, k, SAMPLES_PER_UI)
        worst_height, worst_width, _ = worst_case_eye(shaped, SAMPLES_PER_UI)
        pattern_height, pattern_width, _ = pattern_eye(shaped, SAMPLES_PER_UI, bits)
        rows.append((k, deemphasis_db(k), 1e3 * worst_height, worst_width, 1e3 * pattern_height, pattern_width))

    print(f"ideal SST driver at {arguments.vdd:.2f} V, pads 200 fF, project channel, far end")
    print(f"{'k/64':>5} {'dB':>6} {'worst mV':>9} {'worst UI':>9} {'PRBS7 mV':>9} {'PRBS7 UI':>9}")
    for k, db, worst_height, worst_width, pattern_height, pattern_width in rows:
        print(f"{k:5d} {db:6.2f} {worst_height:9.1f} {worst_width:9.3f} {pattern_height:9.1f} {pattern_width:9.3f}")

    # Past the largest k that the tap map holds at N = 40 the map caps d and
    # the de-emphasis falls back, so the choice stays below it.
    beyond = list(range(32))
    beyond_heights = [worst_case_eye(equalize(pulse, k, SAMPLES_PER_UI), SAMPLES_PER_UI)[0] for k in beyond]
    best_anywhere = choose_k(beyond, beyond_heights)
    candidates = [row[0] for row in rows if held_everywhere(row[0])]
    chosen = choose_k(candidates, [rows[k][2] for k in candidates])
    k, db, worst_height, worst_width, pattern_height, pattern_width = rows[chosen]
    share_ui = CIRCUIT_SHARE_PS * 1e-12 / UNIT_INTERVAL
    print()
    print(f"best worst-case eye at any k: k = {best_anywhere} ({deemphasis_db(best_anywhere):.2f} dB), "
          f"{1e3 * beyond_heights[best_anywhere]:.1f} mV")
    print(f"largest k held at every leg count: {candidates[-1]}")
    print(f"deemphasis_k64 = {k}")
    print(f"deemphasis_db = {db:.2f}")
    print(f"eye_worst_mv = {worst_height:.1f}")
    print(f"eye_prbs7_mv = {pattern_height:.1f}")
    print(f"eye_prbs7_ui = {pattern_width:.3f}")
    print()
    print(f"{'budget at k = ' + str(k):<34} {'estimate':>9} {'circuits':>9} {'left':>9} {'row':>9}")
    print(f"{'PRBS7 eye height (mVppd)':<34} {pattern_height:9.1f} {CIRCUIT_SHARE_MV:9.1f} "
          f"{pattern_height - CIRCUIT_SHARE_MV:9.1f} {ROW_HEIGHT_MV:9.1f}")
    print(f"{'PRBS7 eye width (UI)':<34} {pattern_width:9.3f} {share_ui:9.3f} "
          f"{pattern_width - share_ui:9.3f} {ROW_WIDTH_UI:9.3f}")
    print(f"{'worst-case eye height (mVppd)':<34} {worst_height:9.1f} {CIRCUIT_SHARE_MV:9.1f} "
          f"{worst_height - CIRCUIT_SHARE_MV:9.1f} {WORST_CASE_FLOOR_MV:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
