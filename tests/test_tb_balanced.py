"""Balanced edges of the timing-block cells that state them (Cell.balanced_loads_ff, cd_tbb_1: a phase step).

The extracted cell is simulated at tt and ss at the smallest and the largest stated CLKD load, each at the
smallest and the largest stated CLK slew, by checks/tb_balance.py: a bench of its own (the kit's full model
library, no import of sim/tbdelay.py, the characteriser or sim/spice.py's wrapper). Each point must have
rise and fall within catalog.BALANCED_WITHIN (10 %) of each other and both inside the cell's delay_range_ps.
The predicates have their boundary tables here; cd_tbs_1 (no such claim) must fail the same bench.
"""
import pytest

from built import need
from steadydelaycells import BUILD, catalog
from steadydelaycells.checks import tb_balance
from steadydelaycells.sim import spice

WORK = BUILD / "tests" / "tb_balanced"
BALANCED = [n for n, c in sorted(catalog.all_cells().items()) if c.balanced_loads_ff]


def test_the_phase_step_states_balanced_edges():
    assert catalog.BALANCED_WITHIN == 0.10                      # the brief's figure
    assert "cd_tbb_1" in BALANCED
    for n in BALANCED:
        c = catalog.get(n)
        assert c.family == "tb" and len(c.balanced_loads_ff) == 2 and len(c.balanced_slews_ps) == 2
        assert set(c.delay_range_ps) >= {"tt", "ss"}


# (rise ps, fall ps, passes): just inside and just past 10 % with either edge the slower
@pytest.mark.parametrize("rise, fall, ok", [
    (100.0, 100.0, True),
    (100.0, 90.1, True),       # rise slower by 9.9 %
    (100.0, 89.9, False),      # rise slower by 10.1 %
    (90.1, 100.0, True),       # fall slower by 9.9 %
    (89.9, 100.0, False),      # fall slower by 10.1 %
    (200.0, 180.2, True),      # 9.9 % at another scale
    (180.2, 200.0, True),
    (179.8, 200.0, False),     # 10.1 %
])
def test_balance_predicate(rise, fall, ok):
    assert tb_balance.balanced(rise, fall) is ok
    assert tb_balance.mismatch(rise, fall) == tb_balance.mismatch(fall, rise)


# (delay ps, passes) against a stated range of 50-155 ps: both ends included
@pytest.mark.parametrize("delay, ok", [(49.9, False), (50.0, True), (100.0, True), (155.0, True), (155.1, False)])
def test_range_predicate(delay, ok):
    assert tb_balance.in_range(delay, (50, 155)) is ok


@pytest.mark.parametrize("label, want", [("tt_025C_1v80", ("tt", 25.0, 1.8)), ("ss_100C_1v60", ("ss", 100.0, 1.6)),
                                         ("ff_n40C_1v95", ("ff", -40.0, 1.95))])
def test_corner_label(label, want):
    assert tb_balance.corner_of(label) == want
    c = spice.corner(want[0])                                    # the same corner as the build's
    assert (c.label, c.temp, c.vdd) == (label, want[1], want[2])


def test_corner_label_refused():
    with pytest.raises(ValueError, match="not a corner label"):
        tb_balance.corner_of("tt_25C")


@pytest.mark.parametrize("name", BALANCED)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_balanced_edges_on_extracted_cell(request, name, corner):
    cell = catalog.get(name)
    pex = need(request, cell.build / "ext" / f"{name}.pex.spice")
    r = tb_balance.run(cell, spice.corner(corner).label, cell.balanced_loads_ff, cell.balanced_slews_ps,
                       netlist=pex, workdir=WORK / name / corner)
    print(r.message)
    assert len(r.points) == 4
    for p in r.points:
        assert tb_balance.balanced(p.rise_ps, p.fall_ps), r.message
        assert tb_balance.in_range(p.rise_ps, cell.delay_range_ps[corner]), r.message
        assert tb_balance.in_range(p.fall_ps, cell.delay_range_ps[corner]), r.message
    assert r.ok(cell.delay_range_ps[corner])


def test_unbalanced_step_fails_the_bench(request):
    """cd_tbs_1 (pfet 0.55 against nfet_lvt 0.42, the block's phase step before cd_tbb_1) over cd_tbb_1's
    stated loads and slews at tt: its rise is far slower than its fall at 30 fF, so the bench fails it."""
    tbs, tbb = catalog.get("cd_tbs_1"), catalog.get("cd_tbb_1")
    pex = need(request, tbs.build / "ext" / "cd_tbs_1.pex.spice")
    r = tb_balance.run(tbs, spice.corner("tt").label, tbb.balanced_loads_ff, tbb.balanced_slews_ps,
                       netlist=pex, workdir=WORK / "cd_tbs_1" / "tt")
    assert not r.ok((0, 1e6)), r.message
    worst = max(r.points, key=lambda p: p.mismatch)
    assert worst.load_ff == max(tbb.balanced_loads_ff) and worst.rise_ps > worst.fall_ps, r.message
