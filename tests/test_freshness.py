"""Freshness without overwriting (issue 11 item 3): the build regenerates every committed view into
build/views/ (same relative path) and never writes the committed tree; each committed LEF and Verilog
model must equal the build's copy byte for byte (checks/freshness.py). Damaged copies in build/ (one LEF
coordinate, one Verilog expression) must fail the same check. The datasheets and reports are compared
where the session makes them: test_datasheet.py, test_compare.py, test_block.py, test_characteriser.py."""
import re

import pytest

from steadydelaycells import BUILD, REPO, built_view, catalog
from steadydelaycells.checks import freshness

CELLS = sorted(catalog.all_cells())
WORK = BUILD / "damage" / "freshness"


def test_every_generated_file_is_compared():
    """The list of regenerated views holds every committed LEF, Verilog model, datasheet and report."""
    committed = {p.relative_to(REPO) for pat in ("cells/*/*.lef", "cells/*/*.v", "cells/*/*.md", "reports/*.md")
                 for p in REPO.glob(pat)}
    listed = {p.relative_to(REPO) for p in catalog.committed_views()}
    assert committed == listed, (sorted(committed - listed), sorted(listed - committed))


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("view", ["lef", "verilog"])
def test_committed_view_equals_build(built, name, view):
    cell = catalog.get(name)
    committed = getattr(cell, view)
    copy = built_view(committed)
    assert copy == getattr(cell, f"built_{view}") and BUILD in copy.parents
    assert freshness.differ(committed) == ""


def _damaged(path, edit, tag):
    text = path.read_text()
    new = edit(text)
    assert new != text
    out = WORK / f"{path.stem}_{tag}{path.suffix}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(new)
    line = 1 + next(i for i, (a, b) in enumerate(zip(text.splitlines(), new.splitlines())) if a != b)
    return out, line


def test_a_moved_lef_coordinate_is_stale(built):
    cell = catalog.get("cd_and2_1")
    m = re.search(r"RECT (\d+\.\d+) ", cell.built_lef.read_text())
    x = float(m.group(1))
    damaged, line = _damaged(cell.built_lef, lambda t: t.replace(m.group(0), f"RECT {x + 0.005:.6f} ", 1), "moved")
    msg = freshness.differ(cell.lef, damaged)
    assert msg.startswith(f"{cell.lef.relative_to(REPO)} is stale: line {line} "), msg
    assert "make views" in msg


def test_a_changed_verilog_expression_is_stale(built):
    cell = catalog.get("cd_and2_1")
    expr = f"({cell.function})"
    damaged, line = _damaged(cell.built_verilog, lambda t: t.replace(expr, "(A | B)"), "or")
    msg = freshness.differ(cell.verilog, damaged)
    assert msg.startswith(f"{cell.verilog.relative_to(REPO)} is stale: line {line} "), msg


def test_a_missing_copy_is_named():
    none = WORK / "none.lef"
    none.unlink(missing_ok=True)
    msg = freshness.differ(catalog.get("cd_and2_1").lef, none)
    assert msg == "build/damage/freshness/none.lef was not regenerated: the build wrote no copy of cells/cd_and2/cd_and2_1.lef"


def test_an_equal_copy_passes(built):
    cell = catalog.get("cd_and2_1")
    copy = WORK / "equal.lef"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_bytes(cell.lef.read_bytes())
    assert freshness.differ(cell.lef, copy) == ""
