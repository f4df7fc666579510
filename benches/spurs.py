"""Reference and second-harmonic tones at the output, locked at 7.0 GHz, on the RF path"""

import runs
from measure import spectrum

here = runs.corner()
runs.extracted_core(here)
runs.progress(f"spurs at {here.name}: code for 7.0 GHz")
curve = runs.tuning_curve(here)
guess = runs.first_code(curve, 7.0e9)
(code,), _ = runs.codes_for(curve, guess, runs.free_running(here, guess), [7.0e9])

# Lock at this code settles within 5 ns, so the tones come from the last 5 ns of a 10 ns run
runs.progress(f"locked run at code {code}")
result = runs.locked_run(here, "spurs", code, 7.0e9, stop=10e-9, span=5e-9)

runs.report("code", code)
runs.report("locked", int(result.locked))
runs.report("ref_dbc", spectrum.dbc(result.tones[4], result.tones[1]))
runs.report("second_dbc", spectrum.dbc(result.tones[4], result.tones[2]))
runs.report("third_dbc", spectrum.dbc(result.tones[4], result.tones[3]))
runs.report("pout_dbm", result.pout_dbm)
