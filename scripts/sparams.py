"""Channel measurements from ngspice output: S-parameters and pulse responses."""

import os
import subprocess
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


# ngspice

def run_ngspice(deck, folder):
    """Run one deck in batch mode with one thread; raise if it fails or complains."""
    folder = Path(folder).resolve()
    deck = Path(deck).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = folder / (deck.stem + ".log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on the PATH") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            raise MeasurementError(f"ngspice reported '{line.strip()}', see {log}")
    return log


def read_wrdata(path, names, complex_values):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale column and a dict of vectors, complex for an AC plot.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing ngspice output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"no data in {path}")
    header = [name.lower() for name in lines[0]]
    width = 1 + len(names) * (2 if complex_values else 1)
    expected = [header[0]]
    for name in names:
        expected += [name.lower()] * (2 if complex_values else 1)
    if header != expected:
        raise MeasurementError(f"{path} has columns {header}, expected {expected}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    vectors = {}
    for index, name in enumerate(names):
        if complex_values:
            vectors[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            vectors[name] = data[:, 1 + index]
    return data[:, 0], vectors


# mixed-mode transfer

def sdd21(v_p, v_n, source_diff):
    """Sdd21 of a pair driven differentially from 50 ohm a side into 50 ohm a side.

    source_diff is the differential open-circuit voltage of the source, so a
    matched through line gives exactly 1.
    """
    return 2.0 * (np.asarray(v_p) - np.asarray(v_n)) / source_diff


def loss_db(frequency, transfer, at):
    """Insertion loss in positive dB at one frequency, interpolated on log f."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise MeasurementError("frequencies must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    magnitude = -20.0 * np.log10(np.abs(transfer))
    return float(np.interp(np.log(at), np.log(frequency), magnitude))


# pulse responses

def frequency_grid(points, step):
    """Frequencies of a real FFT of `points` samples at `step` seconds."""
    return np.arange(points // 2 + 1) / (points * step)


def trapezoid_spectrum(frequency, width, edge, start, amplitude=1.0):
    """Fourier transform of a trapezoid pulse with linear edges.

    width is taken between the 50% points, edge is the full 0 to 100% ramp,
    and start is the time of the first 50% point.
    """
    frequency = np.asarray(frequency, dtype=float)
    centre = start + width / 2.0
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def trapezoid(time, width, edge, start, amplitude=1.0):
    """The same trapezoid in time."""
    time = np.asarray(time, dtype=float)
    rise = np.clip((time - start + edge / 2.0) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width + edge / 2.0) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


def response_from_spectrum(frequency, transfer, spectrum, points, step):
    """Time response of `transfer` to an input of the given spectrum, by inverse FFT.

    The transfer must sit on the FFT grid from 0 Hz up. Above the last point
    it is taken as zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    grid = frequency_grid(points, step)
    count = len(frequency)
    if count < 2 or count > len(grid):
        raise MeasurementError(f"{count} frequencies do not fit a {points}-point grid")
    if not np.allclose(frequency, grid[:count], rtol=1e-7, atol=1e-3 * grid[1]):
        raise MeasurementError("transfer is not on the FFT grid")
    product = np.zeros(len(grid), dtype=complex)
    product[:count] = np.asarray(transfer) * np.asarray(spectrum)
    product[0] = product[0].real
    time = np.arange(points) * step
    return time, np.fft.irfft(product, n=points) / step


def pulse_error_pct(time, measured, reference_time, reference):
    """Largest difference between two pulse responses, in percent of the reference peak."""
    reference_time = np.asarray(reference_time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    time = np.asarray(time, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if len(time) < 2 or len(time) != len(measured) or len(reference_time) != len(reference):
        raise MeasurementError("pulse responses are empty or of unequal length")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time must rise")
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise MeasurementError("reference pulse response is zero")
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    if np.count_nonzero(inside) < 0.9 * len(reference_time):
        raise MeasurementError("measured response does not cover the reference")
    resampled = np.interp(reference_time[inside], time, measured)
    return float(100.0 * np.max(np.abs(resampled - reference[inside])) / peak)
