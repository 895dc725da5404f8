"""Liberty of the CD and timing-block cells (issue 3, item 3): content, OpenSTA, regeneration.

The committed files cells/<function>/<cell>__<corner>.lib are made by
`python -m steadydelaycells.char.cd <cell>` (steadydelaycells.char.cd.characterise_cell).
Here: every committed file and the merged library per corner is read by OpenSTA without a
warning or error; each CD file holds the arcs the CD model needs; a tiny netlist timed by
OpenSTA uses every arc (CLK->X on both edges, every data pin->X, the setup_falling checks, the
timing-block CLK->CLKD arcs); one cell regenerates byte-identical (simulated again, one cell
after the other, one ngspice process each).
"""
import re

import pytest

from built import need
from steadydelaycells import BUILD, REPO, catalog, env, proc
from steadydelaycells.char import cd, libread
from steadydelaycells.sim import spice


WORK = BUILD / "tests" / "liberty_cd"
LABELS = [spice.corner(c).label for c in cd.CORNERS]
REQUIRED = ("cd_buf_1", "cd_and2_1", "cd_tbs_1", "cd_tbl_1")


def lib_cells() -> list:
    """Every cell of the catalogue: each must have a committed Liberty file at every corner."""
    return list(catalog.all_cells().values())


def lib_files() -> list:
    return [cd.lib_path(c, l) for c in lib_cells() for l in LABELS]


def sta(tcl: str, name: str) -> str:
    d = WORK / "sta" / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "run.tcl").write_text(tcl)
    r = proc.run([env.tool("sta"), "-no_init", "-no_splash", "-exit", str((d / "run.tcl").resolve())],
                 guard="sta_liberty", capture_output=True, text=True, cwd=d)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    return out


@pytest.fixture(scope="module")
def merged():
    return {l: cd.merge(lib_cells(), l, out_dir=WORK / "merged") for l in LABELS}


def test_every_cell_has_liberty():
    missing = [cd.lib_path(c, l).name for c in lib_cells() for l in LABELS if not cd.lib_path(c, l).exists()]
    assert not missing, missing
    assert set(REQUIRED) <= {c.name for c in lib_cells()}


def test_no_machine_path_in_liberty():
    for p in lib_files():
        text = p.read_text()
        for machine in (str(REPO), str(env.pdk_root()), str(env.flow_home()), "/tmp/", "/root/"):
            assert machine not in text, (p, machine)


@pytest.mark.parametrize("path", lib_files(), ids=lambda p: p.name)
def test_sta_reads_file_without_warning(path):
    out = sta(f"read_liberty {path.resolve()}\nputs \"cells: [llength [get_lib_cells */*]]\"\n", path.stem)
    assert not re.search(r"warning|error", out, re.I), out
    assert "cells: 1" in out, out


def test_sta_reads_merged_without_warning(merged):
    n = len(lib_cells())
    for label, path in merged.items():
        out = sta(f"read_liberty {path.resolve()}\nputs \"cells: [llength [get_lib_cells */*]]\"\n", f"merged_{label}")
        assert not re.search(r"warning|error", out, re.I), out
        assert f"cells: {n}" in out, out


def test_merge_is_deterministic(merged, tmp_path):
    for label, path in merged.items():
        again = cd.merge(list(reversed(lib_cells())), label, out_dir=tmp_path)
        assert again.read_bytes() == path.read_bytes()


def _timing(pin, related, ttype):
    return [t for t in pin.find("timing") if t.attrs.get("related_pin") == related
            and t.attrs.get("timing_type", "combinational") == ttype]


@pytest.mark.parametrize("cell", [c for c in lib_cells() if c.family == "cd"], ids=lambda c: c.name)
@pytest.mark.parametrize("label", LABELS)
def test_cd_liberty_content(cell, label):
    path = cd.lib_path(cell, label)
    g = libread.cell(cell.name, path)
    clk = g.find("pin", cell.clock)[0]
    assert clk.attrs["clock"] == "true"
    x = g.find("pin", cell.output)[0]

    def table(t, kind):
        tb = t.find(kind)
        assert len(tb) == 1, (kind, t.attrs)
        return libread.table(tb[0])

    def nldm(t, kind):
        i1, i2, rows = table(t, kind)
        assert len(i1) >= 7 and len(i2) >= 7, (kind, len(i1), len(i2))
        assert min(i1) <= 0.01 and max(i1) >= 1.5           # the hs slew range
        for r in rows:
            assert all(v > 0 for v in r), (kind, r)
            assert all(b >= a for a, b in zip(r, r[1:])), (kind, "not rising with load", r)
        return i1, i2, rows

    (rise,) = _timing(x, cell.clock, "rising_edge")
    (fall,) = _timing(x, cell.clock, "falling_edge")
    assert {t.kind for t in rise.groups} == {"cell_rise", "rise_transition"}
    assert {t.kind for t in fall.groups} == {"cell_fall", "fall_transition"}
    for t, kinds in ((rise, ("cell_rise", "rise_transition")), (fall, ("cell_fall", "fall_transition"))):
        for k in kinds:
            nldm(t, k)
    for p in cell.inputs:
        (dq,) = _timing(x, p, "combinational")
        assert dq.attrs["timing_sense"] == "positive_unate"
        assert {t.kind for t in dq.groups} == {"cell_fall", "fall_transition"}
        for k in ("cell_fall", "fall_transition"):
            nldm(dq, k)
        pin = g.find("pin", p)[0]
        (su,) = _timing(pin, cell.clock, "setup_falling")
        _, i2, fc = table(su, "fall_constraint")
        table(su, "rise_constraint")
        # a sharp pin may fall after CLK falls (inside the window): the fall constraint is negative there;
        # a slow pin against a short window (1.5 ns at ff) must be down before: positive, stated in the comment
        assert all(v < 0 for r in fc for v, sd in zip(r, i2) if sd <= 0.2), fc
        if any(v >= 0 for r in fc for v in r):
            assert "(b) where" in path.read_text()
        assert float(pin.attrs["capacitance"]) > 0
        assert [ip for ip in x.find("internal_power") if ip.attrs.get("related_pin") == p]
    assert [ip for ip in x.find("internal_power") if ip.attrs.get("related_pin") == cell.clock]
    assert clk.find("internal_power")
    whens = {lk.attrs["when"] for lk in g.find("leakage_power")}
    assert len(whens) == 2 ** (len(cell.inputs) + 1)
    assert any(w.startswith(cell.clock) for w in whens) and any(w.startswith("!" + cell.clock) for w in whens)
    assert "/*" in path.read_text()                            # the measurement is stated in a comment


@pytest.mark.parametrize("cell", [c for c in lib_cells() if c.family == "tb"], ids=lambda c: c.name)
def test_tb_liberty_content(cell):
    for label in LABELS:
        g = libread.cell(cell.name, cd.lib_path(cell, label))
        out = g.find("pin", cell.output)[0]
        (arc,) = _timing(out, cell.clock, "combinational")
        assert arc.attrs["timing_sense"] == "positive_unate"
        assert {t.kind for t in arc.groups} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


def test_sta_times_every_arc(merged):
    """cd_and2_1 fed by hs buffers and a port, cd_buf_1 after it, the tb cells in a data path; a clock on
    CLK. Every CD arc (CLK->X rise and fall edge, each data pin->X, each setup_falling check with a rising
    and a falling data edge) and the tb arcs show up in report_checks."""
    label = "tt_025C_1v80"
    hs = libread.kit_tt_path()
    d = WORK / "sta" / "design"
    d.mkdir(parents=True, exist_ok=True)
    (d / "top.v").write_text(
        "module top (clk, a, b, t, x, y, z);\n  input clk, a, b, t;\n  output x, y, z;\n  wire a1, x1, t1;\n"
        "  sky130_fd_sc_hs__buf_1 ub (.A(a), .X(a1));\n"
        "  cd_and2_1 u1 (.A(a1), .B(b), .CLK(clk), .X(x1));\n"
        "  sky130_fd_sc_hs__inv_1 ui (.A(x1), .Y(x));\n"
        "  cd_buf_1 u2 (.A(a1), .CLK(clk), .X(y));\n"
        "  cd_tbs_1 us (.CLK(t), .CLKD(t1));\n"
        "  cd_tbl_1 ul (.CLK(t1), .CLKD(z));\nendmodule\n")
    checks = {
        "clk_rise_x": "-from [get_pins u1/CLK] -rise_through [get_pins u1/X]",
        "clk_fall_x": "-from [get_pins u1/CLK] -fall_through [get_pins u1/X]",
        "a_x": "-fall_through [get_pins u1/A] -through [get_pins u1/X] -to [get_ports x]",
        "b_x": "-fall_through [get_pins u1/B] -through [get_pins u1/X] -to [get_ports x]",
        "buf_a_x": "-fall_through [get_pins u2/A] -through [get_pins u2/X] -to [get_ports y]",
        "setup_a_rise": "-rise_to [get_pins u1/A]",
        "setup_a_fall": "-fall_to [get_pins u1/A]",
        "setup_b_rise": "-rise_to [get_pins u1/B]",
        "setup_b_fall": "-fall_to [get_pins u1/B]",
        "tb_rise": "-rise_through [get_pins us/CLKD] -through [get_pins ul/CLKD]",
        "tb_fall": "-fall_through [get_pins us/CLKD] -through [get_pins ul/CLKD]",
    }
    tcl = [f"read_liberty {hs}", f"read_liberty {merged[label].resolve()}", "read_verilog top.v", "link_design top",
           "create_clock -name clk -period 4 [get_ports clk]",
           "set_input_delay -clock clk 0.3 [get_ports {a b t}]",
           "set_input_transition 0.1 [get_ports {a b t clk}]",
           "set_load 0.01 [get_ports {x y z}]", "set_output_delay -clock clk 0 [get_ports {x y z}]"]
    for k, v in checks.items():
        tcl += [f'puts "=== {k}"', f"report_checks {v} -format full -fields {{input_pin slew}} -digits 4"]
    tcl.append('puts "=== end"')
    out = sta("\n".join(tcl) + "\n", "design")
    assert not re.search(r"warning|error", out, re.I), out
    sec = dict(re.findall(r"=== (\w+)\n(.*?)(?==== )", out, re.S))
    for k in checks:
        assert "slack" in sec.get(k, ""), f"{k}: no path\n{sec.get(k)}"
    assert "rising edge-triggered" in sec["clk_rise_x"] and "^ u1/X (cd_and2_1)" in sec["clk_rise_x"]
    assert "falling edge-triggered" in sec["clk_fall_x"] and "v u1/X (cd_and2_1)" in sec["clk_fall_x"]
    for k, pin in (("a_x", "u1/A"), ("b_x", "u1/B"), ("buf_a_x", "u2/A")):
        assert f"v {pin} (" in sec[k] and "v " + pin.split("/")[0] + "/X (" in sec[k], sec[k]
    for k in ("setup_a_rise", "setup_a_fall", "setup_b_rise", "setup_b_fall"):
        assert "library setup time" in sec[k] and "clock clk (fall edge)" in sec[k], sec[k]
    for k in ("tb_rise", "tb_fall"):
        assert "us/CLKD (cd_tbs_1)" in sec[k] and "ul/CLKD (cd_tbl_1)" in sec[k], sec[k]


def test_non_monotone_function_is_refused():
    fake = catalog.Cell(name="cd_fake_1", inputs=("A", "B"), function="A & ~B", plan_n="", plan_p="")
    with pytest.raises(cd.CDCharError, match="not positive unate"):
        cd.check_monotone(fake)


@pytest.mark.parametrize("name", ["cd_tbs_1", "cd_buf_1"])
def test_regenerates_byte_identical(name, tmp_path):
    """Simulated again from the extracted netlist (tt only, the first corner of the committed run)."""
    cell = catalog.get(name)
    pex = cell.build / "ext" / f"{cell.name}.pex.spice"
    if not pex.exists():
        from steadydelaycells import flow
        flow.run([name], flow.BUILD_STEPS, jobs=1, quiet=True)
    label = LABELS[0]
    paths = cd.characterise_cell(cell, corners=(cd.CORNERS[0],), workdir=WORK / "regen" / name, out_dir=tmp_path)
    assert paths[label].read_bytes() == cd.lib_path(cell, label).read_bytes()


@pytest.mark.parametrize("cell", lib_cells(), ids=lambda c: c.name)
def test_liberty_made_from_current_netlist(request, cell):
    """Each file names the sha256 of the extracted netlist it was made from; it must be today's."""
    need(request, cell.build / "ext" / f"{cell.name}.pex.spice")
    for label in LABELS:
        assert cd.lib_digest(cd.lib_path(cell, label)) == cd.netlist_digest(cell), \
            f"{cd.lib_path(cell, label).name} is stale: run python -m steadydelaycells.char.cd {cell.name}"


class _FakeSession:
    """Stands in for char.session.Session in Runner.leakage: `op` has a DC solution only when at most
    `fit` instances are away from the parking state (CLK high, inputs low), as cd_g4_1's packs at
    ff_n40C_1v95 behaved (24 states: ngspice fell back to its transient op; 6 or fewer: DC)."""

    def __init__(self, cell, fit):
        self.cell, self.fit, self.level, self.ops = cell, fit, {}, []

    def cmd(self, text, check=True):
        m = re.match(r"alter @vn_(\d+)_(\w+)\[pwl\] = \[ \S+ (\S+)", text)
        if m:
            self.level[(int(m.group(1)), m.group(2))] = float(m.group(3)) > 0
        return ""

    def state(self, k):
        return {p: int(self.level[(k, p.lower())]) for p in (self.cell.clock, *self.cell.inputs)}

    def op(self):
        busy = [k for k in range(cd.POOL) if self.state(k) != {self.cell.clock: 1, **{p: 0 for p in self.cell.inputs}}]
        self.ops.append(len(busy))
        return len(busy) <= self.fit

    def values(self, exprs):
        out = {}
        for e in exprs:
            k = int(re.search(r"_(\d+)\)", e).group(1))
            st = self.state(k)
            f = 1 if st[self.cell.clock] else cd.f_of(self.cell, {p: st[p] for p in self.cell.inputs})
            # current: a code of the state, so a value read from the wrong instance shows
            out[e] = (1.0 - f) * spice.corner("ff").vdd if e.startswith("v(nx") else \
                int("".join(map(str, st.values())), 2) * 1e-9
        return out


def test_leakage_pack_without_dc_solution_is_split():
    """A pack whose op falls back to ngspice's transient op is never read: it is solved again in halves
    (freed instances parked), each state's value comes from its own instance, in the states' order."""
    cell = catalog.get("cd_g4_1")
    s = _FakeSession(cell, fit=6)
    run = cd.Runner(s, cell, spice.corner("ff"), WORK, libread.thresholds())
    states = [{cell.clock: ck, **v} for ck in (1, 0) for v in cd.vectors(cell)]
    vals = run.leakage(states)
    vdd = spice.corner("ff").vdd
    assert vals == [pytest.approx(vdd * int("".join(map(str, st.values())), 2)) for st in states]
    assert len(s.ops) == len(run.leak_ops) and all(dc == (busy <= 6) for busy, (_, dc) in zip(s.ops, run.leak_ops))
    assert run.leak_ops[:3] == [(24, False), (12, False), (6, True)]
    assert sum(n for n, dc in run.leak_ops if dc) == len(states)
    s1 = _FakeSession(cell, fit=0)
    with pytest.raises(cd.CDCharError, match="no DC solution"):
        cd.Runner(s1, cell, spice.corner("ff"), WORK, libread.thresholds()).leakage(states)
