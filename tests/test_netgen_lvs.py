"""netgen LVS wrapper on hand-written inverters in tests/cases/."""
from pathlib import Path

import pytest

from steadydelaycells.checks import netgen_lvs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "netgen_lvs"


def lvs(schematic, name):
    return netgen_lvs.run(CASES / "inv_ref.spice", "inv", CASES / schematic, "inv", BUILD / name)


def test_self_match():
    r = lvs("inv_ref.spice", "self")  # same file: the wrapper copies the schematic (netgen refuses otherwise)
    assert r.match, r.reason
    assert r.nets == [6, 6]
    assert r.pins_ok and not r.property_errors
    assert r.final == "Circuits match uniquely."


def test_changed_width_is_property_error():
    r = lvs("inv_wide.spice", "wide")
    assert not r.match
    assert r.property_errors
    assert r.pins_ok and r.nets == [6, 6]
    assert "property" in r.reason and "w=1.12 vs w=1.5" in r.reason
    assert r.final == "Circuits match uniquely."  # netgen says so anyway: the JSON decides


def test_swapped_connection_is_no_match():
    r = lvs("inv_swapped.spice", "swapped")
    assert not r.match
    assert r.nets == [6, 5]
    assert "do not match" in r.reason


def test_renamed_pin_is_no_match():
    r = lvs("inv_pin_renamed.spice", "pin")
    assert not r.match
    assert not r.pins_ok
    assert "pin" in r.reason
