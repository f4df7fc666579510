"""Comparator offset in the calibration logic's own sequence at every sign-off corner, at its lowest and highest det

Runs comparator_sequence with `signoff sim` over mismatch samples 1 to 90 at each corner and level, reads the
standard deviation that signoff prints for the row, and writes doc/comparator_offset_results.rst. Where a run gave no
offset, signoff prints no figure; the table then gives the standard deviation over the runs that did, names the
samples that did not and why, and the script exits non-zero.
"""

import argparse
import datetime
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

import runs

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/quadrupler.toml"
ROW_NAME = "comparator_offset_fast_hot"
LIMIT_MV = 3.0
SAMPLES = 90
# The lowest and highest det that calibration compares at each corner, in V. fast_hot: 0.28 V at 7.0 GHz before the
# bump (transistor levels), 0.43 V at code 0. tt and slow_cold: 0.235 V, under the free-running det at code 63 of
# either, and 0.40 V, over the highest held sample of the model's calibrations there (0.397 and 0.393 V).
LEVELS = {"fast_hot": (0.28, 0.43), "tt": (0.235, 0.40), "slow_cold": (0.235, 0.40)}
OUT = ROOT / "build" / "comparator_offset"
RESULTS = ROOT / "doc" / "comparator_offset_results.rst"

OFFSET = re.compile(r"^offset_mv = (\S+)$", re.M)
RUN_FOLDER = re.compile(r"^\w+_det_v_[\d.]+_sample_(\d+)$")
FAILURES = (("Timestep too small", "time step too small"), ("no trip point", "no trip point"),
            ("det held at", "det not held at its level"))
ROW = re.compile(r"^row (\w+), (met|missed) on the schematic: (\S+) mV \(at most (\S+)\) at (\w+) det_v=(\S+), "
                 r"sigma of (\d+) samples$")


def figure(output, corner, det_v, samples=SAMPLES):
    """The offset sigma in mV that signoff printed for the row at corner and det_v over samples; None if absent.

    A row line for this corner and level that does not parse, or that names another level or sample count, raises."""
    found = None
    for line in output.splitlines():
        if not line.startswith(f"row {ROW_NAME},"):
            continue
        match = ROW.match(line)
        if match is None:
            if "not measured" in line:
                return None
            raise ValueError(f"unparsed row line: {line}")
        name, _, value, limit, at_corner, at_det, count = match.groups()
        if at_corner != corner or abs(float(at_det) - det_v) > 1e-9 or int(count) != samples:
            raise ValueError(f"row line for another run: {line}")
        if float(limit) != LIMIT_MV:
            raise ValueError(f"row line with another limit: {line}")
        found = float(value)
    return found


def offsets(folder):
    """{sample: offset in mV, or the reason that its run gave none} from the run folders of one corner and level.

    No run folders, a folder name that does not parse, or an offset that is not a number raises."""
    runs = Path(folder) / "spec" / "comparator_sequence"
    found = {}
    for run_folder in sorted(runs.iterdir()) if runs.is_dir() else ():
        match = RUN_FOLDER.match(run_folder.name)
        if match is None:
            raise ValueError(f"unexpected run folder {run_folder}")
        log = run_folder / "run.log"
        text = log.read_text() if log.is_file() else ""
        value = OFFSET.search(text)
        if value is not None:
            found[int(match.group(1))] = float(value.group(1))
        else:
            found[int(match.group(1))] = next((reason for mark, reason in FAILURES if mark in text), "no offset printed")
    if not found:
        raise ValueError(f"no runs under {runs}")
    return found


def sigma_of(found):
    """(sample standard deviation in mV of the runs that gave an offset, their count); fewer than three raises."""
    values = [value for value in found.values() if isinstance(value, float)]
    if len(values) < 3:
        raise ValueError(f"only {len(values)} runs gave an offset")
    return statistics.stdev(values), len(values)


def run(corner, det_v, jobs):
    """signoff's output for one corner and level."""
    folder = OUT / f"{corner}_{det_v:g}"
    command = ["signoff", "sim", CONFIG, "comparator_sequence", "--corner", corner, "--samples", str(SAMPLES),
               "--at", f"det_v={det_v:g}", "-j", str(jobs), "--out", str(folder)]
    print(f"# {' '.join(command)}", file=sys.stderr, flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{corner}_{det_v:g}.log").write_text(done.stdout + done.stderr)
    return done.stdout


def commit():
    """The commit that the run is of, marked when the work tree differs from it."""
    head, dirty = runs.revision()
    return head + (" with uncommitted changes" if dirty else "")


def result(corner, det_v, output):
    """(corner, det_v, sigma, runs with an offset, {sample: reason} of those without) of one corner and level."""
    found = offsets(OUT / f"{corner}_{det_v:g}")
    failed = {sample: value for sample, value in sorted(found.items()) if not isinstance(value, float)}
    sigma = figure(output, corner, det_v)
    if sigma is None:
        sigma, count = sigma_of(found)
    elif failed or len(found) != SAMPLES:
        raise ValueError(f"signoff gave a figure at {corner} {det_v:g} V, but the run folders hold {len(found)} runs "
                         f"and {len(failed)} without an offset")
    else:
        count = SAMPLES
    return corner, det_v, sigma, count, failed


def table(results, minutes):
    """The rst page of the results, in order."""
    lines = [".. Generated by benches/comparator_offset.py (make comparator-offset) from its runs in "
             "build/comparator_offset; do not edit.", "",
             f"Run {datetime.date.today().isoformat()}, commit {commit()}, schematic detector and comparator, "
             f"mismatch samples 1 to {SAMPLES} at each corner and level, {minutes} min wall time. Where a run gave no "
             "offset, the sigma is over the runs that did.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - det (V)", "     - Offset sigma (mV)", "     - Runs with an offset",
             f"     - At most {LIMIT_MV:g} mV"]
    for corner, det_v, sigma, count, failed in results:
        status = "met" if sigma <= LIMIT_MV else "missed"
        if failed:
            status += "; no offset from " + ", ".join(f"sample {sample} ({reason})" for sample, reason in failed.items())
        lines += [f"   * - ``{corner}``", f"     - {det_v:g}", f"     - {sigma:.2f}", f"     - {count} of {SAMPLES}",
                  f"     - {status}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=8, help="ngspice runs at once")
    parser.add_argument("--tabulate", type=int, metavar="MINUTES",
                        help="write the table from the runs already in build/comparator_offset, which took MINUTES")
    args = parser.parse_args()
    start = time.time()
    results = []
    for corner, levels in LEVELS.items():
        for det_v in levels:
            if args.tabulate is None:
                output = run(corner, det_v, args.jobs)
            else:
                output = (OUT / f"{corner}_{det_v:g}.log").read_text()
            results.append(result(corner, det_v, output))
            print(f"# {corner} det {det_v:g} V: {results[-1][2]:.3f} mV over {results[-1][3]} runs",
                  file=sys.stderr, flush=True)
    minutes = args.tabulate if args.tabulate is not None else round((time.time() - start) / 60)
    RESULTS.write_text(table(results, minutes))
    failed = [(corner, det_v) for corner, det_v, sigma, count, failed in results if sigma > LIMIT_MV or failed]
    if failed:
        print(f"comparator offset: over {LIMIT_MV:g} mV or runs without an offset at {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
