import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import driver_sweep  # noqa: E402


def test_map_holds_every_code_of_the_tap_map_once():
    order = driver_sweep.map_states()
    allowed = {(legs, post) for legs in range(40, 61) for post in range(64) if legs - 2 * post >= 18}
    assert len(order) == 352
    assert set(order) == allowed
    assert len(set(order)) == len(order)


def test_each_map_step_moves_one_leg():
    order = driver_sweep.map_states()
    for (legs, post), (next_legs, next_post) in zip(order, order[1:]):
        assert abs(next_legs - legs) + abs(next_post - post) == 1


def test_cut_keeps_zero_and_the_two_largest_d_of_each_n():
    order = driver_sweep.states()
    assert len(order) == 84
    for legs in range(40, 61):
        last = (legs - 18) // 2
        assert sorted(set(post for n, post in order if n == legs)) == [0, last - 1, last]
    assert order[:5] == [(40, 0), (40, 10), (40, 10), (40, 11), (41, 11)]
    for (legs, post), (next_legs, next_post) in zip(order, order[1:]):
        assert next_legs - legs in (0, 1)
        # a jump of more than one leg lands on a state held for two slots
        if abs(next_post - post) > 1:
            landing = order.index((next_legs, next_post))
            assert order[landing + 1] == (next_legs, next_post)


def test_cut_order_matches_the_deck():
    deck = (ROOT / "benches" / "driver.sp").read_text()
    assert "let count = 4*21" in deck
    order = driver_sweep.states()
    # the deck's loop, written out
    expected = []
    for legs in range(40, 61):
        last = (legs - 18) // 2
        posts = [0, last - 1, last - 1, last] if (legs - 40) % 2 == 0 else [last, last - 1, 0, 0]
        expected += [(legs, post) for post in posts]
    assert order == expected


def test_committed_sources_are_current(tmp_path):
    sys.argv = ["driver_sweep.py", str(tmp_path)]
    driver_sweep.main()
    for name in ("driver_sweep.spice", "driver_map_sweep.spice", "driver_program.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()


def rebuilt(order, changes, column, moment):
    return order[0][column] + sum(size for start, size in changes if start + driver_sweep.RAMP <= moment)


def test_steps_rebuild_every_state_in_its_slot():
    for order in (driver_sweep.both_ways(driver_sweep.states()), driver_sweep.both_ways(driver_sweep.map_states())):
        for column in (0, 1, 2):
            changes = driver_sweep.steps(column, order)
            for index, state in enumerate(order):
                settled = driver_sweep.FIRST + index * driver_sweep.HOLD - 1e-12
                assert rebuilt(order, changes, column, settled) == state[column]


def test_program_rebuilds_each_state_of_the_edge_run():
    program = driver_sweep.program()
    assert program[0] == (0.0, 40, 0)
    assert program[0][1:] == driver_sweep.states()[0]
    for column in (0, 1):
        changes = driver_sweep.tap_steps(column)
        for index, (start, *state) in enumerate(program):
            stop = program[index + 1][0] if index + 1 < len(program) else start + driver_sweep.TAP_SLOT
            code = driver_sweep.START_STATE[column] + sum(
                size for moment, size in changes if moment + driver_sweep.RAMP <= stop - 1e-12)
            assert code == state[column]
    assert (driver_sweep.DELAY_POST, 48, 48) in program


def test_tap_states_are_the_maps_own():
    for legs, post in driver_sweep.TAP_STATES:
        assert 40 <= legs <= 60
        assert any(driver_sweep.tap_map(legs, legs, fraction) == post for fraction in range(64))
    posts = {post for _, post in driver_sweep.TAP_STATES}
    assert {8, 9, 16, 17} <= posts
    assert (60, 21) in driver_sweep.TAP_STATES


def test_tap_map_caps_and_rounds():
    assert driver_sweep.tap_map(48, 48, 17) == 13
    assert driver_sweep.tap_map(40, 40, 63) == 11
    assert driver_sweep.tap_map(60, 60, 63) == 21
    assert driver_sweep.tap_map(44, 44, 0) == 0
    assert driver_sweep.tap_map(50, 47, 17) == driver_sweep.tap_map(47, 50, 17) == 12
    assert driver_sweep.tap_map(42, 39, 63) == driver_sweep.tap_map(39, 42, 63) == 11


def test_tap_windows_fit_their_slots_and_the_run():
    windows = driver_sweep.tap_windows()
    changes = sorted({start for column in (0, 1) for start, _ in driver_sweep.tap_steps(column)})
    for index, (_, _, start, stop) in enumerate(windows):
        slot = driver_sweep.TAP_FIRST + index * driver_sweep.TAP_SLOT
        assert start >= slot + driver_sweep.RAMP
        assert all(change <= slot + 1e-15 or change >= stop + 0.7e-9 for change in changes)
    finish = driver_sweep.TAP_FIRST + len(windows) * driver_sweep.TAP_SLOT
    deck = (ROOT / "benches" / "driver_edges.sp").read_text()
    assert f"tran 5p {finish * 1e9:g}n" in deck


def test_deck_times_follow_the_program():
    deck = (ROOT / "benches" / "driver_edges.sp").read_text()
    mode = driver_sweep.DELAY_MODE * 1e9
    first = driver_sweep.TAP_FIRST * 1e9
    assert f"pwl(0 0 {mode:g}n 0 {mode + 0.02:g}n 1 {first:g}n 1 {first + 0.02:g}n 2)" in deck
    # the pattern's first edge 0.5 ns after mode 1, the run's 0.5 ns before the first tap state
    assert f"pulse(0 {{vdd}} {mode + 0.5:g}n 30p 30p 470p 1n)" in deck
    assert f"vrun run 0 pulse(0 {{vdd}} {first - 0.5:g}n" in deck
    assert f"vrun_late run_late 0 pulse(0 {{vdd}} {first:g}n" in deck
    # main edges read before every leg moves to post, post edges 2 ns after,
    # and the last post edge's pad crossing, up to 1 ns late, before mode 2
    assert "td=2.45n" in deck and "td=7n" in deck
    assert driver_sweep.DELAY_MODE + 2e-9 < driver_sweep.DELAY_POST <= 6.5e-9 - 2e-9
    assert 7.0e-9 + 1e-9 <= driver_sweep.TAP_FIRST
