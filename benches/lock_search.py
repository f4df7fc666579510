"""Lock edges of the RF path by a bounded search"""

from dataclasses import dataclass

import runs
from measure import ngspice

# Probes near an edge settle slowly (about 4.5 ns at 99% of the range), so each runs 30 ns and is judged over 10 ns
PROBE_STOP = 30e-9
PROBE_SPAN = 10e-9
# First probes of each edge, as fractions of the predicted half-range
FIRST = (0.9, 1.1)
# Outward or inward step, in the same fractions, while an edge is not bracketed
WIDEN = 0.2
WIDENINGS = 2
# Rounds of two probes an edge inside the bracket
REFINEMENTS = 1


@dataclass
class Edge:
    side: str
    inside_hz: float
    outside_hz: float

    @property
    def hz(self):
        return (self.inside_hz + self.outside_hz) / 2

    @property
    def error_hz(self):
        return abs(self.outside_hz - self.inside_hz) / 2


def bracket(results):
    """(outermost locked, innermost unlocked) fraction of one edge from {fraction: locked}, or None while every probe
    agrees. A locked probe beyond an unlocked one fails, since the edge is then not one crossing."""
    locked = [fraction for fraction, is_locked in results.items() if is_locked]
    unlocked = [fraction for fraction, is_locked in results.items() if not is_locked]
    if locked and unlocked and max(locked) > min(unlocked):
        raise ValueError(f"lock is not one interval: locked at {max(locked):.4f}, unlocked at {min(unlocked):.4f} of the half-range")
    if not locked or not unlocked:
        return None
    return max(locked), min(unlocked)


def next_fractions(results):
    """The two fractions to probe next at one edge: the first pair, two steps outward or inward, or two inside the
    bracket, splitting it in three."""
    if not results:
        return FIRST
    found = bracket(results)
    if found is None:
        if all(results.values()):
            return max(results) + WIDEN, max(results) + 2 * WIDEN
        if min(results) - 2 * WIDEN <= 0:
            raise ValueError(f"unlocked at {min(results):.3f} of the predicted half-range, too near the centre to step inward")
        return min(results) - WIDEN, min(results) - 2 * WIDEN
    inside, outside = found
    return inside + (outside - inside) / 3, inside + 2 * (outside - inside) / 3


def plan(probe):
    """Search both edges round by round. probe takes [(side, fraction)] and returns a locked flag for each.

    An edge widens at most WIDENINGS times and is then refined REFINEMENTS times, and the probes of both edges in a
    round run together. Returns {side: (inside fraction, outside fraction)} and [(round, side, fraction, locked)]."""
    results = {"low": {}, "high": {}}
    widened = dict.fromkeys(results, 0)
    refined = dict.fromkeys(results, 0)
    history = []
    for number in range(1 + WIDENINGS + REFINEMENTS):
        asked = []
        for side, found in results.items():
            if found and bracket(found) is None:
                if widened[side] == WIDENINGS:
                    raise ValueError(f"the {side} edge lies beyond every probe, {min(found):.3f} to {max(found):.3f} of the predicted half-range")
                widened[side] += 1
            elif found:
                if refined[side] == REFINEMENTS:
                    continue
                refined[side] += 1
            asked += [(side, fraction) for fraction in next_fractions(found)]
        if not asked:
            break
        for (side, fraction), is_locked in zip(asked, probe(asked), strict=True):
            results[side][fraction] = bool(is_locked)
            history.append((number, side, fraction, bool(is_locked)))
    edges = {side: bracket(found) for side, found in results.items()}
    short = [side for side in results if edges[side] is None or refined[side] < REFINEMENTS]
    if short:
        raise ValueError(f"the {' and '.join(short)} edge was not bracketed and refined within {1 + WIDENINGS + REFINEMENTS} rounds")
    return edges, history


def search(here, code, predicted_low_hz, predicted_high_hz):
    """(low edge, high edge, probes) of the RF path's lock in reference frequency at one code.

    The caller predicts both edges. Probes run side by side and are placed at fractions of the predicted half-range
    from the predicted centre."""
    centre = (predicted_low_hz + predicted_high_hz) / 2
    half = (predicted_high_hz - predicted_low_hz) / 2
    if half <= 0:
        raise ValueError("the predicted high edge lies below the low one")

    def reference(side, fraction):
        return centre + (1 if side == "high" else -1) * fraction * half

    def probe(asked):
        runs.progress("probes at " + ", ".join(f"{side} {fraction:.4f} ({reference(side, fraction) / 1e9:.5f} GHz)" for side, fraction in asked))
        results = runs.side_by_side(runs.locked_run, [(here, f"probe_{side}_{fraction:.4f}", code, reference(side, fraction), (), PROBE_STOP, PROBE_SPAN)
                                                      for side, fraction in asked])
        for (side, fraction), result in zip(asked, results):
            runs.progress(f"{side} {fraction:.4f}: {'locked' if result.locked else 'unlocked'}, output {result.frequency_hz / 1e9:.5f} GHz, "
                          f"drift {result.drift_deg:.2f} deg")
        return [result.locked for result in results]

    try:
        found, history = plan(probe)
    except ValueError as error:
        raise ngspice.SimulationError(f"lock search at code {code}: {error}") from None
    edges = {side: Edge(side, reference(side, inside), reference(side, outside)) for side, (inside, outside) in found.items()}
    return edges["low"], edges["high"], [(number, side, reference(side, fraction), is_locked) for number, side, fraction, is_locked in history]
