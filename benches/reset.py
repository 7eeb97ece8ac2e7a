#!/usr/bin/env python3
"""Reset test of the slice logic in Icarus: outputs of corsift_logic left unknown."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
SOURCES = ["lane_pkg.sv", "prbs_gen.sv", "serial_16to8.sv", "tap_map.sv", "bringup_sequencer.sv",
           "impedance_cal.sv", "prbs_checker.sv", "scan_controller.sv", "register_block.sv",
           "corsift_logic.sv", "tb_corsift_reset.sv"]
OUTPUTS = 15
MINIMUM_CHECKS = 1000

UNKNOWN = re.compile(r"^unknown (\w+) at \d+ ps, [\w ,-]+$")
CHECKS = re.compile(r"^checks (\d+)$")
STATUS = re.compile(r"^status ([0-9a-f]{4})$")
COUNT = re.compile(r"^unknown_outputs (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


class BenchError(RuntimeError):
    pass


def parse(text):
    """Unknown output count and the names reported, from the testbench's lines."""
    names, checks, count, status = [], None, None, None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if match := UNKNOWN.match(line):
            names.append(match.group(1))
        elif match := CHECKS.match(line):
            checks = int(match.group(1))
        elif match := STATUS.match(line):
            status = int(match.group(1), 16)
        elif match := COUNT.match(line):
            count = int(match.group(1))
        else:
            raise BenchError(f"unparsed line: {line!r}")
    if checks is None or count is None or status is None:
        raise BenchError("testbench printed no check count, unknown count or status")
    if checks < MINIMUM_CHECKS:
        raise BenchError(f"only {checks} checks ran")
    if count != len(set(names)) or count > OUTPUTS:
        raise BenchError(f"unknown count {count} disagrees with the outputs named: {names}")
    return count, sorted(set(names)), status


def run(folder, sources):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    if "version 13." not in version:
        raise BenchError(f"{iverilog} is not Icarus Verilog 13")
    image = Path(folder) / "reset.vvp"
    built = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "tb_corsift_reset", "-o", str(image)]
                           + [str(source) for source in sources],
                           capture_output=True, text=True, timeout=300)
    if built.returncode != 0:
        raise BenchError("compile failed:\n" + built.stderr)
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=600)
    if ran.returncode != 0:
        raise BenchError("simulation failed:\n" + ran.stderr)
    return parse(ran.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the logic sources")
    arguments = parser.parse_args()
    sources = [arguments.rtl / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            print(f"missing source {source}", file=sys.stderr)
            return 1
    try:
        if os.environ.get("SIGNOFF_DIR"):
            count, names, status = run(os.environ["SIGNOFF_DIR"], sources)
        else:
            with tempfile.TemporaryDirectory() as folder:
                count, names, status = run(folder, sources)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"STATUS at the end: 0x{status:04x}")
    for name in names:
        print(f"unknown output: {name}")
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
