"""Calibration cases of the model with parameters from one corner's block runs"""

from dataclasses import dataclass
from pathlib import Path

import model_runs

WORKERS = 3
REFERENCES = (7.0e9, 7.25e9, 7.5e9)
# Three times the specification's 3 mV sigma
OFFSET_V = 9e-3


@dataclass
class Case:
    name: str
    reference_hz: float
    offset_v: float
    trace: bool = False


def main_cases():
    """The specification's row: each reference with the 3-sigma offset of either sign."""
    return [Case(f"f{reference / 1e9:g}_{sign}9mv".replace(".", "p"), reference, factor * OFFSET_V, trace=(reference == 7.25e9 and factor > 0))
            for reference in REFERENCES for sign, factor in (("plus", 1), ("minus", -1))]


def review_cases(parameters):
    """Cases of the plan reviews: zero and small offsets, an offset of minus each threshold, 7.40 to 7.50 GHz, and the
    reference stepped across one code spacing at the 7.25 GHz code."""
    cases = [Case(f"f{reference / 1e9:g}_zero".replace(".", "p"), reference, 0.0) for reference in REFERENCES]
    cases += [Case(f"f7p25_small_{offset * 1e3:+g}mv", 7.25e9, offset) for offset in (1e-3, -1e-3, 3e-3, -3e-3)]
    for kind in ("rise", "fall"):
        cases += [Case(f"f{reference / 1e9:g}_minus_threshold_{kind}".replace(".", "p"), reference, -parameters[f"threshold_{kind}_v"])
                  for reference in REFERENCES]
    for step in range(6):
        reference = 7.40e9 + 0.02e9 * step
        cases += [Case(f"f{reference / 1e9:.2f}_{sign}9mv".replace(".", "p"), reference, factor * OFFSET_V)
                  for sign, factor in (("plus", 1), ("minus", -1))]
    tanks = [tank for tank, _ in parameters["codes"]]
    code = min(range(len(tanks) - 1), key=lambda k: abs(tanks[k] - 2 * 7.25e9))
    for step in range(5):
        reference = (tanks[code] - (tanks[code] - tanks[code + 1]) * step / 4) / 2
        cases += [Case(f"code{code}_step{step}_{sign}9mv", reference, factor * OFFSET_V)
                  for sign, factor in (("plus", 1), ("minus", -1))]
    return cases


def run(folder, parameters, cases):
    """Calibrate every case, each worker in its own run folder; a run that gives no result raises."""
    folder = Path(folder)

    def one(worker, case):
        model_runs.progress(f"calibration case {case.name}")
        return model_runs.calibrate(folder / f"worker{worker}", case.name,
                                    dict(parameters, reference_hz=case.reference_hz, offset_v=case.offset_v), trace=case.trace)

    return model_runs.in_workers(cases, one, WORKERS)


def describe(case, result):
    return (f"# {case.name}: reference {case.reference_hz / 1e9:.4f} GHz, offset {case.offset_v * 1e3:+.2f} mV, "
            f"last rise {result.last_rise}, first fall {result.first_fall}, end {result.end_code}, "
            f"no_peak {int(result.no_peak)}, {'locked' if result.locked else 'UNLOCKED'}")


def report(folder, parameters):
    """Run the specification's cases and the review cases, print them, and return the figures."""
    main = main_cases()
    review = review_cases(parameters)
    results = run(folder, parameters, main + review)
    figures = {}
    for case, result in zip(main, results[:len(main)]):
        print(describe(case, result), flush=True)
        figures[f"end_{case.name}"] = result.end_code
    for case, result in zip(review, results[len(main):]):
        print(describe(case, result), flush=True)
    figures["locked_cases"] = sum(result.locked for result in results[:len(main)])
    figures["review_cases"] = len(review)
    figures["review_locked"] = sum(result.locked for result in results[len(main):])
    figures["calibration_us_longest"] = max(result.calibration_us for result in results)
    misses = [case.name for case, result in zip(review, results[len(main):]) if not result.locked]
    for name in misses:
        print(f"# review case {name} ends unlocked: a listed miss", flush=True)
    return figures
