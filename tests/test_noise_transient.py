# ----------------------------------------------------------------------------
# test_noise_transient.py   Statistics and sources of the transient noise runs
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import channel  # noqa: E402
import frontend  # noqa: E402
import noise_transient  # noqa: E402
from channel import RunFailed  # noqa: E402

CORE = """* core
.subckt osa_network vdd vss vr vcm tx_drv tx ap an bp bn outp outn range ph1 ph1b
XS1PN hp ph1 bp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
.ends
.subckt osa_core vdd vss vr ibias tx ap an outp outn range ph1 ph1b
xota  vdd vss bn bp outp outn cmfb vbn ibias ota
xnet  vdd vss vr vcm tx_drv tx ap an bp bn outp outn range ph1 ph1b osa_network
.ends osa_core
"""

SOURCES = {"s1_gds_us": 124.562, "ota_white_nv": 17.0778, "ota_1k_nv": 113.2, "ota_100k_nv": 22.0}


# ============================================================================
# Statistics
# ============================================================================

def test_spread_of_a_known_set():
    mean, deviation, error = noise_transient.spread([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert deviation == pytest.approx(math.sqrt(2.5))
    assert error == pytest.approx(math.sqrt(2.5) / math.sqrt(8))


def test_spread_does_not_follow_the_order():
    values = [-0.2053, -0.2032, -0.1953, -0.2011]
    assert noise_transient.spread(values) == pytest.approx(noise_transient.spread(values[::-1]))


def test_spread_scales_with_the_values():
    _, small, _ = noise_transient.spread([0.0, 1e-3, -1e-3, 2e-3])
    _, large, _ = noise_transient.spread([0.0, 2e-3, -2e-3, 4e-3])
    assert large == pytest.approx(2 * small)


def test_five_millivolts_are_one_femtofarad_at_180_ff():
    assert noise_transient.referred_ff(5e-3, 180e-15) == pytest.approx(1.0)
    assert noise_transient.referred_ff(5e-3, 360e-15) == pytest.approx(2.0)


def test_summary_of_seeds():
    results = {seed: {"held": held, "cd": 180e-15, "cm": 0.0}
               for seed, held in enumerate([-0.205, -0.200, -0.195], start=1)}
    row = noise_transient.summary(10e-12, 10e-9, results)
    assert row["mean_mv"] == pytest.approx(-200.0)
    assert row["spread_mv"] == pytest.approx(5.0)
    assert row["spread_ff"] == pytest.approx(1.0)
    assert row["spread_error_ff"] == pytest.approx(0.5)
    assert row["seeds"] == 3
    assert row["osa_steps"] == frontend.osa_steps("mismatch", 10e-12)


@pytest.mark.parametrize("values", [[], [0.1, 0.2], [0.1, float("nan"), 0.2], [0.1, float("inf"), 0.2], [0.1, None, 0.2]])
def test_spread_of_too_few_or_bad_values_fails(values):
    with pytest.raises(RunFailed):
        noise_transient.spread(values)


def test_referral_without_cd_fails():
    with pytest.raises(RunFailed):
        noise_transient.referred_ff(5e-3, 0.0)


# ============================================================================
# Sources
# ============================================================================

def test_source_sizes_of_known_densities():
    sizes = noise_transient.source_sizes(SOURCES, 10e-9)
    # 17.08 nV/rtHz across both inputs is 12.08 on each, held for 10 ns.
    assert sizes["ota_sigma"] == pytest.approx(17.0778e-9 / math.sqrt(2) / math.sqrt(2e-8))
    assert sizes["ota_sigma"] == pytest.approx(85.4e-6, rel=1e-3)
    # 4kT G of 124.6 uS at 27 C is 1.437 pA/rtHz.
    assert sizes["s1_sigma"] == pytest.approx(1.437e-12 / math.sqrt(2e-8), rel=1e-3)


def test_halving_the_step_raises_the_sources_by_root_two():
    full = noise_transient.source_sizes(SOURCES, 10e-9)
    half = noise_transient.source_sizes(SOURCES, 5e-9)
    assert half["ota_sigma"] == pytest.approx(full["ota_sigma"] * math.sqrt(2))
    assert half["s1_sigma"] == pytest.approx(full["s1_sigma"] * math.sqrt(2))


def test_a_source_left_out_is_silent():
    sizes = noise_transient.source_sizes(SOURCES, 10e-9, sources=("s1",))
    assert sizes["ota_sigma"] == 0.0
    assert sizes["s1_sigma"] > 0.0
    sizes = noise_transient.source_sizes(SOURCES, 10e-9, sources=("ota",))
    assert sizes["s1_sigma"] == 0.0
    assert sizes["ota_sigma"] > 0.0


def test_reference_without_sources():
    arguments = noise_transient.parse(["noise_transient.py", "--sources", "none"])
    sizes = noise_transient.source_sizes(SOURCES, 10e-9, sources=arguments.source_list)
    assert sizes == {"ota_sigma": 0.0, "s1_sigma": 0.0}


@pytest.mark.parametrize("name", noise_transient.SOURCE_FIGURES)
def test_missing_source_figure_fails(name):
    values = {key: value for key, value in SOURCES.items() if key != name}
    with pytest.raises(RunFailed):
        noise_transient.source_sizes(values, 10e-9)


def test_zero_conductance_fails():
    with pytest.raises(RunFailed):
        noise_transient.source_sizes(dict(SOURCES, s1_gds_us=0.0), 10e-9)


def test_garbled_source_log_fails():
    with pytest.raises(RunFailed):
        channel.read_values("s1_gds_us = 1.2.3e-4\n")


# ============================================================================
# Noisy core and deck
# ============================================================================

def test_noisy_core_puts_a_source_in_series_with_each_ota_input():
    text = noise_transient.noisy_core(CORE, 10e-9, noise_transient.source_sizes(SOURCES, 10e-9))
    assert "xota  vdd vss bn_ota bp_ota outp outn cmfb vbn ibias ota" in text
    assert "vnoise_bp bp_ota bp trrandom(2 1e-08 2e-05 8.5389e-05 0)" in text
    assert "vnoise_bn bn_ota bn trrandom(2 1e-08 2e-05 8.5389e-05 0)" in text


def test_noisy_core_puts_the_switch_current_inside_osa_network():
    text = noise_transient.noisy_core(CORE, 10e-9, noise_transient.source_sizes(SOURCES, 10e-9))
    network = text.split(".subckt osa_core")[0]
    assert "bnoise_s1p hp bp i = v(s1p_noise) * max(0, min(1, (v(ph1) - v(ph1b)" in network
    assert "bnoise_s1n hn bn i = v(s1n_noise)" in network
    assert network.rstrip().endswith(".ends osa_network")


def test_core_without_the_ota_line_fails():
    with pytest.raises(RunFailed):
        noise_transient.noisy_core(CORE.replace("xota  vdd vss bn bp", "xota  vdd vss bp bn"), 10e-9,
                                   noise_transient.source_sizes(SOURCES, 10e-9))


def test_core_without_the_network_fails():
    with pytest.raises(RunFailed):
        noise_transient.noisy_core(CORE.replace(".subckt osa_network", ".subckt network"), 10e-9,
                                   noise_transient.source_sizes(SOURCES, 10e-9))


def test_deck_sets_the_seed_first():
    deck = noise_transient.deck(100e-12, 7, "h.spice", "n.spice", (9.34, 9.34), "core.spice")
    control = deck.split(".control\n", 1)[1].splitlines()
    assert control[:2] == ["setseed 7", "set num_threads=1"]
    assert "osa_steps=32" in deck
    assert "osa_steps=4" in noise_transient.deck(10e-12, 7, "h.spice", "n.spice", (9.34, 9.34), "core.spice")


def test_run_without_a_held_output_fails():
    with pytest.raises(RunFailed):
        frontend.held_output(channel.read_values("icdrep = -1.8e-07\nvop = 0.8\nsupply = 1.8\n"))


@pytest.mark.parametrize("argv", [["--cp", "ten"], ["--seeds", "2"], ["--step", "0"], ["--sources", "cmfb"]])
def test_wrong_command_line_fails(argv):
    with pytest.raises(SystemExit):
        noise_transient.parse(["noise_transient.py"] + argv)
