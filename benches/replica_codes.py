#!/usr/bin/env python3
"""Find the calibration codes on the transistor replica."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNITS = 64
SCALE = 16
RZQ_OHM = 50 * SCALE
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def thermometer(code, width=UNITS):
    """Bit i of the result is 1 when i < code, bit 0 first."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code must be an integer, got {code!r}")
    if not 0 <= code <= width:
        raise ValueError(f"code {code} outside 0..{width}")
    return [1 if bit < code else 0 for bit in range(width)]


def nearest_code(points, target):
    """Code whose voltage lies nearest target; a tie goes to the lower code."""
    points = list(points)
    if not points:
        raise ValueError("no sweep points to choose from")
    codes = [code for code, _ in points]
    if len(set(codes)) != len(codes):
        raise ValueError("sweep holds a code twice")
    return min(points, key=lambda point: (abs(point[1] - target), point[0]))[0]


def parse_sweep(path, expected_codes=range(UNITS + 1)):
    """Read a wrdata file of code, v(x) and v(half) into (code, x, half) rows."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0].split()
    if len(header) != 3 or header[1:] != ["v(x)", "v(half)"]:
        raise ValueError(f"{path}: unexpected header {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns, got {line!r}")
        try:
            sweep, x, half = (float(field) for field in fields)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        code = round(sweep)
        if abs(sweep - code) > 1e-6:
            raise ValueError(f"{path}:{number}: sweep value {sweep} is not a code")
        rows.append((code, x, half))
    codes = [row[0] for row in rows]
    if codes != list(expected_codes):
        raise ValueError(f"{path}: codes {codes[:3]}... do not cover {expected_codes}")
    return rows


def check_log(text):
    """Raise on any ngspice error line or a run that did not finish."""
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if errors:
        raise RuntimeError("ngspice reported: " + errors[0].strip())
    if "No. of Data Rows" not in text:
        raise RuntimeError("ngspice finished no analysis")


def search_deck(header, netlist, data_file, sel, up_code=None, down_code=None):
    """Deck sweeping the up code (sel = 0) or the down code (sel = 1)."""
    lines = [
        f"replica code search, sel = {sel}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'replica.spice'}",
        "",
        "* The supply node must not be named vdd, because ngspice takes a node",
        "* named like a parameter as that parameter on a line of over 100 nodes.",
        "vsupply supply 0 {vdd}",
        f"rzq rzq 0 {RZQ_OHM}",
        "vsel sel 0 " + ("{vdd}" if sel else "0"),
        "vcode code 0 0",
    ]
    for bit in range(UNITS):
        up = f"v(code) > {bit}.5" if up_code is None else str(int(bit < up_code))
        down = f"v(code) > {bit}.5" if down_code is None else str(int(bit < down_code))
        lines.append(f"bup{bit} up[{bit}] 0 v = ({up}) ? {{vdd}} : 0")
        lines.append(f"bdown{bit} down[{bit}] 0 v = ({down}) ? {{vdd}} : 0")
    ports = [f"up[{bit}]" for bit in reversed(range(UNITS))]
    ports += [f"down[{bit}]" for bit in reversed(range(UNITS))]
    ports += ["rzq", "sel", "x", "half", "supply", "0"]
    lines.append("xreplica " + " ".join(ports) + " replica")
    lines += [
        "",
        "* The switches of the units left off float between their neighbours. A",
        "* 1e12 ohm shunt on every node lets each operating point converge without",
        "* gmin stepping, and moves x by well under a microvolt.",
        ".option rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        f"dc vcode 0 {UNITS} 1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} v(x) v(half)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_search(name, deck_text, run_dir, ngspice="ngspice"):
    run_dir = Path(run_dir)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    data = run_dir / f"{name}.txt"
    data.unlink(missing_ok=True)
    deck.write_text(deck_text)
    init = run_dir / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=run_dir,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}, see {log}")
    check_log(log.read_text())
    return parse_sweep(data)


def find_codes(header, netlist, run_dir, ngspice="ngspice"):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(path)

    up_rows = run_search("up_search", search_deck(header, netlist, "up_search.txt", 0),
                         run_dir, ngspice)
    code_up = nearest_code([(code, x - half) for code, x, half in up_rows], 0.0)

    down_deck = search_deck(header, netlist, "down_search.txt", 1, up_code=code_up)
    down_rows = run_search("down_search", down_deck, run_dir, ngspice)
    code_down = nearest_code([(code, x - half) for code, x, half in down_rows], 0.0)

    _, x_up, half = up_rows[code_up]
    _, x_down, _ = down_rows[code_down]
    return {"code_up": code_up, "code_down": code_down,
            "x_up_v": x_up, "x_down_v": x_down, "half_v": half}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True,
                        help="SPICE header with models, .temp and .param vdd")
    parser.add_argument("--netlist", required=True, help="netlist of the leaf cells")
    parser.add_argument("--run-dir", required=True, help="folder for decks and logs")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        figures = find_codes(args.header, args.netlist, args.run_dir, args.ngspice)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"replica_codes: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
