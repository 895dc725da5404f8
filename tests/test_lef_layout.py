"""LEF-vs-layout (issue 7 item 8): every committed LEF agrees with its layout; a pin moved off its shape,
a wrong SIZE and a missing OBS are each reported by name. Damaged LEF copies live in build/damage/."""
import re

import pytest

from built import need
from steadydelaycells import BUILD, catalog
from steadydelaycells.checks import lef_layout

WORK = BUILD / "damage" / "lef_layout"
CELLS = sorted(catalog.all_cells())   # every cell: one without a LEF fails


def layout_of(request, cell):
    for ext in ("gds", "mag"):
        need(request, cell.build / "layout" / f"{cell.name}.{ext}")


@pytest.mark.parametrize("name", CELLS)
def test_lef_matches_layout(request, name):
    """The build's LEF (equal to the committed one: test_freshness.py) against the build's layout."""
    cell = catalog.get(name)
    layout_of(request, cell)
    res = lef_layout.check_cell(cell)
    assert res.ok, res.problems
    # every signal and rail pin rectangle was looked at (VPB/VNB are the corner squares)
    n_rects = sum(len(r) for p, r in lef_layout.read_lef(cell.built_lef, name).pins.items() if p not in lef_layout.BODY)
    assert res.checked_rects == n_rects > 0


def _damaged(cell, edit, tag):
    WORK.mkdir(parents=True, exist_ok=True)
    out = WORK / f"{cell.name}_{tag}.lef"
    out.write_text(edit(cell.lef.read_text()))
    assert out.read_text() != cell.lef.read_text()
    return out


def _shift_first_rect(text, pin, dx_um):
    """Move the first RECT of PIN `pin` by dx_um along x."""
    start = text.index(f"  PIN {pin}\n")
    m = re.compile(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;").search(text, start)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    new = f"RECT {x0 + dx_um:.6f} {y0:.6f} {x1 + dx_um:.6f} {y1:.6f} ;"
    return text[:m.start()] + new + text[m.end():], (x0 + dx_um, y0, x1 + dx_um, y1)


def test_pin_moved_off_its_shape_is_caught(request):
    cell = catalog.get("cd_ao21_1")
    layout_of(request, cell)
    moved = {}

    def edit(text):
        text, moved["rect"] = _shift_first_rect(text, "A1", 0.96)   # two tracks right, onto other li1
        return text
    lef = _damaged(cell, edit, "A1_moved")
    res = lef_layout.check_cell(cell, lef)
    assert not res.ok
    assert len(res.problems) == 1, res.problems
    want = " ".join(f"{v:.3f}" for v in moved["rect"])
    assert res.problems[0].startswith(f"PIN A1: RECT {want} on li1 is not on the layout's li1 of net A1"), res.problems


def test_wrong_size_and_missing_obs_are_caught(request):
    cell = catalog.get("cd_ao21_1")
    layout_of(request, cell)
    w, h = lef_layout.read_lef(cell.lef, cell.name).size
    size = _damaged(cell, lambda t: t.replace(f"SIZE {w / 1000:.6f} BY", f"SIZE {(w + 480) / 1000:.6f} BY"), "size")
    res = lef_layout.check_cell(cell, size)
    assert res.problems == [f"SIZE ({w + 480}, {h}) nm differs from FIXED_BBOX ({w}, {h}) nm"], res.problems
    no_obs = _damaged(cell, lambda t: re.sub(r"  OBS\n.*?\n  END\n", "", t, flags=re.S), "no_obs")
    res = lef_layout.check_cell(cell, no_obs)
    assert res.problems == ["no OBS rectangles"], res.problems
