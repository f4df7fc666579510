"""OpenROAD flow of the calibration logic, routed and timed at the slow and fast corners"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

sys.exit(run_flow.main(["--work", str(ROOT / "build" / "flow")]))
