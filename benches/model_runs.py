"""Runs of the calibration logic around the real-number model in Icarus Verilog"""

import concurrent.futures
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CODES = 64
STATES = 6
SCALARS = ("reference_hz", "injection_ratio", "tank_q", "detector_gain", "detector_level_v", "detector_tau_s",
           "offset_v", "threshold_rise_v", "threshold_fall_v", "swap_rise_share", "swap_fall_share")
# Set by each case rather than by the corner's block runs
CASE_SCALARS = ("reference_hz", "offset_v")
CALIBRATION_NAMES = ("finished", "end_code", "done", "no_peak", "locked", "last_rise", "first_fall", "rises", "falls",
                     "comparisons", "calibration_us", "timing_errors", "end_errors", "restart_errors", "unknown_outputs",
                     "det_end_v")
RESET_NAMES = ("finished", "runs", "unknown_outputs")
DRIFT_NAMES = ("drift_states", "drift_margin", "drift_unlocked_ns", "drift_slips")
LINE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class RunError(RuntimeError):
    """A simulation that did not finish or printed no usable result."""


class ToolError(RuntimeError):
    """No Icarus Verilog, or sources that it does not accept."""


@dataclass
class Calibration:
    end_code: int
    done: bool
    no_peak: bool
    locked: bool
    last_rise: int
    first_fall: int
    rises: int
    falls: int
    comparisons: int
    calibration_us: float
    timing_errors: int
    end_errors: int
    restart_errors: int
    unknown_outputs: int
    det_end_v: float


def sources(testbench):
    """The logic, the model and one testbench, in a fixed order."""
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    bench = ROOT / "tb" / f"{testbench}.sv"
    if not bench.is_file():
        raise ToolError(f"no testbench {bench}")
    return files + [bench]


def compile_bench(folder, testbench):
    """Compile a testbench into its run folder, once for that folder."""
    folder = Path(folder).resolve()
    image = folder / f"{testbench}.vvp"
    files = sources(testbench)
    if image.is_file() and image.stat().st_mtime >= max(f.stat().st_mtime for f in files):
        return image
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), "-s", testbench] + [str(f) for f in files]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ToolError(f"cannot run iverilog: {error}") from None
    if done.returncode != 0 or not image.is_file():
        raise ToolError(f"iverilog failed on {testbench}:\n{done.stdout}{done.stderr}")
    return image


def checked_codes(codes):
    """64 (tank_hz, amplitude_v) pairs, each positive and finite."""
    codes = list(codes)
    if len(codes) != CODES:
        raise ValueError(f"{len(codes)} codes given, {CODES} needed")
    for k, (tank, amplitude) in enumerate(codes):
        if not (math.isfinite(tank) and math.isfinite(amplitude) and tank > 0 and amplitude > 0):
            raise ValueError(f"code {k} has no positive frequency and amplitude")
    return codes


def model_text(parameters, corner_only=False):
    """The model's parameter file for a dict of scalars and 64 (tank_hz, amplitude_v) codes.

    With corner_only it holds the corner's part alone, without the reference and the offset that each case sets.
    An optional 'states' lists drift states, each a dict of injection_ratio, tank_q and codes, that the tank passes
    through in turn as the model's drift input goes from 0 to their count."""
    names = [name for name in SCALARS if not (corner_only and name in CASE_SCALARS)]
    missing = [name for name in names if name not in parameters]
    unknown = sorted(set(parameters) - set(names) - {"codes", "states"})
    if missing or unknown:
        raise ValueError(f"model parameters missing {missing}, unknown {unknown}")
    codes = checked_codes(parameters.get("codes", ()))
    states = list(parameters.get("states", ()))
    if len(states) > STATES:
        raise ValueError(f"{len(states)} drift states given, the model holds {STATES}")

    lines = ["# quadrupler_model parameters (SI units)"]
    lines += [f"{name} {float(parameters[name]):.9g}" for name in names]
    lines.append("# code K TANK_HZ AMPLITUDE_V")
    lines += [f"code {k} {float(tank):.9g} {float(amplitude):.9g}" for k, (tank, amplitude) in enumerate(codes)]
    for number, state in enumerate(states, 1):
        if set(state) != {"injection_ratio", "tank_q", "codes"} or min(state["injection_ratio"], state["tank_q"]) <= 0:
            raise ValueError(f"drift state {number} needs a positive injection_ratio and tank_q, and codes")
        lines.append(f"# drift state {number}: state S INJECTION_RATIO TANK_Q, state_code S K TANK_HZ AMPLITUDE_V")
        lines.append(f"state {number} {float(state['injection_ratio']):.9g} {float(state['tank_q']):.9g}")
        lines += [f"state_code {number} {k} {float(tank):.9g} {float(amplitude):.9g}"
                  for k, (tank, amplitude) in enumerate(checked_codes(state["codes"]))]
    return "\n".join(lines) + "\n"


def parse(text, names):
    """The name = value lines that a testbench printed, as numbers; every name in names must be there once."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#") or line.startswith("VCD info"):
            continue
        if re.search(r"\b(error|fatal)\b", line, re.IGNORECASE):
            raise RunError(f"the testbench reported: {line}")
        match = LINE.match(line)
        if not match:
            if "$finish called" in line:
                continue
            raise RunError(f"unparsed line: {line}")
        name, value = match.groups()
        if not NUMBER.match(value):
            kind = "unknown" if re.search(r"[xXzZ]", value) else "not a number"
            raise RunError(f"{name} is {kind}: {value}")
        if name in values:
            raise RunError(f"{name} printed twice")
        values[name] = float(value) if re.search(r"[.eE]", value) else int(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"the testbench printed no {', '.join(missing)}")
    if values.get("finished") != 1:
        raise RunError("the run did not finish within its clock limit")
    return values


def simulate(folder, testbench, plusargs=(), name="run"):
    """Run a compiled testbench in its folder and return what it printed."""
    folder = Path(folder).resolve()
    image = compile_bench(folder, testbench)
    command = ["vvp", "-n", str(image)] + list(plusargs)
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise ToolError(f"cannot run vvp: {error}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"vvp stopped with {done.returncode} in {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def calibrate(folder, name, parameters, plusargs=(), trace=False):
    """Calibrate the model of one parameter set with the logic; folder is the worker's own run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = folder / f"{name}.model"
    model.write_text(model_text(parameters))
    arguments = [f"+model={model.name}"] + list(plusargs)
    if trace:
        arguments.append(f"+trace={name}.trace")
    return calibration_from(parse(simulate(folder, "cal_tb", arguments, name), CALIBRATION_NAMES))


def calibration_from(values):
    """The calibration that cal_tb printed, its flags as booleans."""
    flags = ("done", "no_peak", "locked")
    return Calibration(**{name: values[name] == 1 if name in flags else values[name]
                          for name in CALIBRATION_NAMES if name != "finished"})


@dataclass
class Drift:
    calibration: Calibration
    margins: list
    margin: float
    unlocked_ns: float
    slips: int

    @property
    def locked(self):
        """Locked when calibration ends and at every instant of the drift."""
        return self.calibration.locked and self.unlocked_ns == 0 and self.slips == 0 and self.margin > 0


def drift(folder, name, parameters, steps):
    """Calibrate the model of one parameter set, then move its tank through the drift states with the code held.

    margins holds the margin to the lock edge, as a fraction of the half-range, at the end of calibration and at each
    state; margin is the smallest one at any step of the drift."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    states = len(parameters.get("states", ()))
    if states < 1 or steps < 1:
        raise ValueError("a drift run needs at least one drift state and one step")
    model = folder / f"{name}.model"
    model.write_text(model_text(parameters))
    text = simulate(folder, "cal_tb", [f"+model={model.name}", f"+drift_steps={steps}"], name)
    values = parse(text, CALIBRATION_NAMES + DRIFT_NAMES + tuple(f"margin_state_{k}" for k in range(states + 1)))
    if values["drift_states"] != states:
        raise RunError(f"the model read {values['drift_states']} drift states of {states}")
    return Drift(calibration_from(values), [values[f"margin_state_{k}"] for k in range(states + 1)], values["drift_margin"],
                 values["drift_unlocked_ns"], values["drift_slips"])


def reset_test(folder, seed=1):
    """Unknown output bits of the logic through reset with unknown inputs and the calibrations after it."""
    values = parse(simulate(folder, "reset_tb", [f"+seed={seed}"], "reset"), RESET_NAMES)
    return values["unknown_outputs"]


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def in_workers(items, function, workers):
    """function(worker, item) for every item, worker k taking items k, k + workers, ... in turn, each in its own
    thread, and the results in the items' order."""
    items = list(items)

    def share(worker):
        return [function(worker, item) for item in items[worker::workers]]

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        shares = list(pool.map(share, range(workers)))
    return [shares[i % workers][i // workers] for i in range(len(items))]


MODEL_NAMES = ("finished", "locked", "det_mean_v")


def locked_at(folder, name, parameters, code, reference_hz):
    """Whether the model at one code locks to a reference, from a run of the model alone."""
    model = Path(folder) / f"{name}.model"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(model_text(dict(parameters, reference_hz=reference_hz, offset_v=0.0)))
    text = simulate(folder, "model_tb", [f"+model={model.name}", f"+first={code}", f"+second={code}", "+dwell_ns=250"], name)
    return parse(text, MODEL_NAMES)["locked"] == 1


def lock_edges(folder, parameters, code, steps=24):
    """(low, high) reference frequencies of the model's lock edges at one code, each bisected by runs of the model
    between the centre, twice the reference at the code's tank frequency, and 10% away from it."""
    centre = parameters["codes"][code][0] / 2
    if not locked_at(folder, "edge_centre", parameters, code, centre):
        raise RunError(f"the model does not lock at the centre of code {code}")
    edges = []
    for side, bound in (("low", 0.9 * centre), ("high", 1.1 * centre)):
        inside, outside = centre, bound
        if locked_at(folder, f"edge_{side}_bound", parameters, code, outside):
            raise RunError(f"the model still locks 10% from the centre of code {code}")
        for step in range(steps):
            middle = (inside + outside) / 2
            if locked_at(folder, f"edge_{side}_{step}", parameters, code, middle):
                inside = middle
            else:
                outside = middle
        edges.append((inside + outside) / 2)
    return tuple(edges)
