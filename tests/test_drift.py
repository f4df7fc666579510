"""The drift bench's states, cases and choices, and the model's drift between states"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calibration_cases  # noqa: E402
import drift_runs  # noqa: E402
import logic  # noqa: E402
import model_runs  # noqa: E402

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.5
.param vdd_dig=1.2
.include "/project/spice/coils.spice"
"""


# state headers

def test_state_header_replaces_temperature_and_both_supplies():
    text = drift_runs.state_header(HEADER, -20, 1.43, 1.14)
    assert ".temp -20\n" in text and ".param vdd=1.43\n" in text and ".param vdd_dig=1.14\n" in text
    assert ".temp 27" not in text and "vdd=1.5" not in text and "vdd_dig=1.2\n" not in text
    assert text.replace(".temp -20", ".temp 27").replace("vdd=1.43", "vdd=1.5").replace("vdd_dig=1.14", "vdd_dig=1.2") == HEADER


@pytest.mark.parametrize("text, word", [
    (HEADER.replace(".temp 27\n", ""), "temp on 0"),
    (HEADER + ".temp 100\n", "temp on 2"),
    (HEADER.replace(".param vdd=1.5\n", ""), "vdd on 0"),
    (HEADER.replace(".param vdd_dig=1.2\n", ".param vdd_dig=1.2\n.param vdd_dig=1.3\n"), "vdd_dig on 2"),
])
def test_state_header_refuses_a_missing_or_repeated_line(text, word):
    with pytest.raises(ValueError, match=word):
        drift_runs.state_header(text, 100, 1.58, 1.26)


# temperature check

@pytest.mark.parametrize("cold, hot", [(781.4, 636.6), (770.0, 630.0)])
def test_temperature_judgement_accepts_a_falling_vbe(cold, hot):
    assert drift_runs.temperature_slope(726.5, 726.5, cold, hot) == pytest.approx((hot - cold) / 120)


@pytest.mark.parametrize("corner, same, cold, hot, word", [
    (726.5, 726.5, 636.6, 781.4, "not the one"),          # cold and hot exchanged
    (726.5, 726.5, 781.4 + 145, 636.6 - 145, "not the one"),  # twice the slope
    (726.5, 726.5, 760.0, 687.6, "not the one"),          # half the slope
    (726.5, 726.5, 726.5, 726.5, "not the one"),          # the corner's temperature everywhere
    (726.5, 727.5, 781.4, 636.6, "moves Vbe"),            # the same state differs from the corner
])
def test_temperature_judgement_refuses_a_wrong_temperature(corner, same, cold, hot, word):
    with pytest.raises(ValueError, match=word):
        drift_runs.temperature_slope(corner, same, cold, hot)


# ends, loop and cases

def tank(offset_hz, tilt_hz=0.0):
    """A tank 40 MHz a code apart, moved by offset_hz at code 0 and by offset_hz + tilt_hz at code 63."""
    return {"codes": [(15e9 - 40e6 * k + offset_hz + tilt_hz * k / 63, 0.5) for k in range(model_runs.CODES)]}


@pytest.mark.parametrize("order", [("a", "b", "c", "d"), ("d", "c", "b", "a")])
def test_ends_are_the_highest_and_lowest_tanks_at_the_code_in_either_order(order):
    # c runs highest at code 0, but a tilt makes b the highest and c the lowest at code 63
    tanks = {"a": tank(10e6), "b": tank(-150e6, 300e6), "c": tank(40e6, -250e6), "d": tank(-90e6)}
    states = {label: tanks[label] for label in order}
    assert drift_runs.ends(states, 0) == ("c", "b")
    assert drift_runs.ends(states, 63) == ("b", "c")


def test_ends_refuse_states_that_do_not_move():
    with pytest.raises(ValueError):
        drift_runs.ends({"a": tank(0), "b": tank(0)}, 10)


def test_expected_code_is_nearest_twice_the_reference_on_the_mean_tank():
    states = {"a": tank(20e6), "b": tank(-20e6)}
    assert drift_runs.expected_code(states, (15e9 - 40e6 * 30) / 2) == 30
    assert drift_runs.expected_code(states, (15e9 - 40e6 * 30 + 15e6) / 2) == 30
    assert drift_runs.expected_code(states, (15e9 - 40e6 * 30 + 25e6) / 2) == 29


def test_calibration_states_are_the_ends_over_the_band_codes():
    # Over the codes of 7.0 to 7.5 GHz (about 0 to 25 on this tank) b is highest and c lowest throughout, and a and d
    # are never an end
    states = {"a": tank(0), "b": tank(60e6), "c": tank(-60e6), "d": tank(10e6)}
    assert drift_runs.calibration_states(states) == ["b", "c"]


def test_jobs_calibrate_each_case_at_both_ends_of_its_code():
    parameters = logic.parameters(7.25e9)
    base = [tank_hz for tank_hz, _ in parameters["codes"]]
    states = {label: dict(parameters, codes=[(tank_hz + shift, 0.2) for tank_hz in base])
              for label, shift in (("cold_low", 30e6), ("hot_low", -30e6), ("hot_high", 0.0))}
    chosen = drift_runs.jobs(states, ["cold_low", "hot_low", "hot_high"])
    assert {near for near, _ in chosen} == {"cold_low", "hot_low"}
    # The code-step review cases follow each state's own codes, so only the others are shared
    names = [case.name for _, case in chosen if not case.name.startswith("code")]
    assert len(names) > 60 and all(names.count(name) == 2 for name in names)


def test_loop_visits_every_other_state_and_returns():
    assert drift_runs.loop_from("cold_high") == ["cold_low", "mid_low", "hot_low", "hot_high", "mid_high", "cold_high"]
    assert drift_runs.loop_from("hot_low") == ["hot_high", "mid_high", "cold_high", "cold_low", "mid_low", "hot_low"]
    assert sorted(drift_runs.LOOP) == sorted(drift_runs.STATES) == sorted(drift_runs.SHAPE_FROM)
    with pytest.raises(ValueError):
        drift_runs.loop_from("nokit")


def test_grid_steps_25_mhz_from_7_to_7p5_ghz_at_three_offsets():
    grid = drift_runs.grid_cases()
    assert len(grid) == 21 * 3
    references = sorted({case.reference_hz for case in grid})
    assert references[0] == pytest.approx(7.0e9) and references[-1] == pytest.approx(7.5e9)
    assert references[1] - references[0] == pytest.approx(25e6)
    assert sorted({case.offset_v for case in grid}) == [-9e-3, 0.0, 9e-3]


def test_cases_hold_each_reference_and_offset_once_and_every_main_case():
    parameters = logic.parameters(7.25e9)
    kept = drift_runs.cases(parameters)
    keys = [(round(case.reference_hz), round(case.offset_v * 1e6)) for case in kept]
    assert len(keys) == len(set(keys))
    for case in calibration_cases.main_cases() + calibration_cases.review_cases(parameters):
        assert (round(case.reference_hz), round(case.offset_v * 1e6)) in keys
    assert not any(case.trace for case in kept)


def outcome(end, margin, margins=(0.9, 0.8, 0.7, 0.6, 0.7, 0.8, 0.9), code=26, reference_hz=None):
    calibration = model_runs.Calibration(code, True, False, True, 24, 28, 1, 1, 7, 7.0, 0, 0, 0, 0, 0.5)
    result = model_runs.Drift(calibration, list(margins), margin, 0.0, 0)
    case = calibration_cases.Case(f"{end}_{margin}", reference_hz or 7e9 + margin * 1e9, 0.0)
    return drift_runs.Outcome(end, case, result, drift_runs.loop_from(end))


def flat_state(tank_hz, rho=0.3, q=10.0):
    return {"injection_ratio": rho, "tank_q": q, "codes": [(tank_hz - 100e6 * k, 0.5) for k in range(model_runs.CODES)]}


@pytest.mark.parametrize("reference_hz, expected", [(7.5e9, 1.0), (7.5e9 + 0.5 * 225e6 / 2, 0.5), (7.5e9 - 0.5 * 225e6 / 2, 0.5),
                                                    (7.5e9 + 225e6, -1.0)])
def test_adler_margin_is_one_at_the_centre_and_zero_at_the_edge(reference_hz, expected):
    # 15 GHz tank, half-range 15e9 * 0.3 / 20 = 225 MHz at the tank, so 112.5 MHz at the reference
    assert drift_runs.adler_margin(flat_state(15e9), 0, reference_hz) == pytest.approx(expected, abs=1e-9)


def grid_outcome(end, reference_hz, offset_v, code):
    calibration = model_runs.Calibration(code, True, False, True, 24, 28, 1, 1, 7, 7.0, 0, 0, 0, 0, 0.5)
    case = calibration_cases.Case(f"grid_{reference_hz}", reference_hz, offset_v)
    return drift_runs.Outcome(end, case, model_runs.Drift(calibration, [0.9], 0.9, 0.0, 0), drift_runs.loop_from(end))


@pytest.mark.parametrize("reverse", [False, True])
def test_between_grid_takes_each_code_at_the_other_reference(reverse):
    # Codes 100 MHz apart at the tank: code 0 at 15.0 GHz and code 1 at 14.9 GHz, the reference 25 MHz apart
    states = {"a": flat_state(15e9), "b": flat_state(15e9 - 20e6)}
    outcomes = [grid_outcome("cold_high", 7.5e9, 0.0, 0), grid_outcome("cold_high", 7.475e9, 0.0, 1),
                grid_outcome("cold_high", 7.45e9, 0.0, 1)]
    if reverse:
        outcomes.reverse()
        states = dict(reversed(list(states.items())))
    margin, interval = drift_runs.between_grid(outcomes, states)
    # Code 1 at 7.5 GHz in state b: detuning 2 * 7.5e9 - 14.88e9 = 120 MHz against a half-range of 223.2 MHz
    assert margin == pytest.approx(1 - 120e6 / (14.88e9 * 0.3 / 20), rel=1e-6)
    assert interval == ("cold_high", 0.0, 7.475e9, 7.5e9, 1, 0)


def test_between_grid_skips_references_that_are_not_neighbours():
    states = {"a": flat_state(15e9)}
    outcomes = [grid_outcome("cold_high", 7.5e9, 0.0, 0), grid_outcome("cold_high", 7.45e9, 0.0, 1),
                grid_outcome("cold_high", 7.425e9, 0.0, 2)]
    assert drift_runs.between_grid(outcomes, states)[1] == ("cold_high", 0.0, 7.425e9, 7.45e9, 2, 1)


def test_between_grid_refuses_a_grid_with_no_change_of_code():
    states = {"a": flat_state(15e9)}
    with pytest.raises(ValueError):
        drift_runs.between_grid([grid_outcome("cold_high", 7.5e9, 0.0, 0), grid_outcome("cold_high", 7.475e9, 0.0, 0)], states)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_the_smallest_margins_over_every_end(reverse):
    outcomes = [outcome("cold_high", 0.5), outcome("cold_high", 0.3), outcome("hot_low", 0.7), outcome("hot_low", 0.4)]
    if reverse:
        outcomes.reverse()
    assert [(one.end, one.result.margin) for one in drift_runs.worst(outcomes)] == [("cold_high", 0.3), ("hot_low", 0.4)]
    assert [one.result.margin for one in drift_runs.worst(outcomes, 3)] == [0.3, 0.4, 0.5]


def test_worst_counts_a_repeated_transistor_run_once():
    same = [outcome("cold_high", 0.3, reference_hz=7.25e9), outcome("cold_high", 0.3, reference_hz=7.25e9),
            outcome("cold_high", 0.5, reference_hz=7.25e9, code=27)]
    chosen = drift_runs.worst(same, 2)
    assert [(one.result.calibration.end_code, one.result.margin) for one in chosen] == [(26, 0.3), (27, 0.5)]


@pytest.mark.parametrize("margins, state", [((0.9, 0.8, 0.7, 0.5, 0.6, 0.7, 0.9), "hot_low"),
                                            ((0.9, 0.5, 0.8, 0.7, 0.6, 0.7, 0.9), "cold_low")])
def test_worst_state_is_where_the_margin_is_smallest(margins, state):
    assert outcome("cold_high", 0.5, margins).worst_state == (state, 0.5)


# the model's drift

def expected_margin(parameters, code, scale):
    tank_hz = parameters["codes"][code][0] * scale
    half = tank_hz * parameters["injection_ratio"] / (2 * parameters["tank_q"])
    return 1 - abs(2 * parameters["reference_hz"] - tank_hz) / half


def scaled_state(parameters, scale):
    return {"injection_ratio": parameters["injection_ratio"], "tank_q": parameters["tank_q"],
            "codes": [(tank_hz * scale, amplitude) for tank_hz, amplitude in parameters["codes"]]}


@pytest.mark.parametrize("scale", [1.0, 1.004, 0.996])
def test_drift_margin_follows_adler_at_each_state(tmp_path, scale):
    parameters = logic.parameters(7.25e9)
    run = model_runs.drift(tmp_path, "drift", dict(parameters, states=[scaled_state(parameters, scale), scaled_state(parameters, 1.0)]), 40)
    code = run.calibration.end_code
    assert run.locked and run.slips == 0 and run.unlocked_ns == 0
    assert run.margins[0] == pytest.approx(expected_margin(parameters, code, 1.0), abs=2e-3)
    assert run.margins[1] == pytest.approx(expected_margin(parameters, code, scale), abs=2e-3)
    assert run.margin == pytest.approx(min(run.margins), abs=2e-3)


def test_drift_past_the_lock_edge_slips(tmp_path):
    parameters = logic.parameters(7.25e9)
    run = model_runs.drift(tmp_path, "drift", dict(parameters, states=[scaled_state(parameters, 1.03)]), 40)
    assert run.calibration.locked and not run.locked
    assert run.slips > 0 and run.unlocked_ns > 0 and run.margin < 0


def test_drift_needs_a_state(tmp_path):
    with pytest.raises(ValueError):
        model_runs.drift(tmp_path, "drift", logic.parameters(7.25e9), 40)


def test_model_text_writes_states_in_order_and_refuses_a_bad_one():
    parameters = logic.parameters(7.25e9)
    text = model_runs.model_text(dict(parameters, states=[scaled_state(parameters, 1.01), scaled_state(parameters, 0.99)]))
    lines = text.splitlines()
    assert lines.index(next(line for line in lines if line.startswith("state 1 "))) < lines.index(next(line for line in lines if line.startswith("state 2 ")))
    assert sum(line.startswith("state_code 2 ") for line in lines) == model_runs.CODES
    bad = dict(scaled_state(parameters, 1.0), tank_q=0.0)
    with pytest.raises(ValueError):
        model_runs.model_text(dict(parameters, states=[bad]))
    with pytest.raises(ValueError):
        model_runs.model_text(dict(parameters, states=[scaled_state(parameters, 1.0)] * (model_runs.STATES + 1)))


def test_model_refuses_a_state_with_missing_codes(tmp_path):
    parameters = logic.parameters(7.25e9)
    text = model_runs.model_text(dict(parameters, states=[scaled_state(parameters, 1.0)]))
    path = tmp_path / "short.model"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("state_code 1 63 ")) + "\n")
    with pytest.raises(model_runs.RunError):
        model_runs.simulate(tmp_path, "cal_tb", [f"+model={path.name}", "+drift_steps=10"], "short")
