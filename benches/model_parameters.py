"""Parameters of the real-number model from block runs"""

import math
import re

import numpy as np

import runs
from measure import lock, ngspice, resonance, spectrum, waveform

NAMES = ("injection_ratio", "tank_q", "detector_gain", "detector_level_v", "detector_tau_s", "threshold_rise_v",
         "threshold_fall_v", "swap_rise_share", "swap_fall_share")
MIDDLE_REFERENCE = 7.25e9

# A 10 mA 10 ps kick starts the tank within 10% of its final swing, which it then holds within 0.2% from 1.5 ns on
FREE_STOP = 2.5e-9
FREE_SPAN = 0.75e-9
KICK = "10m"
AMPLITUDE_SETTLED = 2e-3

CLAMP_STOP = 1.5e-9
CLAMP_SPAN = 0.75e-9

DETECTOR_HZ = 14.5e9
# Differential peak amplitudes at the detector's bases, high then low
DETECTOR_AMPLITUDES = (0.5, 0.3)
DETECTOR_SEGMENT = 35e-9
DETECTOR_SKIP = 5e-9
# det starts above its level at the high amplitude, so both segments settle downwards. Falling steps follow one
# exponential closely, while the rise from zero amplitude does not.
DETECTOR_START_V = 0.42
# A 2 ps step moved the gain by 0.1% and the levels by under 1 mV against 1 ps, at half the CPU
DETECTOR_STEP = 2e-12

COMPARATOR_DECK = runs.ROOT / "benches" / "comparator.sp"

# Swap edges with sample low and no strobe, swap rising on the even ones. Each rise and fall comes once at shift low
# and once at shift high, first with det at its held level and then with the detector's bases 20 mV lower, so that
# the hold node stands from about 23 mV above det to 18 mV below it.
SWAP_EDGES = (70e-9, 100e-9, 160e-9, 190e-9, 480e-9, 510e-9, 570e-9, 600e-9)
SWAP_SHIFT_HIGH = ((130e-9, 220e-9), (540e-9, 630e-9))
SWAP_BASE_STEP = (230e-9, -20e-3)
SWAP_STOP = 620e-9
# The hold node is read 1 ns before an edge and 8 ns after it, where the logic's next strobe would come 10 ns later
SWAP_BEFORE = 1e-9
SWAP_AFTER = 8e-9

# Output stage as spice/rf_path.spice places it
BUFFER_LOAD = ["xoutput emit out ib_buf vcc 0 output", "rload out 0 50"]


# measurements

def peak_amplitude(time, value, start, stop):
    """Mean half peak-to-peak swing over the whole cycles inside the window."""
    t, v = waveform.window(time, value, start, stop)
    crossings = lock.window_crossings(time, value, start, stop)
    if len(crossings) < 2:
        raise ValueError(f"no whole cycle between {start:g} and {stop:g} s")
    swings = []
    for first, last in zip(crossings[:-1], crossings[1:]):
        inside = v[(t >= first) & (t <= last)]
        if len(inside) < 4:
            raise ValueError(f"a cycle at {first:g} s holds only {len(inside)} samples")
        swings.append((inside.max() - inside.min()) / 2)
    return float(np.mean(swings))


def admittance(time, current, voltage, frequency, start, stop):
    """Current over voltage at one frequency, as a complex number."""
    across = spectrum.tone(time, voltage, frequency, start, stop)
    if abs(across) == 0:
        raise ValueError(f"no voltage at {frequency:g} Hz")
    return complex(spectrum.tone(time, current, frequency, start, stop) / across)


def settled_exponential(averages, spacing):
    """(final value, time constant) of one exponential from its averages over three consecutive equal windows.

    Window averages of an exponential are themselves samples of it, so the fit is exact for a single time constant."""
    first, second, third = (float(value) for value in averages)
    if not all(map(math.isfinite, (first, second, third, spacing))) or spacing <= 0:
        raise ValueError("the settling fit needs three finite averages and a positive spacing")
    step, next_step = second - first, third - second
    if step == 0 or next_step / step <= 0 or next_step / step >= 1:
        raise ValueError(f"averages {first:g}, {second:g}, {third:g} do not settle exponentially")
    ratio = next_step / step
    return first - step ** 2 / (next_step - step), -spacing / math.log(ratio)


def detector_line(first, second):
    """(gain, level) of det = level + gain * amplitude through two (amplitude, det) points, in either order."""
    (amplitude_a, det_a), (amplitude_b, det_b) = first, second
    if amplitude_a == amplitude_b:
        raise ValueError("the detector line needs two different amplitudes")
    gain = (det_a - det_b) / (amplitude_a - amplitude_b)
    return gain, det_a - gain * amplitude_a


def swap_share(gaps, pulls):
    """Share of the way to det by which swap edges of one direction pull the hold node, fitted through the origin.

    gap is det less the hold node just before an edge, and pull is the hold node's move across it, so a pull towards
    det has a positive share. A share outside 0 to 0.5 pulls the wrong way or further than the charge sharing can."""
    gaps, pulls = np.asarray(gaps, float), np.asarray(pulls, float)
    if gaps.shape != pulls.shape or gaps.ndim != 1 or len(gaps) < 2 or not np.all(np.isfinite(gaps) & np.isfinite(pulls)):
        raise ValueError("the swap share needs finite gaps and pulls of at least two edges")
    if np.ptp(gaps) < 5e-3:
        raise ValueError(f"the swap edges' gaps span only {np.ptp(gaps) * 1e3:.2f} mV")
    share = float(gaps @ pulls / (gaps @ gaps))
    if not 0 < share < 0.5:
        raise ValueError(f"a swap share of {share:.3f} does not pull the hold node towards det")
    return share


def half_range(values, code):
    """Adler's lock half-range at the tank, in Hz, at a code of the model's parameters."""
    return values["codes"][code][0] * values["injection_ratio"] / (2 * values["tank_q"])


def adler_edges(values, code):
    """(low, high) lock edges in reference frequency at a code, from Adler's equation with the model's parameters."""
    tank_hz, _ = values["codes"][code]
    half = half_range(values, code)
    if not math.isfinite(half) or half <= 0:
        raise ValueError(f"the model parameters give no lock range at code {code}")
    return (tank_hz - half) / 2, (tank_hz + half) / 2


def tank_figures(injected_a, frequency_hz, amplitude_v, coil, loads):
    """Injection ratio, loaded Q and what they come from, at one code.

    coil and loads are the differential admittances, at the free-running frequency and amplitude, of the tank coil and
    of everything else on the tank but the pair (bank, doubler, detector and the pair's base network, with the tail
    off). The pair is the oscillator: its in-phase fundamental current balances every loss, so it is the amplitude
    times the sum of both conductances, and rho is the injected current over it. The tank capacitance is the one that
    resonates the coil at the running frequency. The loaded Q counts every load at its large-signal operating point,
    so omega0 * rho / (2 * Q) reduces to I_inj / (2 C A), the rate at which a quadrature injection turns the tank's
    phase. The coil's Q alone with this rho gives the coil-only prediction printed beside it."""
    if min(injected_a, frequency_hz, amplitude_v) <= 0:
        raise ValueError("the tank figures need a positive current, frequency and amplitude")
    omega = 2 * math.pi * frequency_hz
    capacitance = -coil.imag / omega
    conductance = coil.real + loads.real
    if capacitance <= 0 or coil.real <= 0 or conductance <= 0:
        raise ValueError(f"coil {coil} and loads {loads} are no lossy inductive tank")
    oscillator = amplitude_v * conductance
    ratio = injected_a / oscillator
    q = omega * capacitance / conductance
    return {"injection_ratio": ratio, "tank_q": q, "oscillator_current_a": oscillator, "tank_capacitance_f": capacitance,
            "tank_inductance_h": 1 / (omega ** 2 * capacitance),
            "coil_q": omega * capacitance / coil.real, "load_conductance_s": loads.real,
            "lock_half_range_hz": frequency_hz * ratio / (2 * q)}


def frequencies_over_codes(curve, measured):
    """Tank frequency of every code: the small-signal peaks scaled by the ratio of the transients at the measured
    codes, taken linearly over the code between them. measured maps code to transient frequency.

    Through codes 0, 63 and the 7.25 GHz code, a fourth transient lay 133, 189 and 145 ppm off at tt, slow_cold and
    fast_hot (codes 44, 38 and 20)."""
    curve = np.asarray(curve, float)
    codes = sorted(measured)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != len(curve) - 1:
        raise ValueError(f"the ratio needs transients at both ends of the code range, not at {codes}")
    ratios = [measured[code] / curve[code] for code in codes]
    return curve * np.interp(np.arange(len(curve)), codes, ratios)


def amplitudes_over_codes(frequencies, measured):
    """Amplitude of every code: log amplitude quadratic in the tank frequency through three measured codes.

    Through codes 0, 63 and the 7.25 GHz code, a fourth transient lay 0.5%, 1.4% and 0.5% off this curve at tt,
    slow_cold and fast_hot (codes 44, 38 and 20), and seven more at tt lay within 0.8%."""
    frequencies = np.asarray(frequencies, float)
    codes = sorted(measured)
    if len(codes) != 3 or any(measured[code] <= 0 for code in codes):
        raise ValueError(f"the amplitude curve needs three positive amplitudes, not {measured}")
    fit = np.polyfit(frequencies[codes] / 1e9, np.log([measured[code] for code in codes]), 2)
    return np.exp(np.polyval(fit, frequencies / 1e9))


def comparator_deck(text, header, netlist):
    """The comparator bench with the corner's header and cells in place of its own includes and supplies."""
    lines = text.split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError("the comparator deck has no title line")
    kept, dropped = [], 0
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            dropped += 1
            continue
        if re.match(r"\.param\s", line, re.I):
            names = {name.lower() for name in re.findall(r"(\w+)\s*=", line)}
            if names and names <= {"vdd", "vdd_dig"}:
                continue
            if names & {"vdd", "vdd_dig"}:
                raise ValueError(f"a supply shares its .param line with other names: {line}")
        kept.append(line)
    if not dropped:
        raise ValueError("the comparator deck includes no cells")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *kept])


# runs

def core_block(here, code, reference_hz=None, tail=True):
    """The core on its loads without the tank coil, with the supplies, bias and code of runs.sources.

    Without tail the pair's bias pin is pulled to ground, so the pair carries no current."""
    lines = runs.sources(here, code, reference_hz)
    replaced = [line for line in lines if line.startswith(("xdut ", "rload ", "iib_vco ", "rib_vco "))]
    if len(replaced) != 4 or here.top != "rf_path":
        raise ValueError("runs.sources no longer gives the RF path's instance, load and pair bias as expected")
    lines = [line for line in lines if line not in replaced]
    lines += ["* pair bias", "iib_vco vcc ib_vco 100u", "rib_vco vcc ib_vco 100k"] if tail else ["* pair off", "rib_vco 0 ib_vco 100k"]
    return lines + ["* core with the detector and the buffer as loads",
                    "xcore ref_p ref_n tank_p tank_n emit code0 code1 code2 code3 code4 code5 ib_vco ib_dbl vcc vdd 0 core",
                    "xdetector tank_p tank_n det ib_det vcc 0 detector", *BUFFER_LOAD]


def free_running(here, code):
    """(tank frequency, differential peak amplitude) of the RF path at a code with no reference."""
    tank_p, tank_n = (f"v({node})" for node in here.tank)
    for length in (FREE_STOP, 2 * FREE_STOP):
        span = FREE_SPAN * length / FREE_STOP
        body = runs.sources(here, code) + ["* start-up kick", f"ikick {' '.join(here.tank)} pulse(0 {KICK} 20p 1p 1p 10p 1)",
                                           f".tran {runs.STEP} {length} 0 {runs.STEP}", f".save {tank_p} {tank_n}"]
        control = ["set wr_singlescale", "set wr_vecnames", "run", f"wrdata tank.txt {tank_p} {tank_n}"]
        folder, _ = runs.run(here, f"tank_free_{code}", runs.deck(here, f"free-running tank at code {code}", body, control))
        data = waveform.read(folder / "tank.txt", [tank_p, tank_n])
        time, tank = data["time"], data[tank_p] - data[tank_n]
        start, end = time[-1] - span, time[-1]
        halves = [(lock.mean_frequency(time, tank, start + k * span / 2, start + (k + 1) * span / 2),
                   peak_amplitude(time, tank, start + k * span / 2, start + (k + 1) * span / 2)) for k in (0, 1)]
        frequency, amplitude = lock.mean_frequency(time, tank, start, end), peak_amplitude(time, tank, start, end)
        if abs(halves[1][0] - halves[0][0]) <= runs.SETTLED * frequency and abs(halves[1][1] - halves[0][1]) <= AMPLITUDE_SETTLED * amplitude:
            return frequency, amplitude
        runs.progress(f"tank at code {code} still moves at {length * 1e9:g} ns: {halves}")
    raise ngspice.SimulationError(f"the free-running tank at code {code} has not settled by {length * 1e9:g} ns")


def clamp_run(here, name, code, lines, control_nodes):
    """One transient of clamped sources, returning its waveforms."""
    body = lines + [f".tran {runs.STEP} {CLAMP_STOP} 0 {runs.STEP}", ".save " + " ".join(control_nodes)]
    control = ["set wr_singlescale", "set wr_vecnames", "run", "wrdata clamp.txt " + " ".join(control_nodes)]
    text = "\n".join([f"* {name} at code {code}", f'.include "{here.header}"', f'.include "{here.netlist}"', runs.OPTIONS,
                      *body, ".control", *control, ".endc", ".end", ""])
    folder, _ = runs.run(here, name, text)
    return waveform.read(folder / "clamp.txt", control_nodes)


def circulating(data, positive, negative):
    """Differential current into the circuit from two clamp sources, half the difference of the two."""
    return -(data[f"i({positive})"] - data[f"i({negative})"]) / 2


def injected_current(here, code, reference_hz):
    """(doubler's differential current at twice the reference into the tank, reference amplitude at the pins).

    The tank is held at its DC level, so the pair carries no differential current. With the tank swinging, the
    current depends on its phase against the swing by about 6% either way, and this is its mean."""
    lines = core_block(here, code, reference_hz) + ["* tank held at its DC level", f"vclamp_p tank_p 0 {here.vdd}",
                                                    f"vclamp_n tank_n 0 {here.vdd}"]
    data = clamp_run(here, "injection", code, lines, ["i(vclamp_p)", "i(vclamp_n)", "v(ref_p)", "v(ref_n)"])
    time = data["time"]
    start = spectrum.whole_periods(reference_hz, time[-1], CLAMP_SPAN)
    current = spectrum.tone(time, circulating(data, "vclamp_p", "vclamp_n"), 2 * reference_hz, start, time[-1])
    pins = spectrum.tone(time, data["v(ref_p)"] - data["v(ref_n)"], reference_hz, start, time[-1])
    return abs(current), abs(pins)


def tank_admittances(here, code, frequency_hz, amplitude_v):
    """(coil, loads): differential admittances at the running frequency and amplitude, the pair's tail off."""
    drive = [f"dc {here.vdd} sin({here.vdd} {amplitude_v / 2} {frequency_hz})", f"dc {here.vdd} sin({here.vdd} {-amplitude_v / 2} {frequency_hz})"]
    lines = core_block(here, code, tail=False) + ["* tank driven at its free-running swing", f"vclamp_p tank_p 0 {drive[0]}",
                                                  f"vclamp_n tank_n 0 {drive[1]}", "* tank coil alone at the same swing",
                                                  "xcoil coil_p coil_n vcc tank_coil", f"vcoil_p coil_p 0 {drive[0]}",
                                                  f"vcoil_n coil_n 0 {drive[1]}"]
    data = clamp_run(here, "loads", code, lines, ["i(vclamp_p)", "i(vclamp_n)", "i(vcoil_p)", "i(vcoil_n)", "v(tank_p)", "v(tank_n)",
                                                  "v(coil_p)", "v(coil_n)"])
    time = data["time"]
    start = spectrum.whole_periods(frequency_hz, time[-1], CLAMP_SPAN)
    coil = admittance(time, circulating(data, "vcoil_p", "vcoil_n"), data["v(coil_p)"] - data["v(coil_n)"], frequency_hz, start, time[-1])
    loads = admittance(time, circulating(data, "vclamp_p", "vclamp_n"), data["v(tank_p)"] - data["v(tank_n)"], frequency_hz, start, time[-1])
    return coil, loads


def detector(here):
    """Gain, level and filter time constant of the detector loaded by the comparator's idle input."""
    high, low = DETECTOR_AMPLITUDES
    step_at = DETECTOR_SEGMENT
    stop = 2 * DETECTOR_SEGMENT
    lines = [f"* detector gain, level and filter", f'.include "{here.header}"', f'.include "{here.netlist}"', runs.OPTIONS,
             "* supply and bias", f"vcc vcc 0 {here.vdd}", "iib_det vcc ib_det 100u", "rib_det vcc ib_det 100k",
             "* tank swing through 100 ohm a side, stepped down once",
             f"venvelope envelope 0 pwl(0 {high / 2} {step_at} {high / 2} {step_at + 1e-12} {low / 2})",
             f"bdrive_p drive_p 0 v = {here.vdd} + v(envelope) * sin({2 * math.pi} * {DETECTOR_HZ} * time)",
             f"bdrive_n drive_n 0 v = {here.vdd} - v(envelope) * sin({2 * math.pi} * {DETECTOR_HZ} * time)",
             "rdrive_p drive_p tank_p 100", "rdrive_n drive_n tank_n 100",
             "xdetector tank_p tank_n det ib_det vcc 0 detector", *runs.COMPARATOR_INPUT,
             f".ic v(det)={DETECTOR_START_V}", f".tran {DETECTOR_STEP} {stop} 0 {DETECTOR_STEP}", ".save v(det) v(tank_p) v(tank_n)",
             ".control", "run", "let swing = v(tank_p) - v(tank_n)",
             f"let swing_sin = swing * sin({2 * math.pi} * {DETECTOR_HZ} * time)",
             f"let swing_cos = swing * cos({2 * math.pi} * {DETECTOR_HZ} * time)"]
    windows = {}
    for label, begin, end in (("high", DETECTOR_SKIP, step_at), ("low", step_at + DETECTOR_SKIP, stop)):
        spacing = (end - begin) / 3
        windows[label] = spacing
        lines += [f"meas tran {label}_{k} avg v(det) from={begin + k * spacing:.6g} to={begin + (k + 1) * spacing:.6g}" for k in range(3)]
        periods = math.floor(2e-9 * DETECTOR_HZ) / DETECTOR_HZ
        lines += [f"meas tran {label}_{part} avg swing_{part} from={end - periods:.9g} to={end:.9g}" for part in ("sin", "cos")]
    lines += [".endc", ".end", ""]
    _, log = runs.run(here, "detector", "\n".join(lines))
    found = ngspice.values(log)
    figures = {}
    for label in ("high", "low"):
        averages = ngspice.need(found, *(f"{label}_{k}" for k in range(3)))
        level, tau = settled_exponential(averages, windows[label])
        sine, cosine = ngspice.need(found, f"{label}_sin", f"{label}_cos")
        figures[f"det_{label}_v"] = level
        figures[f"det_{label}_tau_s"] = tau
        figures[f"detector_{label}_amplitude_v"] = 2 * math.hypot(sine, cosine)
    gain, level = detector_line(*((figures[f"detector_{label}_amplitude_v"], figures[f"det_{label}_v"]) for label in ("high", "low")))
    figures.update(detector_gain=gain, detector_level_v=level, detector_tau_s=figures["det_low_tau_s"])
    return figures


def comparator(here):
    """(offset, (rise threshold, fall threshold)) in volts from the comparator bench at this corner, with no mismatch."""
    text = comparator_deck(COMPARATOR_DECK.read_text(), here.header, here.netlist)
    _, log = runs.run(here, "comparator", text)
    offset, rise, fall = ngspice.need(ngspice.values(log), "offset_mv", "threshold_rise_mv", "threshold_fall_mv")
    return offset * 1e-3, (rise * 1e-3, fall * 1e-3)


def swap_edges(here):
    """({"rise": share, "fall": share} of the held sample's pull towards det at each swap edge, the largest misfit of an
    edge in volts), from the detector and the comparator at this corner with no mismatch."""
    high = here.vdd_dig
    swap = "".join(f" {time:.6g} {level} {time + 5e-11:.6g} {high - level}"
                   for time, level in zip(SWAP_EDGES, [0, high] * (len(SWAP_EDGES) // 2)))
    shift = "".join(f" {rise:.6g} 0 {rise + 5e-11:.6g} {high} {fall:.6g} {high} {fall + 5e-11:.6g} 0"
                    for rise, fall in SWAP_SHIFT_HIGH)
    step_at, step = SWAP_BASE_STEP
    lines = ["* swap edges on the held sample", f'.include "{here.header}"', f'.include "{here.netlist}"',
             ".option method=gear reltol=2e-4",
             "* supplies and detector bias", f"vcc vcc 0 {here.vdd}", f"vdig vdig 0 {high}",
             "iib_det vcc ib_det 100u", "rib_det vcc ib_det 100k",
             "* detector bases tied 0.25 V above vcc as in the comparator bench, then stepped down",
             f"vbase base_source 0 pwl(0 {here.vdd + 0.25} {step_at:.6g} {here.vdd + 0.25} {step_at + 1e-9:.6g} {here.vdd + 0.25 + step})",
             "rbase_p base_source tank_p 100", "rbase_n base_source tank_n 100",
             "xdetector tank_p tank_n det ib_det vcc 0 detector",
             "* controls through 100 ohm: sample high for the first 40 ns, and no strobe",
             f"vsample sample_source 0 pwl(0 {high} 40n {high} 40.05n 0)", "rsample sample_source sample 100",
             f"vswap swap_source 0 pwl(0 0{swap})", "rswap swap_source swap 100",
             f"vshift shift_source 0 pwl(0 0{shift})", "rshift shift_source shift 100", "vstrobe strobe 0 0",
             "xcomparator det sample strobe swap shift decision vdig 0 comparator",
             "* logic input as the decision load",
             "xload_p load decision vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
             "xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
             f".tran 10p {SWAP_STOP:.6g} 0 1n", ".save v(det) v(xcomparator.hold)", ".control", "run"]
    for k, time in enumerate(SWAP_EDGES):
        lines += [f"meas tran det_{k} find v(det) at={time - SWAP_BEFORE:.6g}",
                  f"meas tran hold_before_{k} find v(xcomparator.hold) at={time - SWAP_BEFORE:.6g}",
                  f"meas tran hold_after_{k} find v(xcomparator.hold) at={time + SWAP_AFTER:.6g}"]
    lines += [".endc", ".end", ""]
    _, log = runs.run(here, "swap_edges", "\n".join(lines))
    found = ngspice.values(log)

    # Fit each direction apart, since a rising edge pulls two to three and a half times as far as a falling one
    shares, misfit = {}, 0.0
    for direction, first in (("rise", 0), ("fall", 1)):
        edges = range(first, len(SWAP_EDGES), 2)
        det, before, after = (np.array(ngspice.need(found, *(f"{name}_{k}" for k in edges)))
                              for name in ("det", "hold_before", "hold_after"))
        shares[direction] = swap_share(det - before, after - before)
        misfit = max(misfit, float(np.abs(after - before - shares[direction] * (det - before)).max()))
    return shares, misfit


def middle_code(frequencies):
    return resonance.nearest_code(2 * np.asarray(frequencies), 4 * MIDDLE_REFERENCE)


def sensing_parameters(sensed, comparator_run, swap_run):
    """(model parameters, figures) of the detector, comparator and swap edges from their block runs."""
    (offset, threshold), (swap, swap_misfit) = comparator_run, swap_run
    values = {"detector_gain": sensed["detector_gain"], "detector_level_v": sensed["detector_level_v"],
              "detector_tau_s": sensed["detector_tau_s"], "threshold_rise_v": threshold[0], "threshold_fall_v": threshold[1],
              "swap_rise_share": swap["rise"], "swap_fall_share": swap["fall"]}
    return values, {"comparator_offset_v": offset, "swap_misfit_v": swap_misfit, **sensed}


SENSING_RUNS = (detector, comparator, swap_edges)


def sensing(here):
    """(model parameters, figures) of the detector, comparator and swap edges at this corner, from their block runs."""
    runs.progress(f"block runs at {here.name}: detector, comparator and swap edges")
    return sensing_parameters(*runs.side_by_side(lambda function, *arguments: function(*arguments),
                                                 [(run, here) for run in SENSING_RUNS]))


def parameters(here, tank_only=False, curve=None, quarters=False):
    """(the model's parameters at this corner, the figures measured on the way).

    The parameters hold every name of the model file but the reference and the offset, and 'codes', a list of
    (tank frequency, amplitude) for each code. With tank_only they hold the injection ratio, the Q and the codes
    alone, and the detector, comparator and swap runs are left out. A given small-signal curve stands in for this
    corner's own, and the transients here scale it. With quarters, two more transients, halfway from the middle code
    to each end, scale the curve too, and the amplitudes still come from codes 0, the middle and 63."""
    if here.top != "rf_path":
        raise ValueError("the block runs use the RF path without the comparator")
    last = runs.CODES - 1

    given = curve
    blocks = [(lambda: given,) if given is not None else (runs.tuning_curve, here), (free_running, here, 0), (free_running, here, last)]
    if not tank_only:
        blocks += [(run, here) for run in SENSING_RUNS]
    runs.progress(f"block runs at {here.name}: " + ("" if given is not None else "tuning curve, ") + f"codes 0 and {last}"
                  + ("" if tank_only else ", detector, comparator and swap edges"))
    curve, top, bottom, *sensing = runs.side_by_side(lambda function, *arguments: function(*arguments), blocks)
    ends = {0: top, last: bottom}
    guess = middle_code(frequencies_over_codes(curve, {code: run[0] for code, run in ends.items()}))
    middle = guess if guess not in ends else runs.CODES // 2

    extra = sorted({middle // 2, (middle + last) // 2} - {0, middle, last}) if quarters else []
    runs.progress(f"free-running tank and injected current at code {middle}" + "".join(f", free-running at code {code}" for code in extra))
    (frequency, amplitude), (injected, pins), *more = runs.side_by_side(
        lambda function, *arguments: function(*arguments),
        [(free_running, here, middle), (injected_current, here, middle, MIDDLE_REFERENCE)] + [(free_running, here, code) for code in extra])
    measured = {**ends, middle: (frequency, amplitude)}
    anchored = {**{code: run[0] for code, run in measured.items()}, **{code: run[0] for code, run in zip(extra, more)}}

    runs.progress(f"tank loads at code {middle}, {frequency / 1e9:.4f} GHz, {amplitude:.4f} V")
    coil, loads = tank_admittances(here, middle, frequency, amplitude)
    tank = tank_figures(injected, frequency, amplitude, coil, loads)

    frequencies = frequencies_over_codes(curve, anchored)
    amplitudes = amplitudes_over_codes(frequencies, {code: run[1] for code, run in measured.items()})
    values = {"injection_ratio": tank["injection_ratio"], "tank_q": tank["tank_q"], "codes": list(zip(frequencies, amplitudes))}
    figures = {"middle_code": middle, "injected_current_a": injected, "ref_pin_v": pins, **tank,
               "coil_only_half_range_hz": frequency * tank["injection_ratio"] / (2 * tank["coil_q"])}
    if not tank_only:
        sensed_values, sensed_figures = sensing_parameters(*sensing)
        values.update(sensed_values)
        figures.update(sensed_figures)
    for label, code in (("top", 0), ("middle", middle), ("bottom", last)):
        figures[f"free_tank_ghz_{label}"] = measured[code][0] / 1e9
        figures[f"free_amplitude_v_{label}"] = measured[code][1]
        figures[f"ratio_{label}"] = measured[code][0] / curve[code]
    return values, figures
