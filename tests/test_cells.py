"""Every cell of the library, built from source: DRC, LVS, extracted simulation, placement, views."""
import pytest

from steadydelaycells import catalog

CELLS = sorted(catalog.all_cells())


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("layout", ["tapsw", "abut"])
def test_drc_zero(built, cell, layout):
    drc = built[cell]["drc"]
    assert "error" not in drc, drc.get("error")
    assert drc[layout]["magic"] == 0, drc[layout]["magic_rules"]
    assert drc[layout]["klayout"] == 0, drc[layout]["klayout_rules"]


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_matches_hand_cdl(built, cell):
    lvs = built[cell]["lvs"]
    assert lvs.get("match") is True, lvs.get("reason") or lvs.get("error")
    assert lvs["pins_ok"] and lvs["property_errors"] == 0


@pytest.mark.parametrize("cell", [c for c in CELLS if catalog.get(c).family == "cd"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_sim_equals_verilog(built, cell, corner):
    sim = built[cell]["sim"]
    assert "error" not in sim, sim.get("error")
    c = catalog.get(cell)
    assert sim[corner]["vectors"] >= 2 * 2 ** len(c.inputs)  # every vector, sampled in both clock phases
    assert sim[corner]["pass"], sim[corner]["mismatches"]


@pytest.mark.parametrize("cell", CELLS)
def test_openroad_places_beside_hs(built, cell):
    place = built[cell]["place"]
    assert place.get("ok") is True, place.get("messages") or place.get("error")
    assert place["instances"] >= 6 and place["taps"] >= 1


@pytest.mark.parametrize("cell", [c for c in CELLS if catalog.get(c).family == "cd"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cd_bench(built, cell, corner):
    """C-Q/D-Q measured, glitch under its Vt bound, shipped window >= 1.3 x the minimum."""
    b = built[cell]["bench"]
    assert "error" not in b, b.get("error")
    r = b[corner]
    assert r["cq_ok"] and r["dq_ok"] and 0 < r["dq_ps"] and 0 < r["cq_ps"]
    assert r["glitch_logic_ok"]
    assert r["glitch_nx_V"] < r["bound_nx_V"] and r["glitch_x_V"] < r["bound_x_V"]
    assert r["window_ps"] >= 1.3 * r["min_window_ps"], (r["window_ps"], r["min_window_ps"])


@pytest.mark.parametrize("cell", [c for c in CELLS if catalog.get(c).family == "tb"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tb_delay_in_stated_range(built, cell, corner):
    d = built[cell]["sim"][corner]
    lo, hi = catalog.get(cell).delay_range_ps[corner]
    assert lo <= d["rise_ps"] <= hi and lo <= d["fall_ps"] <= hi, d
    assert d["pass"]


def test_library_abutment_array_drc_zero(library_drc):
    assert set(library_drc["cells"]) == set(CELLS)
    assert library_drc["magic"] == 0, library_drc["magic_rules"]
    assert library_drc["klayout"] == 0, library_drc["klayout_rules"]
