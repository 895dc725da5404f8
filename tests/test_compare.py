"""Neighbour comparison (issue 3 item 6, issue 4 "Compared with hs"): each CD cell and its nearest hs
cell, both extracted with Magic, in the same bench. Checks that the numbers exist and are physically
sane, not any target. Runs on cd_buf_1 and cd_and2_1 (built here when their build is missing)."""
import math
import os
import shutil

import pytest

from steadydelaycells import BUILD, env
from steadydelaycells.catalog import get
from steadydelaycells.sim import compare

pytestmark = pytest.mark.skipif(not all(shutil.which(t) for t in ("ngspice", "magic")),
                                reason="ngspice/magic not on PATH")

CELLS = ["cd_buf_1", "cd_and2_1"]
WORK = BUILD / "tests" / "compare"


@pytest.fixture(scope="module")
def comparison():
    from steadydelaycells import flow
    todo = [n for n in CELLS if not compare.build_status(get(n))[0]]
    if todo:
        flow.preflight()
        flow.run(todo, flow.BUILD_STEPS, jobs=os.cpu_count() or 1, quiet=True)
    for n in CELLS:
        ok, why = compare.build_status(get(n))
        assert ok, f"{n}: {why}"
    out = WORK / "compare.md"
    r = compare.run(CELLS, out=out, quiet=True, work=WORK)
    return r


def _finite_pos(x):
    return x is not None and math.isfinite(x) and x > 0


def test_every_cell_compared(comparison):
    assert list(comparison["results"]) == CELLS
    assert comparison["skipped"] == {}


@pytest.mark.parametrize("name", CELLS)
def test_static_numbers(comparison, name):
    r = comparison["results"][name]
    assert r["hs"] == [get(name).neighbour]
    for key, a in r["area"].items():
        if not key.endswith("size"):
            assert _finite_pos(a), key
    for key, d in r["devices"].items():
        assert d["transistors"] > 0 and d["nfet"] > 0 and d["pfet"] > 0, key
        assert _finite_pos(d["total_w_um"]), key
    # the area from our LEF is the layout's width in sites times the row height
    w, h = r["area"]["cd_size"]
    assert h == pytest.approx(3.33) and round(w / 0.48, 6) == int(round(w / 0.48))
    # our extracted netlist has the transistors the layout step counted
    import json
    lay = json.loads((get(name).build / "results.json").read_text())["layout"]
    assert r["devices"]["cd"]["transistors"] == lay["transistors"]


@pytest.mark.parametrize("corner", compare.CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_bench_numbers_sane(comparison, name, corner):
    c = comparison["results"][name]["corners"][corner]
    assert _finite_pos(c["cd_dq_ps"]) and _finite_pos(c["cd_cq_ps"])
    hs = c["hs0"]
    assert hs["arcs"] and all(_finite_pos(v) for v in hs["arcs"].values())
    assert hs["tpd_ps"] == max(hs["arcs"].values())
    assert 10 < hs["tpd_ps"] < 2000          # a gate delay, not a failed measurement
    for who in (c["cd"], hs):
        assert _finite_pos(who["energy_fJ"]) and who["energy_fJ"] < 1e4
        assert _finite_pos(who["pin_energy_fJ"])
        assert _finite_pos(who["leak_nW"]) and who["leak_nW"] < 1e4
    assert _finite_pos(c["cd"]["leak_high_nW"]) and _finite_pos(c["cd"]["leak_low_nW"])
    for ratio in (c["cd_dq_ps"] / hs["tpd_ps"], c["cd_cq_ps"] / hs["tpd_ps"],
                  c["cd"]["energy_fJ"] / hs["energy_fJ"], c["cd"]["leak_nW"] / hs["leak_nW"]):
        assert _finite_pos(ratio)


@pytest.mark.parametrize("name", CELLS)
def test_ss_slower_than_tt(comparison, name):
    """Physical sanity across corners: the hs cell is slower at ss (100 C, 1.60 V) than at tt."""
    c = comparison["results"][name]["corners"]
    assert c["ss"]["hs0"]["tpd_ps"] > c["tt"]["hs0"]["tpd_ps"]


def test_report_has_every_row(comparison):
    text = comparison["report"].read_text()
    for name in CELLS:
        hs = compare.short(get(name).neighbour)
        for section in ("## Area and devices", "## Delay", "## Energy per operation and leakage"):
            body = text.split(section, 1)[1].split("\n## ", 1)[0]
            rows = [line for line in body.splitlines() if line.startswith(f"| {name} | {hs} |")]
            assert rows, (section, name)
            assert "n/a" not in "".join(rows) and "nan" not in "".join(rows).lower()
    assert "## Does the CD delay depend on the logic expression?" in text


def test_report_deterministic(comparison):
    """The same results give the same bytes; a re-run of the benches gives the same report."""
    r = comparison
    assert compare.report(r["results"], r["skipped"]) == r["report"].read_text()
    again = compare.run(CELLS, out=WORK / "compare_again.md", quiet=True, work=WORK / "again")
    assert again["report"].read_text() == r["report"].read_text()


def test_hs_extraction_same_commands(comparison):
    """The hs cell was extracted from the platform GDS with our cells' commands (C, no R), into build/."""
    from steadydelaycells.checks import magic
    hs = get("cd_and2_1").neighbour
    folder = compare.WORK / "hs" / hs
    script = (folder / f"{hs}.extract.tcl").read_text()
    assert str(env.hs_gds()) in script and "gds readonly true" in script
    assert magic.EXTRACT_TCL.format(mag=hs, name=hs) in script
    assert "extresist" not in script and "extract no all" not in script
    assert str(folder.resolve()).startswith(str(BUILD.resolve()))
