import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("replica_codes", ROOT / "benches" / "replica_codes.py")
replica_codes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(replica_codes)


# thermometer
def test_thermometer_sets_low_bits():
    bits = replica_codes.thermometer(3)
    assert len(bits) == 64
    assert bits[:4] == [1, 1, 1, 0]
    assert sum(bits) == 3


def test_thermometer_ends():
    assert sum(replica_codes.thermometer(0)) == 0
    assert replica_codes.thermometer(64) == [1] * 64


@pytest.mark.parametrize("code", [-1, 65])
def test_thermometer_out_of_range(code):
    with pytest.raises(ValueError):
        replica_codes.thermometer(code)


def test_thermometer_rejects_fraction():
    with pytest.raises(TypeError):
        replica_codes.thermometer(2.5)


# nearest code
def test_nearest_code_known_balance():
    # 64 units of 16 x 2.4 kohm against 800 ohm cross VDD/2 at 48
    points = [(n, 1.8 * n / (n + 48)) for n in range(65)]
    assert replica_codes.nearest_code(points, 0.9) == 48


def test_nearest_code_either_order():
    points = [(10, 0.70), (11, 0.88), (12, 0.95)]
    assert replica_codes.nearest_code(points, 0.9) == 11
    assert replica_codes.nearest_code(list(reversed(points)), 0.9) == 11
    falling = [(10, 0.95), (11, 0.91), (12, 0.70)]
    assert replica_codes.nearest_code(falling, 0.9) == 11
    assert replica_codes.nearest_code(list(reversed(falling)), 0.9) == 11


def test_nearest_code_tie_goes_low():
    assert replica_codes.nearest_code([(5, 1.0), (4, 0.0)], 0.5) == 4


def test_nearest_code_empty_or_repeated():
    with pytest.raises(ValueError):
        replica_codes.nearest_code([], 0.9)
    with pytest.raises(ValueError):
        replica_codes.nearest_code([(3, 0.8), (3, 0.9)], 0.9)


# sweep files
def test_parse_sweep_reads_rows():
    rows = replica_codes.parse_sweep(CASES / "replica_sweep.txt", expected_codes=range(5))
    assert rows[2] == (2, 0.85, 0.9)
    difference = [(code, x - half) for code, x, half in rows]
    assert replica_codes.nearest_code(difference, 0.0) == 2


def test_parse_sweep_wants_every_code():
    with pytest.raises(ValueError):
        replica_codes.parse_sweep(CASES / "replica_sweep.txt")


@pytest.mark.parametrize("name", ["replica_sweep_garbled.txt", "replica_sweep_short_row.txt"])
def test_parse_sweep_garbled(name):
    with pytest.raises(ValueError):
        replica_codes.parse_sweep(CASES / name, expected_codes=range(3))


def test_parse_sweep_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        replica_codes.parse_sweep(tmp_path / "none.txt")


# ngspice logs
def test_check_log_error_line():
    with pytest.raises(RuntimeError):
        replica_codes.check_log("No. of Data Rows : 65\nError: measure x failed\n")


def test_check_log_no_analysis():
    with pytest.raises(RuntimeError):
        replica_codes.check_log("Circuit: replica code search\n")


def test_check_log_clean():
    replica_codes.check_log("Circuit: replica code search\nNo. of Data Rows : 65\n")


def test_missing_tool_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    status = replica_codes.main(["--header", str(header), "--netlist", str(header),
                                 "--run-dir", str(tmp_path / "run"),
                                 "--ngspice", str(tmp_path / "no_ngspice")])
    assert status != 0


def test_missing_header_fails(tmp_path):
    status = replica_codes.main(["--header", str(tmp_path / "none.spice"),
                                 "--netlist", str(tmp_path / "none.spice"),
                                 "--run-dir", str(tmp_path / "run")])
    assert status != 0
