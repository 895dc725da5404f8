"""OpenROAD placement check: hs cells place cleanly; broken LEF cells and overlaps are reported."""
from pathlib import Path

from steadydelaycells.checks import openroad_place

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "openroad_place"
BAD_LEF = CASES / "bad_cells.lef"


def test_tap_cell_from_platform():
    assert openroad_place.tap_cell_name() == "sky130_fd_sc_hs__tapvpwrvgnd_1"


def test_hs_cells_place_ok():
    r = openroad_place.run([], [], BUILD / "hs")
    assert r.ok, r.messages
    assert r.taps > 0
    assert r.instances == len(openroad_place.HS_NEIGHBOURS) + r.taps


def test_good_extra_lef_cell_places_ok():
    r = openroad_place.run([BAD_LEF], ["sdc_test_good"], BUILD / "good")
    assert r.ok, r.messages


def test_width_off_site_reported():
    r = openroad_place.run([BAD_LEF], ["sdc_test_badwidth"], BUILD / "badwidth")
    assert not r.ok
    assert any("not a whole number of sites" in m for m in r.messages), r.messages


def test_power_pins_reported():
    r = openroad_place.run([BAD_LEF], ["sdc_test_badpower"], BUILD / "badpower")
    assert not r.ok
    assert any("no VGND pin" in m for m in r.messages), r.messages
    assert any("VPB is USE SIGNAL" in m for m in r.messages), r.messages


def test_overlap_reported_without_legalization():
    r = openroad_place.run([], [], BUILD / "overlap", placer="simple", legalize=False)
    assert not r.ok
    assert any("Overlap" in m for m in r.messages), r.messages


def test_missing_master_reported():
    r = openroad_place.run([], ["sdc_no_such_cell"], BUILD / "missing")
    assert not r.ok
    assert any("ORD-2013" in m for m in r.messages), r.messages


def test_pin_without_met1_exit_reported():
    """Pin A sits in a ring of the cell's met1 (room for the mcon pad, none to leave it): OpenROAD's
    pin access on the placed cell finds no access point for A, and finds one for the open pin Y."""
    r = openroad_place.run([CASES / "pin_ringed.lef"], ["sdc_test_ringed"], BUILD / "ringed")
    assert not r.ok
    assert any("DRT-0073" in m and "u0/A " in m for m in r.messages), r.messages
    assert not any("DRT-0073" in m and "/Y " in m for m in r.messages), r.messages
