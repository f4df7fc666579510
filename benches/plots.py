"""Datasheet plots from sign-off run folders"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import resonance, spectrum, waveform  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = 64
FIGURE = {"figsize": (6.4, 3.6), "dpi": 100}


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def printed(log, name):
    """The last value printed as 'name = number' in a bench's log."""
    found = re.findall(rf"^{name} = (\S+)$", Path(log).read_text(), re.M)
    if not found:
        raise SystemExit(f"{log} prints no {name}")
    return float(found[-1])


def bench_folder(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"no run folder {folder}: run the bench first")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    progress(f"wrote {path}")


# free-running output frequency over the codes

def tuning_curve(folder):
    """Output frequency of every code: the small-signal peaks scaled onto the two transients, as the tuning bench does."""
    peaks = []
    for code in range(CODES):
        data = waveform.read(folder / "tuning_curve" / f"ac_{code}.txt", ["impedance"], scale="frequency")
        peaks.append(resonance.peak_frequency(data["frequency"], data["impedance"]))
    log = folder / "command.log"
    ratios = np.linspace(printed(log, "ratio_top"), printed(log, "ratio_bottom"), CODES)
    return 2 * np.array(peaks) * ratios


def plot_tuning(runs, out):
    figure, axes = plt.subplots(**FIGURE)
    for corner in CORNERS:
        axes.plot(range(CODES), tuning_curve(bench_folder(runs, "tuning", corner)) / 1e9, label=corner)
    for band in (28.0, 30.0):
        axes.axhline(band, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("bank code")
    axes.set_ylabel("free-running output (GHz)")
    axes.set_title("Tuning over the corners, extracted core")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, out)


# output spectrum of the locked run at 7.0 GHz

def plot_spectrum(runs, out, reference_hz=7.0e9, span=5e-9):
    folder = bench_folder(runs, "spurs", "tt")
    data = waveform.read(folder / "spurs" / "out.txt", ["v(out)"])
    time, value = data["time"], data["v(out)"]
    start = spectrum.whole_periods(reference_hz, time[-1], span)
    harmonics = np.arange(1, 9)
    levels = [spectrum.dbm(spectrum.tone(time, value, k * reference_hz, start, time[-1])) for k in harmonics]
    figure, axes = plt.subplots(**FIGURE)
    axes.vlines(harmonics * reference_hz / 1e9, -100, levels, linewidth=3)
    axes.set_ylim(-100, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power into 50 ohm (dBm)")
    axes.set_title("Output locked at 7.0 GHz, tt, extracted core")
    axes.grid(alpha=0.3)
    save(figure, out)


PLOTS = {"tuning": plot_tuning, "spectrum": plot_spectrum}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("runs", help="the --out folder of signoff sim")
    parser.add_argument("out", help="PNG to write")
    arguments = parser.parse_args()
    PLOTS[arguments.plot](arguments.runs, arguments.out)


if __name__ == "__main__":
    main()
