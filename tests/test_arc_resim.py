"""Arc re-simulation (issue 7 items 6 and 8): one arc per cell with a committed tt Liberty, simulated on
the extracted netlist, is within 10 % of its table; a copy of the Liberty with that delay table halved
(written to build/damage/arc_resim/) is reported by the same check, with the halved value."""
import re

import pytest

from built import need
from steadydelaycells import BUILD, catalog
from steadydelaycells.checks import arc_resim


WORK = BUILD / "damage" / "arc_resim"
LABEL = "tt_025C_1v80"
CELLS = sorted(catalog.all_cells())   # every cell: one without its tt Liberty fails


def extracted(request, name):
    cell = catalog.get(name)
    need(request, cell.build / "ext" / f"{name}.pex.spice")
    return cell


@pytest.mark.parametrize("name", CELLS)
def test_arc_within_tolerance_of_liberty(request, name):
    cell = extracted(request, name)
    r = arc_resim.check(cell, workdir=BUILD / "tests" / "arc_resim" / name)
    assert r.simulated_ns > 0 and r.liberty_ns > 0
    assert r.ok, r.message + ("" if r.digest_match else " (the Liberty names another extracted netlist)")


def _block_end(text, start):
    """Index after the brace closing the group whose '{' is the first one at or after start."""
    depth, i = 0, text.index("{", start)
    while True:
        j, k = text.find("{", i), text.find("}", i)
        if j != -1 and j < k:
            depth, i = depth + 1, j + 1
        else:
            depth, i = depth - 1, k + 1
            if depth == 0:
                return i


def halve_table(text, cell):
    """The Liberty text with every value of the checked arc's table (arc_resim.arc_of) halved."""
    out, rel, ttype, table = arc_resim.arc_of(cell)
    c0 = re.search(rf'cell \("{cell.name}"\)', text).start()
    p0 = re.search(rf'pin \("{out}"\)', text[c0:]).start() + c0
    p1 = _block_end(text, p0)
    for m in re.finditer(r"timing \(\) \{", text[p0:p1]):
        t0 = p0 + m.start()
        t1 = _block_end(text, t0)
        blk = text[t0:t1]
        if f'related_pin : "{rel}";' not in blk or (ttype and f'timing_type : "{ttype}";' not in blk):
            continue
        g0 = text.index(f"{table} (", t0)
        assert g0 < t1
        v0 = text.index("values(", g0)
        v1 = text.index(");", v0)
        vals = re.sub(r"-?\d+\.\d+", lambda x: f"{float(x.group(0)) / 2:.7f}", text[v0:v1])
        return text[:v0] + vals + text[v1:]
    raise AssertionError(f"no {rel}->{out} {ttype} timing group in {cell.name}")


# one CD and one tb cell (their benches take a minute), every dr cell (a few seconds each)
HALVED = ["cd_buf_1", "cd_tbs_1"] + [n for n in CELLS if catalog.get(n).family == "dr"]


@pytest.mark.parametrize("name", HALVED)
def test_halved_delay_is_caught(request, name):
    cell = extracted(request, name)
    src = cell.folder / f"{name}__{LABEL}.lib"
    WORK.mkdir(parents=True, exist_ok=True)
    damaged = WORK / f"{name}__{LABEL}.halved.lib"
    damaged.write_text(halve_table(src.read_text(), cell))
    slew, load, value = arc_resim.liberty_point(cell, src)
    assert arc_resim.liberty_point(cell, damaged) == (slew, load, pytest.approx(value / 2, abs=1e-7))
    r = arc_resim.check(cell, lib_path=damaged, workdir=WORK / name)
    assert not r.ok, r.message
    assert r.liberty_ns == pytest.approx(value / 2, abs=1e-7) and (r.slew_ns, r.load_pF) == (slew, load)
    assert r.rel_error < -arc_resim.TOLERANCE
    assert r.arc == {"tb": "CLK->CLKD cell_rise", "dr": "CLK->Y_T rising_edge cell_rise"}.get(
        cell.family, "CLK->X falling_edge cell_fall")
    assert f"Liberty {value / 2 * 1000:.1f} ps vs simulated {r.simulated_ns * 1000:.1f} ps" in r.message
