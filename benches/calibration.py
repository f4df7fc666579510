"""Model parameters from the block runs, and the calibration cases on the model"""

import resource

import calibration_cases
import model_parameters
import model_runs
import runs

here = runs.corner()
before = resource.getrusage(resource.RUSAGE_CHILDREN)
values, figures = model_parameters.parameters(here)
after = resource.getrusage(resource.RUSAGE_CHILDREN)

for name in model_parameters.NAMES:
    runs.report(name, values[name])
for code, (tank_hz, amplitude) in enumerate(values["codes"]):
    runs.report(f"tank_ghz_{code}", tank_hz / 1e9)
    runs.report(f"amplitude_v_{code}", amplitude)
for name, value in figures.items():
    if name not in model_parameters.NAMES:
        runs.report(name, value)
runs.report("block_cpu_s", after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)

# Write the corner's part of the model file; each case adds its reference and offset
path = here.folder / "model_parameters.txt"
path.write_text(model_runs.model_text(values, corner_only=True))
runs.progress(f"model parameters written to {path}")

# Calibrate the model at this corner: the specification's six cases and the reviews' cases
for name, value in calibration_cases.report(here.folder / "cases", values).items():
    runs.report(name, value)
