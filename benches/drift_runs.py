"""The part at the ends of its temperature and supply ranges, and calibrated cases drifting between them"""

import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

import calibration_cases
import model_parameters
import model_runs
import runs
from measure import ngspice

# The specification's temperature range and RF and digital supply ranges. In free-running runs at tt the tank ran
# highest between 40 and 70 C at some codes, 4.5 to 6.4 MHz above its frequency at 100 C, so the loop passes 50 C.
COLD_C, MID_C, HOT_C = -20.0, 50.0, 100.0
LOW_SUPPLIES = (1.43, 1.14)
HIGH_SUPPLIES = (1.58, 1.26)
STATES = {
    "cold_low": (COLD_C, *LOW_SUPPLIES),
    "cold_high": (COLD_C, *HIGH_SUPPLIES),
    "mid_low": (MID_C, *LOW_SUPPLIES),
    "mid_high": (MID_C, *HIGH_SUPPLIES),
    "hot_low": (HOT_C, *LOW_SUPPLIES),
    "hot_high": (HOT_C, *HIGH_SUPPLIES),
}
# Where each state's small-signal curve comes from
SHAPE_FROM = {"cold_low": "cold_low", "cold_high": "cold_high", "mid_low": "cold_low", "mid_high": "cold_high",
              "hot_low": "cold_low", "hot_high": "cold_high"}
# Around the rectangle of temperature and supply, each state next to the one before
LOOP = ("cold_low", "mid_low", "hot_low", "hot_high", "mid_high", "cold_high")

GRID_START, GRID_STOP, GRID_STEP = 7.0e9, 7.5e9, 25e6
GRID_OFFSETS = (-9e-3, 0.0, 9e-3)
WORKERS = 3
# Steps of 1 ns between neighbouring states, so each leg of the loop takes 150 ns against the lock's 1 to 3 ns
DRIFT_STEPS = 150

# Vbe of one npn13G2 at 10 uA falls by 1.18 to 1.23 mV for each degree in the kit's models; the window catches a
# state at the corner's temperature, a slope of twice or half that, and the ends exchanged
VBE_CURRENT = "10u"
VBE_SLOPE_MV_PER_C = (-1.7, -0.8)


def state_header(text, temp, vdd, vdd_dig):
    """The corner's header with its temperature and both supplies replaced; each must stand on a line of its own once."""
    patterns = {"temp": (r"^\.temp\s+\S+\s*$", f".temp {temp:g}"),
                "vdd": (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}"),
                "vdd_dig": (r"^\.param\s+vdd_dig\s*=\s*\S+\s*$", f".param vdd_dig={vdd_dig:g}")}
    for name, (pattern, line) in patterns.items():
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise ValueError(f"the header sets {name} on {count} lines, not one")
    return text


def state_corner(here, label, temp, vdd, vdd_dig):
    """The corner's process at another temperature and supply, with a run folder and header of its own."""
    folder = here.folder / label
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(state_header(here.header.read_text(), temp, vdd, vdd_dig))
    return runs.Corner(f"{here.name}_{label}", vdd, vdd_dig, folder, header, here.netlist, here.top)


def vbe_mv(here):
    """Base-emitter voltage in mV of one diode-connected npn13G2 at 10 uA under the corner's header."""
    text = "\n".join(["* Vbe at 10 uA", f'.include "{here.header}"', f"ibias 0 base {VBE_CURRENT}",
                      "xq base base 0 0 npn13G2 Nx=1", ".control", "op", "print v(base)", ".endc", ".end", ""])
    _, log = runs.run(here, "vbe", text)
    match = re.search(r"^v\(base\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise ngspice.SimulationError(f"the Vbe run at {here.name} printed no v(base)")
    return float(match[1]) * 1e3


def temperature_check(here):
    """Figures that show each state's temperature in place of the corner's: Vbe from the corner's own header, from a
    state header at the corner's own temperature and supplies, and at both ends of the temperature range."""
    own = re.search(r"^\.temp\s+(\S+)", here.header.read_text(), re.MULTILINE | re.IGNORECASE)
    if not own:
        raise ValueError(f"{here.header} sets no temperature")
    corner_temp = float(own[1])
    same = state_corner(here, "state_same", corner_temp, here.vdd, here.vdd_dig)
    cold = state_corner(here, "state_vbe_cold", COLD_C, here.vdd, here.vdd_dig)
    hot = state_corner(here, "state_vbe_hot", HOT_C, here.vdd, here.vdd_dig)
    corner_mv, same_mv, cold_mv, hot_mv = (vbe_mv(place) for place in (here, same, cold, hot))
    return {"vbe_corner_mv": corner_mv, "vbe_same_mv": same_mv, "vbe_cold_mv": cold_mv, "vbe_hot_mv": hot_mv,
            "vbe_slope_mv_per_c": temperature_slope(corner_mv, same_mv, cold_mv, hot_mv)}


def temperature_slope(corner_mv, same_mv, cold_mv, hot_mv):
    """Vbe's slope in mV/C between the cold and hot state headers, once it shows their temperature simulated."""
    if abs(same_mv - corner_mv) > 1e-3:
        raise ValueError(f"a state header at the corner's own temperature moves Vbe from {corner_mv:.4f} to {same_mv:.4f} mV")
    slope = (hot_mv - cold_mv) / (HOT_C - COLD_C)
    if not VBE_SLOPE_MV_PER_C[0] < slope < VBE_SLOPE_MV_PER_C[1]:
        raise ValueError(f"Vbe moves {slope:.3f} mV/C between the state headers, so their temperature is not the one simulated")
    return slope


def expected_code(states, reference_hz):
    """The code whose tank, averaged over the states, lies nearest twice the reference."""
    mean = [sum(values["codes"][k][0] for values in states.values()) / len(states) for k in range(model_runs.CODES)]
    return min(range(model_runs.CODES), key=lambda k: abs(mean[k] - 2 * reference_hz))


def ends(states, code):
    """(highest, lowest): the labels of the states whose tank runs highest and lowest at one code.

    The temperature and supply move the tank by different amounts at different codes, at fast_hot's process even in
    opposite directions, so the ends are found for each code."""
    ordered = sorted(states, key=lambda label: states[label]["codes"][code][0])
    if states[ordered[-1]]["codes"][code][0] == states[ordered[0]]["codes"][code][0]:
        raise ValueError(f"the states' tanks do not move with temperature or supply at code {code}")
    return ordered[-1], ordered[0]


def calibration_states(states):
    """Every state that is an end at some code between the 7.0 and the 7.5 GHz code, in the states' order."""
    first, last = (expected_code(states, reference) for reference in (GRID_STOP, GRID_START))
    found = {label for code in range(first, last + 1) for label in ends(states, code)}
    return [label for label in states if label in found]


def loop_from(label):
    """The other states in order around the loop from one state, and back to it."""
    if label not in LOOP:
        raise ValueError(f"no state {label}")
    at = LOOP.index(label)
    return list(LOOP[at + 1:] + LOOP[:at + 1])


def grid_cases():
    """References from 7.0 to 7.5 GHz in 25 MHz steps at each grid offset."""
    count = round((GRID_STOP - GRID_START) / GRID_STEP) + 1
    return [calibration_cases.Case(f"grid_{(GRID_START + k * GRID_STEP) / 1e6:.0f}mhz_{offset * 1e3:+g}mv",
                                   GRID_START + k * GRID_STEP, offset)
            for k in range(count) for offset in GRID_OFFSETS]


def within_offset(case):
    """Whether the case's offset lies within the specification's three sigma."""
    return abs(case.offset_v) <= calibration_cases.OFFSET_V * (1 + 1e-9)


def cases(parameters):
    """The specification's six cases, the review cases and the grid, each pair of reference and offset once."""
    kept, seen = [], set()
    for case in calibration_cases.main_cases() + calibration_cases.review_cases(parameters) + grid_cases():
        key = (round(case.reference_hz), round(case.offset_v * 1e6))
        if key not in seen:
            seen.add(key)
            kept.append(dataclasses.replace(case, trace=False))
    return kept


@dataclass
class Outcome:
    end: str
    case: calibration_cases.Case
    result: model_runs.Drift
    path: list

    @property
    def worst_state(self):
        """The state where the margin is smallest, and the margin there."""
        margins = self.result.margins[1:]
        k = min(range(len(margins)), key=margins.__getitem__)
        return self.path[k], margins[k]


def drift_parameters(states, near, case):
    """The near state's model with the case's reference and offset, and the loop's states as drift states."""
    path = loop_from(near)
    drift_states = [{"injection_ratio": states[label]["injection_ratio"], "tank_q": states[label]["tank_q"],
                     "codes": states[label]["codes"]} for label in path]
    return dict(states[near], reference_hz=case.reference_hz, offset_v=case.offset_v, states=drift_states), path


def jobs(states, near_states):
    """(near state, case) for every case at both ends of its expected code, each case list from its near state's own
    thresholds and codes."""
    chosen = []
    for near in near_states:
        for case in cases(states[near]):
            if near in ends(states, expected_code(states, case.reference_hz)):
                chosen.append((near, case))
    return chosen


def run(folder, states, near_states, steps=DRIFT_STEPS):
    """Calibrate every case at both ends of its code and drift it around the loop; each worker has its own run folder."""
    def one(worker, job):
        near, case = job
        model_runs.progress(f"drift case {near} {case.name}")
        parameters, path = drift_parameters(states, near, case)
        result = model_runs.drift(Path(folder) / f"worker{worker}", f"{near}_{case.name}", parameters, steps)
        return Outcome(near, case, result, path)

    return model_runs.in_workers(jobs(states, near_states), one, WORKERS)


def worst(outcomes, count=2):
    """The count outcomes with the smallest drift margin, smallest first. Outcomes that would repeat a transistor run
    (the same code, reference and worst state) count once."""
    chosen, runs_seen = [], set()
    for outcome in sorted(outcomes, key=lambda outcome: outcome.result.margin):
        key = (outcome.result.calibration.end_code, outcome.case.reference_hz, outcome.worst_state[0])
        if key not in runs_seen and len(chosen) < count:
            runs_seen.add(key)
            chosen.append(outcome)
    return chosen


def adler_margin(state, code, reference_hz):
    """Margin to the lock edge, as a fraction of the half-range, of one code at one state by Adler's condition."""
    tank_hz = state["codes"][code][0]
    return 1 - abs(2 * reference_hz - tank_hz) / model_parameters.half_range(state, code)


def between_grid(outcomes, states):
    """(smallest margin, its interval) for references between neighbouring grid references whose end codes differ,
    where both were calibrated at the same state.

    Where the code changes between two grid references, the reference at which it changes is not known, so each code is
    taken at the other reference too, the interval's far end for it, and checked at every state. The margin of one code
    is linear in the reference at each state, so the ends of the interval bound it. Codes other than the two
    neighbours' are not covered. interval is (end, offset, lower reference, upper reference, their codes)."""
    grid = {round(case.reference_hz) for case in grid_cases()}
    codes = {}
    for outcome in outcomes:
        if round(outcome.case.reference_hz) in grid and outcome.case.offset_v in GRID_OFFSETS:
            codes.setdefault((outcome.end, outcome.case.offset_v), {})[outcome.case.reference_hz] = outcome.result.calibration.end_code
    worst = (float("inf"), None)
    for (end, offset), found in codes.items():
        references = sorted(found)
        for lower, upper in zip(references, references[1:]):
            if found[lower] == found[upper] or abs(upper - lower - GRID_STEP) > 1.0:
                continue
            margin = min(min(adler_margin(state, found[lower], upper), adler_margin(state, found[upper], lower))
                         for state in states.values())
            if margin < worst[0]:
                worst = (margin, (end, offset, lower, upper, found[lower], found[upper]))
    if worst[1] is None:
        raise ValueError("no end code changes between the grid's references")
    return worst


def state_tanks(here):
    """{label: (the state's corner, its tank parameters, their figures)} for every state of the corner's process.

    Each warmer state takes the shape of its tank over the codes from the small-signal curve of the cold state at the
    same supply, scaled by five transients of its own. At 100 C every code's operating point needs dynamic gmin
    stepping, as the device models' internal nodes cannot be preset, and the curve then costs ten times as long.
    With three transients the curve's shape left up to 1100 ppm at codes 43 to 45 at -20 C."""
    places = {label: state_corner(here, f"state_{label}", *STATES[label]) for label in STATES}
    shaped = sorted(set(SHAPE_FROM.values()))
    runs.progress(f"small-signal tuning curves at {', '.join(shaped)}")
    curves = dict(zip(shaped, runs.side_by_side(runs.tuning_curve, [(places[label],) for label in shaped])))
    tanks = {}
    for label in STATES:
        values, figures = model_parameters.parameters(places[label], tank_only=True, curve=curves[SHAPE_FROM[label]], quarters=True)
        tanks[label] = places[label], values, figures
    return tanks
