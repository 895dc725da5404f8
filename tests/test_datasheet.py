"""Datasheets (issue 3 item 5): every cell's datasheet is regenerated from the current build results into
build/views/ and the committed cells/<function>/<cell>.md must equal it byte for byte (checks/freshness.py);
it holds the required sections. A cell without a passing build fails; a build/ file that its committed
Sources line names and the session did not make fails the test (the session makes build/compare/ and
build/drive/ first, see tests/conftest.py)."""
import dataclasses
import re

import pytest

from steadydelaycells import REPO, catalog, env
from steadydelaycells.checks import freshness
from steadydelaycells.views import datasheet

CELLS = sorted(catalog.all_cells())   # every cell: a family without a writer fails

SECTIONS = {
    "cd": ["## Function", "## Pins", "## Area and devices", "## Delay (CD bench", "## Contention glitch and its bound",
           "## Evaluation window", "## Minimum pre-discharge pulse", "## Leakage and energy per evaluation", "## Against the nearest hs cell",
           "## Build checks"],
    "dr": ["## Function", "## Pins", "## Area and devices", "## Delay", "## Encoding, monotonicity and hold",
           "## Leakage and energy per evaluation", "## Against the nearest hs cell", "## Build checks"],
    "tb": ["## Function", "## Pins", "## Area and devices", "## CLK -> CLKD delay", "## Leakage and energy",
           "## Against the nearest hs cell", "## Build checks"],
}


@pytest.fixture(autouse=True, scope="module")
def _measured(comparison, drive_measured):
    """The neighbour comparison and the drive pairs of this build, where the datasheets read them."""


def _missing_sources(cell, committed: str) -> list:
    m = re.search(r"Sources: (.*?)\.\n", committed)
    names = re.findall(r"`([^`]+)`", m.group(1)) if m else []
    return [n for n in names if n.startswith("build/") and not (REPO / n).exists()]


def _usable(name):
    cell = catalog.get(name)
    why = datasheet.unusable(cell)
    assert not why, f"{name}: {why}"
    return cell


@pytest.mark.parametrize("name", CELLS)
def test_committed_equals_regenerated(name):
    cell = _usable(name)
    built = datasheet.write(cell)
    assert built == cell.built_sheet and REPO / "build" in built.parents
    assert cell.sheet.exists(), f"{cell.sheet} missing: run make views and commit it"
    gone = _missing_sources(cell, cell.sheet.read_text())
    assert not gone, f"{name}: the session made no {' '.join(gone)}"
    assert freshness.differ(cell.sheet) == ""


def test_a_changed_number_is_stale():
    """A copy of the regenerated datasheet in build/ with one number changed (the tt D-Q of cd_and2_1)
    fails the freshness check, at that line."""
    cell = _usable("cd_and2_1")
    text = datasheet.write(cell).read_text()
    tt = datasheet.results(cell)["bench"]["tt"]
    row = f"| {tt['corner']} | {tt['dq_ps']:.1f} |"
    assert text.count(row) == 1, row
    damaged = REPO / "build" / "damage" / "freshness" / cell.sheet.name
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(text.replace(row, f"| {tt['corner']} | {tt['dq_ps'] + 0.1:.1f} |"))
    line = 1 + text[:text.index(row)].count("\n")
    msg = freshness.differ(cell.sheet, damaged)
    assert msg.startswith(f"{cell.sheet.relative_to(REPO)} is stale: line {line} ") and "make views" in msg, msg


@pytest.mark.parametrize("name", CELLS)
def test_required_sections(name):
    cell = _usable(name)
    text = datasheet.text(cell)
    pos = [text.find(s) for s in SECTIONS[cell.family]]
    assert -1 not in pos, [s for s, p in zip(SECTIONS[cell.family], pos) if p < 0]
    assert pos == sorted(pos)
    assert "do not edit" in text
    for machine in (str(REPO), str(env.pdk_root()), str(env.flow_home())):   # no machine paths
        assert machine not in text, machine
    if cell.family == "cd":
        # both clock phases stated, and the glitch bound with its one formula for every cell
        assert "**X = 1** whatever the inputs" in text and f"**X = {cell.function}**" in text
        assert "bound_nx = Vt_n, bound_X = Vt_n / 2" in text
    elif cell.family == "dr":
        # both clock phases and the encoding stated
        assert "**Y_T = Y_F = 0** (the spacer)" in text and f"**Y = {cell.function}**" in text
    else:
        assert f"{cell.output} = {cell.clock} delayed" in text


CD_CELLS = [n for n in CELLS if catalog.get(n).family == "cd"]
PULSE_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@pytest.mark.parametrize("name", CD_CELLS)
def test_committed_sheet_states_min_pulse_at_both_corners(name):
    """The committed datasheet of every CD cell states its minimum pre-discharge pulse at tt and ss
    (a number of ps, the pair that fails one step below, the resolution), equal to the build's."""
    cell = catalog.get(name)
    assert cell.sheet.exists(), f"{cell.sheet} missing: run make views and commit it"
    text = cell.sheet.read_text()
    assert "## Minimum pre-discharge pulse" in text
    section = text.split("## Minimum pre-discharge pulse", 1)[1].split("\n## ", 1)[0]
    res = datasheet.results(cell)["bench"]["predischarge"]
    for label in PULSE_CORNERS:
        rows = [ln for ln in section.splitlines() if ln.startswith(f"| {label} |")]
        assert len(rows) == 1, f"{name}: no {label} row in the pulse section"
        cells = [c.strip() for c in rows[0].strip("|").split("|")]
        r = res[label]
        assert float(cells[1]) == r["min_pulse_ps"] > 0 and float(cells[6]) == r["resolution_ps"] > 0, (rows, r)
        assert "->" in cells[3] and cells[3] == r["worst_pair"], (rows, r)


def test_aoi22_states_its_exact_function():
    text = datasheet.text(_usable("cd_aoi22_1"))
    assert "X = (A1 & A2) | (B1 & B2)" in text and "**not inverted**" in text


@pytest.mark.parametrize("name", CELLS)
def test_numbers_come_from_the_build(name):
    """The delay and check rows are the build's numbers: change a result and the datasheet follows."""
    cell = _usable(name)
    res = datasheet.results(cell)
    text = datasheet.text(cell)
    if cell.family == "cd":
        assert "tt" in res.get("bench", {}), f"{name}: no tt bench result"
        tt = res["bench"]["tt"]
        row = [line for line in text.splitlines() if line.startswith(f"| {tt['corner']} | {tt['dq_ps']:.1f} |")]
        assert row, "D-Q tt row not found"
        assert f"| {tt['margin']:.2f} |" in text
        fake = {**res, "bench": {**res["bench"], "tt": {**tt, "dq_ps": tt["dq_ps"] + 1000.0}}}
    elif cell.family == "dr":
        sim = res["sim"]["tt"]
        assert f"| {sim['vectors']} | yes | yes | {sim['low_rail_peak_V'] * 1e3:.1f} |" in text
        fake = {**res, "sim": {**res["sim"], "tt": {**sim, "low_rail_peak_V": sim["low_rail_peak_V"] + 0.1}}}
    else:
        sim = res["sim"]["tt"]
        assert f"| {sim['rise_ps']:.1f} | {sim['fall_ps']:.1f} |" in text
        fake = {**res, "sim": {**res["sim"], "tt": {**sim, "rise_ps": sim["rise_ps"] + 1000.0}}}
    orig = datasheet.results
    try:
        datasheet.results = lambda c: fake if c.name == name else orig(c)
        changed = datasheet.text(cell)
    finally:
        datasheet.results = orig
    assert changed != text


@pytest.mark.parametrize("name", CELLS)
def test_recount_matches_layout(name):
    """Our Table II recount (hand CDL) has the transistors and W the layout step placed."""
    cell = _usable(name)
    lay = datasheet.results(cell).get("layout", {})
    assert lay.get("ok"), f"{name}: no layout"
    rc = datasheet.recount(cell)
    assert rc["count"] == lay["transistors"]
    assert rc["w"] == pytest.approx(lay["total_w_um"], abs=0.01)


def test_family_dispatch():
    """Families without a writer are refused by name; the writer is chosen by Cell.family."""
    base = catalog.get(CELLS[0])
    other = dataclasses.replace(base, family="zz")
    with pytest.raises(datasheet.DatasheetError, match="family 'zz'"):
        datasheet.text(other)
    assert set(datasheet.WRITERS) >= {"cd", "tb"}
