"""Lane logic in Icarus against a bit-serial reference of the PRBS polynomials."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ["lane_pkg.sv", "prbs_gen.sv", "serial_16to8.sv", "lane_logic.sv", "tb_lane_logic.sv"]

# lead-in bytes between reset release and the first generated word, sent
# bit 0 first as alternating ones and zeros
PREAMBLE_BYTES = 4
LEAD_IN = [1, 0] * 4
BYTES = 300
FIXED_WORD = 0x35CA

LINE = re.compile(r"^byte (\d+) ([0-9a-f]{2}) ([0-9a-f]{2})$")
RESET = re.compile(r"^reset ([0-9a-f]{2}) ([0-9a-f]{2})$")
UNKNOWNS = re.compile(r"^unknowns (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


def prbs(order, tap, count):
    """Bits of 1 + x^tap + x^order from an all-ones register, b[n] = b[n-tap] ^ b[n-order]."""
    history = [1] * order
    bits = []
    for _ in range(count):
        bit = history[-tap] ^ history[-order]
        bits.append(bit)
        history = history[1:] + [bit]
    return bits


def parse(text):
    """Main and post bit streams, bit 0 of each byte first, and the unknown count.

    The bytes held in reset, when printed, are returned ahead of the streams.
    """
    main, post, unknowns, held = [], [], None, None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        match = RESET.match(line)
        if match and held is None and not main:
            held = (int(match.group(1), 16), int(match.group(2), 16))
            continue
        match = LINE.match(line)
        if match:
            if int(match.group(1)) != len(main) // 8:
                raise ValueError(f"byte out of order: {line}")
            for field, stream in ((2, main), (3, post)):
                value = int(match.group(field), 16)
                stream.extend((value >> bit) & 1 for bit in range(8))
            continue
        match = UNKNOWNS.match(line)
        if match:
            unknowns = int(match.group(1))
            continue
        raise ValueError(f"unparsed line: {line!r}")
    if not main or unknowns is None:
        raise ValueError("testbench printed no bytes or no unknown count")
    return (main, post, unknowns) if held is None else (held, main, post, unknowns)


def run_bench(tmp_path, source):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    assert "version 13." in version, f"{iverilog} is not Icarus Verilog 13"

    image = tmp_path / f"tb_{source}.vvp"
    compile_run = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "tb_lane_logic",
         f"-Ptb_lane_logic.SOURCE={source}", f"-Ptb_lane_logic.BYTES={BYTES}",
         f"-Ptb_lane_logic.FIXED_WORD={FIXED_WORD}",
         "-o", str(image)] + [str(RTL / name) for name in SOURCES],
        capture_output=True, text=True, timeout=120)
    assert compile_run.returncode == 0, compile_run.stderr
    assert "warning" not in compile_run.stderr.lower(), compile_run.stderr

    sim_run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert sim_run.returncode == 0, sim_run.stderr
    parsed = parse(sim_run.stdout)
    assert len(parsed) == 4, "testbench printed no bytes held in reset"
    held, main, post, unknowns = parsed
    assert held == (0x55, 0xAA), f"bytes in reset {held[0]:02x} {held[1]:02x}, not the lead-in"
    return main, post, unknowns


def expected_main(payload):
    return LEAD_IN * PREAMBLE_BYTES + payload[: 8 * (BYTES - PREAMBLE_BYTES)]


def test_reference_prbs7():
    bits = prbs(7, 6, 254)
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_reference_prbs31():
    bits = prbs(31, 28, 4000)
    assert bits[:28] == [0] * 28 and bits[28:31] == [1, 1, 1]

    # same polynomial as a shift register, bit 30 the oldest
    state, register_bits = (1 << 31) - 1, []
    for _ in range(4000):
        feedback = ((state >> 30) ^ (state >> 27)) & 1
        register_bits.append(feedback)
        state = ((state << 1) | feedback) & ((1 << 31) - 1)
    assert bits == register_bits


@pytest.mark.parametrize("source, payload", [
    (0, prbs(7, 6, 8 * BYTES)),
    (1, prbs(31, 28, 8 * BYTES)),
    (2, [(FIXED_WORD >> (n % 16)) & 1 for n in range(8 * BYTES)]),
], ids=["prbs7", "prbs31", "fixed"])
def test_main_and_post(tmp_path, source, payload):
    main, post, unknowns = run_bench(tmp_path, source)
    assert unknowns == 0
    assert len(main) == 8 * BYTES
    assert main == expected_main(payload)
    assert post == [0] + main[:-1]


def test_lead_in_is_balanced_and_hands_over_on_time(tmp_path):
    main, post, _ = run_bench(tmp_path, 0)
    lead_in = main[:8 * PREAMBLE_BYTES]
    assert sum(lead_in) == len(lead_in) // 2
    assert all(lead_in[k] != lead_in[k + 1] for k in range(len(lead_in) - 1))

    # the first generated byte follows the lead-in at once, neither a byte early nor late
    payload = prbs(7, 6, 8 * BYTES)
    for shift in (-1, 1):
        start = 8 * (PREAMBLE_BYTES + shift)
        assert main[start:start + 64] != payload[:64]
    assert main[8 * PREAMBLE_BYTES:8 * PREAMBLE_BYTES + 64] == payload[:64]


def test_prbs7_catches_wrong_polynomial_and_order(tmp_path):
    main, _, _ = run_bench(tmp_path, 0)
    reciprocal = prbs(7, 1, 8 * BYTES)
    inverted = [1 - bit for bit in prbs(7, 6, 8 * BYTES)]
    for wrong in (reciprocal, inverted):
        assert main != expected_main(wrong)
    reversed_bytes = []
    for start in range(0, len(main), 8):
        reversed_bytes.extend(main[start:start + 8][::-1])
    assert reversed_bytes != main


def test_parse_rejects_garbled_and_empty():
    with pytest.raises(ValueError):
        parse("byte 0 00 00\nbyte 0 zz 00\nunknowns 0\n")
    with pytest.raises(ValueError):
        parse("byte 1 00 00\nunknowns 0\n")
    with pytest.raises(ValueError):
        parse("byte 0 00 00\n")
    with pytest.raises(ValueError):
        parse("")
    with pytest.raises(ValueError):
        parse("byte 0 00 00\nreset 55 aa\nunknowns 0\n")
    assert parse("byte 0 01 80\nunknowns 0\n") == ([1, 0, 0, 0, 0, 0, 0, 0], [0] * 7 + [1], 0)
    assert parse("reset 55 aa\nbyte 0 01 80\nunknowns 0\n") == ((0x55, 0xAA), [1] + [0] * 7, [0] * 7 + [1], 0)
