"""KLayout DRC wrapper: a clean hs row gives 0, a hand-drawn li1 spacing error gives li.3."""
from pathlib import Path

import pytest

import gdstk

from steadydelaycells import env
from steadydelaycells.checks import klayout_drc

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "klayout_drc"
TAP = "sky130_fd_sc_hs__tapvpwrvgnd_1"
INV = "sky130_fd_sc_hs__inv_1"


@pytest.fixture(scope="module")
def inv_between_taps():
    """tap | inv_1 | tap from the platform GDS, written into build/ (never committed)."""
    src = gdstk.read_gds(str(env.hs_gds()))
    cells = {c.name: c for c in src.cells}
    tap, inv = cells[TAP], cells[INV]
    lib = gdstk.Library(unit=src.unit, precision=src.precision)
    top = gdstk.Cell("row_inv_taps")
    top.add(gdstk.Reference(tap, (0, 0)), gdstk.Reference(inv, (0.48, 0)),
            gdstk.Reference(tap, (0.48 + 1.44, 0)))
    lib.add(tap, inv, top)
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "row_inv_taps.gds"
    lib.write_gds(str(path))
    return path, "row_inv_taps"


@pytest.fixture(scope="module")
def li_too_close():
    lib = gdstk.Library()
    cell = gdstk.Cell("li_space")
    cell.add(gdstk.rectangle((0, 0), (1.0, 0.5), layer=67, datatype=20),
             gdstk.rectangle((0, 0.6), (1.0, 1.1), layer=67, datatype=20))  # 0.10 apart, rule 0.17
    lib.add(cell)
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "li_space.gds"
    lib.write_gds(str(path))
    return path, "li_space"


def test_hs_row_is_clean(inv_between_taps):
    gds, top = inv_between_taps
    count, per_rule = klayout_drc.run(gds, top, BUILD / "row")
    assert count == 0, per_rule
    assert per_rule == {}


def test_li_spacing_reported(li_too_close):
    gds, top = li_too_close
    count, per_rule = klayout_drc.run(gds, top, BUILD / "li")
    assert per_rule.get("li.3", 0) >= 1, per_rule
    assert count == sum(per_rule.values())


def test_unknown_top_cell_fails(li_too_close):
    gds, _ = li_too_close
    with pytest.raises(klayout_drc.DrcRunError, match="not found"):
        klayout_drc.run(gds, "no_such_cell", BUILD / "nosuch")


def test_parse_lyrdb_counts_items(tmp_path):
    rdb = tmp_path / "r.lyrdb"
    rdb.write_text("""<?xml version="1.0" encoding="utf-8"?>
<report-database><categories><category><name>li.3</name></category><category><name>m1.2</name></category></categories>
<items>
 <item><category>'li.3'</category><cell>t</cell><values/></item>
 <item><category>'li.3'</category><cell>t</cell><values/></item>
 <item><category>m1.2</category><cell>t</cell><values/></item>
</items></report-database>""")
    assert klayout_drc.parse_lyrdb(rdb) == {"li.3": 2, "m1.2": 1}
