"""Neighbour comparison (issue 3 item 6, issue 4 "Compared with hs"): each CD cell and its nearest hs
cell, both extracted with Magic, in the same bench. Checks that the numbers exist and are physically
sane, and one target of the brief: a CD cell is not slower than the static hs cell it replaces (D-Q
against the hs tpd; the cells that are slower today are rows of UNMET.md). The session's `comparison`
(tests/conftest.py) runs every CD/TB/dr cell into build/compare/ and its report into build/views/; the
detailed checks look at cd_buf_1 and cd_and2_1, the committed reports/compare.md must equal the report
of this run."""
import math

import pytest

import unmet
from steadydelaycells import BUILD, REPO, env
from steadydelaycells.catalog import all_cells, get
from steadydelaycells.checks import freshness
from steadydelaycells.sim import compare


CELLS = ["cd_buf_1", "cd_and2_1"]
WORK = BUILD / "tests" / "compare"


def _finite_pos(x):
    return x is not None and math.isfinite(x) and x > 0


def test_every_cell_compared(comparison):
    assert list(comparison["results"]) == [c.name for c in all_cells().values() if c.family in compare.FAMILIES]
    assert comparison["missing"] == {}


def test_committed_report_equals_run(comparison):
    """reports/compare.md is the report of the current build (same cells, same numbers), regenerated into
    build/views/reports/compare.md and compared byte for byte."""
    assert comparison["report"] == REPO / "build" / "views" / "reports" / "compare.md"
    assert freshness.differ(REPO / "reports" / "compare.md") == ""


SLOWER = "tests/test_compare.py::test_cd_not_slower_than_static"


@pytest.mark.parametrize("name, corner", [unmet.param(SLOWER, f"{c.name}-{k}", c.name, k)
                                          for c in all_cells().values() if c.family == "cd" for k in compare.CORNERS])
def test_cd_not_slower_than_static(comparison, name, corner):
    """The CD style exists to make paths faster: the cell's D-Q (its delay inside a CD path) is at most
    the tpd of the static hs cell that computes its function (its first neighbour), both extracted."""
    c = comparison["results"][name]["corners"][corner]
    dq, tpd = c["cd_dq_ps"], c["hs0"]["tpd_ps"]
    assert _finite_pos(dq) and _finite_pos(tpd)
    assert dq <= tpd, f"{name} D-Q {dq:.1f} ps > {compare.short(compare.neighbours(get(name))[0])} tpd {tpd:.1f} ps at {corner} ({dq / tpd:.2f})"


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
    assert compare.report(r["results"], r["missing"]) == r["report"].read_text()
    again = compare.run(CELLS, out=WORK / "compare_again.md", quiet=True, work=WORK / "again")
    drop = lambda res: {k: v for k, v in res.items() if k != "runtime_s"}
    for name in CELLS:
        assert drop(again["results"][name]) == drop(r["results"][name]), name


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


# ---------------------------------------------------------------- neighbours of every cell (no simulation)
CD_TB = [c for c in all_cells().values() if c.family in ("cd", "tb")]


@pytest.mark.parametrize("cell", CD_TB, ids=lambda c: c.name)
def test_neighbours_exist_same_drive(cell):
    """Every CD/TB cell has neighbours, each a real cell of the platform's LEF (or a netlist of them),
    at the cell's drive; cd_aoi22 against a22o and a22oi, cd_g4 against the a21o chain that computes G3:0."""
    hs = compare.neighbours(cell)
    assert hs
    drive = cell.name.rsplit("_", 1)[1]
    for h in compare.hs_cells(cell):
        w, hgt = compare.lef_size(env.hs_lef(), h)      # raises when the platform has no such cell
        assert hgt == pytest.approx(3.33) and w > 0
    if cell.family == "cd":
        assert hs[0].endswith("_" + drive)
    fam = cell.name.rsplit("_", 1)[0]
    if fam == "cd_aoi22":
        assert [compare.short(h) for h in hs] == [f"a22o_{drive}", f"a22oi_{drive}"]
    if fam == "cd_ao21":
        assert [compare.short(h) for h in hs] == [f"a21o_{drive}"]
    if fam == "cd_g4":
        assert compare.is_composite(hs[0]) and compare.short(hs[0]) == f"a21o_1+a21o_{drive}"
    if cell.family == "tb":
        assert all(compare.hs_function(h)[2] == "A" for h in hs)     # non-inverting delay cells


@pytest.mark.parametrize("name", ["cd_g4_1", "cd_g4_2"])
def test_composite_computes_g30(name, tmp_path):
    """The a21o chain, as one subckt with our pin names, computes G3 | P3 G2 | P3 P2 G10 (DC, every vector)."""
    import itertools
    from steadydelaycells import proc
    from steadydelaycells.sim import functional, spice
    cell = get(name)
    comp = compare.neighbours(cell)[0]
    text, subs = functional.normalise_netlist(compare.composite_text(cell, comp))
    assert subs[comp.lower()] == [*cell.inputs, "VGND", "VNB", "VPB", "VPWR", cell.output]
    spice.write_wrapper("tt", tmp_path)
    spice.write_spiceinit(tmp_path)
    (tmp_path / "d.spice").write_text(text)
    vecs = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    lines = ["* g30", '.include "models_tt.spice"', '.include "d.spice"', "Vdd vdd 0 1.8"]
    for k, v in enumerate(vecs):
        lines += [f"V{k}{p} n{k}{p} 0 {1.8 * b:g}" for p, b in zip(cell.inputs, v)]
        lines.append(f"X{k} {' '.join(f'n{k}{p}' for p in cell.inputs)} 0 0 vdd vdd o{k} {comp}")
    lines += [".control", "op"] + [f'echo "@ {k} $&v(o{k})"' for k in range(len(vecs))] + ["quit", ".endc", ".end"]
    (tmp_path / "t.cir").write_text("\n".join(lines) + "\n")
    out = proc.run(["ngspice", "-b", "t.cir"], guard="ngspice_op", cwd=tmp_path, capture_output=True, text=True).stdout
    got = {int(k): float(v) for k, v in (ln.split()[1:] for ln in out.splitlines() if ln.startswith("@ "))}
    assert len(got) == len(vecs)
    for k, v in enumerate(vecs):
        want = compare.evaluate(cell.function, dict(zip(cell.inputs, v)))
        assert (got[k] > 0.9 * 1.8) if want else (got[k] < 0.1 * 1.8), (v, got[k])


def test_committed_report_has_every_cell():
    """reports/compare.md (written by the full build) has a row for every CD and TB cell against each of
    its neighbours, and the expression table holds all five of the paper's expressions."""
    text = (REPO / "reports" / "compare.md").read_text()
    missing = []
    for cell in CD_TB:
        for h in compare.neighbours(cell):
            sections = ["## Area and devices", "## Energy per operation and leakage",
                        "## Delay" if cell.family == "cd" else "## Timing blocks against the hs delay cells"]
            for section in sections:
                body = text.split(section, 1)[1].split("\n## ", 1)[0] if section in text else ""
                if f"| {cell.name} | {compare.short(h)} |" not in body:
                    missing.append(f"{cell.name}/{compare.short(h)} in {section}")
    assert not missing, missing
    body = text.split("## Does the CD delay depend on the logic expression?", 1)[1]
    head = [ln for ln in body.splitlines() if ln.startswith("| corner |")][0]
    assert all(f" {n} " in head for n in compare.EXPRESSIONS), head
    assert "Not yet in this table" not in body
