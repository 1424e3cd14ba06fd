# ---------------------------------------------------------------------------
# test_crossings.py   summary reading and bounds of the crossings run
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import crossings  # noqa: E402
from crossings import Requirement, RunError  # noqa: E402

SUMMARY = """bench_x ss_low_rc: supply_v=1.62, level=-3.0158e-07..1.62, trip_db=0.31385, n=12
row trip_error, met on the schematic
Not a sign-off. Schematic of nip_bias, nip_det; runs in build/x/spec
"""

# ---------------------------------------------------------------------------
# Summary line
# ---------------------------------------------------------------------------

def test_summary_values_and_ranges():
    figures = crossings.parse_summary(SUMMARY, "bench_x", "ss_low_rc")
    assert figures["trip_db"] == (0.31385, 0.31385)
    assert figures["level"] == (-3.0158e-07, 1.62)
    assert figures["n"] == (12.0, 12.0)
    assert crossings.netlist_note(SUMMARY) == "Schematic of nip_bias, nip_det"


def test_shortened_summary_keeps_the_figures_shown():
    text = "bench_x ss_low_rc: pass_mask=7, margin_mv=73.256 and 1 more\n"
    figures = crossings.parse_summary(text, "bench_x", "ss_low_rc")
    assert figures == {"pass_mask": (7.0, 7.0), "margin_mv": (73.256, 73.256)}


@pytest.mark.parametrize("text", [
    "",
    "bench_x ff_high_rc: trip_db=0.3\n",
    "bench_x ss_low_rc: trip_db=0.3\nbench_x ss_low_rc: trip_db=0.4\n",
    "bench_x ss_low_rc: trip_db=nan\n",
    "bench_x ss_low_rc: trip_db=0.3, gain\n",
    "bench_x ss_low_rc: trip_db=0.3 and more\n",
    "bench_x ss_low_rc: no line 'name = number' was printed\n",
])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(RunError):
        crossings.parse_summary(text, "bench_x", "ss_low_rc")


def test_missing_note_fails():
    with pytest.raises(RunError):
        crossings.netlist_note("bench_x ss_low_rc: trip_db=0.3\n")


# ---------------------------------------------------------------------------
# Requirements
# ---------------------------------------------------------------------------

def test_window_judges_both_ends_of_a_range():
    duty = Requirement("b", "x", "duty", "%", "plan", least=48, most=52)
    assert duty.meets((48.0, 52.0))
    assert not duty.meets((47.9, 50.0))
    assert not duty.meets((50.0, 52.1))
    assert duty.bound() == "48 to 52 %"


def test_strict_and_plain_bounds():
    margin = Requirement("b", "x", "margin", "V", "plan", least=0, strict=True)
    assert not margin.meets((0.0, 0.0))
    assert margin.meets((0.01, 0.01))
    assert margin.bound() == "> 0 V"
    startup = Requirement("b", "x", "startup", "us", "locked", most=2)
    assert startup.meets((2.0, 2.0))
    assert not startup.meets((1.0, 2.5))


def test_missing_figure_fails():
    with pytest.raises(RunError):
        Requirement("b", "x", "gain_db", "dB", "locked", least=20).read({"gain": (21.0, 21.0)}, None)
