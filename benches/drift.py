"""Calibrated cases drifting over temperature and supply on the model, and the worst of them on the transistors"""

import os

import drift_runs
import model_parameters
import runs

# Transistor runs of 10 ns, judged over their last 5 ns
LOCKED_STOP = 10e-9
LOCKED_SPAN = 5e-9

here = runs.corner()
# signoff sim --at worst=N sets how many of the worst cases run on the transistors
worst_count = float(os.environ.get("SIGNOFF_WORST", "2"))
if worst_count < 1 or worst_count != int(worst_count):
    raise SystemExit(f"SIGNOFF_WORST must be a whole number of at least 1, not {worst_count:g}")
worst_count = int(worst_count)

# Show that each state's header sets the temperature that is simulated
runs.progress(f"drift at {here.name}: Vbe under the corner's header and the state headers")
for name, value in drift_runs.temperature_check(here).items():
    runs.report(name, value)

# Tank of each state at the corner's process
tanks = drift_runs.state_tanks(here)
places = {label: place for label, (place, _, _) in tanks.items()}
states = {label: values for label, (_, values, _) in tanks.items()}
for label, (_, values, figures) in tanks.items():
    codes = values["codes"]
    runs.report(f"{label}_top_ghz", 2 * codes[0][0] / 1e9)
    runs.report(f"{label}_bottom_ghz", 2 * codes[-1][0] / 1e9)
    runs.report(f"{label}_half_window_mhz", 2 * figures["lock_half_range_hz"] / 1e6)

# Calibrate each case where the tank at its code runs highest and where it runs lowest, with the detector and
# comparator of those states
near_states = drift_runs.calibration_states(states)
runs.progress(f"calibration at {', '.join(near_states)}")
for label in near_states:
    values, _ = model_parameters.sensing(places[label])
    states[label].update(values)
first = next(iter(states))
for label in drift_runs.STATES:
    shifts = " ".join(f"{2 * (states[label]['codes'][k][0] - states[first]['codes'][k][0]) / 1e6:+.0f}" for k in range(0, 64, 9))
    runs.progress(f"{label}: output at codes 0, 9 ... 63 from {first}: {shifts} MHz")

# Drift every case around the loop of states with its code held
outcomes = drift_runs.run(here.folder / "cases", states, near_states)
for outcome in outcomes:
    result, state = outcome.result, outcome.worst_state
    print(f"# {outcome.end} {outcome.case.name}: code {result.calibration.end_code}, margin "
          f"{result.margins[0]:.3f} calibrated, {result.margin:.3f} smallest ({state[0]}), "
          f"{'locked' if result.locked else 'UNLOCKED'}", flush=True)
within = [outcome for outcome in outcomes if drift_runs.within_offset(outcome.case)]
beyond = [outcome for outcome in outcomes if not drift_runs.within_offset(outcome.case)]
unlocked = [outcome for outcome in within if not outcome.result.locked]
lost = [outcome for outcome in outcomes if outcome.result.calibration.locked and not outcome.result.locked]
for outcome in unlocked:
    print(f"# drift case {outcome.end} {outcome.case.name} is not locked at every instant", flush=True)
for outcome in beyond:
    if not outcome.result.locked:
        print(f"# review case {outcome.end} {outcome.case.name}, beyond the specification's offset, ends unlocked: a listed miss", flush=True)
smallest = min(within, key=lambda outcome: outcome.result.margin)
runs.progress(f"smallest margin {smallest.result.margin:.3f} in {smallest.end} {smallest.case.name} at {smallest.worst_state[0]}")
runs.report("cases", len(within))
runs.report("locked_cases", len(within) - len(unlocked))
runs.report("unlocked_cases", len(unlocked))
runs.report("lost_cases", len(lost))
runs.report("beyond_cases", len(beyond))
runs.report("beyond_locked", sum(outcome.result.locked for outcome in beyond))
runs.report("margin_min", smallest.result.margin)
runs.report("calibrated_margin_min", min(outcome.result.margins[0] for outcome in within))

# Bound the margin between grid references where the end code changes
between, (end, offset, lower, upper, lower_code, upper_code) = drift_runs.between_grid(outcomes, states)
runs.progress(f"between grid references: smallest margin {between:.3f}, {end} {offset * 1e3:+g} mV, codes {lower_code} and "
              f"{upper_code} between {lower / 1e9:.4f} and {upper / 1e9:.4f} GHz")
runs.report("between_margin_min", between)

# The worst cases on the RF path at the state of their smallest margin, with the code calibrated at the near end
chosen = drift_runs.worst(within, worst_count)
runs.progress(f"{len(chosen)} worst cases on the transistors")


def on_transistors(outcome):
    far, _ = outcome.worst_state
    place, code = places[far], outcome.result.calibration.end_code
    name = f"{outcome.end}_{outcome.case.name}"
    locked = runs.locked_run(place, f"locked_{name}", code, outcome.case.reference_hz, stop=LOCKED_STOP, span=LOCKED_SPAN)
    free = runs.free_running(place, code)
    return locked, free


checked = runs.side_by_side(on_transistors, [(outcome,) for outcome in chosen])
for k, (outcome, (locked, free)) in enumerate(zip(chosen, checked)):
    far, margin = outcome.worst_state
    half = 2 * model_parameters.half_range(states[far], locked.code)
    offset = 4 * outcome.case.reference_hz - free
    runs.progress(f"worst {k}: {outcome.end} {outcome.case.name} at {far}, code {locked.code}, "
                  f"reference {outcome.case.reference_hz / 1e9:.4f} GHz")
    runs.progress(f"worst {k} on the transistors: {'locked' if locked.locked else 'UNLOCKED'}, "
                  f"{offset / 1e6:+.1f} MHz from free running at {free / 1e9:.4f} GHz")
    runs.report(f"worst_{k}_locked", int(locked.locked))
    runs.report(f"worst_{k}_offset_mhz", offset / 1e6)
    runs.report(f"worst_{k}_offset_fraction", offset / half)
    runs.report(f"worst_{k}_model_margin", margin)
runs.report("transistor_cases", len(checked))
runs.report("locked_count", sum(locked.locked for locked, _ in checked))
