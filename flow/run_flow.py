"""Stock OpenROAD flow of the calibration logic, timed at the slow and fast corners"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "cal_logic"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route"]
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
THREADS = 2


class FlowError(Exception):
    pass


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# report parsers

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER = re.compile(r"^violation type:", re.MULTILINE)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
WARNING = re.compile(r"^Warning: .*$", re.MULTILINE)


def route_violations(log_text, markers_text):
    """Violations left by the detailed router: the count after its last iteration, which the marker file must repeat."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("the detailed-route log does not reach the end of routing")
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the detailed-route log gives no count of violations")
    count = int(counts[-1])
    if markers_text is None:
        raise FlowError("the detailed router wrote no marker file")
    markers = len(MARKER.findall(markers_text))
    if markers != count:
        raise FlowError(f"the detailed-route log ends with {count} violations and its marker file holds {markers}")
    return count


def worst_slack(report_text, side):
    """Worst slack in ns of one side, max (setup and recovery) or min (hold and removal), from one corner's report."""
    # check_setup warns of unconstrained endpoints, missing port delays, unclocked registers and loops
    warnings = WARNING.findall(report_text)
    if warnings:
        raise FlowError("the timing report does not cover every path: " + "; ".join(warnings))
    found = [value for name, value in WORST.findall(report_text) if name == side]
    if len(found) != 1:
        raise FlowError(f"the timing report gives {len(found)} lines of worst {side} slack, not one")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"worst {side} slack '{found[0]}' is not a number") from None
    # OpenSTA gives a huge slack where no path is constrained
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise FlowError(f"worst {side} slack {found[0]} means that no path was timed")
    return slack


def worst(slacks):
    """The smallest slack over the corners, with its corner."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return slacks[corner], corner


DESIGN_LINE = re.compile(r"^design cells (\d+) core_area_um2 (\S+)\s*$", re.MULTILINE)


def design_size(report_text):
    """(cells without fill, core area in um2) from a timing report."""
    found = DESIGN_LINE.findall(report_text)
    if len(found) != 1:
        raise FlowError("the timing report does not give the design's size")
    return int(found[0][0]), float(found[0][1])


# runs

def timed(label, command, log, cwd, env=None):
    """Run one command into its log; return its wall and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    progress(f"{label}: {wall:.1f} s, {cpu:.1f} s CPU")
    if result.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{label} failed with exit code {result.returncode}; the end of {log}:\n" + "\n".join(tail))
    return wall, cpu


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    return Path(home)


def run_flow(work):
    home = flow_home()
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not (ROOT / "rtl" / f"{DESIGN}.sv").is_file():
        raise FlowError(f"rtl/{DESIGN}.sv is missing")
    progress("sources: " + " ".join(str(path.relative_to(ROOT)) for path in sources))

    # Start from an empty work folder, outside the flow's own tree
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", f"--file={home / 'Makefile'}", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]
    times = {}
    for stage in STAGES:
        times[stage] = timed(stage, make + [stage], work / f"{stage}.log", work)

    # Time each corner alone
    results = work / "results" / PLATFORM / DESIGN / "base"
    platform = home / "platforms" / PLATFORM
    reports = {}
    for corner, library in CORNERS.items():
        report = work / f"timing_{corner}.rpt"
        env = dict(os.environ, TIMING_CORNER=corner, TIMING_LIB=str(platform / "lib" / library),
                   TIMING_ODB=str(results / "5_route.odb"), TIMING_SDC=str(FLOW / f"{DESIGN}.sdc"),
                   RCX_RULES=str(platform / "rcx_patterns.rules"), TIMING_SPEF=str(work / f"timing_{corner}.spef"),
                   TIMING_REPORT=str(report))
        command = ["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(FLOW / "timing.tcl")]
        times[f"timing {corner}"] = timed(f"timing {corner}", command, work / f"timing_{corner}.log", work, env)
        if not report.is_file():
            raise FlowError(f"the timing session wrote no {report}")
        reports[corner] = report.read_text()
    return times, reports


def read_route(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    try:
        log_text = (logs / "5_2_route.log").read_text()
    except OSError as error:
        raise FlowError(f"no detailed-route log: {error}") from None
    markers = reports / "5_route_drc.rpt"
    return route_violations(log_text, markers.read_text() if markers.is_file() else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="work folder of the flow")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    try:
        times, reports = run_flow(work)
        violations = read_route(work)
        setup = worst({corner: worst_slack(text, "max") for corner, text in reports.items()})
        hold = worst({corner: worst_slack(text, "min") for corner, text in reports.items()})
        cells, area = design_size(reports["slow"])
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    wall = sum(value[0] for value in times.values())
    cpu = sum(value[1] for value in times.values())
    progress(f"whole flow: {wall:.1f} s, {cpu:.1f} s CPU; worst setup at {setup[1]}, worst hold at {hold[1]}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup[0]:.4f}")
    print(f"hold_slack_ns = {hold[0]:.4f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
