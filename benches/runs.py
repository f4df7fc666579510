"""Decks and runs of the whole quadrupler for the command benches"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import lock, netlist, ngspice, resonance, soa, spectrum, waveform  # noqa: E402

CODES = 64
BITS = 6
WORKERS = 3
# The 1 ps maximum step sets the accuracy of the RF runs; reltol 5e-4 in place of 1e-4 saves Newton
# iterations and moved the spur and power figures by under 0.01 dB at tt.
OPTIONS = ".option method=gear reltol=5e-4"
REFERENCE_EMF = 0.6
STEP = 1e-12
# Transient over small-signal frequency, about 1.015 at fast_hot to 1.026 at slow_cold, as a first guess of the code
RATIO_GUESS = 1.02
# Largest change of the free-running frequency between the halves of its window, as a fraction
SETTLED = 2e-4
# The comparator's input at det while its controls are low, from a small-signal run of the comparator at tt: about
# 10 fF at det and 1.09 pF behind 880 ohm (the live switch and the latch side). Benches of the RF path load det with it.
COMPARATOR_INPUT = ["* the idle comparator's input", "ccmp_det det 0 10f", "rcmp det cmp_live 880", "ccmp_live cmp_live 0 1.09p"]


@dataclass
class Corner:
    name: str
    vdd: float
    vdd_dig: float
    folder: Path
    header: Path
    netlist: Path
    top: str

    @property
    def tank(self):
        """The tank nodes of the device under test."""
        inside = "xdut." if self.top == "rf_path" else "xdut.xrf."
        return f"{inside}tank_p", f"{inside}tank_n"


def corner(top="rf_path"):
    """The corner that signoff set for this run of the command, with the circuit that the bench simulates.

    top is quadrupler (the whole circuit, comparator included, with its controls held low) or rf_path (the whole
    circuit but the comparator, whose idle input then loads det). The comparator's 84 MOS cost about half the time of
    an RF run while they do nothing in it, so only the benches of the whole circuit carry them."""
    if top not in ("quadrupler", "rf_path"):
        raise ValueError(f"no circuit {top}")
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_DIG"]),
                      Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                      top)
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def extracted_core(here):
    """Stop unless the bench's netlist holds the drawn core as extracted, and say where it came from."""
    try:
        line = netlist.extracted_source(here.netlist.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"this row holds the extracted core, and {here.netlist} does not give it: {error}") from None
    progress(f"{line} ({here.netlist})")


def revision():
    """(short commit hash of HEAD, whether tracked files differ from it), for the records that a run writes; a
    failing git raises."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain", "--untracked-files=no"))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# deck text

def deck(here, title, body, control, circuit=None):
    """A deck of the corner's circuit; circuit, lines of SPICE, stands in place of the project's levels if given."""
    levels = ["rf_path"] if here.top == "rf_path" else ["rf_path", "quadrupler"]
    if circuit is None:
        circuit = [f'.include "{ROOT / "spice" / level}.spice"' for level in levels]
    return "\n".join([f"* {title}", f'.include "{here.header}"', f'.include "{here.netlist}"', *circuit, OPTIONS, *body,
                      ".control", *control, ".endc", ".end", ""])


def sources(here, code, reference_hz=None, emf=REFERENCE_EMF):
    """Supplies, bias currents, code bits, the idle comparator or its input, reference and the 50 ohm load."""
    lines = ["* supplies", f"vcc vcc 0 {here.vdd}", f"vdd vdd 0 {here.vdd_dig}", "* bias currents through 100 kohm"]
    for pin in ("ib_vco", "ib_dbl", "ib_buf", "ib_det"):
        lines += [f"i{pin} vcc {pin} 100u", f"r{pin} vcc {pin} 100k"]
    lines.append("* code bits through 100 ohm")
    for bit in range(BITS):
        level = here.vdd_dig if code >> bit & 1 else 0
        lines += [f"vcode{bit} code{bit}_source 0 {level}", f"rcode{bit} code{bit}_source code{bit} 100"]
    if here.top == "quadrupler":
        lines.append("* comparator controls held low")
        for pin in ("sample", "strobe", "swap", "shift"):
            lines += [f"v{pin} {pin}_source 0 0", f"r{pin} {pin}_source {pin} 100"]
    else:
        lines += COMPARATOR_INPUT
    lines.append("* reference from 100 ohm differential")
    if reference_hz:
        lines += [f"vref_p ref_source_p 0 sin(0 {emf / 2} {reference_hz})", f"vref_n ref_source_n 0 sin(0 {-emf / 2} {reference_hz})"]
    else:
        lines += ["vref_p ref_source_p 0 0", "vref_n ref_source_n 0 0"]
    lines += ["rref_p ref_source_p ref_p 50", "rref_n ref_source_n ref_n 50"]
    if here.top == "quadrupler":
        lines += ["xdut ref_p ref_n out code0 code1 code2 code3 code4 code5 sample strobe swap shift decision",
                  "+ ib_vco ib_dbl ib_buf ib_det vcc vdd 0 quadrupler"]
    else:
        lines.append("xdut ref_p ref_n out det code0 code1 code2 code3 code4 code5 ib_vco ib_dbl ib_buf ib_det vcc vdd 0 rf_path")
    lines.append("rload out 0 50")
    return lines


def run(here, name, text, minutes=30, analysis=True):
    folder = here.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = ngspice.run(folder / f"{name}.sp", folder / f"{name}.log", minutes, analysis)
    return folder, log


def side_by_side(function, arguments):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda argument: function(*argument), arguments))


# free-running tuning curve

def node_voltages(text):
    """{node: volts} from ngspice's 'print all' of an operating point, leaving out branches and device states."""
    found = {}
    for line in text.split("\n"):
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise ValueError(f"unread line in the operating point: {line.strip()[:80]}")
        name, value = match[1], float(match[2])
        if "#" not in name and not name.startswith("@"):
            if not re.fullmatch(r"[\w.]+", name) or not math.isfinite(value):
                raise ValueError(f"no node voltage: {line.strip()[:80]}")
            found[name] = value
    if not found:
        raise ValueError("the operating point holds no node voltage")
    return found


def tuning_curve(here, start=11.5e9, stop=17.5e9, points=61):
    """Tank resonance for every code from a small-signal sweep: the frequency of the peak differential impedance."""
    # Find code 0's operating point with gmin stepping. The plain Newton start fails here and costs 100 iterations.
    body = sources(here, 0) + [".option noopiter"]
    folder, _ = run(here, "operating_point", deck(here, "operating point at code 0", body, ["op", "print all > nodes.txt"]))
    nodes = node_voltages((folder / "nodes.txt").read_text())

    # Start every code from code 0's node voltages. From scratch each one needs dynamic gmin stepping, about 400
    # Newton iterations, and the peaks came out the same within 1 ppb.
    body = sources(here, 0) + ["* differential test current into the tank", f"itest {' '.join(here.tank)} dc 0 ac 1",
                               "* start from the operating point of code 0", *(f".nodeset v({node})={volts:.10g}" for node, volts in nodes.items())]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for code in range(CODES):
        control += [f"alter vcode{bit} dc = {here.vdd_dig if code >> bit & 1 else 0}" for bit in range(BITS)]
        control += [f"ac lin {points} {start} {stop}", "let impedance = mag(v({}) - v({}))".format(*here.tank),
                    f"wrdata ac_{code}.txt impedance"]
    folder, _ = run(here, "tuning_curve", deck(here, "tank resonance over the codes", body, control))
    peaks = []
    for code in range(CODES):
        data = waveform.read(folder / f"ac_{code}.txt", ["impedance"], scale="frequency")
        peaks.append(resonance.peak_frequency(data["frequency"], data["impedance"]))
    return np.array(peaks)


def free_running(here, code, stop=6e-9, span=3e-9):
    """Output frequency of the whole circuit at a code with no reference, started by a 10 uA 10 ps kick.

    The oscillator settles within 2 ns. A run whose window still drifts between its halves is run again twice as long."""
    for length in (stop, 2 * stop):
        body = sources(here, code) + ["* start-up kick", f"ikick {' '.join(here.tank)} pulse(0 10u 20p 1p 1p 10p 1)",
                                      f".tran {STEP} {length} 0 {STEP}", ".save v(out)"]
        control = ["set wr_singlescale", "set wr_vecnames", "run", "wrdata out.txt v(out)"]
        folder, _ = run(here, f"free_{code}", deck(here, f"free-running at code {code}", body, control))
        data = waveform.read(folder / "out.txt", ["v(out)"])
        time, out = data["time"], data["v(out)"]
        start, end = time[-1] - span, time[-1]
        frequency = lock.mean_frequency(time, out, start, end)
        halves = [lock.mean_frequency(time, out, start + k * span / 2, start + (k + 1) * span / 2) for k in (0, 1)]
        if abs(halves[1] - halves[0]) <= SETTLED * frequency:
            return frequency
        progress(f"code {code} still drifts {(halves[1] / halves[0] - 1) * 1e6:+.0f} ppm at {length * 1e9:g} ns")
    raise ngspice.SimulationError(f"the free-running frequency at code {code} has not settled by {length * 1e9:g} ns")


def first_code(curve, reference_hz):
    """The code expected nearest four times the reference, from the small-signal peaks and the usual ratio."""
    return resonance.nearest_code(2 * curve * RATIO_GUESS, 4 * reference_hz)


def code_for(here, curve, reference_hz):
    """(code, its free-running output frequency) for one reference, confirmed by transients.

    The scaled small-signal peak picks a code, one transient there scales the curve, and a second one runs if that moves
    the code."""
    code = first_code(curve, reference_hz)
    measured = free_running(here, code)
    better = codes_for(curve, code, measured, [reference_hz])[0][0]
    if better != code:
        code, measured = better, free_running(here, better)
    return code, measured


def codes_for(curve, measured_code, measured_output_hz, references):
    """Codes whose free-running second harmonic lies nearest four times each reference.

    The small-signal peaks are scaled by the ratio that one transient found at one code."""
    ratio = measured_output_hz / (2 * curve[measured_code])
    return [resonance.nearest_code(2 * curve * ratio, 4 * reference) for reference in references], ratio


# locked runs

@dataclass
class Locked:
    reference_hz: float
    code: int
    locked: bool
    frequency_hz: float
    drift_deg: float
    pout_dbm: float
    tones: dict
    power_mw: float
    pin_v: float
    soa_count: int
    headroom_v: float
    violations: list


def device_list(here):
    """Every npn13G2 and MOS of the whole circuit, from ngspice's expanded listing."""
    body = sources(here, 0)
    folder, log = run(here, "listing", deck(here, "expanded listing", body, ["listing e"]), analysis=False)
    return soa.devices(log)


def locked_run(here, name, code, reference_hz, devices=(), stop=14e-9, span=10e-9):
    """One transient with the reference on. Without devices, no ratings are checked."""
    body = sources(here, code, reference_hz) + [f".tran {STEP} {stop} 0 {STEP}",
                                                 ".save v(out) v(ref_p) v(ref_n) i(vcc) i(vdd) " + " ".join(f"v({node})" for node in soa.nodes_to_save(devices))]
    control = ["set wr_singlescale", "set wr_vecnames", "run", "wrdata out.txt v(out) v(ref_p) v(ref_n)",
               f"meas tran supply_vcc avg i(vcc) from={stop - span} to={stop}",
               f"meas tran supply_vdd avg i(vdd) from={stop - span} to={stop}",
               *soa.control_lines(devices)]
    folder, log = run(here, name, deck(here, f"locked at {reference_hz / 1e9:g} GHz, code {code}", body, control))
    values = ngspice.values(log)
    vcc_current, vdd_current = ngspice.need(values, "supply_vcc", "supply_vdd")
    count, margin, violations, _ = soa.judge(devices, values) if devices else (0, None, [], None)
    data = waveform.read(folder / "out.txt", ["v(out)", "v(ref_p)", "v(ref_n)"])
    time, out = data["time"], data["v(out)"]
    is_locked, frequency, drift = lock.locked(time, out, reference_hz, span=span)
    start = spectrum.whole_periods(reference_hz, time[-1], span)
    tones = {harmonic: spectrum.tone(time, out, harmonic * reference_hz, start, time[-1]) for harmonic in (1, 2, 3, 4)}
    reference = spectrum.tone(time, data["v(ref_p)"] - data["v(ref_n)"], reference_hz, start, time[-1])
    return Locked(reference_hz, code, is_locked, frequency, drift, spectrum.dbm(tones[4]), tones,
                  -(vcc_current * here.vdd + vdd_current * here.vdd_dig) * 1e3, abs(reference), count,
                  margin if margin is not None else float("inf"), violations)

