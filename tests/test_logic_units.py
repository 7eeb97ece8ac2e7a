"""Units of the slice logic in Icarus: tap map, PRBS checker and calibration vote."""

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import ideal_sides

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


def simulate(tmp_path, top, sources, parameters=(), plusargs=()):
    """Compile top with Icarus 13 and return its printed lines."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    assert "version 13." in version, f"{iverilog} is not Icarus Verilog 13"
    image = tmp_path / f"{top}.vvp"
    built = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", top, "-o", str(image)]
        + [f"-P{top}.{name}={value}" for name, value in parameters]
        + [str(RTL / name) for name in sources],
        capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr
    assert "warning" not in built.stderr.lower(), built.stderr
    ran = subprocess.run([vvp, "-n", str(image)] + list(plusargs),
                         capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return [line.strip() for line in ran.stdout.splitlines() if line.strip() and not FINISH.match(line)]


# tap map

def post_legs(code_up, code_down, fraction):
    """d = round(k N / 64) with N the smaller code, capped so that (up + down)/2 - 2d >= 18 and N - 2d >= 12."""
    legs = min(code_up, code_down)
    rounded = (fraction * legs + 32) // 64
    ceiling = min(max(code_up + code_down - 36, 0) // 4, max(legs - 12, 0) // 2)
    return min(rounded, ceiling)


def deemphasis_db(legs, post):
    from math import log10
    return 20 * log10(legs / (legs - 2 * post))


def test_reference_tap_map():
    assert post_legs(48, 48, 16) == 12
    assert post_legs(56, 48, 16) == post_legs(48, 56, 16) == 12
    assert post_legs(40, 40, 21) == 11            # 13.1 rounds to 13, capped at 11
    assert post_legs(64, 64, 63) == 23
    assert post_legs(17, 17, 63) == 0
    # Steps stay under 0.97 dB for every N of 36 or more. The cap reaches
    # 6 dB for every N of 36 or more but 37, where N - 2d is at least 19.
    for legs in range(36, 65):
        steps = sorted({post_legs(legs, legs, k) for k in range(64)})
        levels = [deemphasis_db(legs, post) for post in steps]
        assert max(b - a for a, b in zip(levels, levels[1:])) < 0.97
        if legs != 37:
            assert levels[-1] >= 6.0
    assert 5.78 < deemphasis_db(37, post_legs(37, 37, 63)) < 5.80
    # Unequal codes take the cap from their mean: 42 and 39 reach d = 11, not
    # the 10 of the smaller code alone, and codes far apart keep the smaller
    # code's main legs 12 above 2d.
    assert post_legs(42, 39, 63) == post_legs(39, 42, 63) == 11
    assert post_legs(43, 38, 63) == post_legs(38, 43, 63) == 11
    assert post_legs(64, 38, 63) == 13 and post_legs(38, 64, 63) == 13


def test_ideal_sides_keep_6_dB_and_fine_steps_at_unequal_codes():
    from math import log10
    for code_up in range(38, 65):
        for code_down in range(38, 65):
            steps = sorted({post_legs(code_up, code_down, k) for k in range(64)})
            levels = [20 * log10(ideal_sides.level(code_up, code_down, 0) / ideal_sides.level(code_up, code_down, post))
                      for post in steps]
            assert levels[-1] >= 6.1, (code_up, code_down)
            assert max(b - a for a, b in zip(levels, levels[1:])) < 0.96, (code_up, code_down)


@pytest.fixture(scope="module")
def tap_map_lines(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("tap_map"), "tb_tap_map",
                    ["lane_pkg.sv", "tap_map.sv", "tb_tap_map.sv"])


def test_tap_map_against_reference(tap_map_lines):
    table = {}
    for line in tap_map_lines:
        fields = line.split()
        assert fields[0] == "map" and len(fields) == 5, line
        code_up, code_down, fraction, legs = map(int, fields[1:])
        table[code_up, code_down, fraction] = legs
    assert len(table) == 65 * 65 * 64
    misses = [(key, value) for key, value in table.items()
              if 36 <= min(key[:2]) and value != post_legs(*key)]
    assert not misses, misses[:10]
    # below 36 too, and the smaller code in both orders
    assert all(value == post_legs(*key) for key, value in table.items())
    assert table[56, 40, 32] == table[40, 56, 32] == 14
    assert table[42, 39, 63] == table[39, 42, 63] == 11
    assert table[48, 48, 16] == 12 and table[48, 48, 17] == 13


# PRBS checker

def prbs(order, tap, count, seed=None):
    history = list(seed) if seed else [1] * order
    bits = []
    for _ in range(count):
        bit = history[-tap] ^ history[-order]
        bits.append(bit)
        history = history[1:] + [bit]
    return bits


def decimated(order, tap, words, phase):
    """Bit 16 w + phase of the transmitted stream, one a word."""
    stream = prbs(order, tap, 16 * words + 16)
    return [stream[16 * word + phase] for word in range(words)]


def test_decimated_prbs_keeps_its_recurrence():
    bits = decimated(7, 6, 400, 5)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))
    bits = decimated(31, 28, 200, 11)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, 200))
    # the wrong recurrence fails on the same stream
    assert not all(bits[n] == bits[n - 3] ^ bits[n - 31] for n in range(31, 200))


def run_checker(tmp_path, source, rows, lost=False):
    """Locked and error count after each word; rows are (run, live, bit) or (run, live, clear, bit).

    With lost set, each word's sticky lost-lock bit is returned between the two.
    """
    stream = tmp_path / "stream.txt"
    rows = [row if len(row) == 4 else (row[0], row[1], 0, row[2]) for row in rows]
    stream.write_text("".join(" ".join(map(str, row)) + "\n" for row in rows))
    lines = simulate(tmp_path, "tb_prbs_checker", ["lane_pkg.sv", "prbs_checker.sv", "tb_prbs_checker.sv"],
                     parameters=[("SOURCE", source)], plusargs=[f"+stream={stream}"])
    result = []
    for line in lines:
        fields = line.split()
        assert fields[0] == "word" and len(fields) == 5, line
        locked, sticky, errors = int(fields[2]), int(fields[3]), int(fields[4])
        result.append((locked, sticky, errors) if lost else (locked, errors))
    assert len(result) == len(rows)
    return result


@pytest.mark.parametrize("source, order, tap, planted", [
    (0, 7, 6, [200, 201, 350, 500]),
    (1, 31, 28, [300, 420, 421, 422, 700]),
], ids=["prbs7", "prbs31"])
def test_checker_locks_and_counts_planted_errors(tmp_path, source, order, tap, planted):
    words = 900
    bits = decimated(order, tap, words, 3)
    for index in planted:
        bits[index] ^= 1
    result = run_checker(tmp_path, source, [(1, 1, bit) for bit in bits])
    first_lock = next(index for index, (locked, _) in enumerate(result) if locked)
    assert order + 60 <= first_lock <= order + 70
    assert all(locked for locked, _ in result[first_lock:])
    assert result[-1][1] == len(planted)
    # each error counted once, on its own word
    counts = [errors for _, errors in result]
    for index in planted:
        assert counts[index] == counts[index - 1] + 1


def test_checker_holds_through_a_scan_with_its_reference_stepping(tmp_path):
    words = 700
    bits = decimated(7, 6, words, 9)
    bits[150] ^= 1
    rows = [(1, 1, bit) for bit in bits]
    # sampler away from the centre: decisions are garbage and must not count,
    # drop the lock or set the lost bit
    generator = random.Random(7)
    for index in range(300, 400):
        rows[index] = (1, 0, generator.randint(0, 1))
    result = run_checker(tmp_path, 0, rows, lost=True)
    assert result[299] == (1, 0, 1)
    assert all(row == (1, 0, 1) for row in result[300:400])
    # the reference kept stepping, so the stream picks up with no error
    assert all(row == (1, 0, 1) for row in result[400:])


def test_checker_frozen_reference_would_slip(tmp_path):
    # the same scan with the decisions of the frozen words missing from the
    # stream: a reference that stepped sees a slip, loses the lock and keeps
    # counting
    bits = decimated(7, 6, 700, 9)
    rows = [(1, 1, bit) for bit in bits[:300]] + [(1, 0, 0)] * 100 + [(1, 1, bit) for bit in bits[300:600]]
    result = run_checker(tmp_path, 0, rows, lost=True)
    assert result[399] == (1, 0, 0)
    assert result[-1][1] == 1 and result[-1][2] >= 16


def test_checker_starts_over_when_run_drops(tmp_path):
    bits = decimated(7, 6, 700, 4)
    generator = random.Random(5)
    rows = [(1, 1, bit) for bit in bits]
    for index in range(300, 400):
        rows[index] = (0, 0, generator.randint(0, 1))
    result = run_checker(tmp_path, 0, rows, lost=True)
    assert result[299] == (1, 0, 0)
    assert all(row == (0, 0, 0) for row in result[300:400])
    relock = next(index for index in range(400, 700) if result[index][0])
    assert 400 + 7 + 60 <= relock <= 400 + 7 + 70
    assert result[-1] == (1, 0, 0)


@pytest.mark.parametrize("link, low, high", [
    ("stuck_low", 0.95, 1.0), ("stuck_high", 0.95, 1.0), ("random", 0.42, 0.58),
])
def test_checker_counts_on_a_dead_link(tmp_path, link, low, high):
    # Locked on good data, then the link dies at word 300. Every word after
    # the lock drops counts on a stuck link, and about half on random bits.
    bits = decimated(7, 6, 300, 2)
    generator = random.Random(11)
    dead = {"stuck_low": lambda: 0, "stuck_high": lambda: 1, "random": lambda: generator.randint(0, 1)}[link]
    rows = [(1, 1, bit) for bit in bits] + [(1, 1, dead()) for _ in range(1700)]
    result = run_checker(tmp_path, 0, rows, lost=True)
    assert result[299] == (1, 0, 0)
    dropped = next(index for index in range(300, 2000) if not result[index][0])
    assert dropped < 300 + 2 * 64
    assert all(sticky for _, sticky, _ in result[dropped:])
    assert not any(locked for locked, _, _ in result[dropped:])
    counted = result[-1][2] - result[dropped][2]
    assert low * (1999 - dropped) <= counted <= high * (1999 - dropped)


def test_checker_lost_bit_cleared_by_a_write(tmp_path):
    bits = decimated(7, 6, 900, 6)
    generator = random.Random(13)
    rows = [(1, 1, 0, bit) for bit in bits[:300]]
    rows += [(1, 1, 0, generator.randint(0, 1)) for _ in range(200)]
    rows += [(1, 1, 0, bit) for bit in bits[500:700]]
    rows += [(1, 1, 1, bits[700])] + [(1, 1, 0, bit) for bit in bits[701:]]
    result = run_checker(tmp_path, 0, rows, lost=True)
    assert result[499][1] == 1 and result[499][2] > 50
    # relocked on good data, still sticky until the write
    assert result[699][0] == 1 and result[699][1] == 1
    assert result[700] == (1, 0, 0)
    assert result[-1] == (1, 0, 0)


def test_checker_never_locks_on_a_stuck_input_before_its_first_lock(tmp_path):
    for bit in (0, 1):
        result = run_checker(tmp_path, 0, [(1, 1, bit)] * 400, lost=True)
        assert result[-1] == (0, 0, 0)
    result = run_checker(tmp_path, 1, [(1, 1, 0)] * 400, lost=True)
    assert result[-1] == (0, 0, 0)


def test_checker_finds_no_lock_on_a_wrong_sequence(tmp_path):
    # the reciprocal polynomial and random bits never lock a PRBS7 checker
    generator = random.Random(3)
    rows = [(1, 1, bit) for bit in prbs(7, 1, 300)] + [(1, 1, generator.randint(0, 1)) for _ in range(300)]
    result = run_checker(tmp_path, 0, rows)
    assert not any(locked for locked, _ in result)
    assert result[-1][1] == 0


def test_checker_drops_lock_on_a_slip(tmp_path):
    bits = decimated(7, 6, 600, 0)
    slipped = bits[:300] + decimated(7, 6, 600, 8)[300:]
    result = run_checker(tmp_path, 0, [(1, 1, bit) for bit in slipped], lost=True)
    assert result[299][:2] == (1, 0)
    assert not all(locked for locked, _, _ in result[300:420])
    assert result[-1][:2] == (1, 1)


# calibration vote

def run_calibration(tmp_path, **parameters):
    lines = simulate(tmp_path, "tb_impedance_cal", ["lane_pkg.sv", "impedance_cal.sv", "tb_impedance_cal.sv"],
                     parameters=sorted(parameters.items()))
    steps, moves, end = [], [], None
    for line in lines:
        fields = line.split()
        if fields[0] == "step":
            steps.append((int(fields[1]), fields[2], int(fields[4]), int(fields[6]), int(fields[8])))
        elif fields[0] == "move":
            moves.append((int(fields[1]), int(fields[3]), int(fields[5]), int(fields[7])))
        elif fields[0] == "end":
            end = dict(zip(fields[1::2], map(int, fields[2::2])))
        elif fields[0] != "write":
            raise ValueError(f"unparsed line: {line!r}")
    assert end is not None
    return steps, moves, end


def test_bringup_null_and_search(tmp_path):
    steps, _, _ = run_calibration(tmp_path, OFFSET=-7, BALANCE_UP=50, BALANCE_DOWN=38, ABOVE_UP=8)
    assert steps[0] == (1, "done", 8, 0, 0)        # first trim with -7 + t > 0
    assert steps[1][1:] == ("done", 8, 50, 0) or steps[1][1:] == ("done", 8, 51, 0)
    assert steps[2][4] in (37, 38)


@pytest.mark.parametrize("above, moves_expected, direction", [
    (12, 16, -1), (11, 0, 0), (4, 16, 1), (5, 0, 0),
])
def test_vote_needs_12_of_16(tmp_path, above, moves_expected, direction):
    steps, moves, end = run_calibration(tmp_path, ABOVE_UP=above)
    base = steps[1][3]
    assert len(moves) == moves_expected
    assert all(down == steps[2][4] for _, _, down, _ in moves)
    if moves_expected:
        # one unit a move, one way, frozen at 16 units from the bring-up code
        ups = [up for _, up, _, _ in moves]
        assert ups == [base + direction * (step + 1) for step in range(16)]
        assert [frozen for *_, frozen in moves] == [0] * 15 + [1]
        assert end["frozen"] == 1 and end["up"] == base + 16 * direction


def test_sixteen_moves_one_way_freeze_inside_the_window(tmp_path):
    steps, moves, end = run_calibration(tmp_path, ABOVE_UP=4, SWITCH_MOVES=3, ABOVE_LATER=12)
    base = steps[1][3]
    assert [up for _, up, _, _ in moves[:3]] == [base + 1, base + 2, base + 3]
    assert len(moves) == 19 and end["frozen"] == 1
    assert end["up"] == base + 3 - 16


def test_retrain_restarts_the_loop_on_its_new_codes(tmp_path):
    # The loop drifts 11 codes up, a second bring-up with the background
    # bit on takes code 54, and the drift goes on for 7 more moves. A run
    # carried over from before the retrain froze the loop at 59.
    steps, moves, end = run_calibration(tmp_path, BALANCE_UP=43, ABOVE_UP=4, RETRAIN_MOVES=11,
                                        BALANCE_UP_RETRAIN=54, SWITCH_MOVES=18, ABOVE_LATER=8)
    assert [step[0] for step in steps] == [1, 2, 3, 1, 2, 3]
    assert steps[1][3] == 43 and steps[4][3] == 54
    ups = [up for _, up, _, _ in moves]
    assert ups == list(range(44, 55)) + list(range(55, 62))
    assert not any(frozen for *_, frozen in moves)
    assert end["frozen"] == 0 and end["up"] == 61


def test_code_write_stops_the_loop(tmp_path):
    steps, moves, end = run_calibration(tmp_path, ABOVE_UP=12, WRITE_WORD=100)
    assert end["stopped"] == 1 and end["up"] == 40 and end["frozen"] == 0
    assert all(word < 100 for word, *_ in moves)


def test_checker_count_saturates(tmp_path):
    # One error in five stays under the loss threshold, so the count runs on
    # past 65535 errors and must stop there.
    lines = simulate(tmp_path, "tb_prbs_checker", ["lane_pkg.sv", "prbs_checker.sv", "tb_prbs_checker.sv"],
                     plusargs=["+flip_every=5", "+words=330000"])
    assert lines == ["word 330000 1 0 65535"]
    lines = simulate(tmp_path, "tb_prbs_checker", ["lane_pkg.sv", "prbs_checker.sv", "tb_prbs_checker.sv"],
                     plusargs=["+flip_every=5", "+words=20000"])
    assert lines == [f"word 20000 1 0 {len(range(205, 20000, 5))}"]
