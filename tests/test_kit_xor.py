"""Kit XOR (issue 7 item 7): none of our cells equals a kit hs cell of its width on diff, poly, li1 or
met1; a kit cell put in our place is caught on diff, poly and li1 (its met1 is
only the rails), a kit cell with one poly shape moved still on diff and li1. The kit GDS is read from $FLOW_HOME at test time; copies go to build/damage/."""
import klayout.db as kdb
import pytest

from built import need
from steadydelaycells import BUILD, catalog, env
from steadydelaycells.checks import kit_xor

WORK = BUILD / "damage" / "kit_xor"
KIT_CELL = "sky130_fd_sc_hs__a21o_2"


@pytest.fixture(scope="module")
def ours(request):
    cells = catalog.all_cells().values()
    return kit_xor.run({c.name: need(request, c.build / "layout" / f"{c.name}.gds") for c in cells})


def test_no_cell_equals_a_kit_cell(ours):
    assert ours.ok, f"empty XOR (our cell, kit cell, layer): {ours.empty}"
    assert not ours.no_neighbour, f"no kit cell of the same width: {ours.no_neighbour}"
    checked = {p["cell"] for p in ours.pairs}
    assert checked == set(catalog.all_cells())
    for p in ours.pairs:   # every pair was XORed on all four layers, each with a difference
        assert set(p["xor_um2"]) == set(kit_xor.LAYERS)
        assert all(a > 0 for layer, a in p["xor_um2"].items() if layer != "met1"), p
    # the met1 exemption holds only for rail-only met1 (the row frame), never for routed cells
    for cell, kit in ours.frame_only:
        assert next(p for p in ours.pairs if (p["cell"], p["kit"]) == (cell, kit))["xor_um2"]["met1"] == 0


def _kit_copy(name, edit=None):
    """A copy of the kit cell `name` alone in a GDS of its own in build/ (optionally edited)."""
    WORK.mkdir(parents=True, exist_ok=True)
    src = kdb.Layout()
    src.read(str(env.hs_gds()))
    dst = kdb.Layout()
    dst.dbu = src.dbu
    c = dst.create_cell(name)
    c.copy_tree(src.cell(name))
    if edit:
        edit(dst, c)
    out = WORK / f"{name}{'_edited' if edit else ''}.gds"
    dst.write(str(out))
    return out


def test_kit_cell_in_our_place_is_caught():
    res = kit_xor.run({KIT_CELL: _kit_copy(KIT_CELL)})
    assert not res.ok
    # the kit cell's met1 is only the rails: that XOR is the frame exemption, the three others fail
    assert sorted(layer for c, k, layer in res.empty if k == KIT_CELL) == ["diff", "li1", "poly"]
    assert (KIT_CELL, KIT_CELL) in res.frame_only
    assert all(c == KIT_CELL for c, _, _ in res.empty)


def test_kit_cell_with_poly_moved_is_still_caught():
    def move_one_poly(lay, c):
        shapes = c.shapes(lay.layer(66, 20))
        s = next(iter(shapes.each()))
        shapes.transform(s, kdb.Trans(0, 50))   # 50 nm up
    res = kit_xor.run({KIT_CELL: _kit_copy(KIT_CELL, move_one_poly)})
    assert not res.ok
    assert sorted(layer for c, k, layer in res.empty if k == KIT_CELL) == ["diff", "li1"]
    pair = next(p for p in res.pairs if p["kit"] == KIT_CELL)
    assert pair["xor_um2"]["poly"] > 0
