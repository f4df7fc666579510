"""Measurements against signals with known answers"""

from pathlib import Path

import numpy as np
import pytest

from measure import lock, netlist, ngspice, resonance, soa, spectrum, waveform

CASES = Path(__file__).parent / "cases"
REFERENCE = 7.25e9


def sine(frequency, amplitude=0.3, span=20e-9, step=0.5e-12, phase=0.0):
    time = np.arange(0, span, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


# lock

def test_output_at_four_times_the_reference_is_locked():
    time, value = sine(4 * REFERENCE)
    is_locked, frequency, drift = lock.locked(time, value, REFERENCE)
    assert is_locked
    assert frequency == pytest.approx(4 * REFERENCE, abs=0.2e6)
    assert abs(drift) < 0.5


def test_reference_tones_do_not_move_the_frequency():
    # A -20 dBc tone at the reference moves each crossing by about 0.5 ps
    time, value = sine(4 * REFERENCE)
    value = value + 0.03 * np.sin(2 * np.pi * REFERENCE * time + 0.4)
    is_locked, frequency, _ = lock.locked(time, value, REFERENCE)
    assert is_locked
    assert frequency == pytest.approx(4 * REFERENCE, abs=0.2e6)


def test_output_50_mhz_off_is_not_locked():
    time, value = sine(4 * REFERENCE + 50e6)
    is_locked, frequency, _ = lock.locked(time, value, REFERENCE)
    assert not is_locked
    assert frequency == pytest.approx(4 * REFERENCE + 50e6, abs=0.2e6)


def test_output_at_twice_the_reference_is_not_locked():
    time, value = sine(2 * REFERENCE)
    assert not lock.locked(time, value, REFERENCE)[0]


def test_phase_drift_has_the_sign_of_the_frequency_error():
    # 10 MHz over the 5 ns between the halves' centres is 0.05 cycle, 18 degrees
    for offset, sign in ((10e6, 1), (-10e6, -1)):
        time, value = sine(4 * REFERENCE + offset)
        drift = lock.phase_drift_deg(time, value, 4 * REFERENCE, time[-1] - 10e-9, time[-1])
        assert drift == pytest.approx(sign * 18.0, abs=1.0)


def test_a_flat_window_has_no_frequency():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        lock.mean_frequency(time, np.zeros_like(time), 10e-9, 20e-9)


def test_a_window_outside_the_run_fails():
    time, value = sine(4 * REFERENCE, span=5e-9)
    with pytest.raises(ValueError):
        lock.locked(time, value, REFERENCE)


# spectrum

def test_tone_amplitudes_and_dbc():
    time = np.arange(0, 10e-9, 0.5e-12)
    value = 0.3 * np.sin(2 * np.pi * 4 * REFERENCE * time) + 0.03 * np.sin(2 * np.pi * REFERENCE * time) \
        + 0.006 * np.cos(2 * np.pi * 2 * REFERENCE * time)
    start = spectrum.whole_periods(REFERENCE, time[-1], 8e-9)
    carrier = spectrum.tone(time, value, 4 * REFERENCE, start, time[-1])
    assert abs(carrier) == pytest.approx(0.3, rel=1e-3)
    assert spectrum.dbc(carrier, spectrum.tone(time, value, REFERENCE, start, time[-1])) == pytest.approx(20.0, abs=0.05)
    assert spectrum.dbc(carrier, spectrum.tone(time, value, 2 * REFERENCE, start, time[-1])) == pytest.approx(33.98, abs=0.05)


def test_dbc_is_positive_only_when_the_tone_is_below_the_carrier():
    assert spectrum.dbc(0.3, 0.03) == pytest.approx(20.0)
    assert spectrum.dbc(0.03, 0.3) == pytest.approx(-20.0)


def test_dbm_into_50_ohm():
    # 0.316 V peak into 50 ohm is 1 mW
    assert spectrum.dbm(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert spectrum.dbm(np.sqrt(0.1) / 2) == pytest.approx(-6.02, abs=0.01)


def test_no_power_fails():
    with pytest.raises(ValueError):
        spectrum.dbm(0.0)


# resonance

def lorentzian(centre, width=0.7e9):
    frequency = np.arange(12e9, 17e9, 10e6)
    return frequency, 1 / np.sqrt(1 + ((frequency - centre) / (width / 2)) ** 2)


def test_peak_found_between_grid_points():
    assert resonance.peak_frequency(*lorentzian(14.3213e9)) == pytest.approx(14.3213e9, abs=1e6)


def test_peak_of_a_tank_on_the_bench_grid():
    # The tuning sweep takes 61 points from 11.5 to 17.5 GHz: 100 MHz apart, against a tank Q near 8
    frequency = np.linspace(11.5e9, 17.5e9, 61)
    for centre in (13.31e9, 14.5037e9, 15.77e9):
        impedance = 1 / np.abs(1 + 8j * (frequency / centre - centre / frequency))
        assert resonance.peak_frequency(frequency, impedance) == pytest.approx(centre, abs=1e6)


def test_peak_at_the_sweep_edge_fails():
    with pytest.raises(ValueError):
        resonance.peak_frequency(*lorentzian(11e9))


def test_largest_step_in_either_order():
    assert resonance.largest_step([15.0e9, 14.95e9, 14.85e9, 14.80e9]) == pytest.approx((0.10e9, 1))
    assert resonance.largest_step([14.80e9, 14.85e9, 14.95e9, 15.0e9]) == pytest.approx((0.10e9, 1))


def test_nearest_code():
    assert resonance.nearest_code([15.0e9, 14.9e9, 14.8e9], 14.84e9) == 2
    assert resonance.nearest_code([14.8e9, 14.9e9, 15.0e9], 14.84e9) == 0


def test_a_broken_tuning_curve_fails():
    with pytest.raises(ValueError):
        resonance.largest_step([15e9, float("nan")])


# waveform and ngspice output

def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        waveform.read(CASES / "garbled_wrdata.txt", ["v(out)"])


def test_missing_waveform_fails():
    with pytest.raises(OSError):
        waveform.read(CASES / "absent.txt", ["v(out)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 0\n1e-12 1\n2e-12 0\n")
    with pytest.raises(ValueError):
        waveform.read(path, ["v(ref)"])


def test_values_and_failures_in_a_log():
    text = "freq_ghz = 1.4500e+01\nvpp                 =  6.25e-01\nsupply = -8.1e-03 from=  2.0e-08 to=  3.0e-08\nodd = 1 2\n"
    assert ngspice.values(text) == {"freq_ghz": 14.5, "vpp": 0.625, "supply": -8.1e-3}
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("t90 failed!\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("Error: no such vector v(out)\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.need({"a": 1.0}, "a", "b")


# soa

def test_listing_gives_terminals():
    found = soa.devices((CASES / "listing_two_devices.txt").read_text())
    assert found == [("hbt", "q.xdut.xq1.qnpn13g2", {"c": "xdut.c", "b": "xdut.b", "e": "xdut.e"}),
                     ("mos", "n.xdut.xm1.nsg13_lv_nmos", {"d": "xdut.e", "g": "xdut.g", "s": "0", "b": "0"})]
    assert "vecmax(abs(v(xdut.e)-0))" in " ".join(soa.control_lines(found))


def test_empty_listing_fails():
    with pytest.raises(ValueError):
        soa.devices("Circuit: nothing\n")


def figures(headrooms, vce=1.2, mos=1.0):
    values = {}
    for k, headroom in enumerate(headrooms):
        values |= {f"soa_{k}_vce": vce, f"soa_{k}_vbe": 0.9, f"soa_{k}_vbc": 0.3, f"soa_{k}_headroom": headroom}
    values |= {f"soa_{len(headrooms)}_{a}{b}": mos for a, b in soa.MOS_PAIRS}
    return values


def two_hbts_and_a_mos():
    return [("hbt", "q1", {}), ("hbt", "q2", {}), ("mos", "m1", {})]


def test_smallest_headroom_in_either_order():
    found = two_hbts_and_a_mos()
    for headrooms, worst in (([0.40, 0.30], "q2"), ([0.30, 0.40], "q1")):
        count, margin, _, device = soa.judge(found, figures(headrooms))
        assert count == 0 and device == worst
        assert margin == pytest.approx(0.05)


def test_ratings_are_counted():
    found = two_hbts_and_a_mos()
    assert soa.judge(found, figures([0.4, 0.4], vce=1.7))[0] == 2
    assert soa.judge(found, figures([0.4, 0.4], mos=1.65))[0] == 6
    assert soa.judge(found, figures([0.4, 0.4], vce=1.55, mos=1.55))[0] == 0


def test_missing_device_figures_fail():
    values = figures([0.4, 0.4])
    del values["soa_1_vbc"]
    with pytest.raises(ValueError):
        soa.judge(two_hbts_and_a_mos(), values)


def test_garbled_listing_fails():
    text = "  1372 : q.xdut.xq1.qnpn13g2 xdut.c xdut.xdwarning: output of xdut.xq1.t xdut.xq1:npn13g2_nx_vbic\n"
    with pytest.raises(ValueError):
        soa.devices(text)


# source of the core netlist

EXTRACTED_CORE = """* The cells of bench spurs
* core, extracted by Magic
.subckt core tank_p tank_n vss
XQ1 tank_p tank_n emit vss npn13G2 Nx=1
Cw0 tank_p vss 2.5e-15
Cw1 tank_n vss 1.5e-15
.ends core
.subckt core tank_p tank_n vss
xvco tank_p tank_n emit vss vco_core
.ends core
"""

SCHEMATIC_CORE = """* The cells of bench spurs
* Oscillator core
.subckt core tank_p tank_n vss
xvco tank_p tank_n emit vss vco_core
xbank tank_p tank_n vss cap_bank
.ends core
"""


def test_the_first_core_is_the_extraction_and_its_wiring_is_summed():
    line = netlist.extracted_source(EXTRACTED_CORE)
    assert "extracted by Magic" in line
    assert "2 wiring capacitors" in line
    assert "4.0 fF" in line
    assert "1 devices" in line


def test_a_schematic_core_is_refused():
    with pytest.raises(ValueError, match="not the extraction"):
        netlist.extracted_source(SCHEMATIC_CORE)


def test_a_schematic_core_ahead_of_the_extraction_is_refused():
    # ngspice keeps the first definition, so the order decides
    schematic_first = SCHEMATIC_CORE + EXTRACTED_CORE.split("\n", 1)[1]
    with pytest.raises(ValueError):
        netlist.extracted_source(schematic_first)


def test_an_extraction_without_wiring_is_refused():
    bare = "\n".join(line for line in EXTRACTED_CORE.split("\n") if not line.startswith("Cw"))
    with pytest.raises(ValueError, match="no wiring"):
        netlist.extracted_source(bare)


def test_a_missing_or_cut_core_fails():
    with pytest.raises(ValueError, match="no .subckt core"):
        netlist.extracted_source("* nothing here\n.subckt other a b\n.ends other\n")
    with pytest.raises(ValueError, match="no .ends"):
        netlist.extracted_source("* core, extracted by Magic\n.subckt core a b\nCw0 a b 1e-15\n")
