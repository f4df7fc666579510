"""Benches at the corner crossings"""

import argparse
import datetime
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
BENCHES = ("whole", "tuning", "split", "startup", "comparator", "comparator_polarity", "hold")
# ngspice processes that each bench runs at once
PROCESSES = {"whole": 3, "tuning": 2, "split": 2}
EXTRA = {"whole.headroom_min_v": "HBT headroom over the 0.25 V rule, no row"}
OUT = ROOT / "build" / "crossings"
RESULTS = ROOT / "doc" / "crossings_results.rst"

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (\S+) (.*?) \(([^)]*)\) at (\w+)$")


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def load(path):
    """A configuration with its includes, as one list of corners and one of rows."""
    data = tomllib.loads((ROOT / path).read_text())
    corners, rows = [], []
    if "include" in data:
        corners, rows = load(data["include"])
    return corners + data.get("corner", []), rows + data.get("spec", [])


def run_all(pairs, cores):
    """Start the runs in order, each once as many cores are free as it runs ngspice processes."""
    free = [cores]
    changed = threading.Condition()

    def one(bench, crossing, need):
        try:
            run(bench, crossing)
        finally:
            with changed:
                free[0] += need
                changed.notify_all()

    threads = []
    for bench, crossing in pairs:
        need = min(PROCESSES.get(bench, 1), cores)
        with changed:
            changed.wait_for(lambda: free[0] >= need)
            free[0] -= need
        threads.append(threading.Thread(target=one, args=(bench, crossing, need)))
        threads[-1].start()
    for thread in threads:
        thread.join()


def run(bench, crossing):
    """One bench at one crossing through signoff; its log keeps the output, exit code and time."""
    log = OUT / "logs" / f"{bench}.{crossing}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", "1",
               "--out", str(OUT / "runs" / f"{bench}.{crossing}")]
    progress(f"start {bench} at {crossing}")
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    log.write_text(f"$ {' '.join(command)}\n{done.stdout}\n* stderr\n{done.stderr}\n"
                   f"exit = {done.returncode}\nminutes = {minutes:.1f}\n")
    progress(f"{bench} at {crossing}: exit {done.returncode} after {minutes:.1f} min")
    return done.returncode


def results(bench, crossing):
    """(figures, {row: (status, value, unit, limit)}, exit code, minutes) from one log, or None if it never ran."""
    log = OUT / "logs" / f"{bench}.{crossing}.log"
    if not log.exists():
        return None
    figures, judged, code, minutes = {}, {}, None, None
    for line in log.read_text().split("\n"):
        match = FIGURES.match(line)
        if match and match[1] == bench and match[2] == crossing:
            for pair in match[3].split(", "):
                name, _, value = pair.partition("=")
                figures[name.strip()] = value.strip()
        match = ROW.match(line)
        if match and match[6] == crossing:
            judged[match[1]] = (match[2], match[3], match[4], match[5])
        if line.startswith("exit = "):
            code = int(line.split("=")[1])
        if line.startswith("minutes = "):
            minutes = float(line.split("=")[1])
    return figures, judged, code, minutes


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"working tree on top of commit {commit}" if dirty else f"commit {commit}"


def table(crossings, rows, wall_minutes):
    """Write table.md: every figure that a row holds, for every crossing, with signoff's verdict, and the run times.
    Write the same figures as an RST list-table, a row a figure and a column a crossing, for the documents."""
    timing = f", {wall_minutes:.0f} min wall time" if wall_minutes else ""
    run = f"{datetime.date.today().isoformat()}, {revision()}, view: extracted core with the buffer, detector and comparator as schematics"
    lines = ["# Benches at the corner crossings", "", f"Run {run}{timing}.", "",
             "| Figure | Crossing | Value | Row | Status |", "|---|---|---|---|---|"]
    grid = {}
    failed = []
    for bench in BENCHES:
        held = [row for row in rows if row["figure"].split(".")[0] == bench]
        for crossing in crossings:
            found = results(bench, crossing)
            if found is None:
                lines.append(f"| {bench} | {crossing} | | | not run |")
                failed.append(f"{bench} at {crossing} was not run")
                continue
            # signoff sim exits with 1 on a missed row too, so only a run with no figures failed
            figures, judged, code, _ = found
            if code != 0 and not figures:
                failed.append(f"{bench} at {crossing} exited with {code} and printed no figures")
            for row in held:
                figure = row["figure"].split(".")[1]
                value = figures.get(figure, "")
                limit = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
                if "samples" in row:
                    status = "not judged: the row takes mismatch samples"
                elif row["name"] in judged:
                    status = judged[row["name"]][0]
                    if "corners" in row:
                        status += f" (the row holds {', '.join(row['corners'])} alone)"
                else:
                    status = "not judged: no figure" if figures else f"not judged: the bench exited with {code}"
                lines.append(f"| {row['figure']} | {crossing} | {value} {row.get('unit', '')} | "
                             f"{row['name']} ({limit}) | {status} |")
                mark = "" if status.startswith("met") else f" ({status})"
                grid.setdefault((row["figure"], f"{row['name']} ({limit})"), {})[crossing] = f"{value} {row.get('unit', '')}{mark}"
                if status.startswith("missed"):
                    failed.append(f"{row['figure']} at {crossing} misses {row['name']}: {value} {row.get('unit', '')}")
            for figure, about in EXTRA.items():
                if figure.split(".")[0] == bench and not any(row["figure"] == figure for row in held):
                    value = figures.get(figure.split(".")[1], "")
                    lines.append(f"| {figure} | {crossing} | {value} V | none | {about} |")
                    grid.setdefault((figure, "none"), {})[crossing] = f"{value} V"
    if failed:
        lines += ["", "Failures and misses:", ""] + [f"- {item}" for item in failed]

    # Add the run times
    lines += ["", "| Bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for bench in BENCHES:
        minutes = [results(bench, crossing) for crossing in crossings]
        lines.append(f"| {bench} (min) | " + " | ".join(f"{found[3]:.1f}" if found and found[3] is not None else ""
                                                       for found in minutes) + " |")
    (OUT / "table.md").write_text("\n".join(lines) + "\n")
    rst(crossings, grid, run, timing)
    return failed


def rst(crossings, grid, run, timing):
    """The crossings' figures as an RST list-table; a verdict stands beside every value whose row was not met."""
    lines = [".. Generated by benches/crossings.py (make crossings) from build/crossings/logs; do not edit.", "",
             f"Run {run}{timing}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Row"] + [f"     - ``{crossing}``" for crossing in crossings]
    for (figure, row), values in grid.items():
        lines += [f"   * - ``{figure}``", f"     - {row}"] + [f"     - {values.get(crossing, 'not run').strip()}" for crossing in crossings]
    RESULTS.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=3, help="ngspice processes at a time")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--table", action="store_true", help="write the table from the logs there are, run nothing")
    arguments = parser.parse_args()

    corners, rows = load(CONFIG)
    signed = {corner["name"] for corner in load("signoff/quadrupler.toml")[0]}
    crossings = [corner["name"] for corner in corners if corner["name"] not in signed]
    chosen = arguments.crossing or crossings
    unknown = set(chosen) - set(crossings)
    if unknown:
        raise SystemExit(f"no crossing named {', '.join(sorted(unknown))} in {CONFIG}")

    # Run the longest benches first, so the short ones fill in at the end
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    if not arguments.table:
        pairs = [(bench, crossing) for bench in arguments.bench or BENCHES for crossing in chosen]
        progress(f"{len(pairs)} runs on {arguments.cores} cores")
        run_all(pairs, arguments.cores)

    failed = table(crossings, rows, 0 if arguments.table else (time.monotonic() - start) / 60)
    progress(f"table in {OUT / 'table.md'}")
    for item in failed:
        progress(item)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
