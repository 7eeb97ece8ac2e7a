#!/usr/bin/env python3
"""Channel bench: differential loss at 1 GHz and a transient pulse against the AC response."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sparams  # noqa: E402
from sparams import MeasurementError  # noqa: E402

# A 41 ns window lets the skin and dielectric tail fall to about 0.1% of
# the peak before the inverse FFT wraps it round.
STEP = 5e-12
POINTS = 8192
AC_POINTS = 1024
PULSE_WIDTH = 500e-12
PULSE_EDGE = 20e-12
PULSE_START = 200e-12

# Half the FFT grid. At the full grid the trapezoidal error alone moved the
# pulse error from 0.14% to 0.38%.
TRAN_STEP = STEP / 2

DECK = """\
* channel bench, 100 ohm differential source and load
{header}
.include {root}/spice/channel.spice

* Each side launches half the differential pulse into a matched line,
* so the incident differential wave is 0.5 V for a 1 V source.
vsp sp 0 dc 0 ac 0.5 pwl({pulse_p})
vsn sn 0 dc 0 ac 0.5 180 pwl({pulse_n})
rsp sp in_p 50
rsn sn in_n 50
xchannel in_p in_n out_p out_n channel
rloadp out_p 0 50
rloadn out_n 0 50
.options noinit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 5g
wrdata loss.txt v(out_p) v(out_n)
ac lin {ac_points} {first} {last}
wrdata grid.txt v(out_p) v(out_n)
ac lin 1 1k 1k
wrdata dc.txt v(out_p) v(out_n)
tran {tran_step} {stop} 0 {tran_step}
wrdata pulse.txt v(out_p) v(out_n)
.endc
.end
"""


def pwl(amplitude):
    corners = [
        (0.0, 0.0),
        (PULSE_START - PULSE_EDGE / 2, 0.0),
        (PULSE_START + PULSE_EDGE / 2, amplitude),
        (PULSE_START + PULSE_WIDTH - PULSE_EDGE / 2, amplitude),
        (PULSE_START + PULSE_WIDTH + PULSE_EDGE / 2, 0.0),
    ]
    return " ".join(f"{time:.6g} {value:g}" for time, value in corners)


def write_deck(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        header = Path(header).resolve()
        if not header.is_file():
            raise MeasurementError(f"missing header {header}")
    step = 1.0 / (POINTS * STEP)
    text = DECK.format(
        header=f".include {header}" if header else "",
        root=ROOT,
        pulse_p=pwl(0.5),
        pulse_n=pwl(-0.5),
        ac_points=AC_POINTS,
        first=f"{step:.12g}",
        last=f"{AC_POINTS * step:.12g}",
        stop=f"{POINTS * STEP:.6g}",
        tran_step=f"{TRAN_STEP:.6g}",
    )
    deck = folder / "channel.sp"
    deck.write_text(text)
    return deck


def measure(folder):
    names = ["v(out_p)", "v(out_n)"]

    frequency, nodes = sparams.read_wrdata(folder / "loss.txt", names, complex_values=True)
    loss_transfer = sparams.sdd21(nodes["v(out_p)"], nodes["v(out_n)"], 1.0)
    loss = sparams.loss_db(frequency, loss_transfer, 1e9)

    grid, nodes = sparams.read_wrdata(folder / "grid.txt", names, complex_values=True)
    _, dc_nodes = sparams.read_wrdata(folder / "dc.txt", names, complex_values=True)
    transfer = np.concatenate([
        sparams.sdd21(dc_nodes["v(out_p)"], dc_nodes["v(out_n)"], 1.0).real,
        sparams.sdd21(nodes["v(out_p)"], nodes["v(out_n)"], 1.0),
    ])
    grid = np.concatenate([[0.0], grid])
    spectrum = sparams.trapezoid_spectrum(grid, PULSE_WIDTH, PULSE_EDGE, PULSE_START, 0.5)
    reference_time, reference = sparams.response_from_spectrum(grid, transfer, spectrum, POINTS, STEP)

    time, nodes = sparams.read_wrdata(folder / "pulse.txt", names, complex_values=False)
    measured = nodes["v(out_p)"] - nodes["v(out_n)"]
    error = sparams.pulse_error_pct(time, measured, reference_time, reference)
    return frequency, loss_transfer, loss, error


def plot(path, frequency, transfer, loss):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inside = (frequency >= 10e6) & (frequency <= 5e9)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(frequency[inside], 20 * np.log10(np.abs(transfer[inside])))
    axes.plot([1e9], [-loss], "o")
    axes.annotate(f"{loss:.2f} dB at 1 GHz", (1e9, -loss), textcoords="offset points", xytext=(-110, -12))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="PNG of the differential insertion loss")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "channel")).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name in ["loss.txt", "grid.txt", "dc.txt", "pulse.txt"]:
            (folder / name).unlink(missing_ok=True)
        deck = write_deck(folder)
        sparams.run_ngspice(deck, folder)
        frequency, transfer, loss, error = measure(folder)
    except MeasurementError as problem:
        print(f"channel bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"loss_1ghz_db = {loss:.3f}")
    print(f"pulse_error_pct = {error:.3f}")
    if arguments.plot:
        plot(arguments.plot, frequency, transfer, loss)
    return 0


if __name__ == "__main__":
    sys.exit(main())
