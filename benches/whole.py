"""Whole circuit locked at 7.0, 7.25 and 7.5 GHz"""

import return_loss
import runs

REFERENCES = (7.0e9, 7.25e9, 7.5e9)

here = runs.corner("quadrupler")
# The free-running curve comes from the RF path, the same circuit but the idle comparator, which loads only det
rf_path = runs.corner("rf_path")
runs.progress(f"whole at {here.name}: tuning curve of the RF path and device list of the whole circuit")
curve, devices = runs.side_by_side(lambda function, where: function(where), [(runs.tuning_curve, rf_path), (runs.device_list, here)])

runs.progress("one free-running transient of the RF path at the 7.25 GHz code")
middle = runs.resonance.nearest_code(2 * curve, 4 * REFERENCES[1])
codes, ratio = runs.codes_for(curve, middle, runs.free_running(rf_path, middle), REFERENCES)

runs.progress(f"locked runs at codes {codes}")
results = runs.side_by_side(runs.locked_run, [(here, f"locked_{k}", code, reference, devices)
                                              for k, (code, reference) in enumerate(zip(codes, REFERENCES))])

for result in results:
    label = f"{result.reference_hz / 1e9:g}".replace(".", "p")
    runs.report(f"code_{label}", result.code)
    runs.report(f"locked_{label}", int(result.locked))
    runs.report(f"frequency_{label}_ghz", result.frequency_hz / 1e9)
    runs.report(f"drift_{label}_deg", result.drift_deg)
    for line in result.violations:
        runs.progress(f"rating exceeded at {label}: {line}")

runs.report("locked_count", sum(result.locked for result in results))
runs.report("pout_28_dbm", results[0].pout_dbm)
runs.report("pout_30_dbm", results[2].pout_dbm)
runs.report("power_mw", results[1].power_mw)
runs.report("soa_violations", sum(result.soa_count for result in results))
runs.report("headroom_min_v", min(result.headroom_v for result in results))
runs.report("ref_pin_v", min(result.pin_v for result in results))
runs.report("ratio", ratio)

# Match of the output and the reference input, small-signal on the RF path at the same corner
match = return_loss.measure(rf_path)
runs.report("out_return_loss_db", match["out"][0])
runs.report("ref_return_loss_db", match["ref"][0])
