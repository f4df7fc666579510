"""Free-running tuning curve of the RF path (the whole circuit but the idle comparator)"""

import numpy as np

import runs
from measure import resonance

here = runs.corner()
runs.progress(f"tuning at {here.name}: small-signal peaks over {runs.CODES} codes")
curve = runs.tuning_curve(here)

runs.progress("free-running transients at codes 0 and 63")
top, bottom = runs.side_by_side(runs.free_running, [(here, 0), (here, runs.CODES - 1)])

# Scale the small-signal peaks onto the transients, linearly over the codes
ratios = np.linspace(top / (2 * curve[0]), bottom / (2 * curve[-1]), runs.CODES)
step, code = resonance.largest_step(2 * curve * ratios)

runs.report("f_top_ghz", top / 1e9)
runs.report("f_bottom_ghz", bottom / 1e9)
runs.report("max_step_mhz", step / 1e6)
runs.report("max_step_code", code)
runs.report("ratio_top", ratios[0])
runs.report("ratio_bottom", ratios[-1])
