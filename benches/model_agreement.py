"""Model lock range against a transistor search at the 7.25 GHz code"""

import lock_search
import model_parameters
import model_runs
import runs

here = runs.corner()
runs.progress(f"model_agreement at {here.name}: block runs of the model's parameters")
values, figures = model_parameters.parameters(here)

# Take the code as whole does, from the small-signal peaks scaled by the transients
frequencies = [tank_hz for tank_hz, _ in values["codes"]]
code = model_parameters.middle_code(frequencies)
# Bisect the model's own lock edges at the code, by runs of the model
runs.progress(f"model lock edges at code {code}")
model_low, model_high = model_runs.lock_edges(here.folder / "model", values, code)

runs.progress(f"transistor lock search at code {code}, from the model's edges {model_low / 1e9:.5f} and {model_high / 1e9:.5f} GHz")
low, high, probes = lock_search.search(here, code, model_low, model_high)

model_range = model_high - model_low
transistor_range = high.hz - low.hz
runs.report("code", code)
runs.report("block_code", figures["middle_code"])
runs.report("tank_ghz", frequencies[code] / 1e9)
runs.report("injection_ratio", values["injection_ratio"])
runs.report("tank_q", values["tank_q"])
runs.report("model_low_ghz", model_low / 1e9)
runs.report("model_high_ghz", model_high / 1e9)
runs.report("low_ghz", low.hz / 1e9)
runs.report("high_ghz", high.hz / 1e9)
runs.report("low_error_mhz", low.error_hz / 1e6)
runs.report("high_error_mhz", high.error_hz / 1e6)
runs.report("model_range_mhz", model_range / 1e6)
runs.report("lock_range_mhz", transistor_range / 1e6)
runs.report("probes", len(probes))
runs.report("lock_range_error_pct", 100 * abs(model_range - transistor_range) / transistor_range)
runs.report("window_mhz", 4 * transistor_range / 1e6)
