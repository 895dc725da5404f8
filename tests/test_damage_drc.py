"""Both DRC engines catch a spacing cut below the rule in a generated cell (a damaged copy in build/)."""
import gdstk

from steadydelaycells import BUILD, catalog
from steadydelaycells.checks import klayout_drc, magic
from steadydelaycells.layout import arrays


def test_li_spacing_damage_is_caught(built):
    cell = catalog.get("cd_buf_1")
    src = cell.build / "layout" / f"{cell.name}.gds"
    d = BUILD / "damage" / "li_spacing"
    d.mkdir(parents=True, exist_ok=True)
    lib = gdstk.read_gds(str(src))
    top = lib.top_level()[0]
    # an li1 (67/20) sliver 0.10 um right of the A pin pad: below li.3 (0.17)
    pad = next(p for p in top.polygons if (p.layer, p.datatype) == (67, 20)
               and abs(p.bounding_box()[0][0] - 3.515) < 1e-6 and abs(p.bounding_box()[0][1] - 1.13) < 1e-6)
    (x0, y0), (x1, y1) = pad.bounding_box()
    top.add(gdstk.rectangle((x1 + 0.10, y0), (x1 + 0.27, y1), layer=67, datatype=20))
    damaged = d / f"{cell.name}.gds"
    lib.write_gds(str(damaged))
    sw = arrays.sandwich(cell.name, damaged, d / "sw.gds")
    n_m, r_m = magic.drc_count(f"gds read {sw}\nload {cell.name}_tapsw\n", d, "sw")
    n_k, r_k = klayout_drc.run(sw, f"{cell.name}_tapsw", d / "kl", threads=1)
    assert any("li.3" in k for k in r_m), r_m
    assert r_k.get("li.3", 0) >= 1, r_k
