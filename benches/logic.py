"""Self-checking bench of the calibration logic around the real-number model, and its reset test"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_runs  # noqa: E402

WORKERS = 2
RESET_SEED = 1

# Synthetic tank: 15.6 GHz at code 0 to 13.2 GHz at code 63 as the bank capacitance grows linearly, and an
# amplitude that goes as the square of the frequency, about 4.5 mV of det over the first four codes. The swap shares
# are those of the block run at tt.
TOP_HZ = 15.6e9
CAPACITANCE_STEP = 0.0063
TOP_AMPLITUDE_V = 0.2
BASE = {
    "injection_ratio": 0.29,
    "tank_q": 10.0,
    "detector_gain": 0.88,
    "detector_level_v": 0.3,
    "detector_tau_s": 50e-9,
    "offset_v": 0.0,
    "threshold_rise_v": 3.5e-3,
    "threshold_fall_v": 17e-3,
    "swap_rise_share": 0.123,
    "swap_fall_share": 0.061,
}


def tank_hz(code, scale=1.0):
    return scale * TOP_HZ / (1 + CAPACITANCE_STEP * code) ** 0.5


def parameters(reference_hz, offset_v=0.0, scale=1.0, top_step_v=0.0, overrides=()):
    """The synthetic tank's model; top_step_v raises the amplitude of codes 0 to 3 above the smooth curve, and
    overrides replace scalars of BASE."""
    codes = [(tank_hz(k, scale), TOP_AMPLITUDE_V / (1 + CAPACITANCE_STEP * k) + (top_step_v if k < 4 else 0.0))
             for k in range(model_runs.CODES)]
    return dict(BASE, reference_hz=reference_hz, offset_v=offset_v, codes=codes, **dict(overrides))


def lock_half_range(tank):
    return tank * BASE["injection_ratio"] / (2 * BASE["tank_q"])


def edge_scale(reference_hz, fraction, code=None):
    """Scale of the tuning curve that puts the last locked code, or the given one, at a fraction of the half-range
    below twice the reference."""
    target = 2 * reference_hz / (1 + fraction * BASE["injection_ratio"] / (2 * BASE["tank_q"]))
    if code is None:
        code = min(range(model_runs.CODES), key=lambda k: abs(tank_hz(k) - target))
    return target / tank_hz(code)


@dataclass
class Case:
    name: str
    reference_hz: float
    offset_v: float
    lowest: int
    highest: int
    locked: bool
    no_peak: bool
    scale: float = 1.0
    top_step_v: float = 0.0
    overrides: tuple = ()
    plusargs: tuple = ()
    trace: bool = False


# Expected end codes, from the rules applied to the settled det of each code before any run. Lock spans codes 20
# to 30 at 7.25 GHz; the rules end at 24 or 26, as the rise (20, 24) or (24, 28) clears its threshold, so 23 to 27
# is asked.
CASES = [
    Case("middle", 7.25e9, 0.0, 23, 27, True, False, trace=True),
    Case("middle_plus_9mv", 7.25e9, 9e-3, 23, 27, True, False),
    Case("middle_minus_9mv", 7.25e9, -9e-3, 23, 27, True, False),
    Case("offset_minus_threshold", 7.25e9, -BASE["threshold_rise_v"], 23, 27, True, False),

    # Lock centre 1.5 codes above code 0, codes 0 to 3 locked: a fall at (0, 4) with no rise ends at 0.
    Case("bump_above_code_0", (TOP_HZ + 75e6) / 2, 0.0, 0, 1, True, False, plusargs=("+restart",)),

    # Lock centre on code 3, codes 0 to 7 locked: flat at (0, 4), a fall at (4, 8) ends at the midpoint of 0 and 4.
    # Start is high through reset here, which must begin a calibration.
    Case("bump_from_code_0", tank_hz(3) / 2, 9e-3, 1, 3, True, False, plusargs=("+start_in_reset",)),

    # Lock centre on code 63, codes 57 to 63 locked: a rise at (56, 60) or (59, 63) and the search reaches 63, so 62
    # or 63.
    Case("bump_at_code_63", tank_hz(63) / 2, 0.0, 60, 63, True, False),

    # Codes 0 to 3 raised by 20 mV of amplitude, so det falls by about 22 mV at (0, 4) with no lock there, as the
    # steep top of a hot tank at a low digital supply can: the search must go on to the bump at 7.25 GHz.
    Case("early_fall_above_bump", 7.25e9, 0.0, 23, 27, True, False, top_step_v=0.02),

    # A fall threshold of 60 mV, so the bump's fall is never seen: the rise at (20, 24) and the search reaches 63,
    # which must end two codes past the rise and not halfway to 63.
    Case("fall_missed", 7.25e9, 0.0, 23, 27, True, False, overrides=(("threshold_fall_v", 60e-3),)),

    # No reference: every step is the background slope under the threshold.
    Case("no_reference", 0.0, 0.0, 63, 63, False, True),

    # Last locked code at 0.99 of the half-range with +9 mV. On a compared code (28, lock from 18): rise at 20,
    # fall at (24, 28), so 22. Between compared codes (30, lock from 20): rise at 24, fall at (28, 32), so 26.
    Case("last_code_at_lock_edge", 7.25e9, 9e-3, 21, 25, True, False, scale=edge_scale(7.25e9, 0.99, 28)),
    Case("last_code_at_lock_edge_between", 7.25e9, 9e-3, 23, 27, True, False, scale=edge_scale(7.25e9, 0.99)),
]


def judge(case, result):
    """The ways in which a run missed its case, as words."""
    misses = []
    if not result.done:
        misses.append("done low")
    if result.no_peak != case.no_peak:
        misses.append(f"no_peak {int(result.no_peak)}")
    if result.locked != case.locked:
        misses.append("unlocked" if case.locked else "locked")
    if not case.lowest <= result.end_code <= case.highest:
        misses.append(f"end code outside {case.lowest} to {case.highest}")
    if result.timing_errors:
        misses.append(f"{result.timing_errors} timing errors")
    if result.end_errors:
        misses.append(f"{result.end_errors} clocks with a moving code or a control high after done")
    if result.restart_errors:
        misses.append("a second start did not begin at code 0 and end on the same code")
    if result.unknown_outputs:
        misses.append(f"{result.unknown_outputs} unknown output bits")
    return misses


def run_case(folder, case):
    """The calibration of one case, or the reason why its run gave no result."""
    model_runs.progress(f"case {case.name}")
    try:
        return model_runs.calibrate(folder, case.name, parameters(case.reference_hz, case.offset_v, case.scale, case.top_step_v,
                                                                               case.overrides),
                                    plusargs=case.plusargs, trace=case.trace)
    except model_runs.RunError as error:
        return str(error).splitlines()[0]


def main():
    top = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folders = [top / f"worker{i}" for i in range(WORKERS)]

    # Calibrate every case, each worker in its own folder
    results = model_runs.in_workers(CASES, lambda worker, case: run_case(folders[worker], case), WORKERS)

    model_runs.progress("reset test")
    unknown_outputs = model_runs.reset_test(folders[0], RESET_SEED)

    # Report each case, then the figures
    failures = 0
    for case, result in zip(CASES, results):
        if isinstance(result, str):
            failures += 1
            print(f"# {case.name}: expected {case.lowest} to {case.highest}, MISS: no result, {result}")
            continue
        misses = judge(case, result)
        failures += bool(misses)
        print(f"# {case.name}: expected {case.lowest} to {case.highest}, end {result.end_code}, "
              f"done {int(result.done)}, no_peak {int(result.no_peak)}, locked {int(result.locked)}, "
              f"last rise {result.last_rise}, first fall {result.first_fall}, {result.calibration_us:.2f} us"
              + (f", MISS: {'; '.join(misses)}" if misses else ""))
    print(f"cases = {len(CASES)}")
    times = [result.calibration_us for result in results if not isinstance(result, str)]
    if times:
        print(f"calibration_us_longest = {max(times):.4g}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except (model_runs.RunError, model_runs.ToolError, ValueError) as error:
        raise SystemExit(f"logic bench: {error}") from None
