# ----------------------------------------------------------------------------
# test_sar_bench.py   Counts and enable drivers of the SAR logic bench
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import sar_bench  # noqa: E402


def bench_output(checks=235, failures=3, unknown=2, finished=True):
    lines = ["code  range0_0  range 0  dC -170.0 fF  code 7  ideal 6.61",
             "enable_glitches = 0",
             f"checks = {checks}",
             f"failures = {failures}",
             f"unknown_outputs = {unknown}"]
    if finished:
        lines.append("sar_bench finished")
    return "\n".join(lines) + "\n"


def netlist(decoded=()):
    """A Yosys JSON netlist: each enable on a flop's Q, or on a decode gate."""
    ports = {}
    cells = {}
    for index, name in enumerate(sar_bench.ENABLES):
        bit = 10 + index
        ports[name] = {"direction": "output", "bits": [bit]}
        if name in decoded:
            cells[f"decode_{name}"] = {"type": "$eq", "connections": {"A": [2, 3], "Y": [bit]}}
        else:
            cells[f"flop_{name}"] = {"type": "$adff", "connections": {"D": [4], "Q": [bit]}}
    return {"modules": {"sar_logic": {"ports": ports, "cells": cells}}}


# ============================================================================
# Known answers
# ============================================================================

def test_counts_read_by_name():
    counts = sar_bench.parse_counts(bench_output(checks=235, failures=3, unknown=2))
    assert counts == {"checks": 235, "failures": 3, "unknown_outputs": 2}


def test_counts_not_swapped():
    counts = sar_bench.parse_counts(bench_output(failures=2, unknown=3))
    assert counts["failures"] == 2
    assert counts["unknown_outputs"] == 3


def test_flop_enables_pass():
    assert sar_bench.decoded_enables(netlist()) == []


@pytest.mark.parametrize("decoded", [("en_rst",), ("en_sar",), ("en_osa", "en_sample"), ("en_cm",)])
def test_decoded_enable_found(decoded):
    assert sar_bench.decoded_enables(netlist(decoded)) == list(decoded)


def test_flop_data_input_is_not_its_output():
    design = netlist()
    flop = design["modules"]["sar_logic"]["cells"]["flop_en_osa"]
    flop["connections"] = {"D": [11], "Q": [99]}
    assert sar_bench.decoded_enables(design) == ["en_osa"]


# ============================================================================
# Missing or garbled input
# ============================================================================

def test_unfinished_bench_fails():
    with pytest.raises(sar_bench.BenchError, match="did not finish"):
        sar_bench.parse_counts(bench_output(finished=False))


@pytest.mark.parametrize("name", ["checks", "failures", "unknown_outputs"])
def test_missing_count_fails(name):
    text = "\n".join(line for line in bench_output().splitlines()
                     if not line.startswith(name + " "))
    with pytest.raises(sar_bench.BenchError, match="missing"):
        sar_bench.parse_counts(text)


@pytest.mark.parametrize("value", ["x", "-1", "2.5", "3 4", "nan"])
def test_garbled_count_fails(value):
    text = bench_output().replace("failures = 3", f"failures = {value}")
    with pytest.raises(sar_bench.BenchError):
        sar_bench.parse_counts(text)


def test_count_printed_twice_fails():
    with pytest.raises(sar_bench.BenchError, match="twice"):
        sar_bench.parse_counts(bench_output() + "failures = 0\n")


def test_bench_without_checks_fails():
    with pytest.raises(sar_bench.BenchError, match="no check"):
        sar_bench.parse_counts(bench_output(checks=0))


def test_netlist_without_module_fails():
    with pytest.raises(sar_bench.BenchError, match="no module"):
        sar_bench.decoded_enables({"modules": {}})


@pytest.mark.parametrize("name", ["en_sar", "en_cm"])
def test_netlist_without_enable_port_fails(name):
    design = netlist()
    del design["modules"]["sar_logic"]["ports"][name]
    with pytest.raises(sar_bench.BenchError, match=f"no port {name}"):
        sar_bench.decoded_enables(design)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sar_bench, "MODEL", tmp_path)
    monkeypatch.setattr(sar_bench, "ROOT", tmp_path.parent)
    with pytest.raises(sar_bench.BenchError, match="missing model"):
        sar_bench.model_sources()
