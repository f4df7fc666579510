"""Readers of the datasheet plots"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import plots  # noqa: E402


def write_model(folder, codes):
    lines = ["# model file", "injection_ratio 0.27", "tank_q 8.5"]
    lines += [f"code {k} {15.6e9 - 40e6 * k} {0.6 - 0.004 * k}" for k in codes]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")


def test_model_file_reads_scalars_and_every_code_in_order(tmp_path):
    write_model(tmp_path, reversed(range(plots.CODES)))
    scalars, codes = plots.model_file(tmp_path)
    assert scalars == {"injection_ratio": 0.27, "tank_q": 8.5}
    assert codes[0] == (15.6e9, 0.6)
    assert codes[63] == pytest.approx((15.6e9 - 40e6 * 63, 0.6 - 0.004 * 63))


def test_model_file_refuses_a_missing_code(tmp_path):
    write_model(tmp_path, [k for k in range(plots.CODES) if k != 17])
    with pytest.raises(SystemExit):
        plots.model_file(tmp_path)


def test_printed_takes_the_last_value_and_refuses_a_missing_one(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# progress\nratio_top = 1.02\nratio_top = 1.03\n")
    assert plots.printed(log, "ratio_top") == 1.03
    with pytest.raises(SystemExit):
        plots.printed(log, "ratio_bottom")
