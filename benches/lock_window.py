"""Lock at both edges of the 250 MHz output window at the 7.0 GHz code, on the RF path"""

import runs

HALF_WINDOW = 125e6

here = runs.corner()
runs.extracted_core(here)
runs.progress(f"lock_window at {here.name}: code for 7.0 GHz")
curve = runs.tuning_curve(here)
code, second_harmonic = runs.code_for(here, curve, 7.0e9)

runs.progress(f"code {code} runs free at {second_harmonic / 1e9:.4f} GHz; both edges")
references = [(second_harmonic + offset) / 4 for offset in (-HALF_WINDOW, HALF_WINDOW)]
low, high = runs.side_by_side(runs.locked_run, [(here, f"edge_{k}", code, reference) for k, reference in enumerate(references)])

runs.report("code", code)
runs.report("f2_ghz", second_harmonic / 1e9)
runs.report("low_locked", int(low.locked))
runs.report("high_locked", int(high.locked))
runs.report("edges_locked", int(low.locked) + int(high.locked))
runs.report("ref_pin_v", min(result.pin_v for result in (low, high)))
