"""ngspice runs and their printed values"""

import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+from=.*|\s+at=.*)?\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"\bfailed!?\s*$|Unable to open|no such vector|is not available", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or a figure that a bench needs is missing."""


def run(deck_path, log_path, minutes=30, analysis=True):
    """Run one deck in its own folder with one thread, and return the log text.

    A deck with no analysis (a listing) makes ngspice exit with 1 and say so, which is then no failure."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    try:
        # Keep stderr apart, since its warnings can land in the middle of a printed line
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path.name} ran over {minutes} minutes") from error
    log_path.write_text(done.stdout + "\n* stderr\n" + done.stderr)
    quiet = not analysis and done.returncode == 1 and "no simulations run" in done.stdout + done.stderr
    if done.returncode != 0 and not quiet:
        raise SimulationError(f"{deck_path.name} exited with {done.returncode}; see {log_path}")
    text = done.stdout + "\n" + done.stderr
    if quiet:
        text = text.replace("Error: incomplete or empty netlist", "")
    check_log(text, str(log_path))
    return done.stdout


def check_log(text, where="the log"):
    """Raise on any line that voids a run: an error, a failed measure or a missing vector."""
    found = FAILURE.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0].strip()
        raise SimulationError(f"{where}: {line}")


def values(text):
    """{name: value} of the lines 'name = number' in a log. A name printed twice keeps its last value."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def need(found, *names):
    """The named values, each a finite number, or SimulationError."""
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    return [found[name] for name in names]
