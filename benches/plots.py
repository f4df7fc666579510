"""Datasheet plots from sign-off run folders"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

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


def pyplot():
    """matplotlib's pyplot on a file backend, imported only when a plot is drawn."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    pyplot().close(figure)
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
    figure, axes = pyplot().subplots(**FIGURE)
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
    figure, axes = pyplot().subplots(**FIGURE)
    axes.vlines(harmonics * reference_hz / 1e9, -100, levels, linewidth=3)
    axes.set_ylim(-100, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power into 50 ohm (dBm)")
    axes.set_title("Output locked at 7.0 GHz, tt, extracted core")
    axes.grid(alpha=0.3)
    save(figure, out)


# lock window of the model over the codes

def model_file(folder):
    """(scalars, [(tank_hz, amplitude_v)] by code) of a model parameter file."""
    scalars, codes = {}, {}
    for line in (folder / "model_parameters.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "code":
            codes[int(words[1])] = (float(words[2]), float(words[3]))
        else:
            scalars[words[0]] = float(words[1])
    if sorted(codes) != list(range(CODES)):
        raise SystemExit(f"{folder / 'model_parameters.txt'} does not hold every code")
    return scalars, [codes[k] for k in range(CODES)]


def plot_window(runs, out):
    figure, axes = pyplot().subplots(**FIGURE)
    for corner in CORNERS:
        scalars, codes = model_file(bench_folder(runs, "calibration", corner))
        # Adler's half-range at the tank, doubled for the window and again for the output
        window = [2 * 2 * tank * scalars["injection_ratio"] / (2 * scalars["tank_q"]) for tank, _ in codes]
        axes.plot(range(CODES), np.array(window) / 1e6, label=corner)
    axes.axhline(250, color="grey", linewidth=0.8, linestyle="--")
    axes.set_ylim(0, None)
    axes.set_xlabel("bank code")
    axes.set_ylabel("lock window at the output (MHz)")
    axes.set_title("Lock window over the codes, model with block-run parameters")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, out)


# calibration trace of the model at 7.25 GHz with +9 mV of offset

def plot_calibration(runs, out, case="f7p25_plus9mv"):
    folder = bench_folder(runs, "calibration", "tt")
    traces = sorted(folder.glob(f"cases/worker*/{case}.trace"))
    if len(traces) != 1:
        raise SystemExit(f"{len(traces)} traces of {case} under {folder}")
    rows = [line.split() for line in traces[0].read_text().splitlines() if line and not line.startswith("#")]
    time = np.array([float(row[0]) for row in rows]) / 1e3
    code = np.array([int(row[1]) for row in rows])
    det = np.array([float(row[2]) for row in rows]) * 1e3
    held = np.array([float(row[3]) for row in rows]) * 1e3
    figure, (top, bottom) = pyplot().subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    top.plot(time, det, label="det")
    top.plot(time, held, label="held sample")
    top.set_ylabel("mV")
    top.legend()
    top.grid(alpha=0.3)
    bottom.step(time, code, where="post")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("Calibration at 7.25 GHz, +9 mV offset, tt, model")
    save(figure, out)


# return loss of the output and the reference input

def plot_return_loss(runs, out):
    figure, (left, right) = pyplot().subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        rows = [line.split() for line in (bench_folder(runs, "whole", corner) / "return_loss.txt").read_text().splitlines()
                if line and not line.startswith("#")]
        for axes, port in ((left, "out"), (right, "ref")):
            points = [(float(row[1]), float(row[2])) for row in rows if row[0] == port]
            if not points:
                raise SystemExit(f"no {port} curve at {corner}")
            axes.plot(*zip(*points), label=corner)
    left.set_title("output")
    right.set_title("reference input")
    for axes in (left, right):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(alpha=0.3)
    left.set_ylabel("return loss (dB)")
    right.legend()
    save(figure, out)


PLOTS = {"tuning": plot_tuning, "spectrum": plot_spectrum, "window": plot_window, "calibration": plot_calibration,
         "return_loss": plot_return_loss}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("runs", help="the --out folder of signoff sim")
    parser.add_argument("out", help="PNG to write")
    arguments = parser.parse_args()
    PLOTS[arguments.plot](arguments.runs, arguments.out)


if __name__ == "__main__":
    main()
