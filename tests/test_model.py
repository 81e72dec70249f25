# ----------------------------------------------------------------------------
# test_model.py   Model fit, linearity and the model in Icarus
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import model  # noqa: E402
from channel import RunFailed  # noqa: E402

IDEAL = {
    "C_OSA": model.C_OSA, "C_H": model.C_H, "C_D": 180e-15, "C_X": 180e-15, "A0": 1e9, "V_OS": 0.0,
    "K_SETTLE": 1e6, "K_CM": 1.0, "C_TP": 0.0, "V_OS_CMP": 0.0,
}


# ============================================================================
# Front-end fit
# ============================================================================

def converging(fixed, contraction, start=0.0, steps=10):
    return [fixed + (start - fixed) * contraction ** step for step in range(steps + 1)]


def test_geometric_known_answer():
    contraction, fixed = fit.geometric(converging(-0.2, 0.7, 0.001))
    assert contraction == pytest.approx(0.7, rel=1e-6)
    assert fixed == pytest.approx(-0.2, rel=1e-6)


def test_geometric_fast_and_slow():
    assert fit.geometric(converging(0.3, 0.05))[0] == pytest.approx(0.05, rel=1e-6)
    assert fit.geometric(converging(0.3, 0.95, steps=8))[1] == pytest.approx(0.3, rel=1e-6)


def test_geometric_rejects_bad_input():
    with pytest.raises(fit.FitFailed):
        fit.geometric([0.0, 0.1])
    with pytest.raises(fit.FitFailed):
        fit.geometric([0.0, 0.1, float("nan"), 0.2])
    with pytest.raises(fit.FitFailed):
        fit.geometric([0.0, 0.1, 0.3, 0.7, 1.5])
    with pytest.raises(fit.FitFailed):
        fit.geometric([0.0, 0.0, 0.0, 0.0])


def test_settling_round_trip():
    sigma = fit.sigma(64.4e-15, 24.4e-15, 100e-12, 180e-15, 180e-15)
    # the four parked units of each array load the sense node too
    assert sigma == pytest.approx((44.4e-15 + 100e-12 + 1800e-15) / 180e-15)
    value = fit.k_settle(0.3, sigma, 3000.0)
    assert fit.settling(value, sigma, 3000.0) == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(fit.FitFailed):
        fit.k_settle(0.99, sigma, 300.0)


def test_settling_known_answer():
    # loop gain 1: half the step at most, reached with the time constant of
    # the OTA's pole over 1 + A0 / sigma = 2
    assert fit.settling(500.0, 1000.0, 1000.0) == pytest.approx(0.5 * (1 - math.exp(-1.0)), rel=1e-9)
    # ideal gain: the exponent is K / sigma alone
    assert fit.settling(300.0, 100.0, 1e15) == pytest.approx(1 - math.exp(-3.0), rel=1e-9)


def test_step_settling_known_answer():
    # ideal OTA and C_X = C_D: the contraction is 1 - s
    assert fit.step_settling(0.7, 1e12, 4.0, 180e-15, 180e-15) == pytest.approx(0.3, rel=1e-9)
    # a larger C_X removes more of the error each step
    assert fit.step_settling(0.7, 1e12, 4.0, 180e-15, 200e-15) == pytest.approx(0.27, rel=1e-9)


def fixed_point(c_x, c_d, a0, v_os, settled, cp, delta_c=40e-15):
    """Held output at the model's fixed point, solved directly."""
    c1, c2 = 24.4e-15 + delta_c, 24.4e-15
    sense = 0.5 * (c1 + c2) * fit.VR / (0.5 * (c1 + c2) + cp + 5 * (c_x + c_d))
    # held / A0 - V_OS = s (-C_X held - dC (VR - sense)) / C_D
    return (v_os - settled * delta_c * (fit.VR - sense) / c_d) / (1 / a0 + settled * c_x / c_d)


def test_c_x_known_answer():
    held = fixed_point(183e-15, 180e-15, 3000.0, 1e-3, 0.3, 100e-12)
    value = fit.c_x(held, 64.4e-15, 24.4e-15, 100e-12, 180e-15, 3000.0, 1e-3, 0.3)
    assert value == pytest.approx(183e-15, rel=1e-6)
    # a swapped offset sign lands elsewhere
    other = fit.c_x(held, 64.4e-15, 24.4e-15, 100e-12, 180e-15, 3000.0, -1e-3, 0.3)
    assert abs(other - 183e-15) > 0.2e-15


# ============================================================================
# CDAC and comparator
# ============================================================================

def test_top_parasitic_known_answer():
    step = 0.45 * 128 / (128 + 2.56)
    c_tp, attenuation = fit.top_parasitic(step)
    assert c_tp == pytest.approx(2.56 * fit.C_U, rel=1e-6)
    assert attenuation == pytest.approx(128 / 130.56, rel=1e-9)


def test_top_parasitic_rejects_bad_steps():
    for step in (0.0, -0.45, 0.6):
        with pytest.raises(fit.FitFailed):
            fit.top_parasitic(step)


def test_comparator_offset_both_signs():
    levels = [-4e-3 + 0.2e-3 * index for index in range(40)]
    high_from = [index for index, level in enumerate(levels) if level > 1.0e-3][0]
    decisions = [index >= high_from for index in range(40)]
    assert fit.comparator_offset(levels, decisions) == pytest.approx(-1.1e-3, abs=1e-9)
    high_from = [index for index, level in enumerate(levels) if level > -2.0e-3][0]
    decisions = [index >= high_from for index in range(40)]
    assert fit.comparator_offset(levels, decisions) == pytest.approx(1.9e-3, abs=1e-9)


def test_comparator_offset_mixed_near_balance():
    levels = [0.2e-3 * index for index in range(10)]
    decisions = [False, False, False, True, False, False, True, True, True, True]
    # first high at 0.6 mV, last low at 1.0 mV
    assert fit.comparator_offset(levels, decisions) == pytest.approx(-0.8e-3, abs=1e-9)


def test_comparator_offset_rejects_bad_decisions():
    levels = [0.2e-3 * index for index in range(10)]
    with pytest.raises(fit.FitFailed):
        fit.comparator_offset(levels, [False] * 10)
    with pytest.raises(fit.FitFailed):
        fit.comparator_offset(levels, [True] * 10)
    with pytest.raises(fit.FitFailed):
        fit.comparator_offset(levels, [False, True, False, False, False, False, False, False, True, True])
    with pytest.raises(fit.FitFailed):
        fit.comparator_offset(levels, [False, True])


# ============================================================================
# Linearity
# ============================================================================

def quantize(inputs, bump=None):
    """Codes of an ideal quantizer of 1 LSB = 1, its transitions moved by bump {code: LSB}."""
    bump = bump or {}
    transitions = [code - 128 + bump.get(code, 0.0) for code in range(1, 256)]
    return [sum(1 for level in transitions if value >= level) for value in inputs]


def ramp(step=0.01):
    count = int(270 / step)
    return [-135 + index * step for index in range(count + 1)]


def test_inl_ideal_is_zero():
    inputs = ramp()
    assert model.inl_lsb(inputs, quantize(inputs)) < 0.02


def test_inl_known_bumps_both_orders():
    inputs = ramp()
    assert model.inl_lsb(inputs, quantize(inputs, {100: 0.5})) == pytest.approx(0.5, abs=0.02)
    assert model.inl_lsb(inputs, quantize(inputs, {50: -0.7, 200: 0.3})) == pytest.approx(0.7, abs=0.02)
    assert model.inl_lsb(inputs, quantize(inputs, {50: 0.3, 200: -0.7})) == pytest.approx(0.7, abs=0.02)


def test_inl_gain_and_offset_removed():
    inputs = ramp()
    codes = quantize([1.05 * value + 0.4 for value in inputs])
    assert model.inl_lsb(inputs, codes) < 0.03


def test_inl_rejects_bad_ramps():
    inputs = ramp(0.05)
    codes = quantize(inputs)
    with pytest.raises(RunFailed):
        model.inl_lsb(inputs[:-1], codes)
    with pytest.raises(RunFailed):
        model.inl_lsb(list(reversed(inputs)), codes)
    falling = list(codes)
    falling[3000] = falling[2999] - 1
    with pytest.raises(RunFailed):
        model.inl_lsb(inputs, falling)
    short = [value for value in inputs if value < 100]
    with pytest.raises(RunFailed):
        model.inl_lsb(short, quantize(short))


# ============================================================================
# Model in Icarus
# ============================================================================

def test_model_ideal_codes(tmp_path):
    cells = [
        model.cell_of(0, 40e-15, 100e-12), model.cell_of(0, -40e-15, 100e-12),
        (1, 213.1e-15, 24.4e-15, 100e-12, 100e-12), (1, 144.8e-15, 24.4e-15, 100e-12, 100e-12),
    ]
    results = model.run_model(tmp_path, IDEAL, cells)
    # ideal codes 155.95, 99.05, 154.3 and 144.6 on floor(128 + u)
    assert [result["code"] for result in results] == [156, 99, 154, 145]
    assert results[0]["held"] == pytest.approx(-0.2, rel=2e-3)
    assert results[1]["held"] == pytest.approx(0.2, rel=2e-3)
    assert all(result["steps"] == 32 for result in results)


def test_model_converges_as_the_step_equation(tmp_path):
    # settling s per step from reset at zero: held = target (1 - (1 - s)^32)
    parameters = dict(IDEAL, A0=1e12, K_SETTLE=30.0)
    cp = 100e-12
    sigma = fit.sigma(64.4e-15, 24.4e-15, cp, 180e-15, 180e-15)
    settled = fit.settling(30.0, sigma, 1e12)
    target = fixed_point(180e-15, 180e-15, 1e12, 0.0, settled, cp)
    held = model.run_model(tmp_path, parameters, [model.cell_of(0, 40e-15, cp)])[0]["held"]
    assert held == pytest.approx(target * (1 - (1 - settled) ** 32), rel=1e-4)


def test_model_fit_recovers_c_x(tmp_path):
    parameters = dict(IDEAL, C_X=183e-15, A0=3000.0, V_OS=1e-3, K_SETTLE=200.0)
    held = model.run_model(tmp_path, parameters, [model.cell_of(0, 40e-15, 100e-12)])[0]["held"]
    sigma = fit.sigma(64.4e-15, 24.4e-15, 100e-12, 180e-15, 180e-15)
    settled = fit.settling(200.0, sigma, 3000.0)
    value = fit.c_x(held, 64.4e-15, 24.4e-15, 100e-12, 180e-15, 3000.0, 1e-3, settled)
    assert value == pytest.approx(183e-15, rel=2e-3)


def test_model_top_plate_and_comparator_offset(tmp_path):
    # a 5 % attenuation raises the code of +40 fF by 5 % of 28.45 LSB
    attenuated = dict(IDEAL, C_TP=128 * fit.C_U * (1 / 0.95 - 1))
    assert model.run_model(tmp_path, attenuated, [model.cell_of(0, 40e-15, 100e-12)])[0]["code"] == 157
    # a comparator offset of +3 LSB moves the code up by 3
    shifted = dict(IDEAL, V_OS_CMP=3 * model.LSB)
    assert model.run_model(tmp_path, shifted, [model.cell_of(0, 40e-15, 100e-12)])[0]["code"] == 159


def test_model_rejects_garbled_cells(tmp_path):
    vvp = model.compile_model(tmp_path, IDEAL)
    (tmp_path / "cells.txt").write_text("0 6.44e-14 2.44e-14 1e-10\n")
    import subprocess
    done = subprocess.run(["vvp", "-n", str(vvp), "+cells=cells.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 or "error" in done.stdout


def test_block_parameters_need_every_measure():
    with pytest.raises(RunFailed):
        model.block_parameters({"ota": {"offset": 0.0}, "cdac": {}, "comparator": {}})


# ============================================================================
# Block-run fit
# ============================================================================

def held_sequence(delta_c, cp, steps, c_d=180e-15, c_x=182e-15, a0=3900.0, v_os=1e-3, k_value=230.0):
    """Held outputs of the model's step equation, equal parasitics, from zero."""
    c1, c2 = (24.4e-15 + delta_c, 24.4e-15) if delta_c >= 0 else (24.4e-15, 24.4e-15 - delta_c)
    mean = 0.5 * (c1 + c2)
    sense = mean * fit.VR / (mean + cp + 5 * (c_x + c_d))
    settled = fit.settling(k_value, (mean + cp + 5 * (c_x + c_d)) / c_d, a0)
    ratio = model.C_OSA / model.C_H
    held = [0.0]
    for _ in range(steps):
        before = held[-1]
        transfer = before + settled * (-c_x * before - (c1 - c2) * (fit.VR - sense)) / c_d
        held.append((transfer + v_os + ratio * before / a0) / (1 + (1 + ratio) / a0))
    return held


def synthetic_results(offset_level=0.5e-3, parasitic=32e-15):
    results = {}
    for name, delta_c, cp in (("frontend_100p", 40e-15, 100e-12), ("frontend_100p_neg", -40e-15, 100e-12), ("frontend_10p", 40e-15, 10e-12)):
        held = held_sequence(delta_c, cp, model.STEPS[cp])
        results[name] = {f"held{step}": value for step, value in enumerate(held)}
        results[name]["icdrep"] = -180e-15 * 1e6
    results["ota"] = {"offset": 0.0, "gain": 3900.0}
    step = 0.9 * 64 / (128 + parasitic / fit.C_U)
    results["cdac"] = {"before": 0.0, "after": step, "vrefp_level": 0.9}
    comparator = {"vhalf": 0.9}
    for cycle in range(model.COMPARATOR_CYCLES):
        level = -4e-3 + 8e-3 * cycle / model.COMPARATOR_CYCLES
        comparator[f"decision{cycle}"] = 1.8 if level >= offset_level else 0.0
    results["comparator"] = comparator
    return results


def test_block_parameters_known_answer():
    parameters, _ = model.block_parameters(synthetic_results())
    assert parameters["C_D"] == pytest.approx(180e-15, rel=1e-9)
    assert parameters["A0"] == pytest.approx(3900.0)
    assert parameters["C_X"] == pytest.approx(182e-15, rel=1e-3)
    assert parameters["K_SETTLE"] == pytest.approx(230.0, rel=1e-2)
    assert parameters["V_OS"] == pytest.approx(1e-3, rel=2e-2)
    assert parameters["C_TP"] == pytest.approx(32e-15, rel=1e-6)
    # flips between +0.4 and +0.6 mV, so the model adds -0.5 mV
    assert parameters["V_OS_CMP"] == pytest.approx(-0.5e-3, abs=1e-9)


def test_block_parameters_comparator_offset_other_sign():
    parameters, _ = model.block_parameters(synthetic_results(offset_level=-0.9e-3))
    assert parameters["V_OS_CMP"] == pytest.approx(0.9e-3, abs=1e-9)


def test_block_parameters_reject_a_garbled_run():
    results = synthetic_results()
    del results["frontend_100p_neg"]["held3"]
    with pytest.raises(RunFailed):
        model.block_parameters(results)
    results = synthetic_results()
    results["frontend_100p"]["held5"] = float("nan")
    with pytest.raises(fit.FitFailed):
        model.block_parameters(results)


# ============================================================================
# Plots
# ============================================================================

def test_plot_rejects_missing_columns(tmp_path):
    import plot
    table = tmp_path / "table.csv"
    table.write_text("view,cp_pf\nmodel,1\n")
    assert plot.main(["plot.py", "cp-sweep", str(table), str(tmp_path / "out.png")]) == 1
    assert plot.main(["plot.py", "cp-sweep", str(tmp_path / "missing.csv"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_plot_cp_sweep(tmp_path):
    import plot
    table = tmp_path / "table.csv"
    table.write_text("view,cp_pf,gain_error_pct,code_pos40,code_neg40\nmodel,1,-3,153,102\nmodel,10,-0.4,156,99\n"
                     "transistors,10,-0.5,156,99\n")
    assert plot.main(["plot.py", "cp-sweep", str(table), str(tmp_path / "out.png")]) == 0
    assert (tmp_path / "out.png").stat().st_size > 1000


# ============================================================================
# Command line
# ============================================================================

def test_main_needs_signoff_variables(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model.py", "bench"]) == 2


def test_main_fails_without_its_tools(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert model.main(["model.py", "cdac"]) == 1
    assert "=" not in capsys.readouterr().out


def test_model_without_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        model.run_model(tmp_path, IDEAL, [model.cell_of(0, 40e-15, 100e-12)])


def test_model_common_mode_charge_at_1pf(tmp_path):
    # the sense nodes rise by C0 VR over the cell, CP and all ten array
    # units: 14.05 mV at 1 pF, which takes 1.56 % off the held output
    sense = 44.4e-15 * 0.9 / (44.4e-15 + 1e-12 + 10 * 180e-15)
    held = model.run_model(tmp_path, IDEAL, [model.cell_of(0, 40e-15, 1e-12)])[0]["held"]
    assert sense == pytest.approx(14.05e-3, rel=1e-3)
    assert held == pytest.approx(-40e-15 * (0.9 - sense) / 180e-15, rel=1e-4)


def test_front_end_block_runs_keep_the_conversion_enables():
    text = model.frontend_deck("h.spice", "n.spice", (9.34, 9.34), model.CP_MAIN)
    assert "osa_steps=32" in text
    assert "frontend.inc" in text


def test_reference_conversion_stops_after_the_differential_pass(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model.channel, "cd_unit", lambda _text: (9.34, 9.34))
    (tmp_path / "core.spice").write_text("")
    monkeypatch.setattr(model.channel, "SCHEMATIC", tmp_path / "core.spice")
    monkeypatch.setattr(model.channel, "run_case", lambda *args: calls.append(args) or {"code": 156})
    assert model.transistor_conversion("h", "n", tmp_path) == {"code": 156}
    bench, case, values = calls[0][:3]
    assert case in model.channel.DIFFERENTIAL_RUNS[bench]
    assert values == (model.POSITIVE, model.UNTOUCHED, 100e-12, 0)
