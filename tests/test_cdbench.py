"""CD benches (issue 3 item 2): C-Q, D-Q, contention glitch against the Vt bound, window margin."""

import pytest

from steadydelaycells import BUILD
from steadydelaycells.catalog import get
from steadydelaycells.sim import cdbench


CELLS = ["cd_buf_1", "cd_and2_1"]
CORNERS = ("tt", "ss")
WORK = BUILD / "tests" / "cdbench"


def _layout(cell):
    mag = cell.build / "layout" / f"{cell.name}.mag"
    if not mag.exists():
        from steadydelaycells import flow
        flow.step_layout(cell, {})
    return mag


@pytest.fixture(scope="module")
def bench():
    cache = {}

    def get_result(name):
        if name not in cache:
            cell = get(name)
            _layout(cell)
            cache[name] = cdbench.run(cell, workdir=WORK / name, corners=CORNERS)
        return cache[name]
    return get_result


# ---------------------------------------------------------------- netlist surgery (no simulation)
@pytest.mark.parametrize("name", CELLS)
def test_lb_has_no_timing_block(name):
    cell = get(name)
    hand = cdbench.Subckt.read(cell.cdl.read_text(), name)
    lb = cdbench.lb_subckt(cell)
    chain = cdbench.tb_chain(hand, cell)
    assert len(hand.fets()) - len(lb.fets()) == 2 * len(chain)
    assert "clkd" in lb.pins and "tb1" not in lb.nets()
    # clkd only gates FETs in the LB (it is driven from outside)
    assert all("clkd" not in (f[2], f[4]) for f in lb.fets())


@pytest.mark.parametrize("name", CELLS)
def test_tb_cut_copy_is_one_stage(name):
    cell = get(name)
    path = cdbench.write_tb_cut(cell, WORK / "tbcut_netlists")
    assert BUILD in path.parents
    cut = cdbench.Subckt.read(path.read_text(), name)
    hand = cdbench.Subckt.read(cell.cdl.read_text(), name)
    chain = cdbench.tb_chain(hand, cell)
    assert len(hand.fets()) - len(cut.fets()) == 2 * (len(chain) - 1)
    assert "tb1" not in cut.nets()
    drivers = [f for f in cut.fets() if "clkd" in (f[2], f[4])]
    assert len(drivers) == 2 and all("CLK" in (f[2], f[4]) for f in drivers)   # CLK -> clkd, one stage


@pytest.mark.parametrize("name", CELLS)
def test_roles_found_in_extracted_netlist(name):
    cell = get(name)
    mag = _layout(cell)
    pex = cdbench.default_dut(cell, WORK / name)
    assert pex.exists() and mag.exists()
    sub, probes = cdbench.probe_subckt(pex, cell)
    assert probes == ["nx", "ny", "tb1", "clkd"]
    # nx gates the output inverter; clkd is driven by FETs gated by tb1
    assert {f[3] for f in sub.fets() if "X" in (f[2], f[4])} == {"nx"}
    chain = cdbench.tb_chain(sub, cell)
    assert chain[0] == "tb1" and chain[-1] == "clkd"
    assert {f[3] for f in sub.fets() if "clkd" in (f[2], f[4])} == {chain[-2]}


# ---------------------------------------------------------------- benches on the extracted layout
@pytest.mark.parametrize("name", CELLS)
def test_one_process_and_all_numbers(name, bench):
    res = bench(name)
    cell = get(name)
    deck = (WORK / name / "cdbench.spice").read_text()
    # per corner three circuits (Vt probes, DUT benches, bisected sweeps), each sourced once
    assert deck.count("source ckt_") == 3 * len(CORNERS)
    for cn in CORNERS:
        for part in ("", "_sweep", "_vt"):
            assert deck.count(f"source ckt_{cn}{part}.cir") == 1
            assert (WORK / name / f"ckt_{cn}{part}.cir").read_text().count(".include \"models_") == 1
    assert set(res) == set(CORNERS)
    ev = cdbench.events(cell)
    for cn, r in res.items():
        assert r["cq_ok"] and r["dq_ok"] and r["glitch_logic_ok"], (cn, r)
        assert not r["sweep_problems"], (cn, r["sweep_problems"])
        assert len(r["cq_by_vector"]) == len(ev["cq"]) and len(r["dq_by_event"]) == len(ev["dq"])
        assert 0 < r["dq_ps"] < r["cq_ps"] < 1000, (cn, r["cq_ps"], r["dq_ps"])   # pre-evaluated D-Q is faster
        assert 0 < r["cq_rise_ps"] < 1000
        assert r["dq_latest_ps"] >= cdbench.DQ_ARRIVAL_PS
        assert 0 < r["min_window_ps"] <= r["full_speed_window_ps"] < cdbench.SWEEP_MAX_PS
        assert r["window_ps"] > 0
    # slower corner, slower cell
    assert res["ss"]["cq_ps"] > res["tt"]["cq_ps"] and res["ss"]["dq_ps"] > res["tt"]["dq_ps"]


@pytest.mark.parametrize("name", CELLS)
def test_glitch_below_vt_bound(name, bench):
    for cn, r in bench(name).items():
        assert 0.3 < r["vt_n_V"] < 0.8 and 0.3 < r["vt_p_abs_V"] < 1.0, (cn, r["vt_n_V"], r["vt_p_abs_V"])
        assert r["bound_nx_V"] == r["vt_n_V"] and r["bound_x_V"] == r["vt_n_V"] / 2
        assert r["bound_x_below_vt_p"], (cn, r["bound_x_V"], r["vt_p_abs_V"])
        assert r["glitch_nx_V"] > 0   # contention does lift nx
        assert r["glitch_nx_ok"], f"{name} {cn}: nx glitch {r['glitch_nx_V']:.3f} V >= bound {r['bound_nx_V']:.3f} V"
        assert r["glitch_x_ok"], f"{name} {cn}: X dip {r['glitch_x_V']:.3f} V >= bound {r['bound_x_V']:.3f} V"


@pytest.mark.parametrize("name", CELLS)
def test_window_margin(name, bench):
    for cn, r in bench(name).items():
        assert r["margin_ok"], (f"{name} {cn}: shipped window {r['window_ps']:.1f} ps / minimum "
                                f"{r['min_window_ps']:.1f} ps = {r['margin']:.2f} < {cdbench.MIN_MARGIN}")


@pytest.mark.parametrize("name", CELLS)
def test_window_margin_fails_with_tb_cut_to_one_stage(name):
    cell = get(name)
    cut = cdbench.write_tb_cut(cell, WORK / f"{name}_tbcut")
    res = cdbench.run(cell, dut=cut, workdir=WORK / f"{name}_tbcut", corners=CORNERS)
    failing = [cn for cn, r in res.items() if not r["margin_ok"]]
    assert failing, {cn: r["margin"] for cn, r in res.items()}
    for cn in failing:
        assert res[cn]["window_ps"] is not None and res[cn]["margin"] < cdbench.MIN_MARGIN
