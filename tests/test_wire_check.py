# ----------------------------------------------------------------------------
# test_wire_check.py  network solver of the track resistance check
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from helpers import CASES

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "wire_check.py"


@pytest.fixture(scope="module")
def check():
    spec = importlib.util.spec_from_file_location("wire_check", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bridge(check):
    return check.read_netlist((CASES / "wire_check_bridge.spice").read_text(), "wire_check_bridge.spice").resistors


# ============================================================================
# Known bridge
# ============================================================================

def test_bridge_between_two_nodes(check, bridge):
    # node c sits at 4/7 and node d at 3/7 of the drive, so 5/7 A flows per volt
    assert check.resistance(bridge, {"a"}, {"b"}) == pytest.approx(7 / 5, rel=1e-9)


def test_bridge_with_an_end_shorted(check, bridge):
    # d on b: (1 + 2 || 1) in parallel with 2
    assert check.resistance(bridge, {"a"}, {"b", "d"}) == pytest.approx(10 / 11, rel=1e-9)


def test_both_directions_agree(check, bridge):
    assert check.resistance(bridge, {"b"}, {"a"}) == pytest.approx(check.resistance(bridge, {"a"}, {"b"}), rel=1e-9)


def test_magic_pieces_name_their_net(check):
    assert check.base("VDD.t167") == "VDD"
    assert check.base("a_12250_1026.n2593") == "a_12250_1026"
    assert check.base("OUT") == "OUT"


# ============================================================================
# Faults
# ============================================================================

def test_garbled_line_fails(check):
    with pytest.raises(check.CheckError, match="line 4"):
        check.read_netlist((CASES / "wire_check_garbled.spice").read_text(), "wire_check_garbled.spice")


def test_unknown_line_fails(check):
    with pytest.raises(check.CheckError, match="cannot read"):
        check.read_netlist("* deck\nV1 a 0 1\n", "deck")


def test_open_network_fails(check, bridge):
    with pytest.raises(check.CheckError, match="not connected"):
        check.resistance(bridge + [("e", "f", 1.0)], {"a"}, {"e"})


def test_missing_end_fails(check, bridge):
    with pytest.raises(check.CheckError, match="in no resistor"):
        check.resistance(bridge, {"a"}, {"x"})


def test_end_on_both_sides_fails(check, bridge):
    # c.t1 is c through a zero-ohm resistor
    with pytest.raises(check.CheckError, match="shorted"):
        check.resistance(bridge, {"c"}, {"c.t1"})


def test_loose_resistor_is_a_second_piece(check, bridge):
    assert check.pieces(bridge) == 1
    assert check.pieces(bridge + [("e", "f", 1.0)]) == 2


# ============================================================================
# Tech copies
# ============================================================================

def test_tech_copy(check):
    copy = check.build_tech((CASES / "wire_check_tech.txt").read_text(), ("nsd", "mcon"), ("m3c",)).splitlines()

    # via2 cuts stay apart, metal3 keeps its own steps
    block = copy[copy.index(" layer m3c m3cbase"):copy.index(" layer m3 MET3,MET3TXT,MET3PIN")]
    assert [line.split()[0] for line in block if line.strip()] == ["layer", "or"]
    assert " grow 5" in copy and " grow 40" in copy

    # only the extract section's values change
    assert " resist (*ndiff,nsd)/active 	 1" in copy
    assert " resist (allm3)/metal3	            47" in copy
    assert " contact mcon			  1" in copy
    assert " contact mcon 170 li 0  0 m1 30 60" in copy
