"""The block (issue 6): pin access of the cells, behaviour of the CD adders against the static
baseline, and the whole flow with its checks (make block)."""
import json
import re
from pathlib import Path

import pytest

import unmet
from test_block_spec import read_spec
from steadydelaycells import catalog, env
from steadydelaycells.block import design, pathsim, pinaccess, signoff, simulate
from steadydelaycells.checks import freshness

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"     # files taken from elsewhere (a tool's output)
WORK = ROOT / "build" / "tests" / "block"
SPEC = read_spec()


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


def _sources(p, d, wrap):
    every, step = d / "sdc_every.v", d / "cd_step.v"
    every.write_text(design.every_verilog(p.extras))
    step.write_text(design.step_verilog())
    return {"wrap": wrap, "every": every, "step": step}


@pytest.mark.parametrize("wrap", ["cells", "split"])
def test_cd_adders_behave_as_the_static_baseline(wrap):
    p = _plan(wrap)
    d = WORK / wrap
    d.mkdir(parents=True, exist_ok=True)
    r = simulate.run(p, _sources(p, d, design.BLOCK_SRC / f"cd_wrap_{wrap}.v"), d)
    assert r["checked"] > 300 and r["errors"] == 0, r["mismatches"]


def test_behaviour_check_catches_a_wrong_carry():
    p = _plan("cells")
    d = WORK / "damaged"
    d.mkdir(parents=True, exist_ok=True)
    wrap = d / "cd_wrap.v"  # the carry's generate and propagate swapped: wrong for g=0, p=1
    wrap.write_text((design.BLOCK_SRC / "cd_wrap_cells.v").read_text().replace(
        ".A1(A1), .A2(A2), .B1(B1)", ".A1(B1), .A2(A2), .B1(A1)"))
    r = simulate.run(p, _sources(p, d, wrap), d)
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
    """The flow kept the phase line: every phase step of synthesis is in the routed netlist."""
    _, res = block
    step = res["plan"]["phase_cell"]
    run = design.OUT / "cd" / "results" / "sky130hs" / "sdc_block_cd" / "base"
    n_syn = len(re.findall(rf"^\s*{step}\s", (run / "1_2_yosys.v").read_text(), re.M))
    n_fin = len(re.findall(rf"^\s*{step}\s", (run / "6_final.v").read_text(), re.M))
    assert n_syn >= 10 and n_fin == n_syn, (n_syn, n_fin)


SPICE_STA = "tests/test_block.py::test_spice_against_sta"


@pytest.mark.parametrize("variant", [unmet.param(SPICE_STA, v, v) for v in ("cd", "static")])
def test_spice_against_sta(block, variant):
    """SPICE of the critical path: every pin of the path switched, energy per add measured at both
    activities, and the path's SPICE arrival at tt within the spec's tolerance of OpenSTA's."""
    _, res = block
    sp = res[f"{variant}_spice"]
    tol = float(SPEC["SPEC_SPICE_STA_TOL"])
    assert all(s["spice_ns"] is not None for s in sp["stages"]), sp["stages"]
    assert sp["energy_100_pj"] > 0 and sp["energy_10_pj"] > 0
    assert abs(sp["spice_ns"] - sp["sta_ns"]) <= tol * sp["sta_ns"], \
        f"SPICE {sp['spice_ns']} ns against STA {sp['sta_ns']} ns ({100 * (sp['spice_ns'] / sp['sta_ns'] - 1):+.1f} %)"


def test_spice_at_every_corner(block):
    """Both critical paths reach their endpoint in SPICE at every corner of the spec."""
    _, res = block
    for v in ("cd", "static"):
        got = res[f"{v}_spice"]["corners"]
        assert sorted(got) == sorted(SPEC["SPEC_CORNERS"].split()), v
        assert all(got[c]["spice_ns"] > 0 for c in got), (v, got)


# ---------------------------------------------------------------- the clock (issue 12), from results.json
def _stage_leads(sta: dict) -> dict:
    """{instance: lead ns}: a D-Q stage's lead is that of its latest data pin."""
    out = {}
    for pin, d in sta["leads"].items():
        inst = pin.rsplit("/", 1)[0]
        if inst not in out or d["data_ns"] > out[inst]["data_ns"]:
            out[inst] = d
    return {i: d["lead_ns"] for i, d in out.items()}


def test_stage_lead_is_that_of_the_latest_data():
    sta = {"leads": {"u/A": {"lead_ns": -0.5, "data_ns": 1.0}, "u/B": {"lead_ns": 0.12, "data_ns": 1.62},
                     "v/A": {"lead_ns": 0.3, "data_ns": 2.0}}}
    assert _stage_leads(sta) == {"u": 0.12, "v": 0.3}


def lead_ok(lead: float) -> bool:
    return lead >= float(SPEC["SPEC_DQ_LEAD"]) - 1e-12


def step_ok(rise: float, fall: float) -> bool:
    return abs(rise - fall) <= float(SPEC["SPEC_STEP_MATCH"]) * max(rise, fall) + 1e-12


def load_ok(cap_pf: float) -> bool:
    return cap_pf <= float(SPEC["SPEC_PHASE_MAX_LOAD"]) + 1e-12


@pytest.mark.parametrize("lead, ok", [(0.0999, False), (0.1, True), (0.1001, True), (-0.2, False)])
def test_lead_limit(lead, ok):
    assert float(SPEC["SPEC_DQ_LEAD"]) == 0.1 and lead_ok(lead) == ok


@pytest.mark.parametrize("rise, fall, ok", [(0.100, 0.0901, True), (0.100, 0.0899, False),
                                            (0.0901, 0.100, True), (0.0899, 0.100, False)])
def test_step_match_limit(rise, fall, ok):
    assert float(SPEC["SPEC_STEP_MATCH"]) == 0.10 and step_ok(rise, fall) == ok


@pytest.mark.parametrize("cap, ok", [(0.0299, True), (0.030, True), (0.0301, False)])
def test_phase_load_limit(cap, ok):
    assert float(SPEC["SPEC_PHASE_MAX_LOAD"]) == 0.030 and load_ok(cap) == ok


@unmet.mark("tests/test_block.py::test_every_cd_stage_in_dq_mode")
def test_every_cd_stage_in_dq_mode(block):
    """Every CD stage but the first of its chain sees its clock fall at least the spec's DQ_LEAD before its
    latest data (STA at tt, every stage), and so does every D-Q stage of the critical path in SPICE at
    every corner; and every data pin falls within its window (STA's window check)."""
    _, res = block
    sta = res["cd_sta"]
    leads = _stage_leads(sta)
    assert len(leads) >= 20, leads                       # the adders' D-Q stages are there
    short = {i: l for i, l in leads.items() if not lead_ok(l)}
    assert sta["window_slack_ns"] >= 0, sta["window_endpoint"]
    spice = {c: [d for d in v["leads"] if d["lead_ns"] is None or not lead_ok(d["lead_ns"])]
             for c, v in res["cd_spice"]["corners"].items()}
    assert short == {} and all(v == [] for v in spice.values()), (short, spice)


@unmet.mark("tests/test_block.py::test_phase_line_keeps_the_pulse")
def test_phase_line_keeps_the_pulse(block):
    """The phase steps' rise and fall delays match within the spec's fraction (STA, every step of the
    routed block), no phase net drives more than the spec's CLK load, and every CD cell's CLK pin sees a
    high pulse no shorter than that cell's minimum pre-discharge pulse (its datasheet's, tt)."""
    _, res = block
    sta, phase = res["cd_sta"], res["plan"]["phase_cell"]
    steps = {i: s for i, s in sta["steps"].items() if s["ref"] == phase}
    assert len(steps) >= 10, steps
    bad_steps = {i: s for i, s in steps.items() if not step_ok(s["rise_ns"], s["fall_ns"])}
    nets = {n: c["cap_pf"] for n, c in sta["clock_nets"].items() if c["driver"] == phase}
    assert nets, sta["clock_nets"]
    heavy = {n: c for n, c in nets.items() if not load_ok(c)}
    needs = res["pulse_needs"]
    short = {}
    for pin, pulse in sta["pulses"].items():
        inst = pin.rsplit("/", 1)[0]
        # the cell of the pin: its instance's name ends in its cell name in sdc_every, else the wrapper's
        cell = next((c for c in needs if inst.endswith(c)), None)
        need = max((v["tt"] for v in needs.values() if v["tt"] is not None), default=None) if cell is None \
            else needs[cell]["tt"]
        assert need is not None, (pin, needs)
        if pulse * 1000 < need:
            short[pin] = (pulse, need)
    assert bad_steps == {} and heavy == {} and short == {}, (bad_steps, heavy, short)


@unmet.mark("tests/test_block.py::test_high_time_covers_its_needs")
def test_high_time_covers_its_needs(block):
    """The spec's high time is at least (1 + margin) x the longer of the routed block's input half (STA) and
    the slowest CD cell's minimum pre-discharge pulse at ss (every CD cell of the block has one)."""
    _, res = block
    needs = res["pulse_needs"]
    assert needs and all(v["ss"] is not None and v["tt"] is not None for v in needs.values()), needs
    worst_ss = max(v["ss"] for v in needs.values()) / 1000
    need = (1 + float(SPEC["SPEC_HIGH_MARGIN"])) * max(res["cd_sta"]["setup_ns"], worst_ss)
    assert float(SPEC["SPEC_HIGH"]) >= need, f"high time {SPEC['SPEC_HIGH']} ns, needed {need:.3f} ns"


def _written_sdc(text: str) -> dict:
    """The constraints of an SDC that OpenSTA wrote (write_sdc): {command: [(value, object), ...]}."""
    out = {}
    text = text.replace("\\\n", " ")
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        out.setdefault(w[0], []).append(line)
    return out


def port_bits(verilog: str) -> dict:
    """{"input": n, "output": n}: the top's port bits in a flow netlist (clk not counted)."""
    n = {"input": 0, "output": 0}
    for m in re.finditer(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", verilog, re.M):
        if m.group(4) != "clk":
            n[m.group(1)] += abs(int(m.group(2)) - int(m.group(3))) + 1 if m.group(2) else 1
    return n


def sdc_against_spec(text: str, ports: dict, period: float) -> list:
    """Every value of a written SDC that differs from the spec (ports: the design's port bits)."""
    s, bad = _written_sdc(text), []
    num = lambda x: float(x)
    (clk,) = s.get("create_clock", [None])
    m = re.search(r"-period (\S+)(?: -waveform \{(\S+) (\S+)\})?", clk or "")
    if not m or abs(num(m.group(1)) - period) > 1e-4:
        bad.append(f"clock {clk}")
    elif m.group(2) is None or abs(num(m.group(2))) > 1e-6 or abs(num(m.group(3)) - float(SPEC["SPEC_HIGH"])) > 1e-4:
        bad.append(f"waveform {clk}")
    n_in, n_out = ports["input"], ports["output"]
    for cmd, key, n in (("set_input_delay", "SPEC_INPUT_DELAY", n_in), ("set_output_delay", "SPEC_OUTPUT_DELAY", n_out),
                        ("set_load", "SPEC_OUTPUT_LOAD", n_out), ("set_input_transition", "SPEC_INPUT_TRANSITION", n_in + 1)):
        vals = [float(re.search(r"(-?[\d.]+)", l.split(None, 1)[1].replace("-pin_load", "")).group(1)) for l in s.get(cmd, [])]
        if len(vals) != n or any(abs(v - float(SPEC[key])) > 1e-4 for v in vals):
            bad.append(f"{cmd}: {len(vals)} ports, values {sorted(set(vals))}")
    mt = s.get("set_max_transition", [])
    if len(mt) != 1 or abs(float(mt[0].split()[1]) - float(SPEC["SPEC_MAX_TRANSITION"])) > 1e-4:
        bad.append(f"set_max_transition {mt}")
    for l in s.get("set_timing_derate", []):
        side = "EARLY" if "-early" in l else "LATE"
        if abs(float(l.split()[-1]) - float(SPEC[f"SPEC_DERATE_{side}"])) > 1e-6:
            bad.append(l)
    return bad


@pytest.mark.parametrize("variant", ["cd", "static"])
def test_applied_constraints_are_the_spec(block, variant):
    """What OpenSTA applied in sta.py (written back by write_sdc at the flow's period) and what the flow
    ended with (6_final.sdc) are the spec's values; sta.py reads the block's SDC and the spec's STA corner,
    and searches the spec's range."""
    work = design.OUT / variant
    period = float(SPEC[f"SPEC_PERIOD_{variant.upper()}"])
    base = work / "results" / "sky130hs" / f"sdc_block_{variant}" / "base"
    ports = port_bits((base / "6_final.v").read_text())
    assert ports["input"] == 65 and ports["output"] >= 41, ports
    assert sdc_against_spec((work / "sta" / "applied.sdc").read_text(), ports, period) == []
    assert sdc_against_spec((base / "6_final.sdc").read_text(), ports, period) == []
    tcl = (work / "sta" / "sta.tcl").read_text()
    assert f"read_sdc {{{ROOT / 'block' / 'constraint.sdc'}}}" in tcl
    assert not re.search(r"^\s*(create_clock|set_input_delay|set_output_delay|set_load)\b", tcl, re.M)
    (corner,) = SPEC["SPEC_STA_CORNERS"].split()
    libs = re.findall(r"^read_liberty \{(.*)\}$", tcl, re.M)
    assert libs and all(l.endswith(f"{SPEC[f'SPEC_LIB_{corner}']}.lib") for l in libs), libs
    assert f"set lo {float(SPEC['SPEC_SEARCH_LO'])}; set hi {float(SPEC['SPEC_SEARCH_HI'])}" in tcl
    assert f"$i < {int(SPEC['SPEC_SEARCH_STEPS'])}" in tcl


def test_written_sdc_check_finds_a_changed_value(block):
    """The check above fails on the applied SDC with one value changed (each kind)."""
    text = (design.OUT / "cd" / "sta" / "applied.sdc").read_text()
    period = float(SPEC["SPEC_PERIOD_CD"])
    ports = port_bits((design.OUT / "cd" / "results" / "sky130hs" / "sdc_block_cd" / "base" / "6_final.v").read_text())
    assert sdc_against_spec(text, ports, period) == []
    high = f"{float(SPEC['SPEC_HIGH']):.4f}"
    for old, new in ((f"-waveform {{0.0000 {high}}}", f"-waveform {{0.0000 {period / 2:.4f}}}"),
                     (f"-waveform {{0.0000 {high}}} ", ""),
                     (f"-period {period:.4f}", f"-period {period + 0.001:.4f}"),
                     ("set_load -pin_load 0.0050 [get_ports {x[0]}]", "set_load -pin_load 0.0051 [get_ports {x[0]}]"),
                     ("set_max_transition 1.0000", "set_max_transition 1.5000")):
        assert old in text, old
        assert sdc_against_spec(text.replace(old, new, 1), ports, period) != [], old


@unmet.mark("tests/test_block.py::test_cd_period_ratio_reaches_the_paper")
def test_cd_period_ratio_reaches_the_paper(block):
    """The paper's CD CLA runs at 0.61 of the static one's delay and 0.36 of its EDP (100 % activity)."""
    _, res = block
    cd, st = res["cd_sta"]["min_period_ns"], res["static_sta"]["min_period_ns"]
    e_cd, e_st = res["cd_spice"]["energy_100_pj"], res["static_spice"]["energy_100_pj"]
    assert cd / st <= float(SPEC["SPEC_PAPER_PERIOD_RATIO"]), f"period ratio {cd / st:.2f}"
    assert (e_cd * cd) / (e_st * st) <= float(SPEC["SPEC_PAPER_EDP_RATIO"]), f"EDP ratio {(e_cd * cd) / (e_st * st):.2f}"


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
