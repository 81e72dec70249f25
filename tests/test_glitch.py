# ----------------------------------------------------------------------------
# test_glitch.py   Log and netlist reading of the fast cold conversions
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "crossings"))

import glitch  # noqa: E402


def log_for(sample, latch):
    """The tail of a run log with both SAR levels, meas lines and prints."""
    return "\n".join([
        f"sar_sample_max      =  {sample:e} at=  2.050552e-04",
        f"sar_latch_max       =  {latch:e} at=  2.050574e-04",
        f"sar_sample_max = {sample:e}",
        f"sar_latch_max = {latch:e}",
    ])


# ============================================================================
# Known answers
# ============================================================================

def test_levels_read_by_name():
    levels = glitch.sar_levels(log_for(1.97, 0.0025))
    assert levels["sar_sample_max"] == pytest.approx(1.97)
    assert levels["sar_latch_max"] == pytest.approx(0.0025)


def test_levels_not_swapped():
    levels = glitch.sar_levels(log_for(0.0025, 1.97))
    assert levels["sar_sample_max"] == pytest.approx(0.0025)
    assert levels["sar_latch_max"] == pytest.approx(1.97)


def test_ports_across_continuation_lines():
    netlist = ".subckt clockgen vdd vss clk\n+ cph2b blank blankb\nxm1 a b c d nfet\n.ends clockgen\n"
    assert glitch.netlist_ports(netlist) == ["vdd", "vss", "clk", "cph2b", "blank", "blankb"]


# ============================================================================
# Missing or garbled input
# ============================================================================

def test_missing_level_fails():
    with pytest.raises(ValueError):
        glitch.sar_levels("sar_sample_max = 1.97e+00\n")


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        glitch.sar_levels("sar_sample_max = 1.97e+00\nsar_latch_max = 2.5e-03x\n")


def test_empty_log_fails():
    with pytest.raises(ValueError):
        glitch.sar_levels("")


def test_netlist_without_clockgen_fails():
    with pytest.raises(ValueError):
        glitch.netlist_ports(".subckt cdac vdd vss\n.ends cdac\n")
