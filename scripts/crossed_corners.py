#!/usr/bin/env python3
"""Each block's bench at the crossed corners, outside CI, with a table of its rows at each one."""

import argparse
import datetime
import json
import os
import queue
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lane.toml"
OUT = ROOT / "build" / "crossed"
MOST_JOBS = 2


class CrossedError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    about: str


# Passives follow the locked corner whose transistors and conditions are kept,
# except in the last two, which turn them to the other extreme.
CROSSINGS = [
    Crossing("ss_cold", "ss", 1.71, -40, "high", "high", "ss, 1.71 V, -40 C, R and C high"),
    Crossing("ff_hot", "ff", 1.71, 125, "low", "low", "ff, 1.71 V, 125 C, R and C low"),
    Crossing("ss_rc_low", "ss", 1.71, 125, "low", "low", "ss, 1.71 V, 125 C, R and C low"),
    Crossing("ff_rc_high", "ff", 1.89, -40, "high", "high", "ff, 1.89 V, -40 C, R and C high"),
]

# whole lane, about an hour of CPU a run
LEFT_OUT = {"lane"}

ROW_LINE = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
                      r"(?P<schematic> on the schematic)?: (?P<text>.*)$")
WORST_VALUE = re.compile(r"^(?P<value>[-+0-9.eE]+|nan|inf|-inf)(?=\s|$)")


def read_config(path=CONFIG):
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
        with open(ROOT / config["include"], "rb") as stream:
            locked = tomllib.load(stream)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"cannot read {path}: {error}") from error
    return config.get("bench", []), locked.get("spec", []) + config.get("spec", [])


def corner_benches(benches, specs=None):
    """Benches that a corner bears on, shortest first; a bench whose rows all take mismatch samples is left out."""
    sampled = {spec["figure"].split(".")[0] for spec in specs or [] if spec.get("samples")}
    plain = {spec["figure"].split(".")[0] for spec in specs or [] if not spec.get("samples")}
    names = [bench["name"] for bench in benches if "no_corners" not in bench and bench["name"] not in LEFT_OUT
             and not (bench["name"] in sampled and bench["name"] not in plain)]
    length = {bench["name"]: bench.get("minutes", 10) for bench in benches}
    return sorted(names, key=lambda name: length[name])


def rows_of(specs, bench):
    """Rows of a bench at a corner; rows of mismatch samples run at the typical corner alone."""
    return [spec for spec in specs if spec["figure"].split(".")[0] == bench and not spec.get("samples")]


def limit_text(spec):
    words = []
    if "min" in spec:
        words.append(f"at least {spec['min']:g}")
    if "max" in spec:
        words.append(f"at most {spec['max']:g}")
    return ", ".join(words) + (f" {spec['unit']}" if spec.get("unit") else "")


def write_config(folder, crossings=CROSSINGS, base=CONFIG):
    base = Path(base).resolve()
    lines = [f"# Written by scripts/crossed_corners.py: {base.relative_to(ROOT)} and the crossed corners",
             f'include = "{base.relative_to(ROOT)}"']
    for crossing in crossings:
        lines += ["", "[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd = {crossing.vdd}", f"temp = {crossing.temp}",
                  f'res = "{crossing.res}"', f'cap = "{crossing.cap}"']
    path = folder / ("crossed.toml" if base == CONFIG else f"crossed_{base.parent.name}_{base.stem}.toml")
    path.write_text("\n".join(lines) + "\n")
    return path


def parse_rows(text):
    """Row verdicts that signoff printed, by row name."""
    rows = {}
    for line in text.splitlines():
        found = ROW_LINE.match(line.strip())
        if not found:
            continue
        value = WORST_VALUE.match(found["text"])
        judged = found["status"] in ("met", "missed", "measured")
        if judged and not value:
            raise CrossedError(f"no figure in row line: {line.strip()}")
        if found["name"] in rows:
            raise CrossedError(f"row {found['name']} printed twice")
        try:
            number = float(value["value"]) if judged else None
        except ValueError as error:
            raise CrossedError(f"no figure in row line: {line.strip()}") from error
        rows[found["name"]] = {"status": found["status"], "value": number, "text": found["text"]}
    return rows


def read_result(folder, specs, bench):
    """Result of one bench at one crossing; a missing run, log or row never reads as met."""
    record_path = folder / "run.json"
    log_path = folder / "run.log"
    if not record_path.is_file() or not log_path.is_file():
        return {"state": "not run", "rows": {}}
    try:
        record = json.loads(record_path.read_text())
    except json.JSONDecodeError as error:
        raise CrossedError(f"{record_path}: {error}") from error
    printed = parse_rows(log_path.read_text(errors="replace"))
    rows = {}
    for spec in rows_of(specs, bench):
        rows[spec["name"]] = printed.get(spec["name"], {"status": "no result", "value": None,
                                                         "text": "signoff printed no verdict"})
    return record | {"state": "ran", "rows": rows}


def cell_text(row):
    if row["status"] == "met":
        return f"met, {row['value']:.4g}"
    if row["status"] == "missed":
        return f"**missed**, {row['value']:.4g}"
    return f"**{row['status']}**"


def table(results, specs, benches, crossings=CROSSINGS):
    head = "| Bench | Row | Limit | " + " | ".join(crossing.name for crossing in crossings) + " |"
    lines = [head, "|" + "---|" * (3 + len(crossings))]
    for bench in benches:
        for spec in rows_of(specs, bench):
            cells = []
            for crossing in crossings:
                result = results[crossing.name][bench]
                if result["state"] != "ran":
                    cells.append(f"**{result['state']}**")
                else:
                    cells.append(cell_text(result["rows"][spec["name"]]))
            lines.append(f"| {bench} | {spec['name']} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def misses(results, specs, benches, crossings=CROSSINGS):
    found = []
    for crossing in crossings:
        for bench in benches:
            result = results[crossing.name][bench]
            if result["state"] != "ran":
                found.append((crossing.name, bench, None, result["state"]))
                continue
            for name, row in result["rows"].items():
                if row["status"] != "met":
                    found.append((crossing.name, bench, name, f"{row['status']}: {row['text']}"))
    return found


def run_one(config, crossing, bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", crossing.name,
               "--samples", "0", "-j", "1", "--out", str((folder / "signoff").relative_to(ROOT))]
    head, changed = tree_state()
    started = time.time()
    with open(folder / "run.log", "w") as log:
        log.write("$ " + " ".join(command) + "\n")
        log.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record = {
        "command": " ".join(command),
        "exit": os.waitstatus_to_exitcode(status),
        "wall_s": round(time.time() - started, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "finished": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
        "tree": head,
        "changed": changed,
    }
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_all(config, jobs, workers, out, skip_done=False):
    work = queue.Queue()
    for crossing, bench in jobs:
        if not (skip_done and (out / crossing.name / bench / "run.json").is_file()):
            work.put((crossing, bench))
    lock = threading.Lock()

    def worker():
        while True:
            try:
                crossing, bench = work.get_nowait()
            except queue.Empty:
                return
            record = run_one(config, crossing, bench, out / crossing.name / bench)
            with lock:
                print(f"{crossing.name} {bench}: exit {record['exit']}, {record['cpu_s']:.0f} CPU s", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def tree_state():
    """Commit and the files changed against it, since the cells and benches may move between runs."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    return head.stdout.strip() or "unknown", sorted(line[3:] for line in changed.stdout.splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="only these benches (repeatable)")
    parser.add_argument("--crossing", action="append", help="only these crossings (repeatable)")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"simulations at once, at most {MOST_JOBS}")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs already made")
    parser.add_argument("--skip-done", action="store_true", help="keep the runs that finished, run the rest")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--base", type=Path, default=CONFIG, help="configuration to cross, from the project's root")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs takes 1 to {MOST_JOBS}")

    benches_config, specs = read_config(ROOT / args.base)
    benches = corner_benches(benches_config, specs)
    unknown = set(args.bench or []) - set(benches)
    crossings = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
    if unknown or len(crossings) != len(set(args.crossing or [c.name for c in CROSSINGS])):
        parser.error(f"unknown bench or crossing: {sorted(unknown) or args.crossing}")
    chosen = [bench for bench in benches if not args.bench or bench in args.bench]

    # signoff runs from the project's root, so a folder given from elsewhere is made absolute
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    config = write_config(args.out, base=ROOT / args.base)
    if not args.table_only:
        jobs = [(crossing, bench) for bench in chosen for crossing in crossings]
        run_all(config, jobs, args.jobs, args.out, args.skip_done)

    results = {crossing.name: {bench: read_result(args.out / crossing.name / bench, specs, bench)
                               for bench in benches} for crossing in CROSSINGS}
    head, changed = tree_state()
    cpu = sum(result.get("cpu_s", 0) for crossing in results.values() for result in crossing.values())
    text = [f"Crossed corners, tree {head} with {len(changed)} changed files, "
            f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, {cpu:.0f} CPU s in all", "",
            "| Crossing | Conditions |", "|---|---|"]
    text += [f"| {crossing.name} | {crossing.about} |" for crossing in CROSSINGS]
    text += ["", table(results, specs, benches), "| Bench | " + " | ".join(c.name for c in CROSSINGS) + " |",
             "|" + "---|" * (1 + len(CROSSINGS))]
    for bench in benches:
        cells = [f"{results[c.name][bench]['cpu_s']:.0f} CPU s" if results[c.name][bench]["state"] == "ran"
                 else "not run" for c in CROSSINGS]
        text.append(f"| {bench} | " + " | ".join(cells) + " |")
    text.append("")
    for crossing, bench, row, what in misses(results, specs, benches):
        text.append(f"- {crossing} {bench}" + (f" {row}" if row else "") + f": {what}")
    (args.out / "table.md").write_text("\n".join(text) + "\n")
    (args.out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print("\n".join(text))
    return 1 if misses(results, specs, chosen, crossings) else 0


if __name__ == "__main__":
    sys.exit(main())
