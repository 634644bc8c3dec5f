"""Tests of the threshold-shift bench"""

import sys

import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "benches"))

import inject  # noqa: E402

CASES = REPOSITORY / "tests" / "cases" / "inject"


def read(name):
    return (CASES / name).read_text()


def alters(netlist, values=None):
    return inject.alter_lines(read("deck.sp"), [read(netlist)], values or {"$OFFSET": "0.016"})


# Devices found by terminal

def shifts(lines):
    """Return (device, shift) from the groups of three lines that alter_lines writes."""
    found = []
    for first, second, third in zip(lines[::3], lines[1::3], lines[2::3]):
        device = first.split(" = ")[1].split("[")[0]
        assert second == f"alter {device}[delvto] = {first.split()[1]}"
        assert third == f"print {device}[delvto]"
        found.append((device, first.split(" + ")[1]))
    return found


def test_schematic_gate_and_drain():
    print("inject: schematic pair, gate_b and drain_b")
    assert shifts(alters("schematic.spice")) == [
        ("@m.xdut.xpair.xmb_1.msky130_fd_pr__nfet_01v8_lvt", "0.016"),
        ("@m.xdut.xpair.xmb_2.msky130_fd_pr__nfet_01v8_lvt", "0.016"),
        ("@m.xdut.xpair.xp1.msky130_fd_pr__pfet_01v8", "0.016"),
        ("@m.xdut.xpair.xmb_1.msky130_fd_pr__nfet_01v8_lvt", "2"),
        ("@m.xdut.xpair.xmb_2.msky130_fd_pr__nfet_01v8_lvt", "2"),
        ("@m.xdut.xpair.xp1.msky130_fd_pr__pfet_01v8", "-2"),
    ]


def test_shift_adds_to_the_device_value():
    lines = alters("schematic.spice")
    assert lines[0] == "let shift_0 = @m.xdut.xpair.xmb_1.msky130_fd_pr__nfet_01v8_lvt[delvto] + 0.016"
    assert lines[4] == "alter @m.xdut.xpair.xmb_2.msky130_fd_pr__nfet_01v8_lvt[delvto] = shift_1"


def test_extracted_names_and_swapped_source():
    print("inject: extracted pair, renumbered devices")
    found = shifts(alters("extracted.spice", {"$OFFSET": "-0.016"}))
    assert found[:2] == [
        ("@m.xdut.xpair.x1.msky130_fd_pr__nfet_01v8_lvt", "-0.016"),
        ("@m.xdut.xpair.m2", "-0.016"),
    ]
    assert all("x3" not in device and "x0" not in device for device, _ in found[:2])


# Decks and netlists that cannot be used

def test_missing_cell():
    with pytest.raises(inject.InjectError, match="no subcircuit pair"):
        inject.alter_lines(read("deck.sp"), ["* empty\n"], {"$OFFSET": "0.016"})


def test_no_device_on_the_net():
    deck = "*@ shift xdut.xpair pair g=nowhere 0.016\n"
    with pytest.raises(inject.InjectError, match="no MOSFET of pair has its g terminal on nowhere"):
        inject.alter_lines(deck, [read("schematic.spice")], {})


def test_garbled_directive():
    deck = "*@ shift xdut.xpair pair gate_b 0.016\n"
    with pytest.raises(inject.InjectError, match="cannot read the directive"):
        inject.alter_lines(deck, [read("schematic.spice")], {})


def test_value_not_a_number():
    with pytest.raises(inject.InjectError, match="neither a number nor 'off'"):
        alters("schematic.spice", {"$OFFSET": "sixteen"})


def test_deck_without_marker():
    with pytest.raises(inject.InjectError, match="exactly once"):
        inject.build_deck(read("deck.sp").replace("*@ alter", ""), "", [])


def test_cell_without_ends():
    with pytest.raises(inject.InjectError, match="no .ends"):
        inject.subcircuit(".subckt pair a b\nxm a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n", "pair")


def test_runs_from_values():
    assert inject.parse_values(["OFFSET=0.016,-0.016"]) == [
        ("OFFSET0.016", {"$OFFSET": "0.016"}), ("OFFSET-0.016", {"$OFFSET": "-0.016"})]
    with pytest.raises(inject.InjectError, match="is not NAME=V1,V2"):
        inject.parse_values(["OFFSET"])


# Included files that name the project root

def test_included_file_gets_the_root(tmp_path):
    stub = CASES / "controller_stub.spice"
    deck = f"title\n.include {stub}\n.include /nowhere/other.spice\n.end\n"
    text = inject.local_includes(tmp_path, deck)
    assert '.include "controller_stub.spice"' in text
    assert ".include /nowhere/other.spice" in text
    copied = (tmp_path / "controller_stub.spice").read_text()
    assert "$ROOT" not in copied
    assert f'simulation="{REPOSITORY}/build/cosim/stub.so"' in copied
