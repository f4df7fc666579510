"""Tank rail inductance estimate of the layout script"""

import shutil
import subprocess
from pathlib import Path

import pytest

RAILS = Path(__file__).resolve().parents[1] / "layout" / "rails.tcl"


def tcl(expression):
    """Evaluate one Tcl expression with the layout script's rail procedures loaded."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed; the rail estimate cannot be checked")
    script = f"source {{{RAILS}}}\nif {{[catch {{puts [{expression}]}} error]}} {{puts stderr $error; exit 1}}\n"
    result = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=30)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return float(result.stdout)


def test_the_drawn_rails_of_the_first_core_give_about_0_3_nh():
    # two TopMetal1 rails 1.64 um wide, 2 um thick, 10.5 um apart and 290 um long
    assert tcl("rail_loop_ph 290 1.64 2 10.5") == pytest.approx(300, rel=0.10)


def test_twice_the_length_gives_twice_the_inductance():
    single = tcl("rail_loop_ph 290 1.64 2 10.5")
    assert tcl("rail_loop_ph 580 1.64 2 10.5") == pytest.approx(2 * single, rel=1e-9)


def test_wider_spacing_gives_more_and_wider_rails_less():
    single = tcl("rail_loop_ph 290 1.64 2 10.5")
    assert tcl("rail_loop_ph 290 1.64 2 21") > single
    assert tcl("rail_loop_ph 290 6 2 10.5") < single


def test_the_resistance_of_a_rail_is_its_squares_times_the_sheet():
    assert tcl("rail_ohm 100 2 0.018") == pytest.approx(0.9, rel=1e-9)
    assert tcl("rail_ohm 100 4 0.018") == pytest.approx(0.45, rel=1e-9)


@pytest.mark.parametrize("arguments", ["290 1.64 2", "290 -1.64 2 10.5", "290 1.64 0 10.5", "-290 1.64 2 10.5",
                                       "290 1.64 2 {}", "290 wide 2 10.5"])
def test_a_missing_or_negative_dimension_fails(arguments):
    with pytest.raises(RuntimeError):
        tcl(f"rail_loop_ph {arguments}")


def test_rails_closer_than_their_own_section_fail():
    with pytest.raises(RuntimeError):
        tcl("rail_loop_ph 290 10 2 2")
