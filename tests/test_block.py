"""The block (issue 6): pin access of the cells, behaviour of the CD adders against the static
baseline, and the whole flow with its checks (make block)."""
import json
import re
from pathlib import Path

import pytest

import unmet
from steadydelaycells import catalog, env
from steadydelaycells.block import design, pathsim, pinaccess, signoff, simulate
from steadydelaycells.checks import freshness

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"     # files taken from elsewhere (a tool's output)
WORK = ROOT / "build" / "tests" / "block"


def test_pin_access_of_hs_cells_used_in_blocks():
    for name in ("sky130_fd_sc_hs__and2_1", "sky130_fd_sc_hs__xor2_1", "sky130_fd_sc_hs__dfxtp_1",
                 "sky130_fd_sc_hs__fa_2", "sky130_fd_sc_hs__a21oi_1"):
        assert pinaccess.blocked_pins(env.hs_lef(), name) == [], name


def test_pin_access_finds_met1_over_a_pin():
    assert pinaccess.blocked_pins(CASES / "pin_covered.lef") == ["A"]


def test_pin_access_needs_room_for_a_via1():
    """Pin A's mcon pad fits inside a ring of the cell's met1 (0.14 clear on every side), but a via1
    landing on it does not, either way round: the router could land on A and not leave it."""
    assert pinaccess.blocked_pins(CASES / "pin_ringed.lef") == ["A"]


@pytest.mark.parametrize("name", sorted(catalog.all_cells()))
def test_pin_access_of_our_cells(name):
    """Every signal pin of every cell of the library keeps room for a via1 on its mcon (committed LEF)."""
    assert pinaccess.blocked_pins(catalog.get(name).lef) == []


def _plan(wrap):
    extras = [n for n in ("cd_buf_1", "cd_tbl_1", "cd_and3_1") if n in catalog.all_cells()]
    return design.Plan(wrap=wrap, adders=[*design.WRAPS[wrap], design.PHASE_CELL], extras=extras)


@pytest.mark.parametrize("wrap", ["cells", "split"])
def test_cd_adders_behave_as_the_static_baseline(wrap):
    p = _plan(wrap)
    d = WORK / wrap
    d.mkdir(parents=True, exist_ok=True)
    every = d / "sdc_every.v"
    every.write_text(design.every_verilog(p.extras))
    r = simulate.run(p, {"wrap": design.BLOCK_SRC / f"cd_wrap_{wrap}.v", "every": every}, d)
    assert r["checked"] > 300 and r["errors"] == 0, r["mismatches"]


def test_behaviour_check_catches_a_wrong_carry():
    p = _plan("cells")
    d = WORK / "damaged"
    d.mkdir(parents=True, exist_ok=True)
    wrap = d / "cd_wrap.v"  # the carry's generate and propagate swapped: wrong for g=0, p=1
    wrap.write_text((design.BLOCK_SRC / "cd_wrap_cells.v").read_text().replace(
        ".A1(A1), .A2(A2), .B1(B1)", ".A1(B1), .A2(A2), .B1(A1)"))
    every = d / "sdc_every.v"
    every.write_text(design.every_verilog(p.extras))
    r = simulate.run(p, {"wrap": wrap, "every": every}, d)
    assert r["errors"] > 0


def test_escaped_names_renamed_for_netgen():
    text = "  cd_ao21_1 \\u_cla.grp[0].u_c1.u  (.A1(\\u_cla.p[3] ), .X(n1));\n"
    out = signoff.rename_escaped(text)
    assert "\\" not in out and "u_cla_grp_0__u_c1_u" in out and "u_cla_p_3_" in out


@pytest.fixture(scope="module")
def block():
    """make block, once: both variants through the flow and every check; (exit status, results)."""
    from steadydelaycells.block.__main__ import main
    rc = main(["--jobs", "2"])
    return rc, json.loads((design.OUT / "results.json").read_text())


def test_make_block_routes_and_checks_clean(block):
    """make block: both variants routed with zero router DRC, zero Magic drc(full) and zero KLayout
    (feol, beol, offgrid) errors on the flow's merged GDS, netgen LVS match, STA on the routed block."""
    rc, res = block
    assert res["pin_access"]["ok"]
    for v in ("cd", "static"):
        assert res[f"{v}_router_drc"]["violations"] == 0, v
        assert res[f"{v}_magic_drc"]["count"] == 0 and res[f"{v}_klayout_drc"]["count"] == 0, v
        assert res[f"{v}_lvs"]["match"], (v, res[f"{v}_lvs"]["reason"])
    assert res["cd_sta"]["eval_ns"] > 0 and res["static_sta"]["path_ns"] > 0
    # every step's check holds, the SPICE figures aside (test_spice_against_sta); the exit status says so too
    bad = sorted(k for k, v in res.items() if isinstance(v, dict) and not v.get("ok", True) and not k.endswith("_spice"))
    assert bad == [], {k: res[k].get("error") for k in bad}
    assert rc == (0 if all(res[f"{v}_spice"]["ok"] for v in ("cd", "static")) else 1)


def test_cd_block_meets_timing(block):
    """Every CD window check holds (it does not depend on the period) and the min-period search found a
    period for both variants."""
    _, res = block
    assert res["cd_sta"]["window_slack_ns"] >= 0, res["cd_sta"]["window_endpoint"]
    assert res["cd_sta"]["min_period_ns"] and res["static_sta"]["min_period_ns"]


@unmet.mark("tests/test_block.py::test_cd_block_not_slower_than_static")
def test_cd_block_not_slower_than_static(block):
    """The CD style exists to make the critical path faster: the CD block's min period is at most the
    static baseline's, both routed, in the same process."""
    _, res = block
    cd, st = res["cd_sta"]["min_period_ns"], res["static_sta"]["min_period_ns"]
    assert cd and st
    assert cd <= st, f"CD block min period {cd:.3f} ns against the static block's {st:.3f} ns ({cd / st:.2f}x)"


def test_delay_line_kept(block):
    """The flow kept the delay line of the phases: every cd_tbs_1 of synthesis is in the routed netlist."""
    run = design.OUT / "cd" / "results" / "sky130hs" / "sdc_block_cd" / "base"
    n_syn = len(re.findall(r"^\s*cd_tbs_1\s", (run / "1_2_yosys.v").read_text(), re.M))
    n_fin = len(re.findall(r"^\s*cd_tbs_1\s", (run / "6_final.v").read_text(), re.M))
    assert n_syn > 0 and n_fin == n_syn, (n_syn, n_fin)


SPICE_STA = "tests/test_block.py::test_spice_against_sta"


@pytest.mark.parametrize("variant", [unmet.param(SPICE_STA, v, v) for v in ("cd", "static")])
def test_spice_against_sta(block, variant):
    """SPICE of the critical path: every pin of the path switched, energy per add measured at both
    activities, and the path's SPICE arrival within 15 % of OpenSTA's."""
    _, res = block
    sp = res[f"{variant}_spice"]
    assert all(s["spice_ns"] is not None for s in sp["stages"]), sp["stages"]
    assert sp["energy_100_pj"] > 0 and sp["energy_10_pj"] > 0
    assert abs(sp["rel_error"]) <= pathsim.SPICE_STA_TOL, f"SPICE {sp['spice_ns']} ns against STA {sp['sta_ns']} ns ({100 * sp['rel_error']:+.1f} %)"


def test_block_holds_every_cell(block):
    """The CD block instantiates every cell of the catalogue (each needs its tt Liberty)."""
    _, res = block
    cells = sorted(catalog.all_cells())
    assert [n for n in cells if not design.has_liberty(catalog.get(n))] == []
    assert sorted(design.plan().cells) == cells
    assert res["plan"]["short"] == {}


def test_committed_block_report_is_regenerated(block):
    """reports/block.md is the report of this run (written to build/views/), byte for byte."""
    assert freshness.differ(ROOT / "reports" / "block.md") == ""


def test_path_report_parsed():
    """OpenSTA's full_clock_expanded report (a CD evaluation path, tests/fixtures/block_path.rpt, captured
    from a run of the block): the data
    arrival part only, clock port first, every pin split into instance and port, Cap only on outputs."""
    from steadydelaycells.block import pathsim
    text = (FIXTURES / "block_path.rpt").read_text()
    p = pathsim.parse_report(text)
    pts = p["points"]
    arrival = text[:text.index("data arrival time")]
    assert p["edge0"] == 2.0
    assert pts[0]["pin"] == "clk" and pts[0]["inst"] is None and pts[0]["ref"] == "in"
    assert len(pts) == sum(1 for l in arrival.splitlines() if pathsim.POINT.match(l))
    assert [q["time"] for q in pts] == sorted(q["time"] for q in pts)
    assert pts[-1]["port"] == "D" and pts[-1]["ref"] == "sky130_fd_sc_hs__dfxtp_1"
    for q in pts[1:]:
        assert q["pin"] == f"{q['inst']}/{q['port']}"
        assert (q["cap"] is not None) == (q["port"] in ("X", "CLKD", "Q", "Y")), q
    assert {q["edge"] for q in pts} == {"fall"}          # an evaluation: every pin falls


def test_path_sensitising_vectors():
    """Side inputs that make an on-path arc switch in the direction STA reports, from the Liberty
    function of the hs cell (read from the platform's Liberty) or the catalogue's function of ours."""
    from steadydelaycells.block import pathsim
    expr = pathsim.lib_expr(pathsim.hs_function("sky130_fd_sc_hs__a21oi_1", "Y"))
    for pin in ("A1", "A2", "B1"):
        for v_in in (0, 1):
            side = pathsim.sensitise(expr, ["A1", "A2", "B1"], pin, v_in, 1 - v_in)   # inverting cell
            assert pathsim.ev(expr, {**side, pin: v_in}) == 1 - v_in
            assert pathsim.ev(expr, {**side, pin: 1 - v_in}) == v_in
    cd = catalog.get("cd_ao21_1")
    side = pathsim.sensitise(cd.function, list(cd.inputs), "A2", 0, 0)           # D-Q: A2 falls, X falls
    assert pathsim.ev(cd.function, {**side, "A2": 1}) == 1 and pathsim.ev(cd.function, {**side, "A2": 0}) == 0
    with pytest.raises(pathsim.PathSimError):
        pathsim.sensitise(cd.function, list(cd.inputs), "A2", 0, 1)              # positive unate: no way
