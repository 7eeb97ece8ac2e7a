import json
import tomllib
from pathlib import Path

import pytest

import crossed_corners
from crossed_corners import CrossedError

CASES = Path(__file__).resolve().parent / "cases"

LEGS_ROWS = [
    {"name": "legs_50_up", "figure": "legs.legs_50_up", "min": 40, "max": 60, "unit": "legs"},
    {"name": "legs_50_down", "figure": "legs.legs_50_down", "min": 40, "max": 60, "unit": "legs"},
    {"name": "serializer_skew", "figure": "serializer.skew_ps", "max": 3, "unit": "ps"},
]


def place(folder, case, cpu=55.0):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / case).read_text())
    (folder / "run.json").write_text(json.dumps({"exit": 0, "cpu_s": cpu, "wall_s": cpu}))
    return folder


# row lines
def test_rows_met_with_worst_value():
    rows = crossed_corners.parse_rows((CASES / "crossed_legs.log").read_text())
    assert set(rows) == {"legs_50_up", "legs_50_down"}
    assert rows["legs_50_up"]["status"] == "met"
    assert rows["legs_50_up"]["value"] == pytest.approx(43.02619)
    assert rows["legs_50_down"]["value"] == pytest.approx(40.97549)


def test_rows_missed_keep_their_worst_side():
    rows = crossed_corners.parse_rows((CASES / "crossed_legs_missed.log").read_text())
    assert rows["legs_50_up"]["status"] == "missed"
    assert rows["legs_50_up"]["value"] == pytest.approx(38.5)
    assert rows["legs_50_down"]["value"] == pytest.approx(61.5)


def test_rows_void_run_is_not_measured():
    rows = crossed_corners.parse_rows((CASES / "crossed_legs_void.log").read_text())
    assert rows["legs_50_down"]["status"] == "not measured"
    assert rows["legs_50_down"]["value"] is None


def test_rows_garbled_figure_fails():
    with pytest.raises(CrossedError):
        crossed_corners.parse_rows((CASES / "crossed_legs_garbled.log").read_text())


def test_rows_printed_twice_fail():
    line = "row legs_50_up, met on the schematic: 47 legs (at least 40, at most 60) at ss_cold\n"
    with pytest.raises(CrossedError):
        crossed_corners.parse_rows(line + line.replace("met", "missed", 1))


# results of a run folder
def test_result_missing_folder_is_not_run(tmp_path):
    result = crossed_corners.read_result(tmp_path / "ss_cold" / "legs", LEGS_ROWS, "legs")
    assert result["state"] == "not run"


def test_result_short_log_has_no_result_for_the_lost_row(tmp_path):
    folder = place(tmp_path / "legs", "crossed_legs_short.log")
    result = crossed_corners.read_result(folder, LEGS_ROWS, "legs")
    assert result["rows"]["legs_50_up"]["status"] == "met"
    assert result["rows"]["legs_50_down"]["status"] == "no result"
    assert "serializer_skew" not in result["rows"]


def test_result_garbled_record_fails(tmp_path):
    folder = place(tmp_path / "legs", "crossed_legs.log")
    (folder / "run.json").write_text("{exit: 0")
    with pytest.raises(CrossedError):
        crossed_corners.read_result(folder, LEGS_ROWS, "legs")


# table and misses
def test_table_marks_met_and_missed_in_their_columns(tmp_path):
    crossings = crossed_corners.CROSSINGS[:2]
    results = {
        "ss_cold": {"legs": crossed_corners.read_result(place(tmp_path / "a", "crossed_legs.log"), LEGS_ROWS, "legs")},
        "ff_hot": {"legs": crossed_corners.read_result(place(tmp_path / "b", "crossed_legs_missed.log"), LEGS_ROWS, "legs")},
    }
    lines = crossed_corners.table(results, LEGS_ROWS, ["legs"], crossings).splitlines()
    up = next(line for line in lines if "legs_50_up" in line).split(" | ")
    assert up[2] == "at least 40, at most 60 legs"
    assert up[3] == "met, 43.03"
    assert up[4].startswith("**missed**, 38.5")
    missed = crossed_corners.misses(results, LEGS_ROWS, ["legs"], crossings)
    assert [(crossing, row) for crossing, _, row, _ in missed] == [("ff_hot", "legs_50_up"), ("ff_hot", "legs_50_down")]


def test_misses_count_a_bench_that_did_not_run(tmp_path):
    crossings = crossed_corners.CROSSINGS[:1]
    results = {"ss_cold": {"legs": crossed_corners.read_result(tmp_path / "none", LEGS_ROWS, "legs")}}
    assert crossed_corners.misses(results, LEGS_ROWS, ["legs"], crossings) == [("ss_cold", "legs", None, "not run")]


# configuration
def test_config_crossings_keep_transistors_and_turn_passives(tmp_path):
    path = crossed_corners.write_config(tmp_path)
    corners = {corner["name"]: corner for corner in tomllib.loads(path.read_text())["corner"]}
    assert corners["ss_cold"] | {} == {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"}
    assert (corners["ff_hot"]["process"], corners["ff_hot"]["vdd"], corners["ff_hot"]["temp"]) == ("ff", 1.71, 125)
    assert (corners["ss_rc_low"]["res"], corners["ss_rc_low"]["temp"]) == ("low", 125)
    assert (corners["ff_rc_high"]["cap"], corners["ff_rc_high"]["vdd"]) == ("high", 1.89)


def test_benches_leave_out_lane_and_logic():
    benches = [{"name": "lane", "minutes": 100}, {"name": "driver", "minutes": 60}, {"name": "legs"},
               {"name": "logic", "no_corners": "RTL"}]
    assert crossed_corners.corner_benches(benches) == ["legs", "driver"]


def test_benches_leave_out_a_bench_of_samples_only():
    benches = [{"name": "sampler"}, {"name": "threshold"}]
    specs = [{"name": "sampler_offset", "figure": "sampler.offset_trimmed_mv", "samples": 24},
             {"name": "scan_threshold", "figure": "threshold.threshold_error_half_steps"}]
    assert crossed_corners.corner_benches(benches, specs) == ["threshold"]


def test_rows_of_leave_out_mismatch_samples():
    specs = LEGS_ROWS + [{"name": "legs_mismatch", "figure": "legs.legs_50_up", "min": 40, "samples": 12}]
    assert [spec["name"] for spec in crossed_corners.rows_of(specs, "legs")] == ["legs_50_up", "legs_50_down"]


# whole script, from runs already made
def test_table_only_judges_the_chosen_bench_and_crossing(tmp_path, monkeypatch):
    place(tmp_path / "out" / "ss_cold" / "legs", "crossed_legs.log")
    monkeypatch.chdir(tmp_path)
    chosen = ["--table-only", "--out", "out", "--bench", "legs", "--crossing", "ss_cold"]
    assert crossed_corners.main(chosen) == 0
    assert "| legs | 55 CPU s | not run |" in (tmp_path / "out" / "table.md").read_text()


def test_table_only_fails_on_a_chosen_bench_that_did_not_run(tmp_path, monkeypatch):
    place(tmp_path / "out" / "ss_cold" / "legs", "crossed_legs.log")
    monkeypatch.chdir(tmp_path)
    assert crossed_corners.main(["--table-only", "--out", "out", "--bench", "legs"]) == 1
    assert crossed_corners.main(["--table-only", "--out", "out", "--crossing", "ss_cold"]) == 1
