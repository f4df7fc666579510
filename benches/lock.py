"""Whole circuit locked at 7.25 GHz"""

import runs

REFERENCE = 7.25e9

here = runs.corner("quadrupler")
runs.progress(f"lock at {here.name}: code for 7.25 GHz and device list")
curve, devices = runs.side_by_side(lambda function: function(here), [(runs.tuning_curve,), (runs.device_list,)])
code, second_harmonic = runs.code_for(here, curve, REFERENCE)

runs.progress(f"code {code} runs free at {second_harmonic / 1e9:.4f} GHz; locked run")
result = runs.locked_run(here, "lock", code, REFERENCE, devices)
for line in result.violations:
    runs.progress(f"rating exceeded: {line}")

runs.report("code", code)
runs.report("free_running_ghz", second_harmonic / 1e9)
runs.report("locked", int(result.locked))
runs.report("frequency_ghz", result.frequency_hz / 1e9)
runs.report("drift_deg", result.drift_deg)
runs.report("pout_dbm", result.pout_dbm)
runs.report("power_mw", result.power_mw)
runs.report("soa_violations", result.soa_count)
runs.report("headroom_min_v", result.headroom_v)
runs.report("ref_pin_v", result.pin_v)
