import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import driver_sweep  # noqa: E402


def test_every_code_of_the_tap_map_once():
    order = driver_sweep.states()
    allowed = {(legs, post) for legs in range(40, 61) for post in range(64) if legs - 2 * post >= 18}
    assert len(order) == 352
    assert set(order) == allowed
    assert len(set(order)) == len(order)


def test_each_step_moves_one_leg():
    order = driver_sweep.states()
    for (legs, post), (next_legs, next_post) in zip(order, order[1:]):
        assert abs(next_legs - legs) + abs(next_post - post) == 1


def test_committed_sources_are_current(tmp_path):
    fresh = tmp_path / "driver_sweep.spice"
    sys.argv = ["driver_sweep.py", str(fresh)]
    driver_sweep.main()
    assert fresh.read_text() == (ROOT / "benches" / "driver_sweep.spice").read_text()


def test_steps_rebuild_every_state_in_its_slot():
    order = driver_sweep.states()
    for column in (0, 1):
        changes = driver_sweep.steps(column)
        assert all(size in (-1, 1) for _, size in changes)
        for index, state in enumerate(order):
            settled = driver_sweep.FIRST + index * driver_sweep.HOLD - 1e-12
            code = order[0][column] + sum(size for start, size in changes if start + driver_sweep.RAMP <= settled)
            assert code == state[column]
