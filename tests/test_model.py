import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BINARY = ROOT / "build" / "model" / "check" / "Vmodel_check"
HAND = CASES / "model_params_hand.txt"

# hand case: 4e-4 S pull-up and 5e-4 S pull-down units, 20 ohm of channel,
# 100 ohm far end, far-end pulse 0.75 in UI 2 and 0.25 in UI 3, pad pulse in UI 0


@pytest.fixture(scope="module")
def model():
    done = subprocess.run(["make", "-C", str(ROOT / "model"), "check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return BINARY


def run(model, folder, *arguments, parameters=HAND):
    done = subprocess.run([str(model), f"+model_params={parameters}", *arguments], cwd=folder,
                          capture_output=True, text=True)
    return done


def figures(done):
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


def read_samples(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        rows[int(fields[0])] = [float(field) for field in fields[1:]]
    return rows


def test_thevenin_levels_and_far_end_by_hand(model, tmp_path):
    # an isolated 1 in bit 8 of the pattern reaches slot 16, after one idle byte
    done = run(model, tmp_path, "+code_up=40", "+code_down=50", "+words=8", "+pattern=100",
               "+model_samples=samples.txt")
    assert figures(done)["violations"] == 0
    rows = read_samples(tmp_path / "samples.txt")

    # a 0: side P pulls down through 50 x 5e-4 S (40 ohm), side N up through 40 x 4e-4 S (62.5 ohm)
    current = 1.8 / (40 + 62.5 + 20 + 100)
    far, pad_p, pad_n = rows[15][0:3]
    assert far == pytest.approx(-100 * current, abs=1e-8)
    assert pad_p == pytest.approx(40 * current, abs=1e-8)
    assert pad_n == pytest.approx(1.8 - 62.5 * current, abs=1e-8)

    # the 1 itself
    far, pad_p, pad_n = rows[16][0:3]
    assert far == pytest.approx(100 * current, abs=1e-8)
    assert pad_p == pytest.approx(1.8 - 62.5 * current, abs=1e-8)
    assert pad_n == pytest.approx(40 * current, abs=1e-8)

    # far end two and three UI later: 0.75 x level(n - 2) + 0.25 x level(n - 3)
    level = 100 * current
    assert rows[17][3] == pytest.approx(-level, abs=1e-8)
    assert rows[18][3] == pytest.approx(0.75 * level - 0.25 * level, abs=1e-8)
    assert rows[19][3] == pytest.approx(0.25 * level - 0.75 * level, abs=1e-8)
    assert rows[20][3] == pytest.approx(-level, abs=1e-8)

    # the pad follows in the same UI
    assert rows[16][4] == pytest.approx(1.8 - 62.5 * current, abs=1e-8)
    assert rows[17][4] == pytest.approx(40 * current, abs=1e-8)


def test_post_tap_level_by_hand(model, tmp_path):
    # the second of two 1s with 8 of 48 legs on the post tap
    done = run(model, tmp_path, "+code_up=48", "+code_down=48", "+post_legs=8", "+words=8",
               "+pattern=300", "+model_samples=samples.txt")
    assert figures(done)["violations"] == 0
    rows = read_samples(tmp_path / "samples.txt")
    # side P: 40 main legs pull up (0.016 S), 8 post legs pull down (0.004 S)
    # side N: 40 main legs pull down (0.02 S), 8 post legs pull up (0.0032 S)
    open_p, resistance_p = 1.8 * 0.016 / 0.02, 1 / 0.02
    open_n, resistance_n = 1.8 * 0.0032 / 0.0232, 1 / 0.0232
    current = (open_p - open_n) / (resistance_p + resistance_n + 20 + 100)
    assert rows[17][0] == pytest.approx(100 * current, abs=1e-8)
    assert rows[17][1] == pytest.approx(open_p - current * resistance_p, abs=1e-8)
    # the first 1 has every leg pulling up on side P, as without the tap
    first = 1.8 / (1 / 0.0192 + 1 / 0.024 + 20 + 100)
    assert rows[16][0] == pytest.approx(100 * first, abs=1e-8)


@pytest.mark.parametrize("arguments, above", [
    (["+code_up=40"], 0),                    # 40 x 2.5e-5 S against 1/800 S: node 0.8 V
    (["+code_up=60"], 1),                    # 60 x 2.5e-5 S: node 0.982 V
    (["+code_up=40", "+rzq_open"], 1),       # nothing pulls down
    (["+code_up=40", "+cal_null"], 0),       # both inputs on VDD/2, no offset
    (["+code_up=40", "+cal_null", "+cal_trim=1"], 1),
    (["+code_up=48", "+code_down=36", "+cal_branch"], 1),  # 48 x 2.5e-5 S against 36 x 3.125e-5 S: 0.931 V
    (["+code_up=48", "+code_down=40", "+cal_branch"], 0),  # against 40 x 3.125e-5 S: 0.882 V
])
def test_comparator_by_hand(model, tmp_path, arguments, above):
    done = run(model, tmp_path, "+words=6", *arguments)
    assert figures(done)["cal_above"] == above


@pytest.mark.parametrize("code_up, code_down, lowest, highest", [
    (48, 48, 1 / (48 * 5e-4), 1 / (48 * 4e-4)),   # pull-down the lower
    (60, 40, 1 / (60 * 4e-4), 1 / (40 * 5e-4)),   # pull-up the lower
])
def test_prbs31_through_the_hand_channel(model, tmp_path, code_up, code_down, lowest, highest):
    values = figures(run(model, tmp_path, "+words=400", "+prbs=1", "+post_legs=8",
                         f"+code_up={code_up}", f"+code_down={code_down}"))
    assert values["far_errors"] == 0
    assert 400 * 16 - 200 < values["far_bits"] <= 400 * 16
    assert values["violations"] == 0
    assert values["zout_lowest_ohm"] == pytest.approx(lowest, rel=1e-6)
    assert values["zout_highest_ohm"] == pytest.approx(highest, rel=1e-6)


@pytest.mark.parametrize("arguments, matched", [
    (["+phase=4"], True),               # phases 0 to 7 take bit 0 of the word
    (["+phase=12"], True),              # phases 8 to 15 take bit 1
    (["+phase=4", "+sense=1"], False),  # pad_n carries the complement
])
def test_scan_takes_the_documented_bit(model, tmp_path, arguments, matched):
    values = figures(run(model, tmp_path, "+words=200", "+prbs=1", *arguments))
    assert values["scan_checked"] > 190
    assert values["scan_matched"] == (values["scan_checked"] if matched else 0)


def test_checker_counts_errors_of_another_sequence(model, tmp_path):
    # a repeated pattern never locks, so no bits count
    values = figures(run(model, tmp_path, "+words=100", "+pattern=0123456789abcdef"))
    assert values["far_bits"] == 0


def test_assertion_on_too_many_post_legs(model, tmp_path):
    values = figures(run(model, tmp_path, "+words=4", "+post_legs=16", "+code_up=48", "+code_down=30"))
    assert values["violations"] > 0


@pytest.mark.parametrize("text", [
    "unknown_name 3\n",
    "sample pulse_far 0 x\n",
])
def test_garbled_parameters_stop_the_model(model, tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(HAND.read_text() + text)
    assert run(model, tmp_path, "+words=4", parameters=path).returncode != 0


def test_short_pulse_stops_the_model(model, tmp_path):
    path = tmp_path / "short.txt"
    lines = [line for line in HAND.read_text().splitlines() if not line.startswith("sample pulse_pad 63")]
    path.write_text("\n".join(lines) + "\n")
    assert run(model, tmp_path, "+words=4", parameters=path).returncode != 0


def test_missing_parameters_stop_the_model(model, tmp_path):
    assert run(model, tmp_path, "+words=4", parameters=tmp_path / "none.txt").returncode != 0


# training bench: the logic's bring-up on the typical parameters, then the lane pattern
TRAIN = ROOT / "build" / "model" / "train" / "Vtrain_bench"
TYPICAL = CASES / "model_params_typical.txt"


@pytest.fixture(scope="module")
def trainer():
    done = subprocess.run(["make", "-C", str(ROOT / "model"), "train"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return TRAIN


def read_wave(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return [[float(field) for field in row] for row in rows]


@pytest.mark.parametrize("step_word", [4, 6])
def test_training_steps_one_code_at_the_word_asked(trainer, tmp_path, step_word):
    done = subprocess.run([str(trainer), f"+model_params={TYPICAL}", "+model_wave=wave.txt",
                           f"+step_word={step_word}"], cwd=tmp_path, capture_output=True, text=True)
    values = figures(done)
    assert values["model_assertion_failures"] == 0
    assert 40 <= values["code_up"] <= 60 and 40 <= values["code_down"] <= 60
    # d = round(17 N / 64) of the smaller code
    assert values["post_legs"] == (17 * min(values["code_up"], values["code_down"]) + 32) // 64
    assert values["step_code"] in (0, 1) and abs(values["step_direction"]) == 1

    rows = read_wave(tmp_path / "wave.txt")
    bits = [int(row[7]) for row in rows[::16]]
    # PRBS7 from 0x7f, b[n] = b[n-7] xor b[n-6], after the lane logic's lead-in
    # of alternating ones and zeros
    sequence = [1] * 7
    for _ in range(64):
        sequence.append(sequence[-7] ^ sequence[-6])
    start = next(slot for slot in range(len(bits) - 64) if bits[slot:slot + 64] == sequence[7:])
    lead_in = bits[:start]
    assert len(lead_in) >= 16 and lead_in[-1] == 0
    assert all(lead_in[slot] != lead_in[slot + 1] for slot in range(len(lead_in) - 1))
    codes = [(row[4], row[5]) for row in rows[::16]]
    changed = [slot for slot in range(1, len(codes)) if codes[slot] != codes[slot - 1]]
    assert changed == [start + 16 * step_word]
    up, down = codes[changed[0]]
    moved = (up - values["code_up"], down - values["code_down"])
    assert moved == ((values["step_direction"], 0) if values["step_code"] == 0 else (0, values["step_direction"]))


def test_training_stops_without_parameters(trainer, tmp_path):
    done = subprocess.run([str(trainer), f"+model_params={tmp_path / 'none.txt'}"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
