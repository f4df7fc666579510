"""Model parameter measurements and the lock search against known answers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lock_search  # noqa: E402
import model_parameters as parameters  # noqa: E402
import model_runs  # noqa: E402
import runs  # noqa: E402

TANK = 14.5e9
STEP = 1e-12


def sine(amplitude, frequency=TANK, span=4e-9, offset=0.0, phase=0.0):
    time = np.arange(0, span, STEP)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


# peak amplitude

def test_peak_amplitude_of_a_sine_on_a_level():
    time, value = sine(0.456, offset=1.5)
    assert parameters.peak_amplitude(time, value, 1e-9, 3e-9) == pytest.approx(0.456, rel=2e-3)


def test_peak_amplitude_is_the_peak_not_the_fundamental():
    # A third harmonic of a tenth flattens the top to 0.9 of the fundamental, at 90 degrees
    time, value = sine(1.0)
    value = value + 0.1 * np.sin(3 * 2 * np.pi * TANK * time)
    assert parameters.peak_amplitude(time, value, 1e-9, 3e-9) == pytest.approx(0.9, rel=2e-3)


def test_peak_amplitude_averages_the_cycles():
    time, value = sine(1.0, span=4e-9)
    value = value * np.where(time < 2e-9, 0.3, 0.5)
    assert parameters.peak_amplitude(time, value, 1e-9, 3e-9) == pytest.approx(0.4, abs=0.02)
    assert parameters.peak_amplitude(time, value, 2.5e-9, 4e-9) == pytest.approx(0.5, rel=2e-3)


def test_peak_amplitude_of_a_flat_trace_fails():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(ValueError):
        parameters.peak_amplitude(time, np.full_like(time, 1.5), 1e-9, 3e-9)


def test_peak_amplitude_outside_the_run_fails():
    time, value = sine(0.4, span=2e-9)
    with pytest.raises(ValueError):
        parameters.peak_amplitude(time, value, 1e-9, 3e-9)


# admittance and clamp currents

def test_admittance_of_a_resistor_and_capacitor():
    resistance, capacitance, amplitude = 400.0, 250e-15, 0.45
    time, voltage = sine(amplitude)
    omega = 2 * np.pi * TANK
    current = voltage / resistance + capacitance * amplitude * omega * np.cos(omega * time)
    result = parameters.admittance(time, current, voltage, TANK, 1e-9, 1e-9 + 30 / TANK)
    assert result.real == pytest.approx(1 / resistance, rel=1e-3)
    assert result.imag == pytest.approx(omega * capacitance, rel=1e-3)


def test_admittance_of_an_inductor_is_negative_imaginary():
    inductance, amplitude = 450e-12, 0.45
    time, voltage = sine(amplitude)
    omega = 2 * np.pi * TANK
    current = -amplitude * np.cos(omega * time) / (omega * inductance)
    result = parameters.admittance(time, current, voltage, TANK, 1e-9, 1e-9 + 30 / TANK)
    assert result.imag == pytest.approx(-1 / (omega * inductance), rel=1e-3)
    assert abs(result.real) < 1e-3 * abs(result.imag)


def test_admittance_without_voltage_fails():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(ValueError):
        parameters.admittance(time, np.sin(time * 1e10), np.zeros_like(time), TANK, 1e-9, 2e-9)


def test_circulating_current_of_a_resistor_between_the_clamps():
    # ngspice gives a source's current from its + node through it, so a load draws negative current from it
    time, swing = sine(0.4)
    load = swing / 400.0
    data = {"i(vclamp_p)": -load, "i(vclamp_n)": load}
    current = parameters.circulating(data, "vclamp_p", "vclamp_n")
    assert parameters.admittance(time, current, swing, TANK, 1e-9, 1e-9 + 30 / TANK).real == pytest.approx(1 / 400.0, rel=1e-3)


# settling

@pytest.mark.parametrize("start, final", [(0.42, 0.335), (0.20, 0.335)])
def test_settling_of_one_exponential(start, final):
    tau, spacing = 44e-9, 40e-9 / 3
    time = np.linspace(5e-9, 45e-9, 4001)
    value = final + (start - final) * np.exp(-time / tau)
    averages = [np.mean(value[(time >= 5e-9 + k * spacing) & (time <= 5e-9 + (k + 1) * spacing)]) for k in range(3)]
    level, constant = parameters.settled_exponential(averages, spacing)
    assert level == pytest.approx(final, abs=2e-5)
    assert constant == pytest.approx(tau, rel=1e-3)


def test_settling_of_a_ramp_or_a_ringing_trace_fails():
    for averages in ([0.3, 0.31, 0.32], [0.3, 0.32, 0.31], [0.3, 0.3, 0.3], [0.3, float("nan"), 0.31]):
        with pytest.raises(ValueError):
            parameters.settled_exponential(averages, 10e-9)


# detector line

def test_detector_line_in_either_order():
    high, low = (0.5, 0.3354), (0.3, 0.2515)
    for points in ((high, low), (low, high)):
        gain, level = parameters.detector_line(*points)
        assert gain == pytest.approx(0.4195, rel=1e-6)
        assert level == pytest.approx(0.3354 - 0.4195 * 0.5, rel=1e-6)


def test_detector_line_needs_two_amplitudes():
    with pytest.raises(ValueError):
        parameters.detector_line((0.4, 0.3), (0.4, 0.31))


# tank figures

def tank(resistance_coil=4.1, inductance=450e-12, frequency=14.5e9, loads_conductance=0.44e-3):
    omega = 2 * math.pi * frequency
    coil = 1 / complex(resistance_coil, omega * inductance)
    return coil, complex(loads_conductance, -coil.imag)


def test_tank_figures_of_a_known_tank():
    coil, loads = tank()
    injected, amplitude = 350e-6, 0.456
    figures = parameters.tank_figures(injected, 14.5e9, amplitude, coil, loads)
    omega = 2 * math.pi * 14.5e9
    capacitance = -coil.imag / omega
    conductance = coil.real + 0.44e-3
    assert capacitance == pytest.approx(264.7e-15, rel=2e-3)
    assert figures["tank_capacitance_f"] == pytest.approx(capacitance, rel=1e-9)
    assert figures["oscillator_current_a"] == pytest.approx(amplitude * conductance, rel=1e-9)
    assert figures["injection_ratio"] == pytest.approx(injected / (amplitude * conductance), rel=1e-9)
    assert figures["tank_q"] == pytest.approx(omega * capacitance / conductance, rel=1e-9)
    assert figures["coil_q"] == pytest.approx(10.0, rel=2e-3)
    assert figures["tank_inductance_h"] == pytest.approx(450e-12 * 1.01, rel=1e-3)
    # Adler's half-range is the injected current over 2 C A, whatever the loads
    assert figures["lock_half_range_hz"] == pytest.approx(injected / (2 * capacitance * amplitude) / (2 * math.pi), rel=1e-9)
    assert figures["lock_half_range_hz"] == pytest.approx(231.0e6, rel=0.01)


def test_tank_figures_with_more_load_keep_the_range_and_lower_q():
    light = parameters.tank_figures(350e-6, 14.5e9, 0.456, *tank(loads_conductance=0.1e-3))
    heavy = parameters.tank_figures(350e-6, 14.5e9, 0.456, *tank(loads_conductance=2.0e-3))
    assert heavy["tank_q"] < light["tank_q"]
    assert heavy["injection_ratio"] < light["injection_ratio"]
    assert heavy["lock_half_range_hz"] == pytest.approx(light["lock_half_range_hz"], rel=1e-9)


def test_tank_figures_refuse_a_capacitive_coil_or_no_current():
    coil, loads = tank()
    with pytest.raises(ValueError):
        parameters.tank_figures(350e-6, 14.5e9, 0.456, coil.conjugate(), loads)
    with pytest.raises(ValueError):
        parameters.tank_figures(0.0, 14.5e9, 0.456, coil, loads)


# curves over the codes

def curve():
    return np.linspace(15.3e9, 12.95e9, 64)


def test_frequencies_scaled_by_the_transients():
    peaks = curve()
    measured = {0: peaks[0] * 1.023, 26: peaks[26] * 1.022, 63: peaks[63] * 1.020}
    frequencies = parameters.frequencies_over_codes(peaks, measured)
    for code, value in measured.items():
        assert frequencies[code] == pytest.approx(value, rel=1e-12)
    assert frequencies[13] == pytest.approx(peaks[13] * 1.0225, rel=1e-9)
    assert frequencies[50] == pytest.approx(peaks[50] * (1.022 - 0.002 * 24 / 37), rel=1e-9)


def test_frequencies_need_both_ends():
    with pytest.raises(ValueError):
        parameters.frequencies_over_codes(curve(), {0: 15.6e9, 26: 14.5e9})


def test_amplitudes_follow_a_known_curve():
    frequencies = curve() * 1.02
    law = np.exp(-0.9 + 0.35 * (frequencies / 1e9 - 14.5) + 0.01 * (frequencies / 1e9 - 14.5) ** 2)
    amplitudes = parameters.amplitudes_over_codes(frequencies, {code: law[code] for code in (0, 26, 63)})
    assert amplitudes == pytest.approx(law, rel=1e-9)
    assert amplitudes[0] > amplitudes[63]


def test_amplitudes_need_three_positive_points():
    frequencies = curve()
    with pytest.raises(ValueError):
        parameters.amplitudes_over_codes(frequencies, {0: 0.6, 63: 0.34})
    with pytest.raises(ValueError):
        parameters.amplitudes_over_codes(frequencies, {0: 0.6, 26: 0.0, 63: 0.34})


def test_adler_edges_of_the_model():
    values = {"injection_ratio": 0.27, "tank_q": 8.45, "codes": [(14.5e9, 0.456)] * 64}
    low, high = parameters.adler_edges(values, 26)
    half = 14.5e9 * 0.27 / (2 * 8.45)
    assert (low, high) == pytest.approx(((14.5e9 - half) / 2, (14.5e9 + half) / 2), rel=1e-12)
    assert high - low == pytest.approx(231.7e6, rel=1e-3)
    with pytest.raises(ValueError):
        parameters.adler_edges({**values, "injection_ratio": -0.1}, 26)


# comparator deck

DECK = """Comparator test
.include kit_tt.spice
.include ../build/netlist/comparator.spice
.param vdd=1.5 vdd_dig=1.2
.param lift=0.25
vcc vcc 0 {vdd}
.end"""


def test_comparator_deck_takes_the_corner():
    text = parameters.comparator_deck(DECK, "/run/header.spice", "/run/cells.spice")
    lines = text.split("\n")
    assert lines[:3] == ["Comparator test", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert "kit_tt" not in text and "vdd=1.5" not in text
    assert ".param lift=0.25" in lines and "vcc vcc 0 {vdd}" in lines


def test_comparator_deck_of_the_bench():
    text = parameters.comparator_deck(parameters.COMPARATOR_DECK.read_text(), "h.spice", "c.spice")
    assert sum(line.startswith(".include") for line in text.split("\n")) == 2
    assert "threshold_rise_mv" in text and "threshold_fall_mv" in text


def test_comparator_deck_refuses_what_it_cannot_place():
    for text in (".include kit.spice\n.end", DECK.replace(".param vdd=1.5 vdd_dig=1.2", ".param vdd=1.5 lift=0.3"),
                 DECK.replace(".include", "* include")):
        with pytest.raises(ValueError):
            parameters.comparator_deck(text, "h.spice", "c.spice")


# swap edges

# Gaps of det over the hold node before the edges of one direction, as the block run gives them at tt
SWAP_GAPS = np.array([18.0, -6.5, -2.2, -23.7]) * 1e-3


def test_swap_share_of_a_known_pull():
    assert parameters.swap_share(SWAP_GAPS, 0.11 * SWAP_GAPS) == pytest.approx(0.11, rel=1e-9)
    # A fixed part of 0.1 mV, as at fast_hot, moves the share by under 0.002
    assert parameters.swap_share(SWAP_GAPS, 0.11 * SWAP_GAPS - 0.1e-3) == pytest.approx(0.11, abs=2e-3)


def test_swap_share_refuses_a_pull_away_from_det():
    # The hold node less det in place of det less the hold node gives the share's sign swapped
    with pytest.raises(ValueError, match="towards det"):
        parameters.swap_share(-SWAP_GAPS, 0.11 * SWAP_GAPS)


@pytest.mark.parametrize("gaps, pulls", [
    (SWAP_GAPS[:1], 0.11 * SWAP_GAPS[:1]),
    (SWAP_GAPS, 0.11 * SWAP_GAPS[:3]),
    (SWAP_GAPS, np.array([2e-3, np.nan, 0.0, -2.6e-3])),
    (np.array([1e-3, 2e-3, 3e-3]), np.array([0.1e-3, 0.2e-3, 0.3e-3])),
    (SWAP_GAPS, 0.6 * SWAP_GAPS),
])
def test_swap_share_refuses_missing_flat_or_impossible_edges(gaps, pulls):
    with pytest.raises(ValueError):
        parameters.swap_share(gaps, pulls)


# model file

def values():
    table = [(15.65e9 - 38e6 * code, 0.61 - 0.0043 * code) for code in range(64)]
    return {"injection_ratio": 0.27, "tank_q": 8.45, "detector_gain": 0.42, "detector_level_v": 0.126,
            "detector_tau_s": 44e-9, "threshold_rise_v": 3.3e-3,
            "threshold_fall_v": 17.4e-3, "swap_rise_share": 0.11, "swap_fall_share": 0.036, "codes": table}


def read_back(text):
    scalars, codes = {}, {}
    for line in text.split("\n"):
        line = line.split("#")[0].split()
        if not line:
            continue
        if line[0] == "code":
            codes[int(line[1])] = (float(line[2]), float(line[3]))
        else:
            assert len(line) == 2
            scalars[line[0]] = float(line[1])
    return scalars, codes


def test_model_file_holds_every_name_and_code():
    scalars, codes = read_back(model_runs.model_text({**values(), "reference_hz": 7.25e9, "offset_v": -9e-3}))
    assert set(scalars) == {*parameters.NAMES, *model_runs.CASE_SCALARS}
    assert scalars["offset_v"] == -9e-3 and scalars["reference_hz"] == 7.25e9
    assert scalars["tank_q"] == pytest.approx(8.45)
    assert sorted(codes) == list(range(64))
    assert codes[10] == pytest.approx(values()["codes"][10], rel=1e-8)


def test_model_file_of_the_corner_leaves_the_case_out():
    scalars, _ = read_back(model_runs.model_text(values(), corner_only=True))
    assert not set(model_runs.CASE_SCALARS) & set(scalars)


def test_model_file_refuses_a_missing_name_or_code():
    short = values()
    del short["tank_q"]
    with pytest.raises(ValueError):
        model_runs.model_text(short, corner_only=True)
    with pytest.raises(ValueError):
        model_runs.model_text({**values(), "codes": values()["codes"][:63]}, corner_only=True)
    with pytest.raises(ValueError):
        model_runs.model_text({**values(), "codes": [(14e9, 0.0)] * 64}, corner_only=True)


# lock search

def prober(low_edge, high_edge, calls):
    """A lock that holds between the two edges, given as fractions of the predicted half-range."""
    def probe(asked):
        calls.append(list(asked))
        return [fraction < (low_edge if side == "low" else high_edge) for side, fraction in asked]
    return probe


@pytest.mark.parametrize("low_edge, high_edge", [(0.95, 1.05), (1.05, 0.95), (1.32, 0.98), (0.62, 1.04)])
def test_search_brackets_each_edge(low_edge, high_edge):
    calls = []
    edges, history = lock_search.plan(prober(low_edge, high_edge, calls))
    for side, edge in (("low", low_edge), ("high", high_edge)):
        inside, outside = edges[side]
        assert inside < edge <= outside
        assert outside - inside <= 0.2 / 3 + 1e-9
    assert all(len(round_) <= 4 for round_ in calls)
    assert len(history) == sum(len(round_) for round_ in calls)


def test_search_of_edges_near_the_prediction_takes_eight_probes():
    calls = []
    lock_search.plan(prober(0.97, 1.03, calls))
    assert [len(round_) for round_ in calls] == [4, 4]


def test_search_fails_beyond_its_widening():
    with pytest.raises(ValueError):
        lock_search.plan(prober(2.0, 1.0, []))
    with pytest.raises(ValueError):
        lock_search.plan(prober(1.0, 0.05, []))


def test_search_fails_when_lock_is_not_one_interval():
    def probe(asked):
        return [not (side == "high" and fraction < 1.0) for side, fraction in asked]
    with pytest.raises(ValueError):
        lock_search.plan(probe)


def test_search_fails_on_a_short_answer():
    with pytest.raises(ValueError):
        lock_search.plan(lambda asked: [True])


def test_edge_is_the_middle_of_its_bracket():
    edge = lock_search.Edge("high", 7.36285e9, 7.37435e9)
    assert edge.hz == pytest.approx(7.3686e9)
    assert edge.error_hz == pytest.approx(5.75e6)


# operating point

def test_node_voltages_leave_out_branches_and_device_states():
    text = "cmp_live = 2.19e-01\nxdut.tank_p = 1.4968e+00\nl.xdut.xtank.l_p#branch = 1.6e-03\n" \
           "n.xdut.xm1.nsg13_lv_nmos#gp = 3.58e-01\n\n"
    assert runs.node_voltages(text) == {"cmp_live": 0.219, "xdut.tank_p": 1.4968}


def test_node_voltages_refuse_a_garbled_or_empty_listing():
    for text in ("xdut.tank_p = 1.4968e+00\nwarning: something\n", "xdut.tank_p = nan\n", "v#branch = 1\n", ""):
        with pytest.raises(ValueError):
            runs.node_voltages(text)
