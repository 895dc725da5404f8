"""Every cell of the library, built from source: DRC, LVS, extracted simulation, placement, views."""
import pytest

from steadydelaycells import catalog
from steadydelaycells.layout.cell import generate
from steadydelaycells.views.lef import write_lef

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


@pytest.mark.parametrize("cell", CELLS)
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


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_is_regenerated(built, cell):
    c = catalog.get(cell)
    assert c.lef.read_text() == write_lef(c, generate(c))
