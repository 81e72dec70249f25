# ----------------------------------------------------------------------------
# test_cm_frontend.py   Figures of the common-mode front-end bench
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import channel  # noqa: E402
import cm_frontend  # noqa: E402

NETLIST = """* cm_network
.subckt cm_network vdd vss vcm ap an bc bd outcp outcn
XCSP1 sp bc sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCXP1 sp rp sky130_fd_pr__cap_mim_m3_1 W=11 L=10.5 MF=1 m=1
XCXN1 sn rn sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
.ends
"""


def log_for(vop=0.8, von=1.0, vocp=0.98, vocn=0.82, vocp0=0.979, vocn0=0.822, pins=(3e-6, -5e-6, 2e-6), icm=10e-6, supply=1.8):
    """An ngspice log of one run of the bench."""
    lines = [f"icdrep              =  {-180e-9:e} from=  4.2e-06 to=  4.8e-06",
             f"iccrep              =  {-250e-9:e} from=  4.2e-06 to=  4.8e-06",
             f"vop                 =  {vop:e}",
             f"von                 =  {von:e}",
             f"vocp                =  {vocp:e}",
             f"vocn                =  {vocn:e}",
             f"vocp0               =  {vocp0:e}",
             f"vocn0               =  {vocn0:e}"]
    lines += [f"pins{step}              =  {value:e}" for step, value in zip((30, 31, 32), pins)]
    lines += [f"icm                 =  {icm:e} from=  2.25e-05 to=  1.825e-04", f"supply = {supply:e}"]
    return "\n".join(lines)


# ============================================================================
# Known answers
# ============================================================================

def test_held_outputs_of_one_run():
    result = cm_frontend.held_outputs(channel.read_values(log_for()))
    assert result["held"] == pytest.approx(-0.2)
    assert result["held_cm"] == pytest.approx(0.16)
    assert result["pins"] == pytest.approx(-5e-6)
    assert result["cd"] == pytest.approx(180e-15)
    # C_CM is two return units
    assert result["ccm"] == pytest.approx(500e-15)
    assert result["power"] == pytest.approx(18e-6)
    # held 160 mV after sampling, 157 mV before: the load left +3 mV
    assert result["sample_step"] == pytest.approx(3e-3)


def test_pins_take_the_largest_magnitude_in_either_order():
    assert cm_frontend.held_outputs(channel.read_values(log_for(pins=(-8e-6, 2e-6, 6e-6))))["pins"] == pytest.approx(-8e-6)
    assert cm_frontend.held_outputs(channel.read_values(log_for(pins=(6e-6, 2e-6, -8e-6))))["pins"] == pytest.approx(-8e-6)
    assert cm_frontend.held_outputs(channel.read_values(log_for(pins=(1e-6, 9e-6, -8e-6))))["pins"] == pytest.approx(9e-6)


def test_held_error_sign_and_scale():
    # dC = +40 fF on 180 fF: the ideal held output is -200 mV; one LSB low reads -1
    assert cm_frontend.held_error_lsb(-0.2 - channel.LSB, 64.4e-15, 24.4e-15, 180e-15) == pytest.approx(-1.0)
    assert cm_frontend.held_error_lsb(-0.2, 64.4e-15, 24.4e-15, 180e-15) == pytest.approx(0.0, abs=1e-9)
    assert cm_frontend.held_error_lsb(0.2 + 2 * channel.LSB, 24.4e-15, 64.4e-15, 180e-15) == pytest.approx(2.0)


def test_common_mode_transfer_and_its_error():
    # VR (C1 + C2) / C_CM: 0.9 V at C1 + C2 = 500 fF, 1.95 fF of C_cm a code
    assert cm_frontend.cm_error_lsb(0.9, 250e-15, 250e-15, 500e-15) == pytest.approx(0.0, abs=1e-9)
    assert cm_frontend.cm_error_lsb(0.9 * 88.8 / 500 + channel.LSB, 64.4e-15, 24.4e-15, 500e-15) == pytest.approx(1.0)
    step = channel.VR * 2 * 1.953125e-15 / 500e-15
    assert step == pytest.approx(channel.LSB)


def test_bench_figures_pick_the_worst_in_either_order():
    cases = cm_frontend.BENCHES["on"]
    results = {}
    for case, (c1, c2, _, _, _, _) in cases.items():
        held = -channel.VR * (c1 - c2) / 180e-15
        held_cm = channel.VR * (c1 + c2) / 500e-15
        results[case] = {"held": held, "held_cm": held_cm, "pins": 1e-6, "cd": 180e-15, "ccm": 500e-15, "power": 20e-6, "sample_step": 0.0}
    results["p10_100"]["held"] += 2 * channel.LSB
    results["p100_10"]["held"] -= channel.LSB
    results["p1_1"]["pins"] = -12e-6
    results["p1_1"]["held"] *= 1.01
    results["n1_1"]["held"] *= 1.01
    found = dict(cm_frontend.figures("on", results))
    assert found["held_error_lsb"] == pytest.approx(2.0)
    assert found["pins_uv"] == pytest.approx(-12.0)
    assert found["gain_error_1_1_pct"] == pytest.approx(1.0)
    assert found["gain_error_100_90_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["cm_error_p100_100_lsb"] == pytest.approx(0.0, abs=1e-9)
    results["p10_100"]["held"] -= 4 * channel.LSB
    assert dict(cm_frontend.figures("on", results))["held_error_lsb"] == pytest.approx(-2.0)


def test_return_unit_from_the_netlist():
    assert cm_frontend.cm_unit(NETLIST) == (11.0, 10.5)


# ============================================================================
# Missing or garbled input
# ============================================================================

def test_missing_measure_fails():
    text = "\n".join(line for line in log_for().splitlines() if not line.startswith("pins31"))
    with pytest.raises(channel.RunFailed, match="pins31"):
        cm_frontend.held_outputs(channel.read_values(text))


def test_garbled_measure_fails():
    with pytest.raises(channel.RunFailed, match="garbled"):
        channel.read_values(log_for().replace("vocp                =  9.800000e-01", "vocp                =  9.8e-0x1"))


def test_netlist_without_return_unit_fails():
    with pytest.raises(channel.RunFailed, match="no return unit"):
        cm_frontend.cm_unit(NETLIST.replace("XCXP1 sp rp", "XCXP1 sp rq"))


def test_bare_run_needs_no_common_mode_measures():
    text = "\n".join(line for line in log_for().splitlines() if not line.split()[0] in ("iccrep", "vocp", "vocn", "vocp0", "vocn0", "icm"))
    result = cm_frontend.held_outputs(channel.read_values(text), attached=False)
    assert result == {"held": pytest.approx(-0.2), "pins": pytest.approx(-5e-6), "cd": pytest.approx(180e-15)}
    with pytest.raises(channel.RunFailed, match="iccrep"):
        cm_frontend.held_outputs(channel.read_values(text))
    found = dict(cm_frontend.figures("bare", {case: result for case in cm_frontend.BENCHES["bare"]}))
    assert "power_uw" not in found and "cm_error_p1_1_lsb" not in found
    assert found["held_error_p100_10_lsb"] == pytest.approx(0.0, abs=1e-9)


# ============================================================================
# Deck
# ============================================================================

def test_deck_gives_the_osa_steps_of_a_conversion(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    for bench, case in (("on", "p10_100"), ("bare", "p1_1")):
        values = cm_frontend.BENCHES[bench][case]
        text = cm_frontend.deck(bench, case, values, "header.spice", netlist, (9.34, 9.34), (11.0, 10.5))
        assert f"osa_steps={cm_frontend.frontend.CONVERSION_STEPS}" in text
        assert "ccpx2 an 0 9e-11" in text if case == "p10_100" else "ccpx1 ap 0 1e-18" in text
