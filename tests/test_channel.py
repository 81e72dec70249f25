# ----------------------------------------------------------------------------
# test_channel.py   Figures of the whole-channel benches
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import channel  # noqa: E402

UNIT = (9.34, 9.34)


def log_for(code, supply=1.8, cd_current=-180e-9, vop=0.8, von=1.0):
    """An ngspice log of one conversion that read the given code."""
    lines = [f"icdrep              =  {cd_current:e} from=  4.2e-06 to=  4.8e-06",
             f"vop                 =  {vop:e}",
             f"von                 =  {von:e}",
             "tdone               =  2.325e-04",
             "ivdd                =  -7.0e-05 from=  2.2e-05 to=  2.3e-04",
             "ivr                 =  -1.0e-08 from=  2.2e-05 to=  2.3e-04",
             "ivrefp              =  -2.0e-08 from=  2.2e-05 to=  2.3e-04",
             f"supply = {supply:e}",
             "sar_sample_max      =  5.0e-05 at=  2.0e-04"]
    lines += [f"bit{bit}                =  {supply if code >> bit & 1 else 1e-6:e}" for bit in range(8)]
    return "\n".join(lines)


# ============================================================================
# Known answers
# ============================================================================

def test_code_from_bits_msb_first():
    result = channel.conversion(channel.read_values(log_for(0b10011100)), 1)
    assert result["code"] == 156


def test_code_is_not_bit_reversed():
    result = channel.conversion(channel.read_values(log_for(0b00000001)), 1)
    assert result["code"] == 1


def test_bits_judged_at_half_of_the_corner_supply():
    text = log_for(0).replace("bit7                =  1.000000e-06", "bit7                =  9.500000e-01")
    assert channel.conversion(channel.read_values(text), 1)["code"] == 128
    text_high_supply = text.replace("supply = 1.800000e+00", "supply = 1.980000e+00")
    assert channel.conversion(channel.read_values(text_high_supply), 1)["code"] == 0


def test_replica_current_reads_as_capacitance():
    result = channel.conversion(channel.read_values(log_for(0)), 1)
    assert result["cd"] == pytest.approx(180e-15)
    assert channel.conversion(channel.read_values(log_for(0)), 5)["cd"] == pytest.approx(900e-15)


def test_held_output_is_outp_minus_outn():
    result = channel.conversion(channel.read_values(log_for(0, vop=0.8, von=1.0)), 1)
    assert result["held"] == pytest.approx(-0.2)


def test_power_from_all_three_sources():
    result = channel.conversion(channel.read_values(log_for(0)), 1)
    assert result["power"] == pytest.approx(1.8 * 70e-6 + 0.9 * 10e-9 + 0.9 * 20e-9)


def test_ideal_code_at_5mv_per_ff():
    assert channel.ideal_code(64.4e-15, 24.4e-15, 180e-15) == pytest.approx(155.944, abs=1e-3)
    assert channel.ideal_code(24.4e-15, 64.4e-15, 180e-15) == pytest.approx(99.056, abs=1e-3)


def test_ideal_code_of_range1_cells():
    cd = 900e-15
    assert channel.ideal_code(213.1e-15, 24.4e-15, cd) - 127.5 == pytest.approx(26.84, abs=0.01)
    assert channel.ideal_code(144.8e-15, 24.4e-15, cd) - 127.5 == pytest.approx(17.12, abs=0.01)


def test_gain_error_zero_on_ideal_output():
    assert channel.gain_error_pct(-0.2, 0.2, 40e-15, 180e-15) == pytest.approx(0, abs=1e-9)


def test_gain_error_low_output_is_negative():
    assert channel.gain_error_pct(-0.198, 0.198, 40e-15, 180e-15) == pytest.approx(-1.0)


def test_gain_error_ignores_offset():
    assert channel.gain_error_pct(-0.19, 0.21, 40e-15, 180e-15) == pytest.approx(0, abs=1e-9)


def test_gain_error_catches_a_wrong_sign():
    assert channel.gain_error_pct(0.2, -0.2, 40e-15, 180e-15) == pytest.approx(-200)


def held(value):
    return {"held": value, "cm": 0.0, "cd": 180e-15}


def test_convert_figures():
    results = {"pos": {"code": 156, "held": -0.3, "cd": 180e-15, "power": 128e-6},
               "neg": {"code": 99, "held": 0.3, "cd": 180e-15, "power": 128e-6},
               "pos_10p": {"code": 155, "held": -0.3, "cd": 180e-15, "power": 128e-6},
               "held_pos": held(-0.198), "held_neg": held(0.198)}
    found = channel.figures("convert", results)
    errors = [value for name, value in found if name == "code_error_lsb"]
    assert errors == pytest.approx([156 - 155.944, 99 - 99.056], abs=1e-3)
    assert dict(found)["shift_lsb"] == 1
    assert dict(found)["power_uw"] == pytest.approx(128)
    assert dict(found)["held_pos_mv"] == pytest.approx(-198)


def test_convert_gain_from_the_held_runs_alone():
    # The conversions' own held output would read +50 %.
    results = {"pos": {"code": 156, "held": -0.3, "cd": 180e-15, "power": 0},
               "neg": {"code": 99, "held": 0.3, "cd": 180e-15, "power": 0},
               "pos_10p": {"code": 156, "held": -0.3, "cd": 180e-15, "power": 0},
               "held_pos": held(-0.198), "held_neg": held(0.202)}
    found = dict(channel.figures("convert", results))
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["held_neg_mv"] == pytest.approx(202)
    results["held_pos"], results["held_neg"] = held(0.2), held(-0.2)
    assert dict(channel.figures("convert", results))["gain_error_pct"] == pytest.approx(-200)


def test_convert_without_a_held_run_fails():
    results = {"pos": {"code": 156, "held": -0.2, "cd": 180e-15, "power": 0},
               "neg": {"code": 99, "held": 0.2, "cd": 180e-15, "power": 0},
               "pos_10p": {"code": 156, "held": -0.2, "cd": 180e-15, "power": 0},
               "held_pos": held(-0.2)}
    with pytest.raises(KeyError):
        channel.figures("convert", results)


def test_convert_figures_wrong_sign_is_far_off():
    results = {"pos": {"code": 99, "held": 0.2, "cd": 180e-15, "power": 0},
               "neg": {"code": 156, "held": -0.2, "cd": 180e-15, "power": 0},
               "pos_10p": {"code": 99, "held": 0.2, "cd": 180e-15, "power": 0},
               "held_pos": held(-0.2), "held_neg": held(0.2)}
    errors = [value for name, value in channel.figures("convert", results) if name == "code_error_lsb"]
    assert errors[0] < -50 and errors[1] > 50


def test_offset_figures():
    found = dict(channel.figures("offset", {"zero": {"code": 129, "held": -0.01, "cd": 180e-15, "power": 0}}))
    assert found["offset_lsb"] == 1.5
    assert found["held_offset_mv"] == pytest.approx(10)


def test_expected_code_saturates_at_both_rails():
    cd = 157e-15
    assert channel.ideal_code(24.4e-15 + 170e-15, 24.4e-15, cd) > 255.5
    assert channel.expected_code(24.4e-15 + 170e-15, 24.4e-15, cd) == 255
    assert channel.expected_code(24.4e-15, 24.4e-15 + 170e-15, cd) == 0
    assert channel.expected_code(64.4e-15, 24.4e-15, 180e-15) == pytest.approx(155.944, abs=1e-3)


def fullscale_errors(codes, cd_range0):
    """Code errors of the fullscale bench for codes of its two cases, in order."""
    units = {"range0": 1, "range1": 5}
    results = {case: {"code": code, "held": 0, "cd": cd_range0 * units[case[:6]], "power": 0}
               for case, code in zip(channel.BENCHES["fullscale"], codes)}
    return [value for name, value in channel.figures("fullscale", results) if name == "code_error_lsb"]


def test_fullscale_figures_catch_a_clipping_output():
    # An output that clips near 0.3 V a side reads about 213 where 248.4 is ideal.
    assert fullscale_errors([213, 6], 180e-15) == pytest.approx([213 - 248.4, 6 - 6.6], abs=0.05)
    assert fullscale_errors([248, 40], 180e-15) == pytest.approx([248 - 248.4, 40 - 6.6], abs=0.05)


def test_fullscale_figures_accept_a_saturated_code():
    assert fullscale_errors([255, 0], 157e-15) == [0, 0]


def test_fullscale_reaches_both_code_rails():
    cases = channel.BENCHES["fullscale"]
    ideals = [channel.ideal_code(c1, c2, 180e-15 * channel.CD_UNITS[level]) for c1, c2, _, level in cases.values()]
    assert max(ideals) > 240 and min(ideals) < 15


# ============================================================================
# Schematic or drawn core
# ============================================================================

DRAWN = ".subckt osa_core vdd vss vr\nX1 a b c\n.ends\n"


def test_drawn_core_needs_no_include():
    assert channel.core_include(DRAWN, False) == ""


def test_schematic_core_is_included():
    assert channel.core_include(".subckt cdac vdd\n.ends\n", True) == f'.include "{channel.SCHEMATIC}"'


def test_both_cores_fail():
    with pytest.raises(channel.RunFailed, match="already holds"):
        channel.core_include(DRAWN, True)


def test_no_core_fails():
    with pytest.raises(channel.RunFailed, match="no osa_core"):
        channel.core_include(".subckt osa_core_replica vdd\n.ends\n", False)


def test_schematic_core_lands_in_the_deck(tmp_path):
    core = channel.core_include("", True)
    assert core in channel.deck("offset", "zero", channel.BENCHES["offset"]["zero"], "h.spice", "n.spice", UNIT, tmp_path, core)


# ============================================================================
# Missing and garbled input
# ============================================================================

def test_missing_measure_fails():
    text = "\n".join(line for line in log_for(156).split("\n") if not line.startswith("vop"))
    with pytest.raises(channel.RunFailed, match="vop"):
        channel.conversion(channel.read_values(text), 1)


def test_failed_measure_fails():
    text = log_for(156).replace("tdone               =  2.325e-04", "tdone               =  failed")
    with pytest.raises(channel.RunFailed, match="tdone"):
        channel.conversion(channel.read_values(text), 1)


def test_empty_log_fails():
    with pytest.raises(channel.RunFailed):
        channel.conversion(channel.read_values(""), 1)


def test_usage_and_environment(monkeypatch, capsys):
    assert channel.main(["channel.py"]) == 2
    assert channel.main(["channel.py", "nobench"]) == 2
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert channel.main(["channel.py", "convert"]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def fake_ngspice(log_text, returncode=0):
    def run(command, cwd, stdout, stderr, timeout):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, returncode)
    return run


def test_run_with_error_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(channel.subprocess, "run", fake_ngspice(log_for(156) + "\nError: no such vector v(done)\n"))
    with pytest.raises(channel.RunFailed, match="no such vector"):
        channel.run_case("convert", "pos", channel.BENCHES["convert"]["pos"], "h.spice", "n.spice", UNIT, tmp_path)


def test_run_with_nonzero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(channel.subprocess, "run", fake_ngspice(log_for(156), returncode=1))
    with pytest.raises(channel.RunFailed, match="exit 1"):
        channel.run_case("convert", "pos", channel.BENCHES["convert"]["pos"], "h.spice", "n.spice", UNIT, tmp_path)


def test_conversions_run_at_the_default_tolerance(tmp_path):
    for bench, case in (("convert", "pos"), ("convert", "pos_10p"), ("convert", "neg"), ("range1", "high")):
        text = channel.deck(bench, case, channel.BENCHES[bench][case], "h.spice", "n.spice", UNIT, tmp_path)
        assert "reltol" not in text
        assert "method=gear" not in text


def test_gain_runs_are_front_end_runs(tmp_path, monkeypatch):
    decks = []

    def run(folder, case):
        decks.append((folder / "run.sp").read_text())
        return "\n".join(["icdrep = -1.8e-07", "sample_stray = 0.001", "vop = 0.8", "von = 1.0", "supply = 1.8"])

    monkeypatch.setattr(channel, "run_ngspice", run)
    result = channel.run_case("convert", "held_neg", channel.BENCHES["convert"]["held_neg"], "h.spice", "n.spice", UNIT, tmp_path)
    assert result["held"] == pytest.approx(-0.2)
    assert "frontend.inc" in decks[0] and "channel.inc" not in decks[0]
    assert "osa_steps=32" in decks[0] and ".options method=gear" in decks[0]


def test_gain_run_without_its_measures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(channel, "run_ngspice", lambda folder, case: "icdrep = -1.8e-07\nsample_stray = 0.001\nsupply = 1.8\nvop = 0.8\n")
    with pytest.raises(channel.RunFailed, match="von"):
        channel.run_case("convert", "held_pos", channel.BENCHES["convert"]["held_pos"], "h.spice", "n.spice", UNIT, tmp_path)


def test_clean_run_gives_its_code(tmp_path, monkeypatch):
    monkeypatch.setattr(channel.subprocess, "run", fake_ngspice(log_for(156)))
    assert channel.run_case("convert", "pos", channel.BENCHES["convert"]["pos"], "h.spice", "n.spice", UNIT, tmp_path)["code"] == 156


def test_number_with_trailing_garbage_fails():
    text = log_for(156).replace("tdone               =  2.325e-04", "tdone               =  1.2e-3abc")
    with pytest.raises(channel.RunFailed, match="garbled"):
        channel.read_values(text)


def test_number_followed_by_words_still_reads():
    assert channel.read_values("icdrep = -1.8e-07 from= 4.2e-06 to= 4.8e-06")["icdrep"] == pytest.approx(-1.8e-7)


def test_sar_sample_level_is_the_worst_of_both_runs():
    low = channel.conversion(channel.read_values(log_for(209)), 1)
    high = dict(low, sar_sample=1.97)
    for results in ({"pos100": low, "neg130": high}, {"pos100": high, "neg130": low}):
        lines = dict(channel.figures("fastcold", results))
        assert lines["sar_sample_max_mv"] == pytest.approx(1970)


def test_missing_sar_sample_level_fails():
    text = "\n".join(line for line in log_for(0).splitlines() if not line.startswith("sar_sample_max"))
    with pytest.raises(channel.RunFailed):
        channel.conversion(channel.read_values(text), 1)
