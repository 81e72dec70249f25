# ----------------------------------------------------------------------------
# test_datasheet.py   Tables of the datasheet generator
# ----------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIGS = ["signoff/demo.toml", "signoff/core.toml"]
RUN_NAME = {"commit": "1234abc", "date": "2026-12-23", "what": "on both configurations"}


@pytest.fixture
def root(tmp_path):
    shutil.copytree(CASE, tmp_path / "project")
    return tmp_path / "project"


def generate(root):
    lines = datasheet.generate(root, root / "run", RUN_NAME, "make datasheet RUN=run", CONFIGS)
    return {line["row"].name: line for line in lines}


def values_file(root):
    return root / "run" / "demo" / "spec" / "values.csv"


# ============================================================================
# Known table
# ============================================================================

def test_gain_error_by_corner(root):
    line = generate(root)["gain_error"]
    assert line["cells"] == {"tt": "-0.972", "ss_cold": "-1.05 (missed)", "ff_hot": "-0.859"}
    assert line["status"] == "missed at ss_cold"
    assert line["view"] == "extracted core"


def test_worst_code_error_of_each_corner(root):
    cells = generate(root)["convert"]["cells"]
    assert cells == {"tt": "-1.20", "ss_cold": "0.510", "ff_hot": "-0.0900"}


def test_lowest_phase_margin_is_the_worst(root):
    line = generate(root)["ota_phase_margin"]
    assert line["cells"]["tt"] == "60.2"
    assert line["status"] == "met"


def test_mismatch_row_at_the_typical_corner_only(root):
    line = generate(root)["offset"]
    assert line["cells"] == {"tt": "-2.50 to 1.50 (mean +/- 3 sigma, 20 samples)", "ss_cold": "-", "ff_hot": "-"}
    assert line["view"] == "schematic"


def test_row_at_one_corner_leaves_the_others_unset(root):
    assert generate(root)["power"]["cells"] == {"tt": "87.6", "ss_cold": "-", "ff_hot": "-"}


def test_crossing_row_names_its_temperature(root):
    assert generate(root)["codes_fast_cold"]["cells"]["ff_hot"] == "1.03 (-40 C)"


def test_unmeasured_row_reads_not_measured(root):
    line = generate(root)["model_agreement"]
    assert line["status"] == "not measured"
    assert set(line["cells"].values()) == {"not measured"}
    assert line["view"] == "model"


def test_missed_stretch_row(root):
    line = generate(root)["noise"]
    assert line["status"] == "missed at tt, ss_cold, ff_hot, stretch"
    assert line["view"] == "schematic blocks"


def test_core_rows_from_their_own_run(root):
    line = generate(root)["core_startup"]
    assert line["cells"] == {"tt": "12.6", "ss_cold": "7.80", "ff_hot": "9.10"}
    assert line["view"] == "extracted core"


def test_area_is_reported_from_the_layout(root):
    line = generate(root)["core_area"]
    assert line["cells"] == {"tt": "163,528 (the bounding box of osa_core)", "ss_cold": "-", "ff_hot": "-"}
    assert line["view"] == "layout"
    assert "163,528 um2" in (root / "doc" / "generated" / "area.rst").read_text()


def test_noise_at_100p_from_the_bench_log(root):
    generate(root)
    text = (root / "doc" / "generated" / "noise.rst").read_text()
    assert "18.8" in text and "1.91" in text


def test_views_of_decks():
    config = datasheet.load_config(CASE, "signoff/demo.toml")
    assert datasheet.view_of(config, "clockgen", CASE) == "schematic, extracted core as load"
    assert datasheet.view_of(config, "ota_loop", CASE) == "schematic"
    core = datasheet.load_config(CASE, "signoff/core.toml")
    assert datasheet.view_of(core, "core_startup", CASE) == "extracted core"


# ============================================================================
# Worst of unequal values, both orders
# ============================================================================

@pytest.mark.parametrize("values, minimum, maximum, expected", [
    ([0.7, -1.2], -3.0, 3.0, -1.2),
    ([-0.9, 0.95], -1.0, 1.0, 0.95),
    ([87.6, 112.5], None, 150.0, 112.5),
    ([88.9, 60.2], 55.0, None, 60.2),
    ([3.0, -5.0], None, None, -5.0),
    ([0.09, -0.09], -3.0, 3.0, -0.09),
])
def test_worst_in_both_orders(values, minimum, maximum, expected):
    assert datasheet.worst(values, minimum, maximum) == expected
    assert datasheet.worst(values[::-1], minimum, maximum) == expected


def test_sign_of_a_missed_value_is_kept(root):
    text = values_file(root).read_text().replace("gain_error,ss_cold,-1.053", "gain_error,ss_cold,1.053")
    values_file(root).write_text(text)
    assert generate(root)["gain_error"]["cells"]["ss_cold"] == "1.05 (missed)"


# ============================================================================
# Written files
# ============================================================================

def test_readme_block_replaced_and_text_kept(root):
    generate(root)
    text = (root / "README.md").read_text()
    assert "an old table" not in text
    assert text.startswith("# Demo\n\nText before the results.\n")
    assert text.endswith("<!-- results:end -->\n\nText after the results.\n")
    assert "| gain_error | +/-1 % | -0.972 | -1.05 (missed) | -0.859 | missed at ss_cold | extracted core | convert |" in text
    assert "commit 1234abc on 2026-12-23" in text


def test_generated_files_say_so_first(root):
    generate(root)
    for path in (root / "doc" / "generated").glob("*.rst"):
        head = path.read_text().splitlines()[:4]
        assert head[1].startswith(f".. {path.name}")
        assert head[3] == ".. Generated by doc/datasheet.py (make datasheet RUN=run), not edited by hand."


def test_results_name_the_run(root):
    generate(root)
    text = (root / "doc" / "generated" / "results.rst").read_text()
    assert "``signoff run`` on both configurations at commit 1234abc on 2026-12-23" in text


def test_open_items_carry_the_figure(root):
    generate(root)
    text = (root / "doc" / "generated" / "open_items.rst").read_text()
    assert "tt -0.972; ss_cold -1.05 (missed); ff_hot -0.859" in text
    assert "the conversion at CP = 1 nF is not written" in text


def test_codes_plot_from_the_bench_logs(root):
    generate(root)
    assert (root / "doc" / "channel_codes.png").stat().st_size > 1000


def test_model_plots_absent_give_a_sentence(root):
    generate(root)
    text = (root / "doc" / "generated" / "model_transfer.rst").read_text()
    assert "is not made yet" in text
    assert "figure::" not in text


def test_model_inl_table_per_range(root):
    (root / "doc").mkdir(exist_ok=True)
    (root / "doc" / "model_linearity.csv").write_text(
        "# model_linearity.csv   written by the model's sweep\n"
        "range,cp_pf,code,transition_ff,inl_lsb\n"
        "0,100,1,-179,0.2\n0,100,2,-178,-0.45\n1,100,1,-899,0.1\n1,100,2,-898,-0.05\n")
    generate(root)
    text = (root / "doc" / "generated" / "model_transfer.rst").read_text()
    assert "   * - 0\n     - 100\n     - 0.450" in text
    assert "   * - 1\n     - 100\n     - 0.100" in text


# ============================================================================
# Missing or garbled input
# ============================================================================

def test_missing_values_file_fails(root):
    values_file(root).unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        generate(root)


@pytest.mark.parametrize("old, new, message", [
    ("gain_error,tt,-0.972", "gain_error,tt,-0.97x", "garbled value"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "columns"),
    ("gain_error,tt,-0.972,%,schematic", "gain_error,tt,-0.972,%", "fields"),
    ("gain_error,tt,", "gain_error,nokit,", "corner"),
    ("gain_error,tt,", "gain_errors,tt,", "row gain_errors"),
    ("gain_error,tt,-0.972,%", "gain_error,tt,-0.972,LSB", "unit"),
    ("gain_error,tt,-0.972", "gain_error,tt,nan", "value"),
])
def test_garbled_values_fail(root, old, new, message):
    text = values_file(root).read_text()
    assert old in text
    values_file(root).write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        generate(root)


def test_header_only_values_file_fails(root):
    values_file(root).write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        generate(root)


def test_garbled_bench_log_fails(root):
    log = root / "run" / "demo" / "spec" / "noise" / "tt" / "command.log"
    log.write_text(log.read_text().replace("noise_100p_ff = 18.8", "noise_100p_ff = 18.8fF"))
    with pytest.raises(datasheet.DatasheetError, match="garbled figure"):
        generate(root)


def test_code_without_its_ideal_fails(root):
    log = root / "run" / "demo" / "spec" / "convert" / "tt" / "command.log"
    log.write_text(log.read_text().replace("ideal_neg = 102.509\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="code_neg has no ideal"):
        generate(root)


def test_readme_without_markers_fails(root):
    (root / "README.md").write_text("# Demo\n")
    with pytest.raises(datasheet.DatasheetError, match="results:begin"):
        generate(root)


def test_missing_configuration_fails(root):
    (root / "signoff" / "core.toml").unlink()
    with pytest.raises(datasheet.DatasheetError, match="core.toml"):
        generate(root)


def test_missing_run_exits_non_zero(root):
    status = datasheet.main(["datasheet.py", str(root / "nowhere"), "--commit", "1234abc", "--date",
                             "2026-12-23", "--root", str(root), "--config", CONFIGS[0], "--config", CONFIGS[1]])
    assert status == 1


# ============================================================================
# Formatting
# ============================================================================

@pytest.mark.parametrize("value, text", [
    (-0.97234, "-0.972"), (87.6341, "87.6"), (112.463, "112"), (163530.0, "163,530"), (163528.47, "163,528"),
    (0.0535355, "0.0535"), (0.0, "0"), (7.8, "7.80"),
])
def test_numbers(value, text):
    assert datasheet.number(value) == text


def test_channel_power_at_every_corner(root):
    generate(root)
    text = (root / "doc" / "generated" / "power.rst").read_text()
    assert "   * - Channel in transistors, extracted core (uW)\n     - 87.6\n     - 74.0 (not bound)\n     - -\n" in text


def test_clock_generator_power_from_its_deck_log(root):
    generate(root)
    text = (root / "doc" / "generated" / "power.rst").read_text()
    assert "   * - Clock generator alone, schematic (uW)\n     - 12.5\n     - not measured" in text


def test_model_plot_present_is_shown(root):
    (root / "doc").mkdir(exist_ok=True)
    (root / "doc" / "model_cp_sweep.png").write_bytes(b"")
    generate(root)
    text = (root / "doc" / "generated" / "model_cp_sweep.rst").read_text()
    assert ".. figure:: model_cp_sweep.png" in text
    assert "not made yet" not in text


def test_garbled_inl_table_fails(root):
    (root / "doc").mkdir(exist_ok=True)
    (root / "doc" / "model_linearity.csv").write_text("range,cp_pf,code,transition_ff,inl_lsb\n0,100,1,-179,x\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled row"):
        generate(root)


def test_inl_table_without_its_column_fails(root):
    (root / "doc").mkdir(exist_ok=True)
    (root / "doc" / "model_linearity.csv").write_text("range,cp_pf,code,transition_ff\n0,100,1,-179\n")
    with pytest.raises(datasheet.DatasheetError, match="inl_lsb"):
        generate(root)
