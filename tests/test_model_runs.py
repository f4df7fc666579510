"""The Icarus driver of the model and the logic, the model's equations and the logic bench's judgement"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
import model_runs  # noqa: E402

CASES = Path(__file__).parent / "cases"
MODEL_NAMES = ("finished", "held_v", "det_mean_v", "det_low_v", "det_high_v", "locked", "decision_high_0",
               "decision_high_1", "decision_low_0", "decision_low_1", "unknown_while_settling", "unknown_in_sample")
LEVEL = 0.3
GAIN = 0.88
AMPLITUDE = 0.2
RHO = 0.29
Q = 10.0
REFERENCE = 7.25e9


def flat_parameters(**changes):
    """Every code at 14.5 GHz and 0.2 V, with no reference unless changed. The swap shares are fixed at 0.11 and
    0.036 here, so the cases below keep their margins when the logic bench's shares follow the comparator."""
    parameters = dict(logic.BASE, reference_hz=0.0, codes=[(2 * REFERENCE, AMPLITUDE)] * model_runs.CODES,
                      swap_rise_share=0.11, swap_fall_share=0.036)
    parameters.update(changes)
    return parameters


def at_detuning(x):
    """The tank frequency whose detuning from twice the reference is x times its lock half-range."""
    return 2 * REFERENCE / (1 + x * RHO / (2 * Q))


def run_model(folder, parameters, first, second, dwell_ns=1000):
    path = Path(folder) / "case.model"
    path.write_text(model_runs.model_text(parameters))
    text = model_runs.simulate(folder, "model_tb", [f"+model={path}", f"+first={first}", f"+second={second}",
                                                    f"+dwell_ns={dwell_ns}"], "case")
    return model_runs.parse(text, MODEL_NAMES)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


# parse

GOOD = """# a progress line
finished = 1
end_code = 26
locked = 1
calibration_us = 7.2415
det_end_v = 4.9e-01
/somewhere/cal_tb.sv:174: $finish called at 7450000 (1ps)
"""
NAMES = ("finished", "end_code", "locked", "calibration_us", "det_end_v")


def test_parse_reads_integers_and_reals():
    values = model_runs.parse(GOOD, NAMES)
    assert values == {"finished": 1, "end_code": 26, "locked": 1, "calibration_us": 7.2415, "det_end_v": 0.49}
    assert isinstance(values["end_code"], int)


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("locked = 1", "locked = x"), "unknown"),
    (GOOD.replace("end_code = 26", "end_code = z"), "unknown"),
    (GOOD.replace("end_code = 26", "end_code = 2X"), "unknown"),
    (GOOD.replace("end_code = 26", "end_code = 2.6.1"), "not a number"),
    (GOOD.replace("locked = 1\n", ""), "no locked"),
    (GOOD.replace("finished = 1", "finished = 0"), "did not finish"),
    (GOOD + "end_code = 27\n", "twice"),
    (GOOD + "end code 27\n", "unparsed"),
    (GOOD + "ERROR: quadrupler_model: bad line\n", "reported"),
    ("", "printed no"),
])
def test_parse_refuses_unknown_garbled_and_missing_results(text, words):
    with pytest.raises(model_runs.RunError, match=words):
        model_runs.parse(text, NAMES)


def test_parse_refuses_a_garbled_file():
    with pytest.raises(model_runs.RunError):
        model_runs.parse((CASES / "garbled_wrdata.txt").read_text(), NAMES)


# model parameter file

def test_model_text_lists_every_scalar_and_code():
    text = model_runs.model_text(flat_parameters(reference_hz=REFERENCE))
    lines = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert ["reference_hz", "7.25e+09"] in lines
    assert ["threshold_rise_v", "0.0035"] in lines
    assert ["threshold_fall_v", "0.017"] in lines
    codes = [line for line in lines if line[0] == "code"]
    assert [int(line[1]) for line in codes] == list(range(model_runs.CODES))
    assert float(codes[63][2]) == 2 * REFERENCE and float(codes[63][3]) == AMPLITUDE


@pytest.mark.parametrize("change", [
    lambda p: p.pop("tank_q"),
    lambda p: p.update(codes=p["codes"][:63]),
    lambda p: p.update(tank_qq=10),
])
def test_model_text_refuses_missing_or_unknown_parameters(change):
    parameters = flat_parameters()
    change(parameters)
    with pytest.raises(ValueError):
        model_runs.model_text(parameters)


@pytest.mark.parametrize("name", ["tank_q", "swap_rise_share", "swap_fall_share"])
def test_model_refuses_a_file_with_a_missing_parameter(folder, name):
    path = folder / "short.model"
    path.write_text("\n".join(line for line in model_runs.model_text(flat_parameters()).splitlines()
                              if not line.startswith(name)))
    with pytest.raises(model_runs.RunError, match="vvp stopped"):
        model_runs.simulate(folder, "model_tb", [f"+model={path}"], "short")


def test_compile_happens_once_a_folder(folder):
    image = model_runs.compile_bench(folder, "model_tb")
    stamp = image.stat().st_mtime_ns
    assert model_runs.compile_bench(folder, "model_tb") == image
    assert image.stat().st_mtime_ns == stamp


def test_missing_testbench_is_an_error(folder):
    with pytest.raises(model_runs.ToolError):
        model_runs.compile_bench(folder, "no_such_tb")


# model equations, each against its closed form

@pytest.mark.parametrize("x", [0.0, 0.5, -0.9])
def test_locked_amplitude_follows_adler(folder, x):
    codes = [(at_detuning(x), AMPLITUDE)] * model_runs.CODES
    values = run_model(folder, flat_parameters(reference_hz=REFERENCE, codes=codes), 5, 5)
    expected = LEVEL + GAIN * AMPLITUDE * (1 + RHO * math.sqrt(1 - x * x))
    assert values["locked"] == 1
    assert values["det_mean_v"] == pytest.approx(expected, abs=0.2e-3)


@pytest.mark.parametrize("x", [-4.0, 1.5])
def test_beat_out_of_lock_averages_to_the_free_amplitude(folder, x):
    codes = [(at_detuning(x), AMPLITUDE)] * model_runs.CODES
    values = run_model(folder, flat_parameters(reference_hz=REFERENCE, codes=codes), 5, 5)
    assert values["locked"] == 0
    assert values["det_mean_v"] == pytest.approx(LEVEL + GAIN * AMPLITUDE, abs=0.6e-3)
    assert values["det_high_v"] - values["det_low_v"] < 5e-3


def test_lock_edge_is_at_the_half_range(folder):
    inside, outside = at_detuning(0.98), at_detuning(1.02)
    codes = [(inside, AMPLITUDE)] * 32 + [(outside, AMPLITUDE)] * 32
    parameters = flat_parameters(reference_hz=REFERENCE, codes=codes)
    assert run_model(folder, parameters, 0, 0, dwell_ns=300)["locked"] == 1
    assert run_model(folder, parameters, 40, 40, dwell_ns=300)["locked"] == 0


def test_no_reference_gives_the_free_amplitude(folder):
    values = run_model(folder, flat_parameters(), 0, 0)
    assert values["locked"] == 0
    assert values["det_mean_v"] == pytest.approx(LEVEL + GAIN * AMPLITUDE, abs=1e-6)


def test_detector_filter_settles_with_its_time_constant(folder):
    # 0.1 V step at det, read 50 ns (one time constant) before a 250 ns dwell ends and averaged over 200 ns
    codes = [(2 * REFERENCE, AMPLITUDE)] * 32 + [(2 * REFERENCE, AMPLITUDE + 0.1 / GAIN)] * 32
    values = run_model(folder, flat_parameters(codes=codes), 0, 40, dwell_ns=250)
    start = LEVEL + GAIN * AMPLITUDE
    settle = [1 - math.exp(-t / 50.0) for t in (50.0, 250.0)]
    mean = start + 0.1 * (1 - 50.0 / 200.0 * (math.exp(-50.0 / 50.0) - math.exp(-250.0 / 50.0)))
    assert values["held_v"] == pytest.approx(start, abs=1e-6)
    assert values["det_low_v"] == pytest.approx(start + 0.1 * settle[0], abs=0.2e-3)
    assert values["det_high_v"] == pytest.approx(start + 0.1 * settle[1], abs=0.2e-3)
    assert values["det_mean_v"] == pytest.approx(mean, abs=0.3e-3)


# comparator: rise threshold 3.5 mV, fall threshold 17 mV, det 6 mV above or 15 mV below the held sample, offset 5 mV
# of either sign; votes are (shift high, swap low), (shift high, swap high), (shift low, swap low), (shift low, swap high)
@pytest.mark.parametrize("step_mv, offset_mv, votes", [
    (6, 5, (0, 1, 1, 1)),
    (6, -5, (1, 0, 1, 1)),
    (-15, 5, (0, 0, 0, 1)),
    (-15, -5, (0, 0, 1, 0)),
    (20, 5, (1, 1, 1, 1)),
    (-30, -5, (0, 0, 0, 0)),
])
def test_comparator_threshold_offset_and_swap(folder, step_mv, offset_mv, votes):
    codes = [(2 * REFERENCE, AMPLITUDE)] * 32 + [(2 * REFERENCE, AMPLITUDE + step_mv * 1e-3 / GAIN)] * 32
    values = run_model(folder, flat_parameters(codes=codes, offset_v=offset_mv * 1e-3), 0, 40)
    assert (values["decision_high_0"], values["decision_high_1"], values["decision_low_0"],
            values["decision_low_1"]) == votes
    assert values["unknown_while_settling"] == 1
    assert values["unknown_in_sample"] == 1


# Swap edges pull the held sample towards det: det 19 or 21 mV under it, so that the last two strobes (shift low) decide
# 0 without the pull. The first edge comes at shift high, the second as shift falls, the third at shift low. With det
# 19 mV under, shares of 0.11 and 0.036 lower the held sample by 3.20 and 3.06 mV at those strobes, which then decide
# 1 by 1.2 and 1.1 mV. With det 21 mV under they fall 0.5 mV short. A fall share of 0.2 taken against the hold node
# as it was before the shift edge lowers it by 7.06 mV, and they decide 1 again, which the hold node after the shift
# edge would not give (0.4 mV of pull and 1.0 mV short).
@pytest.mark.parametrize("step_mv, rise, fall, votes", [
    (-19, 0.0, 0.0, (0, 0, 0, 0)),
    (-19, 0.11, 0.036, (0, 0, 1, 1)),
    (-21, 0.11, 0.036, (0, 0, 0, 0)),
    (-21, 0.11, 0.2, (0, 0, 1, 1)),
])
def test_swap_edges_pull_the_held_sample_towards_det(folder, step_mv, rise, fall, votes):
    codes = [(2 * REFERENCE, AMPLITUDE)] * 32 + [(2 * REFERENCE, AMPLITUDE + step_mv * 1e-3 / GAIN)] * 32
    parameters = flat_parameters(codes=codes, swap_rise_share=rise, swap_fall_share=fall)
    values = run_model(folder, parameters, 0, 40)
    assert (values["decision_high_0"], values["decision_high_1"], values["decision_low_0"],
            values["decision_low_1"]) == votes


# logic bench

def result(**changes):
    fields = dict(end_code=25, done=True, no_peak=False, locked=True, last_rise=24, first_fall=28, rises=1, falls=1,
                  comparisons=8, calibration_us=7.2, timing_errors=0, end_errors=0, restart_errors=0,
                  unknown_outputs=0, det_end_v=0.5)
    fields.update(changes)
    return model_runs.Calibration(**fields)


MIDDLE = logic.Case("middle", REFERENCE, 0.0, 23, 27, True, False)


@pytest.mark.parametrize("changes, words", [
    ({}, []),
    ({"end_code": 23}, []),
    ({"end_code": 27}, []),
    ({"end_code": 22}, ["end code outside 23 to 27"]),
    ({"end_code": 28}, ["end code outside 23 to 27"]),
    ({"locked": False}, ["unlocked"]),
    ({"no_peak": True}, ["no_peak 1"]),
    ({"done": False}, ["done low"]),
    ({"timing_errors": 2}, ["2 timing errors"]),
    ({"restart_errors": 1}, ["a second start did not begin at code 0 and end on the same code"]),
    ({"unknown_outputs": 1}, ["1 unknown output bits"]),
])
def test_judge_lists_each_miss(changes, words):
    assert logic.judge(MIDDLE, result(**changes)) == words


def test_judge_no_reference_case_wants_no_peak_and_no_lock():
    case = logic.Case("no_reference", 0.0, 0.0, 63, 63, False, True)
    assert logic.judge(case, result(end_code=63, no_peak=True, locked=False)) == []
    assert logic.judge(case, result(end_code=63, no_peak=False, locked=False)) == ["no_peak 0"]
    assert logic.judge(case, result(end_code=63, no_peak=True, locked=True)) == ["locked"]


@pytest.mark.parametrize("reference, code, last", [(7.25e9, None, 30), (7.1e9, None, 38), (7.25e9, 28, 28),
                                                   (7.25e9, 31, 31)])
def test_edge_scale_puts_the_last_locked_code_at_the_fraction(reference, code, last):
    scale = logic.edge_scale(reference, 0.99, code)
    x = [(2 * reference - logic.tank_hz(k, scale)) / logic.lock_half_range(logic.tank_hz(k, scale))
         for k in range(model_runs.CODES)]
    assert max(k for k in range(model_runs.CODES) if abs(x[k]) < 1) == last
    assert x[last] == pytest.approx(0.99, abs=1e-9)
    assert abs(scale - 1) < 0.01


def test_calibration_of_a_short_case(tmp_path):
    case = next(c for c in logic.CASES if c.name == "bump_above_code_0")
    outcome = logic.run_case(tmp_path, case)
    assert isinstance(outcome, model_runs.Calibration)
    assert (outcome.end_code, outcome.first_fall, outcome.last_rise) == (0, 0, -1)
    assert outcome.done and outcome.locked and not outcome.no_peak
    assert logic.judge(case, outcome) == []


def test_trace_follows_the_code(tmp_path):
    case = next(c for c in logic.CASES if c.name == "bump_from_code_0")
    model_runs.calibrate(tmp_path, "traced", logic.parameters(case.reference_hz, case.offset_v), trace=True)
    rows = [line.split() for line in (tmp_path / "traced.trace").read_text().splitlines() if not line.startswith("#")]
    assert all(len(row) == 6 for row in rows)
    codes = [int(row[1]) for row in rows]
    times = [float(row[0]) for row in rows]
    assert times == sorted(times) and times[1] - times[0] == pytest.approx(10.0)
    # The fall at (4, 8) comes with no rise before it, so the search goes on to code 63 and then ends on 2
    assert set(codes) == set(range(0, 61, 4)) | {59, 63, 2}
    assert codes.index(4) < codes.index(8) < codes.index(63) < codes.index(2) and codes[-1] == 2


# lock edges bisected by runs of the model

@pytest.mark.parametrize("rho", [RHO, 2 * RHO])
def test_lock_edges_of_the_model_follow_adler(tmp_path, rho):
    parameters = flat_parameters(injection_ratio=rho)
    parameters.pop("reference_hz")
    parameters.pop("offset_v")
    low, high = model_runs.lock_edges(tmp_path, parameters, 5, steps=16)
    half = 2 * REFERENCE * rho / (2 * Q) / 2
    assert low == pytest.approx(REFERENCE - half, rel=1e-5)
    assert high == pytest.approx(REFERENCE + half, rel=1e-5)


def test_lock_edges_refuse_a_model_without_lock(tmp_path):
    parameters = flat_parameters(injection_ratio=0.0)
    parameters.pop("reference_hz")
    parameters.pop("offset_v")
    with pytest.raises(model_runs.RunError):
        model_runs.lock_edges(tmp_path, parameters, 5, steps=4)


@pytest.mark.parametrize("count", [0, 1, 7])
def test_in_workers_keeps_the_order_and_splits_by_stride(count):
    seen = model_runs.in_workers(range(count), lambda worker, item: (worker, item * 10), 3)
    assert [value for _, value in seen] == [item * 10 for item in range(count)]
    assert all(worker == item % 3 for item, (worker, _) in enumerate(seen))
