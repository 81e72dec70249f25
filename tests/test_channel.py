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
NETLIST = str(pathlib.Path(__file__).resolve().parent / "cases/channel/cells.spice")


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
    assert core in channel.deck("offset", "zero", channel.BENCHES["offset"]["zero"], "h.spice", NETLIST, UNIT, tmp_path, core)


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
        channel.run_case("convert", "pos", channel.BENCHES["convert"]["pos"], "h.spice", NETLIST, UNIT, tmp_path)


def test_run_with_nonzero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(channel.subprocess, "run", fake_ngspice(log_for(156), returncode=1))
    with pytest.raises(channel.RunFailed, match="exit 1"):
        channel.run_case("convert", "pos", channel.BENCHES["convert"]["pos"], "h.spice", NETLIST, UNIT, tmp_path)


def test_conversions_run_at_the_default_tolerance(tmp_path):
    for bench, case in (("convert", "pos"), ("convert", "pos_10p"), ("convert", "neg"), ("range1", "high")):
        text = channel.deck(bench, case, channel.BENCHES[bench][case], "h.spice", NETLIST, UNIT, tmp_path)
        assert "reltol" not in text
        assert "method=gear" not in text


def test_gain_runs_are_front_end_runs(tmp_path, monkeypatch):
    decks = []

    def run(folder, case):
        decks.append((folder / "run.sp").read_text())
        return "\n".join(["icdrep = -1.8e-07", "sample_stray = 0.001", "vop = 0.8", "von = 1.0", "supply = 1.8"])

    monkeypatch.setattr(channel, "run_ngspice", run)
    result = channel.run_case("convert", "held_neg", channel.BENCHES["convert"]["held_neg"], "h.spice", NETLIST, UNIT, tmp_path)
    assert result["held"] == pytest.approx(-0.2)
    assert "frontend.inc" in decks[0] and "channel.inc" not in decks[0]
    assert "osa_steps=32" in decks[0] and ".options method=gear" in decks[0]


def test_gain_run_without_its_measures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(channel, "run_ngspice", lambda folder, case: "icdrep = -1.8e-07\nsample_stray = 0.001\nsupply = 1.8\nvop = 0.8\n")
    with pytest.raises(channel.RunFailed, match="von"):
        channel.run_case("convert", "held_pos", channel.BENCHES["convert"]["held_pos"], "h.spice", NETLIST, UNIT, tmp_path)


def test_clean_run_gives_its_code(tmp_path, monkeypatch):
    monkeypatch.setattr(channel.subprocess, "run", fake_ngspice(cm_log_for(156, 150, 3)))
    result = channel.run_case("convert", "pos", channel.BENCHES["convert"]["pos"], "h.spice", NETLIST, UNIT, tmp_path)
    assert (result["code"], result["cm_code"], result["status"]) == (156, 150, 3)


def test_clean_run_with_cm_en_low_gives_its_code(tmp_path, monkeypatch):
    monkeypatch.setattr(channel.subprocess, "run", fake_ngspice(log_for(156)))
    result = channel.run_case("cm_off", "pos", channel.BENCHES["cm_off"]["pos"], "h.spice", NETLIST, UNIT, tmp_path)
    assert result["code"] == 156 and "cm_code" not in result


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


# ============================================================================
# Common-mode pass
# ============================================================================

def cm_log_for(code, cm_code, status, supply=1.8, ccm_current=-250e-9, vocp=1.2, vocn=0.6,
               diff_sample=5e-5, cm_sample=5e-5):
    """An ngspice log of one conversion with CM_EN high."""
    lines = log_for(code, supply).splitlines()
    lines = [line for line in lines if not line.startswith("sar_sample_max")]
    lines += [f"vocp                =  {vocp:e}", f"vocn                =  {vocn:e}",
              f"iccrep              =  {ccm_current:e} from=  4.2e-06 to=  4.8e-06",
              f"diff_sample_max     =  {diff_sample:e} at=  2.0e-04",
              f"cm_sample_max       =  {cm_sample:e} at=  2.6e-04"]
    lines += [f"cmbit{bit}              =  {supply if cm_code >> bit & 1 else 1e-6:e}" for bit in range(8)]
    lines += [f"statusbit{bit}          =  {supply if status >> bit & 1 else 1e-6:e}" for bit in range(3)]
    return "\n".join(lines)


def test_cm_conversion_words_msb_first():
    result = channel.conversion(channel.read_values(cm_log_for(156, 0b11000001, 0b100)), 1, cm=True)
    assert (result["code"], result["cm_code"], result["status"]) == (156, 193, 4)


def test_cm_conversion_reads_both_outputs_and_c_cm():
    result = channel.conversion(channel.read_values(cm_log_for(0, 0, 0, vocp=1.2, vocn=0.6)), 1, cm=True)
    assert result["held_cm"] == pytest.approx(0.6)
    assert result["ccm"] == pytest.approx(500e-15)


def test_cm_conversion_takes_the_higher_sample_level_in_either_pass():
    for diff, cm in ((0.7, 0.01), (0.01, 0.7)):
        result = channel.conversion(channel.read_values(cm_log_for(0, 0, 0, diff_sample=diff, cm_sample=cm)), 1, cm=True)
        assert result["sar_sample"] == pytest.approx(0.7)


def test_cm_conversion_without_its_measures_fails():
    with pytest.raises(channel.RunFailed, match="cmbit7"):
        channel.conversion(channel.read_values(log_for(0)), 1, cm=True)


def test_ideal_cm_code_of_the_cells():
    ccm = 500e-15
    assert channel.ideal_cm_code(24.4e-15, 24.4e-15, ccm) == pytest.approx(139.99, abs=0.01)
    assert channel.ideal_cm_code(213.1e-15, 213.1e-15, ccm) == pytest.approx(236.61, abs=0.01)
    assert channel.ideal_cm_code(213.1e-15, 213.1e-15, 1000e-15) == pytest.approx(182.06, abs=0.01)


def range1_results(statuses, cm_codes=None):
    """Conversions of the range1 bench at tt, codes at their ideals."""
    cases = channel.BENCHES["range1"]
    results = {}
    for case, (c1, c2, _, level) in cases.items():
        cd = 180e-15 * channel.CD_UNITS[level]
        cm_code = (cm_codes or {}).get(case, round(channel.ideal_cm_code(c1, c2, 500e-15)))
        results[case] = {"code": round(channel.ideal_code(c1, c2, cd)), "held": 0, "cd": cd, "power": 0,
                         "cm_code": cm_code, "status": statuses[case], "held_cm": 0, "ccm": 500e-15}
    return results


def test_range1_counts_each_wrong_status():
    right = dict(channel.STATUS)
    assert dict(channel.figures("range1", range1_results(right)))["status_wrong"] == 0
    for case in right:
        wrong = right | {case: (right[case] + 1) % 5}
        assert dict(channel.figures("range1", range1_results(wrong)))["status_wrong"] == 1


def test_range1_code_errors_are_the_range1_cells_alone():
    found = channel.figures("range1", range1_results(dict(channel.STATUS)))
    errors = [value for name, value in found if name == "code_error_lsb"]
    assert len(errors) == 2
    assert errors == pytest.approx([154 - 154.34, 145 - 144.62], abs=0.01)


def test_range1_cm_code_errors_in_both_orders():
    for codes in ({"water": 205}, {"finger": 233}):
        found = channel.figures("range1", range1_results(dict(channel.STATUS), codes))
        errors = [value for name, value in found if name == "cm_code_error_lsb"]
        assert len(errors) == 3
        assert max(errors, key=abs) == pytest.approx(205 - 201.64 if "water" in codes else 233 - 236.61, abs=0.01)


def test_unequal_figures():
    def conversion(code):
        return {"code": code, "held": 0, "cd": 180e-15, "power": 0, "cm_code": 150, "status": 3, "held_cm": 0, "ccm": 500e-15}
    results = {"pos_100_10": conversion(157), "pos_10_100": conversion(153),
               "held_pos_100_90": held(-0.198), "held_neg_100_90": held(0.198),
               "held_pos_1": held(-0.2), "held_neg_1": held(0.202)}
    found = channel.figures("unequal", results)
    errors = [value for name, value in found if name == "code_error_lsb"]
    assert errors == pytest.approx([157 - 155.944, 153 - 155.944], abs=1e-3)
    assert dict(found)["gain_error_100_90_pct"] == pytest.approx(-1.0)
    assert dict(found)["gain_error_1_pct"] == pytest.approx(0.5)


def test_unequal_parasitics_go_on_their_own_pins(tmp_path):
    text = channel.deck("unequal", "pos_10_100", channel.BENCHES["unequal"]["pos_10_100"], "h", NETLIST, UNIT, tmp_path)
    assert "cpval=1e-11" in text
    assert "cpx2 an 0 9e-11" in text and "cpx1" not in text
    assert "cm_level=1" in text and "tran 100n 229u" in text


def test_cm_off_runs_42_cycles_with_cm_en_low(tmp_path):
    text = channel.deck("cm_off", "pos", channel.BENCHES["cm_off"]["pos"], "h", NETLIST, UNIT, tmp_path)
    assert "cm_level=0" in text and "tran 100n 229u" in text
    assert "tdone - 210u" in text and "cmbit" not in text


def test_workers_capped_by_the_environment(monkeypatch):
    cases = dict.fromkeys("abcde")
    monkeypatch.delenv("NOOCEL_WORKERS", raising=False)
    assert channel.worker_count(cases) == 5
    assert channel.worker_count(cases, 3) == 3
    monkeypatch.setenv("NOOCEL_WORKERS", "2")
    assert channel.worker_count(cases) == 2
    assert channel.worker_count(cases, 3) == 2


@pytest.mark.parametrize("cap", ["0", "two", "", "-1"])
def test_garbled_worker_cap_fails(monkeypatch, cap):
    monkeypatch.setenv("NOOCEL_WORKERS", cap)
    with pytest.raises(channel.Usage):
        channel.worker_count(dict.fromkeys("abc"))


def test_garbled_worker_cap_fails_the_bench(monkeypatch, capsys):
    monkeypatch.setenv("NOOCEL_WORKERS", "x")
    assert channel.report("channel.py", lambda: channel.run_all({"a": 1}, lambda case, value: value)) == 1
    assert "NOOCEL_WORKERS" in capsys.readouterr().err


def differential_log(code, supply=1.8, vop=0.8, von=1.0, sample=5e-5):
    """An ngspice log of a run stopped after the differential SAR pass."""
    lines = ["icdrep              =  -1.8e-07 from=  4.2e-06 to=  4.8e-06",
             f"vop                 =  {vop:e}",
             f"von                 =  {von:e}",
             f"supply = {supply:e}",
             f"sar_sample_max      =  {sample:e} at=  2.0e-04"]
    lines += [f"bit{bit}                =  {supply if code >> bit & 1 else 1e-6:e}" for bit in range(8)]
    return "\n".join(lines)


def test_differential_pass_reads_code_held_output_and_replica():
    result = channel.differential_pass(channel.read_values(differential_log(0b10011100, vop=0.7, von=0.9)), 1)
    assert result["code"] == 156
    assert result["held"] == pytest.approx(-0.2)
    assert result["cd"] == pytest.approx(180e-15)
    assert channel.differential_pass(channel.read_values(differential_log(0b00000001)), 5)["cd"] == pytest.approx(900e-15)
    assert channel.differential_pass(channel.read_values(differential_log(1, sample=0.9)), 1)["sar_sample"] == pytest.approx(0.9)


def test_differential_pass_without_a_bit_fails():
    text = "\n".join(line for line in differential_log(156).splitlines() if not line.startswith("bit0"))
    with pytest.raises(channel.RunFailed, match="bit0"):
        channel.differential_pass(channel.read_values(text), 1)


def test_differential_pass_garbled_value_fails():
    text = differential_log(156).replace("vop                 =  8.000000e-01", "vop                 =  8.0e-0x1")
    with pytest.raises(channel.RunFailed, match="garbled"):
        channel.differential_pass(channel.read_values(text), 1)


def test_code_rows_stop_after_the_differential_pass(tmp_path):
    reference = (channel.POSITIVE, channel.UNTOUCHED, 100e-12, 0)
    for bench, cases in channel.DIFFERENTIAL_RUNS.items():
        for case in cases:
            values = channel.BENCHES[bench][case] if bench in channel.BENCHES else reference
            text = channel.deck(bench, case, values, "h", NETLIST, UNIT, tmp_path)
            assert "cm_level=1" in text, (bench, case)
            assert "tran 100n 229u" in text and "tdone" not in text, (bench, case)
            assert "let tread = tsample + 40.5u" in text
            assert "td=180u" in text


def test_whole_conversions_where_a_row_reads_the_common_mode_pass_or_the_power(tmp_path):
    for bench, case in (("convert", "pos"), ("range1", "finger"), ("range1", "high"), ("fastcold", "pos100"), ("one", "pos")):
        text = channel.deck(bench, case, channel.BENCHES[bench][case], "h", NETLIST, UNIT, tmp_path)
        assert "tran 100n 274u" in text and "tdone" in text, (bench, case)
    text = channel.deck("cm_off", "pos", channel.BENCHES["cm_off"]["pos"], "h", NETLIST, UNIT, tmp_path)
    assert "tran 100n 229u" in text and "tdone" in text


def test_convert_figures_with_its_code_runs_stopped_early():
    whole = channel.conversion(channel.read_values(cm_log_for(156, 0b10010110, 3)), 1, cm=True)
    neg = channel.differential_pass(channel.read_values(differential_log(99)), 1)
    shifted = channel.differential_pass(channel.read_values(differential_log(155)), 1)
    found = channel.figures("convert", {"pos": whole, "neg": neg, "pos_10p": shifted,
                                        "held_pos": held(-0.2), "held_neg": held(0.2)})
    names = dict(found)
    assert names["code_neg"] == 99 and "cm_code_neg" not in names and "cm_code_pos" in names
    assert [value for name, value in found if name == "code_error_lsb"] == pytest.approx([156 - 155.944, 99 - 99.056], abs=1e-3)
    assert names["shift_lsb"] == 1
    assert names["power_uw"] == pytest.approx(whole["power"] * 1e6)


def test_model_reference_conversion_stops_after_the_differential_pass():
    assert channel.DIFFERENTIAL_RUNS["model"] == ("transistor",)
    assert "model" not in channel.BENCHES and "pos" not in channel.DIFFERENTIAL_RUNS.get("one", ())
