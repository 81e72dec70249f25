# ----------------------------------------------------------------------------
# test_core_netlist.py   Hierarchical netlist of the OSA core
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import core_netlist  # noqa: E402

LEAF = """** sch_path: /x/cells/leaf.sch
**.subckt leaf vdd vss a y
*.iopin vdd
*.ipin a
XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
C7 y vss 5f m=1
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
**.ends
.end
"""

CORE = """.subckt osa_core vdd vss a y
xleaf vdd vss a y leaf
.ends osa_core
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ============================================================================
# Known answer
# ============================================================================
def test_leaf_becomes_subcircuit_without_wire_estimate(tmp_path):
    text = core_netlist.build([write(tmp_path, "leaf.spice", LEAF)],
                              write(tmp_path, "core.spice", CORE))
    lines = text.splitlines()
    assert ".subckt leaf vdd vss a y" in lines
    assert lines.index(".subckt leaf vdd vss a y") < lines.index(".ends")
    assert "+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1" in lines
    assert not any(line.startswith("C7") for line in lines)
    assert any(line.startswith("XC1 y vss") for line in lines)
    assert text.index(".subckt leaf") < text.index(".subckt osa_core")
    assert ".end" not in lines


def test_continued_port_list_is_kept(tmp_path):
    leaf = LEAF.replace("**.subckt leaf vdd vss a y", "**.subckt leaf vdd vss a\n*+ y")
    text = core_netlist.build([write(tmp_path, "leaf.spice", leaf)],
                              write(tmp_path, "core.spice", CORE))
    lines = text.splitlines()
    start = lines.index(".subckt leaf vdd vss a")
    assert lines[start + 1] == "+ y"


def test_main_writes_file(tmp_path):
    out = tmp_path / "out.spice"
    code = core_netlist.main(["-o", str(out), write(tmp_path, "leaf.spice", LEAF),
                              write(tmp_path, "core.spice", CORE)])
    assert code == 0
    assert ".subckt osa_core" in out.read_text()


# ============================================================================
# Garbled or missing input fails
# ============================================================================
@pytest.mark.parametrize("leaf", [
    LEAF.replace("**.subckt", "* subckt"),
    LEAF.replace("**.ends", ""),
    LEAF.replace("C7 y vss 5f m=1", "V1 y vss 1.8"),
    LEAF.replace("C7 y vss 5f m=1", "C7 y vss 5f m=1\n+ ic=0"),
    LEAF.replace("C7 y vss 5f m=1", "R7 y vss 1k"),
])
def test_unexpected_format_fails(tmp_path, leaf):
    with pytest.raises(core_netlist.FormatError):
        core_netlist.build([write(tmp_path, "leaf.spice", leaf)],
                           write(tmp_path, "core.spice", CORE))


def test_core_without_subckt_fails(tmp_path):
    with pytest.raises(core_netlist.FormatError):
        core_netlist.build([write(tmp_path, "leaf.spice", LEAF)],
                           write(tmp_path, "core.spice", "xleaf vdd vss a y leaf\n"))


def test_missing_file_fails(tmp_path):
    out = tmp_path / "out.spice"
    code = core_netlist.main(["-o", str(out), str(tmp_path / "none.spice"),
                              write(tmp_path, "core.spice", CORE)])
    assert code != 0
    assert not out.exists()
