# ----------------------------------------------------------------------------
# test_frontend.py   Figures of the front-end benches
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import channel  # noqa: E402
import frontend  # noqa: E402
import noise  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = str(pathlib.Path(__file__).resolve().parent / "cases/channel/cells.spice")

NETLIST = """* osa_network
.subckt osa_network vdd vss vr vcm ap an bp bn outp outn
XC1P1 aip bp sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77 mf=1 m=1
XC5P ap xp sky130_fd_pr__cap_mim_m3_1 w=9.0 l=9.0 mf=1 m=1
XC3P aip outp sky130_fd_pr__cap_mim_m3_1 w=9.34 l=9.5 mf=1 m=1
.ends
"""


def log_for(vop=0.8, von=1.0, supply=1.8, cd_current=-180e-9, stray=0.002):
    """An ngspice log of one front-end run."""
    return "\n".join([f"icdrep              =  {cd_current:e} from=  4.2e-06 to=  4.8e-06",
                      "tsample             =  1.825e-04",
                      f"sample_stray        =  {stray:e} at=  1.0e-04",
                      f"vop                 =  {vop:e}",
                      f"von                 =  {von:e}",
                      f"supply = {supply:e}"])


# ============================================================================
# Known answers
# ============================================================================

def test_held_output_common_mode_and_replica():
    result = frontend.held_output(channel.read_values(log_for(vop=0.79, von=0.99)))
    assert result["held"] == pytest.approx(-0.2)
    assert result["cm"] == pytest.approx(-0.01)
    assert result["cd"] == pytest.approx(180e-15)


def test_shift_is_code_at_100p_minus_code_at_10p():
    # A held output 7.03 mV lower at 100 pF reads one code higher.
    assert frontend.shift_lsb(-0.2 - channel.LSB, -0.2) == pytest.approx(1.0)
    assert frontend.shift_lsb(-0.2, -0.2 - channel.LSB) == pytest.approx(-1.0)


def test_frontend_figures():
    results = {"pos": {"held": -0.198, "cm": 0.001, "cd": 180e-15},
               "neg": {"held": 0.198, "cm": 0.001, "cd": 180e-15},
               "pos_10p": {"held": -0.198 + 2 * channel.LSB, "cm": 0.0, "cd": 180e-15}}
    found = dict(frontend.figures("frontend", results))
    assert found["gain_error_pct"] == pytest.approx(-1.0)
    assert found["shift_lsb"] == pytest.approx(2.0)
    assert found["held_pos_10p_mv"] == pytest.approx(-198 + 2e3 * channel.LSB)
    assert found["cm_mv"] == pytest.approx(1.0)


def test_mismatch_gain_from_the_10pf_pair_alone():
    results = {"pos": {"held": -0.150, "cm": 0.0, "cd": 180e-15},
               "pos_10p": {"held": -0.198, "cm": 0.0, "cd": 180e-15},
               "neg_10p": {"held": 0.198, "cm": 0.0, "cd": 180e-15}}
    found = dict(frontend.figures("mismatch", results))
    assert found["gain_error_pct"] == pytest.approx(-1.0)
    assert found["shift_lsb"] == pytest.approx(-0.048 / channel.LSB)
    results["pos_10p"], results["neg_10p"] = results["neg_10p"], results["pos_10p"]
    assert dict(frontend.figures("mismatch", results))["gain_error_pct"] == pytest.approx(-199.0)


def test_trace_sweep_figures_in_both_orders():
    results = {}
    for ohms, error in ((0, 0.01), (500, -0.02), (1000, 0.0), (2000, 0.03)):
        held = 0.2 * (1 + error)
        results[f"pos_{ohms}"] = {"held": -held, "cm": 0, "cd": 180e-15}
        results[f"neg_{ohms}"] = {"held": held, "cm": 0, "cd": 180e-15}
    found = dict(frontend.figures("trace_sweep", results))
    assert found["gain_error_pct_0"] == pytest.approx(1.0)
    assert found["gain_error_pct_500"] == pytest.approx(-2.0)
    assert found["gain_error_pct_2000"] == pytest.approx(3.0)


def test_replica_size_from_the_netlist():
    assert channel.cd_unit(NETLIST) == (9.34, 9.5)


def test_deck_takes_the_replica_size_and_the_traces(tmp_path):
    text = frontend.deck("traces", "pos", frontend.BENCHES["traces"]["pos"], "h.spice", CELLS, (9.34, 9.5))
    assert "cd_unit_w=9.34 cd_unit_l=9.5" in text
    assert "rtval=2000" in text


def test_front_end_runs_use_gear_on_the_sparse_solver():
    for bench in ("frontend", "mismatch", "traces"):
        text = frontend.deck(bench, "pos", frontend.BENCHES[bench]["pos"], "h.spice", CELLS, (9.34, 9.34))
        assert ".options method=gear" in text
        assert "klu" not in text.lower()


def test_front_end_include_leaves_klu_off():
    text = (ROOT / "benches/frontend.inc").read_text()
    assert not [line for line in text.splitlines() if line.lower().startswith(".option") and "klu" in line.lower()]


def test_sample_falls_at_the_end_of_the_last_step():
    assert "tran 100n 184u" in frontend.control(32)
    assert "td=175u" in frontend.control(32)
    assert "tran 100n 144u" in frontend.control(24)
    assert "td=135u" in frontend.control(24)


def test_only_the_mismatch_rows_take_fewer_steps():
    steps = {}
    for bench, cases in frontend.BENCHES.items():
        for case, values in cases.items():
            text = frontend.deck(bench, case, values, "h.spice", CELLS, (9.34, 9.34))
            steps[bench, case] = int(re.search(r"osa_steps=(\d+)", text)[1])
    mismatch = {key: value for key, value in steps.items() if key[0] == "mismatch"}
    assert mismatch == {("mismatch", "pos"): frontend.MISMATCH_STEPS[100e-12],
                        ("mismatch", "pos_10p"): frontend.MISMATCH_STEPS[10e-12],
                        ("mismatch", "neg_10p"): frontend.MISMATCH_STEPS[10e-12]}
    assert {value for key, value in steps.items() if key[0] != "mismatch"} == {32}
    assert frontend.MISMATCH_STEPS[10e-12] < frontend.MISMATCH_STEPS[100e-12] <= 32


def test_only_the_1pf_held_runs_of_the_other_benches_take_fewer_steps():
    steps = {}
    for case, values in channel.BENCHES["unequal"].items():
        if case.startswith("held_"):
            text = frontend.deck("unequal", case, values, "h.spice", CELLS, (9.34, 9.34))
            steps[case] = int(re.search(r"osa_steps=(\d+)", text)[1])
    assert steps == {"held_pos_100_90": 32, "held_neg_100_90": 32, "held_pos_1": 4, "held_neg_1": 4}
    assert frontend.osa_steps("convert", 10e-12) == 32


def test_mismatch_run_at_an_unknown_parasitic_fails():
    with pytest.raises(KeyError):
        frontend.osa_steps("mismatch", 50e-12)


def test_enables_follow_the_step_count():
    text = (ROOT / "benches/frontend.inc").read_text()
    assert re.search(r"(?m)^\.param osa_end = \{22\.505u \+ 5u \* osa_steps\}", text)
    for source in ("veno", "vens", "vena"):
        line = re.search(rf"(?m)^{source} .*(\n\+.*)*", text)[0]
        assert "{osa_end}" in line and "182.5" not in line


def test_noise_figures_at_both_parasitics():
    results = {"": {"cd_ff": 180.1, "vbp_noise_uv": 150.0, "noise_ff": 1.7},
               "_100p": {"cd_ff": 180.1, "vbp_noise_uv": 151.0, "noise_ff": 16.9}}
    found = dict(noise.figures(results))
    assert found["noise_ff"] == 1.7
    assert found["noise_100p_ff"] == 16.9
    assert found["vbp_noise_100p_uv"] == 151.0


def test_noise_deck_keeps_its_title_and_sets_cp():
    text = noise.deck(100e-12, "h.spice", "n.spice", (9.34, 9.5))
    assert text.startswith("input-referred noise estimate")
    assert "cpval=1e-10 cd_unit_w=9.34 cd_unit_l=9.5" in text
    assert ".include loads.inc" not in text


# ============================================================================
# Missing and garbled input
# ============================================================================

def test_replica_missing_from_the_netlist_fails():
    with pytest.raises(channel.RunFailed, match="C_D unit"):
        channel.cd_unit(NETLIST.replace("XC3P aip outp", "XC3P aip dp"))
    with pytest.raises(channel.RunFailed, match="C_D unit"):
        channel.cd_unit("")


def test_replica_without_size_fails():
    with pytest.raises(channel.RunFailed, match="without a size"):
        channel.cd_unit(NETLIST.replace("w=9.34 l=9.5", "w=9.34"))


def test_missing_held_output_fails():
    text = "\n".join(line for line in log_for().split("\n") if not line.startswith("von"))
    with pytest.raises(channel.RunFailed, match="von"):
        frontend.held_output(channel.read_values(text))


def test_garbled_value_fails():
    with pytest.raises(channel.RunFailed, match="garbled"):
        channel.read_values(log_for().replace("vop                 =  8.000000e-01", "vop = 8.0e-01abc"))


def test_run_with_error_line_fails(tmp_path, monkeypatch):
    def run(command, cwd, stdout, stderr, timeout):
        stdout.write(log_for() + "\nError: no such vector v(sample)\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(channel.subprocess, "run", run)
    with pytest.raises(channel.RunFailed, match="no such vector"):
        frontend.run_case("frontend", "pos", frontend.BENCHES["frontend"]["pos"], "h.spice", CELLS, (9.34, 9.34), tmp_path)


def test_noise_missing_measure_fails():
    results = {"": {"cd_ff": 180.1, "vbp_noise_uv": 150.0, "noise_ff": 1.7},
               "_100p": {"cd_ff": 180.1, "vbp_noise_uv": 151.0}}
    with pytest.raises(channel.RunFailed, match="100 pF: noise_ff"):
        noise.figures(results)


def test_usage_and_environment(monkeypatch, capsys):
    assert frontend.main(["frontend.py"]) == 2
    assert frontend.main(["frontend.py", "nobench"]) == 2
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert frontend.main(["frontend.py", "frontend"]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err



# ============================================================================
# Sample pulses in the OSA steps
# ============================================================================
def test_stray_sample_against_half_the_supply():
    assert not frontend.stray_sample({"sample_stray": 0.85, "supply": 1.8})
    assert frontend.stray_sample({"sample_stray": 0.95, "supply": 1.8})
    assert frontend.stray_sample({"sample_stray": 0.85, "supply": 1.62})


def test_stray_sample_without_its_measure_fails():
    with pytest.raises(channel.RunFailed, match="sample_stray"):
        frontend.stray_sample({"supply": 1.8})


def test_quiet_window_ends_where_the_sample_cycle_starts():
    assert "from=30u to=177.5u" in frontend.control(32)
    assert "from=30u to=37.5u" in frontend.control(4)


def runs_with_logs(monkeypatch, logs):
    """Lets each ngspice run write the next log, and counts the decks run."""
    decks = []

    def run(command, cwd, stdout, stderr, timeout):
        decks.append(pathlib.Path(cwd, "run.sp").read_text())
        stdout.write(logs[len(decks) - 1])
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(channel.subprocess, "run", run)
    return decks


def test_run_with_a_stray_sample_is_run_again_at_the_tight_tolerance(tmp_path, monkeypatch):
    decks = runs_with_logs(monkeypatch, [log_for(vop=0.7, stray=1.7), log_for(vop=0.8)])
    result = frontend.run_case("mismatch", "neg_10p", frontend.BENCHES["mismatch"]["neg_10p"], "h.spice", CELLS, (9.34, 9.34), tmp_path)
    assert len(decks) == 2
    assert "reltol" not in decks[0] and ".options method=gear reltol=1e-4" in decks[1]
    assert result["held"] == pytest.approx(-0.2)


def test_stray_sample_that_stays_fails(tmp_path, monkeypatch):
    runs_with_logs(monkeypatch, [log_for(stray=1.7), log_for(stray=1.7)])
    with pytest.raises(channel.RunFailed, match="sample rose during the OSA steps"):
        frontend.run_case("mismatch", "neg_10p", frontend.BENCHES["mismatch"]["neg_10p"], "h.spice", CELLS, (9.34, 9.34), tmp_path)


def test_clean_run_is_not_run_again(tmp_path, monkeypatch):
    decks = runs_with_logs(monkeypatch, [log_for(stray=0.01)])
    frontend.run_case("mismatch", "pos", frontend.BENCHES["mismatch"]["pos"], "h.spice", CELLS, (9.34, 9.34), tmp_path)
    assert len(decks) == 1


# The error lines of a run whose sample never fell after its look-out time
# (as in the log of mismatch sample 6 at 100 pF, tt)
MISSED_LOG = "\n".join(["Error: measure  tsample  when(WHEN) : out of interval",
                        "Error: RHS \"tsample - 20n\" invalid",
                        " meas tran tsample when v(sample)=9.000000e-01 fall=1 td=125u failed!",
                        "sample_stray        =  1.018485e-06 at=  3.750404e-05"])


def test_run_whose_sample_never_fell_is_run_again_at_the_tight_tolerance(tmp_path, monkeypatch):
    decks = runs_with_logs(monkeypatch, [MISSED_LOG, log_for(vop=0.7)])
    result = frontend.run_case("mismatch", "pos", frontend.BENCHES["mismatch"]["pos"], "h.spice", CELLS, (9.34, 9.34), tmp_path)
    assert len(decks) == 2
    assert "reltol" not in decks[0] and ".options method=gear reltol=1e-4" in decks[1]
    assert result["held"] == pytest.approx(-0.3)


def test_sample_that_never_falls_at_the_tight_tolerance_either_fails(tmp_path, monkeypatch):
    runs_with_logs(monkeypatch, [MISSED_LOG, MISSED_LOG])
    with pytest.raises(channel.RunFailed, match="tsample"):
        frontend.run_case("mismatch", "pos", frontend.BENCHES["mismatch"]["pos"], "h.spice", CELLS, (9.34, 9.34), tmp_path)


def test_missed_sample_then_stray_sample_fails(tmp_path, monkeypatch):
    runs_with_logs(monkeypatch, [MISSED_LOG, log_for(stray=1.7)])
    with pytest.raises(channel.RunFailed, match="did not fall.*rose during"):
        frontend.run_case("mismatch", "pos", frontend.BENCHES["mismatch"]["pos"], "h.spice", CELLS, (9.34, 9.34), tmp_path)


def test_other_error_is_not_run_again(tmp_path, monkeypatch):
    decks = runs_with_logs(monkeypatch, [MISSED_LOG.replace("tsample  when", "vop  find"), log_for()])
    with pytest.raises(channel.RunFailed):
        frontend.run_case("mismatch", "pos", frontend.BENCHES["mismatch"]["pos"], "h.spice", CELLS, (9.34, 9.34), tmp_path)
    assert len(decks) == 1


def test_missed_sample_reads_only_its_own_error(tmp_path):
    log = tmp_path / "run.log"
    assert not frontend.missed_sample(log)
    log.write_text(MISSED_LOG)
    assert frontend.missed_sample(log)
    log.write_text("Error: measure  tsample  when(WHEN) : bad syntax\n")
    assert not frontend.missed_sample(log)
