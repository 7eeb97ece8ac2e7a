import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import deemphasis_map  # noqa: E402
import driver_sweep  # noqa: E402


def printed(level):
    return "\n".join(f"map_state {legs} {post} {level(legs, post)!r}" for legs, post in driver_sweep.map_states())


def linear(legs, post):
    return 0.5 * (legs - 2 * post) / legs


def test_linear_levels_bind_at_the_largest_d(tmp_path):
    table = deemphasis_map.rows(deemphasis_map.parse("noise line\n" + printed(linear)))
    assert len(table) == 21
    row = table[0]
    assert row["legs"] == 40 and row["last"] == 11
    assert row["largest_db"] == pytest.approx(20 * math.log10(40 / 18))
    assert row["step_at"] == 11 and row["largest_at"] == 11
    assert row["first_step_db"] == pytest.approx(20 * math.log10(40 / 38))
    assert deemphasis_map.write(table, tmp_path / "map.md", "test run")
    assert "sit at its largest d" in (tmp_path / "map.md").read_text()


@pytest.mark.parametrize("post", [3, 9])
def test_a_step_off_the_largest_d_is_found(tmp_path, post):
    def bent(legs, d):
        return linear(legs, d) * (0.9 if legs == 50 and d >= post else 1)
    table = deemphasis_map.rows(deemphasis_map.parse(printed(bent)))
    row = next(row for row in table if row["legs"] == 50)
    assert row["step_at"] == post
    assert not deemphasis_map.write(table, tmp_path / "map.md", "test run")
    assert "**off**" in (tmp_path / "map.md").read_text()


def test_garbled_missing_or_reordered_runs_fail():
    good = printed(linear).splitlines()
    with pytest.raises(deemphasis_map.MapError):
        deemphasis_map.parse("\n".join(good[:-1]))
    with pytest.raises(deemphasis_map.MapError):
        deemphasis_map.parse("\n".join([good[1], good[0]] + good[2:]))
    with pytest.raises(deemphasis_map.MapError):
        deemphasis_map.parse("\n".join(good[:5] + ["map_state 40 5 oops"] + good[6:]))
    with pytest.raises(deemphasis_map.MapError):
        deemphasis_map.parse("\n".join(good[:5] + ["map_state 40 5.5 0.4"] + good[6:]))
    with pytest.raises(deemphasis_map.MapError):
        deemphasis_map.parse("")
