"""Dual-rail domino cells (issue 5), on their Magic-extracted netlists: simulation equal to the Verilog in
Icarus, dual-rail encoding, monotonicity, hold leakage at ss 100 C (and the same test failing on a copy of
dr_xor2_1 without keepers), and the carry chain dr_xor2/dr_and2 -> cd_ao21 -> cd_g4 beside a static hs path.

The per-cell numbers come from the build's sim step (sim/domino.py, one ngspice process per cell); the
keeper fault and the chain are simulated here, into build/tests/domino/."""
import pytest

from steadydelaycells import BUILD, catalog
from steadydelaycells.sim import domino, functional, spice

DR = sorted(n for n, c in catalog.all_cells().items() if c.family == "dr")
CORNERS = ("tt", "ss")
WORK = BUILD / "tests" / "domino"


def sim_of(built, cell):
    s = built[cell]["sim"]
    assert "error" not in s, s.get("error")
    return s


@pytest.mark.parametrize("cell", DR)
@pytest.mark.parametrize("corner", CORNERS)
def test_dr_extracted_sim_equals_verilog(built, cell, corner):
    s = sim_of(built, cell)[corner]
    n = len(domino.logic_inputs(catalog.get(cell)))
    assert s["vectors"] == 2 * 2 * 2 ** n   # every vector twice (both orders), sampled in both phases
    assert s["pass"], s["mismatches"]


@pytest.mark.parametrize("cell", DR)
@pytest.mark.parametrize("corner", CORNERS)
def test_dr_dual_rail_encoding(built, cell, corner):
    """Every evaluation: exactly one rail high, the other low; every precharge: both low (the spacer)."""
    s = sim_of(built, cell)[corner]
    assert s["encoding_ok"], s["encoding_bad"]
    assert s["vectors"] > 0 and not s["encoding_bad"]


@pytest.mark.parametrize("cell", DR)
@pytest.mark.parametrize("corner", CORNERS)
def test_dr_monotonic(built, cell, corner):
    """During evaluation a rail that ends low peaks below 0.1 VDD and a rail that ends high never falls
    back more than 0.1 VDD (inputs arriving one by one, in both orders)."""
    s = sim_of(built, cell)[corner]
    bound = domino.MONO_BOUND * spice.corner(corner).vdd
    assert s["mono_bound_V"] == pytest.approx(bound)
    assert s["monotonic_ok"], s["monotonic_bad"]
    assert 0 <= s["low_rail_peak_V"] < bound
    assert 0 <= s["high_rail_fall_back_V"] < bound


@pytest.mark.parametrize("cell", DR)
def test_dr_hold_leakage_ss_hot(built, cell):
    """10 periods of the slowest stated clock with CLK high, off inputs at V_IL: every rail stays valid."""
    h = sim_of(built, cell)["hold"]
    assert h["corner"] == spice.corner("ss").label == "ss_100C_1v60"
    assert h["hold_us"] >= domino.HOLD_PERIODS / h["f_min_MHz"] - 1e-9 and domino.HOLD_PERIODS >= 10
    c = catalog.get(cell)
    assert len(h["rows"]) == len(domino.hold_codes(c)) * len(c.outs)
    assert h["pass"], [r for r in h["rows"] if not r["ok"]]
    vdd = spice.corner("ss").vdd
    assert h["worst_low_end_V"] < functional.LOW_FRAC * vdd < functional.HIGH_FRAC * vdd < h["worst_high_end_V"]


def test_dr_hold_fails_without_keeper(built):
    """The same hold test on a copy of dr_xor2_1's extracted netlist without its two keepers must fail:
    a rail that must stay low rises (its dynamic node leaks away)."""
    cell = catalog.get("dr_xor2_1")
    assert "error" not in built[cell.name]["lvs"]
    pex = cell.build / "ext" / f"{cell.name}.pex.spice"
    copy, removed = domino.without_keepers(cell, pex, WORK / "nokeeper" / f"{cell.name}_nokeeper.spice")
    assert len(removed) == 2
    res = domino.run(cell, copy, workdir=WORK / "nokeeper", functional_too=False)
    h = res["hold"]
    assert not h["pass"]
    vdd = spice.corner("ss").vdd
    failed = [r for r in h["rows"] if not r["ok"]]
    assert failed and all(r["expected"] == 0 and r["end_V"] >= functional.LOW_FRAC * vdd for r in failed)
    # the intact cell passes the very same bench (built step), so the keeper is what holds the node
    assert built[cell.name]["sim"]["hold"]["pass"]


@pytest.fixture(scope="module")
def chain(built):
    for n in ("dr_and2_1", "dr_xor2_1", "cd_ao21_1", "cd_g4_1"):
        assert built[n]["lvs"].get("match"), f"{n} has no clean extraction"
    return domino.run_chain(workdir=WORK / "chain")


@pytest.mark.parametrize("corner", CORNERS)
def test_dr_chain_carry_with_cd(chain, corner):
    """All 256 vectors of a 4-bit group: the carry of dr -> cd_ao21 -> cd_g4 (D-Q mode) and of the static
    hs path are right; both path delays are measured."""
    r = chain[corner]
    assert r["vectors"] == 2 ** (2 * domino.CHAIN_BITS)
    assert r["pass"], r["mismatches"]
    assert r["dq_mode"] and r["dq_min_margin_ps"] > 0, r["dq_min_at"]
    n_carry0 = sum(1 for a, b in domino.chain_vectors() if (a + b) >> 4 == 0)
    assert r["cd_delays_counted"] == n_carry0 and r["hs_delays_counted"] == 2 * (r["vectors"] - n_carry0)
    assert r["period_ps"] == domino.CHAIN_PERIOD_PS[corner]
    assert 0 < r["cd_path_min_ps"] <= r["cd_path_ps"] < r["period_ps"] / 2
    assert 0 < r["hs_path_min_ps"] <= r["hs_path_ps"] < r["period_ps"]
    print(f"\n{corner}: dr+CD carry path {r['cd_path_ps']:.0f} ps (worst), static hs path {r['hs_path_ps']:.0f} ps")
