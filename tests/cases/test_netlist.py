"""Netlist reader on small netlists"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches import netlist  # noqa: E402

# Cards

def test_continuations_and_comments():
    text = """* title
R1 a b 1k $ load
+ tc1=0.1
* a comment between a card and its continuation
+ tc2=0 ; second order
$ a line of comment
; another
C1 a 0 1f
"""
    assert netlist.cards(text) == ["R1 a b 1k tc1=0.1 tc2=0", "C1 a 0 1f"]


def test_title_line_is_skipped_only_when_asked():
    text = "first line\nR1 a b 1k\n"
    assert netlist.cards(text, title=True) == ["R1 a b 1k"]
    assert netlist.cards(text) == ["first line", "R1 a b 1k"]


def test_control_block_and_end():
    text = "R1 a b 1k\n.control\nX1 a b nothing\n.endc\nC1 a 0 1f\n.end\nX2 a b after\n"
    assert netlist.cards(text) == ["R1 a b 1k", "C1 a 0 1f"]


def test_leading_continuation_fails():
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.cards("+ w=1\nR1 a b 1k\n")


# Includes

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_include_chain(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    run = tmp_path / "run"
    kit = write(tmp_path / "pdk" / "libs.tech" / "models.spice", "Xkit a b never_read\n")
    write(run / "cells.spice", "* cells\n.include 'sub/leaf.spice'\nXTOP A B CELL\n")
    write(run / "sub" / "leaf.spice", "* leaf\n.inc \"more.spice\"\nR1 A B 1k\n")
    write(run / "sub" / "more.spice", "* beside the file that names it\nC1 A 0 1F\n")
    deck = write(run / "run.sp", f"* title\n.include {kit}\n.INCLUDE cells.spice\nV1 A 0 1\n")
    assert netlist.read_cards(deck, run, True) == ["c1 a 0 1f", "r1 a b 1k", "xtop a b cell", "v1 a 0 1"]


def test_kit_files_under_pdk_root_are_left_out(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    models = write(tmp_path / "kit" / "sky130A" / "models.spice", "Xkit a b never_read\n")
    deck = write(tmp_path / "run.sp", f"* title\n.include {models}\nR1 a b 1k\n")
    assert netlist.read_cards(deck, tmp_path, True) == ["r1 a b 1k"]


def test_include_folder_comes_before_the_including_file(tmp_path):
    write(tmp_path / "run" / "cells.spice", "R1 a b 1k\n")
    write(tmp_path / "deck" / "cells.spice", "R2 a b 2k\n")
    deck = write(tmp_path / "deck" / "run.sp", "* title\n.include cells.spice\n")
    assert netlist.read_cards(deck, tmp_path / "run", True) == ["r1 a b 1k"]
    assert netlist.read_cards(deck, tmp_path / "deck", True) == ["r2 a b 2k"]


def test_missing_and_circular_includes_fail(tmp_path):
    deck = write(tmp_path / "run.sp", "* title\n.include nowhere.spice\n")
    with pytest.raises(netlist.NetlistError, match="nowhere.spice, which is missing"):
        netlist.read_cards(deck, tmp_path, True)
    write(tmp_path / "a.spice", ".include b.spice\n")
    write(tmp_path / "b.spice", ".include a.spice\n")
    deck = write(tmp_path / "loop.sp", "* title\n.include a.spice\n")
    with pytest.raises(netlist.NetlistError, match="includes itself"):
        netlist.read_cards(deck, tmp_path, True)
    with pytest.raises(netlist.NetlistError, match="is missing"):
        netlist.read_netlist(tmp_path / "absent.sp", tmp_path)


# Subcircuits and instances

CELLS = """* cells
.subckt leaf D G S B w=1 l = 0.5
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w={w * 2} l=l
.ends leaf
.SUBCKT Pair IN OUT VDD params: ratio=2
X1 IN mid VDD VDD LEAF w=3
+ l=0.5
X2 mid OUT 0 0 leaf
R1 mid 0 1k
.ENDS Pair
.global VDD
"""


def test_subcircuit_ports_and_cards():
    cells = netlist.subcircuits(CELLS)
    assert list(cells) == ["leaf", "pair"]
    assert cells["leaf"][0] == ["D", "G", "S", "B"]
    assert cells["pair"][0] == ["IN", "OUT", "VDD"]
    assert cells["pair"][1] == ["X1 IN mid VDD VDD LEAF w=3 l=0.5", "X2 mid OUT 0 0 leaf", "R1 mid 0 1k"]


def test_structure_keeps_top_cards_and_globals():
    top, cells, shared = netlist.structure(netlist.cards(CELLS + "XTOP a b vdd pair\nV1 a 0 1\n"))
    assert top == ["XTOP a b vdd pair", "V1 a 0 1"]
    assert set(cells) == {"leaf", "pair"}
    assert shared == {"vdd"}


def test_first_of_two_definitions_is_kept():
    cells = netlist.subcircuits(".subckt a X\nR1 X 0 1\n.ends\n.subckt a X\nR2 X 0 2\n.ends\n")
    assert cells["a"][1] == ["R1 X 0 1"]


def test_nested_definition_is_its_own():
    cells = netlist.subcircuits(".subckt outer A\n.subckt inner B\nR1 B 0 1\n.ends inner\nXI A inner\n.ends outer\n")
    assert cells["outer"] == (["A"], ["XI A inner"])
    assert cells["inner"] == (["B"], ["R1 B 0 1"])


@pytest.mark.parametrize("text, message", [
    (".subckt a X\nR1 X 0 1\n", "has no .ends"),
    ("R1 X 0 1\n.ends\n", ".ends without .subckt"),
])
def test_unbalanced_subcircuits_fail(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.subcircuits(text)


@pytest.mark.parametrize("card, expected", [
    ("X1 a b cell", ("x1", ["a", "b"], "cell", {})),
    ("XDUT OUT CB NW CELL k=2", ("xdut", ["out", "cb", "nw"], "cell", {"k": "2"})),
    ("Xm d g s b sky130_fd_pr__pfet_g5v0d10v5 w = 20 L=0.5", ("xm", ["d", "g", "s", "b"], "sky130_fd_pr__pfet_g5v0d10v5", {"w": "20", "l": "0.5"})),
    ("X2 a b cell params: w={ k * 2 } l='2 * x'", ("x2", ["a", "b"], "cell", {"w": "{ k * 2 }", "l": "'2 * x'"})),
])
def test_instance_ports(card, expected):
    assert netlist.instance(card) == expected


def test_instance_without_a_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="cannot read the instance"):
        netlist.instance("X1 w=1")


# Flattening

def flat(text):
    return netlist.flatten(*netlist.structure([card.lower() for card in netlist.cards(text)]))


def test_flatten_maps_ports_globals_and_grounds():
    devices = flat(CELLS + "XTOP a b vdd pair\n")
    assert devices == [
        ("nfet", "xtop.x1.xm1", ["a", "xtop.mid", "vdd", "vdd"]),
        ("nfet", "xtop.x2.xm1", ["xtop.mid", "b", "0", "0"]),
    ]


def test_flatten_reads_mim_and_leaves_other_kit_devices():
    text = """.subckt cap T B
XC T B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR T mid sky130_fd_pr__res_high_po_0p35 l=10
C1 T GND 1f
.ends
XTOP out gnd cap
"""
    assert flat(text) == [("cap_mim_m3", "xtop.xc", ["out", "0"])]


@pytest.mark.parametrize("text, message", [
    (".subckt a X Y\n.ends\nX1 n a\n", "gives 1 nodes to a, which has 2 ports"),
    ("X1 n m missing\n", "calls missing, which is not defined"),
    ("X1 d g s sky130_fd_pr__nfet_g5v0d10v5 w=1\n", "has 3 terminals, not 4"),
    (".subckt a X\nX1 X a\n.ends\nX1 n a\n", "nest too deep"),
])
def test_flatten_failures(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        flat(text)
