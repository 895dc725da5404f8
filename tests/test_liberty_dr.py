"""Liberty of the dual-rail domino cells (issue 5 with issue 3 item 3): content, OpenSTA, regeneration.

The committed files cells/dr_*/<cell>__<corner>.lib are made by `python -m steadydelaycells.char.cd <cell>`
(characterise_cell dispatches family "dr" to steadydelaycells.char.dr). test_liberty_cd.py already reads
every committed file and the merged libraries with OpenSTA and checks each names today's extraction; here:
each dr file holds the arcs of the domino model (char/dr.py docstring), a tiny netlist timed by OpenSTA
uses them (CLK->rail on both edges, data rail->rail, the setup against CLK's fall), and dr_buf_1
regenerates byte-identical at tt (simulated again, one ngspice process).
"""
import re

import pytest

from steadydelaycells import BUILD, catalog, env, proc
from steadydelaycells.char import cd, dr, libread
from steadydelaycells.sim import domino, spice


WORK = BUILD / "tests" / "liberty_dr"
LABELS = [spice.corner(c).label for c in cd.CORNERS]
DR = [c for c in catalog.all_cells().values() if c.family == "dr"]


def test_every_dr_cell_has_liberty():
    missing = [cd.lib_path(c, l).name for c in DR for l in LABELS if not cd.lib_path(c, l).exists()]
    assert DR and not missing, missing


def _timing(pin, related, ttype):
    return [t for t in pin.find("timing") if t.attrs.get("related_pin") == related
            and t.attrs.get("timing_type", "combinational") == ttype]


def _nldm(t, kind):
    (tb,) = t.find(kind)
    i1, i2, rows = libread.table(tb)
    assert len(i1) >= 7 and len(i2) >= 7, (kind, len(i1), len(i2))
    assert min(i1) <= 0.01 and max(i1) >= 1.5
    for r in rows:
        assert all(v > 0 for v in r), (kind, r)
        assert all(b >= a for a, b in zip(r, r[1:])), (kind, "not rising with load", r)
    return rows


@pytest.mark.parametrize("cell", DR, ids=lambda c: c.name)
@pytest.mark.parametrize("label", LABELS)
def test_dr_liberty_content(cell, label):
    path = cd.lib_path(cell, label)
    g = libread.cell(cell.name, path)
    assert g.find("pin", cell.clock)[0].attrs["clock"] == "true"
    arcs = dr.arcs(cell)
    for o in cell.outs:
        y = g.find("pin", o)[0]
        (rise,) = _timing(y, cell.clock, "rising_edge")
        (fall,) = _timing(y, cell.clock, "falling_edge")
        assert {t.kind for t in rise.groups} == {"cell_rise", "rise_transition"}
        assert {t.kind for t in fall.groups} == {"cell_fall", "fall_transition"}
        for t, kinds in ((rise, ("cell_rise", "rise_transition")), (fall, ("cell_fall", "fall_transition"))):
            for k in kinds:
                _nldm(t, k)
        # data arcs exactly where an input rail rising makes this rail rise; rise tables only
        related = sorted(t.attrs["related_pin"] for t in y.find("timing")
                         if t.attrs.get("timing_type", "combinational") == "combinational")
        assert related == sorted(p for p, oo in arcs if oo == o), related
        for p in related:
            (a,) = _timing(y, p, "combinational")
            assert a.attrs["timing_sense"] == "positive_unate"
            assert {t.kind for t in a.groups} == {"cell_rise", "rise_transition"}
            _nldm(a, "cell_rise")
        assert [ip for ip in y.find("internal_power") if ip.attrs.get("related_pin") == cell.clock]
    for p in cell.inputs:
        pin = g.find("pin", p)[0]
        assert float(pin.attrs["capacitance"]) > 0
        (su,) = _timing(pin, cell.clock, "setup_falling")
        (rc,) = su.find("rise_constraint")
        _, _, rows = libread.table(rc)
        # the rail must arrive before CLK falls: a positive setup, larger for a slower pin
        assert all(v > 0 for r in rows for v in r), rows
        assert all(r[-1] > r[0] for r in rows), rows
    whens = {lk.attrs["when"] for lk in g.find("leakage_power")}
    assert len(whens) == 2 * (1 + 2 ** len(domino.logic_inputs(cell)))
    assert "/*" in path.read_text() and "Dual-rail domino" in path.read_text()


def test_sta_times_dr_arcs():
    """dr_and2_1 and dr_buf_1 between ports: OpenSTA times CLK->Y_T on the rising edge (evaluation), CLK->Y_F on
    the falling edge (precharge), the data rails through to the outputs, and the setup of a rising rail
    against CLK's fall."""
    label = "tt_025C_1v80"
    d = WORK / "sta"
    d.mkdir(parents=True, exist_ok=True)
    merged = cd.merge(DR, label, out_dir=d)
    (d / "top.v").write_text(
        "module top (clk, at, af, bt, bf, yt, yf, zt, zf);\n  input clk, at, af, bt, bf;\n"
        "  output yt, yf, zt, zf;\n  wire gt, gf;\n"
        "  dr_and2_1 u1 (.A_T(at), .A_F(af), .B_T(bt), .B_F(bf), .CLK(clk), .Y_T(gt), .Y_F(gf));\n"
        "  dr_buf_1 u2 (.A_T(gt), .A_F(gf), .CLK(clk), .Y_T(zt), .Y_F(zf));\n"
        "  assign yt = gt;\n  assign yf = gf;\nendmodule\n")
    checks = {
        "clk_rise": "-from [get_pins u1/CLK] -rise_through [get_pins u1/Y_T] -to [get_ports yt]",
        "clk_fall": "-from [get_pins u1/CLK] -fall_through [get_pins u1/Y_F] -to [get_ports yf]",
        "data": "-rise_through [get_pins u1/A_T] -through [get_pins u1/Y_T] -to [get_ports yt]",
        "setup_chain": "-rise_to [get_pins u2/A_T]",
        "setup_port": "-rise_to [get_pins u1/B_F]",
    }
    tcl = [f"read_liberty {merged.resolve()}", "read_verilog top.v", "link_design top",
           "create_clock -name clk -period 2 [get_ports clk]",
           "set_input_delay -clock clk 0.3 [get_ports {at af bt bf}]",
           "set_input_transition 0.1 [get_ports {at af bt bf clk}]",
           "set_load 0.005 [get_ports {yt yf zt zf}]", "set_output_delay -clock clk 0 [get_ports {yt yf zt zf}]"]
    for k, v in checks.items():
        tcl += [f'puts "=== {k}"', f"report_checks {v} -format full -fields {{input_pin slew}} -digits 4"]
    tcl.append('puts "=== end"')
    (d / "run.tcl").write_text("\n".join(tcl) + "\n")
    r = proc.run([env.tool("sta"), "-no_init", "-no_splash", "-exit", str((d / "run.tcl").resolve())],
                 guard="sta_liberty", capture_output=True, text=True, cwd=d)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    sec = dict(re.findall(r"=== (\w+)\n(.*?)(?==== )", out, re.S))
    for k in checks:
        assert "slack" in sec.get(k, ""), f"{k}: no path\n{sec.get(k)}"
    assert "rising edge-triggered" in sec["clk_rise"] and "^ u1/Y_T (dr_and2_1)" in sec["clk_rise"]
    assert "falling edge-triggered" in sec["clk_fall"] and "v u1/Y_F (dr_and2_1)" in sec["clk_fall"]
    assert "^ u1/A_T (dr_and2_1)" in sec["data"] and "^ u1/Y_T (dr_and2_1)" in sec["data"]
    for k in ("setup_chain", "setup_port"):
        assert "library setup time" in sec[k] and "clock clk (fall edge)" in sec[k], sec[k]


def test_dr_regenerates_byte_identical(tmp_path):
    """dr_buf_1 simulated again from its extracted netlist at tt (the first corner of the committed run)."""
    cell = catalog.get("dr_buf_1")
    if not (cell.build / "ext" / f"{cell.name}.pex.spice").exists():
        from steadydelaycells import flow
        flow.run([cell.name], flow.BUILD_STEPS, jobs=1, quiet=True)
    label = LABELS[0]
    paths = cd.characterise_cell(cell, corners=(cd.CORNERS[0],), workdir=WORK / "regen", out_dir=tmp_path)
    assert paths[label].read_bytes() == cd.lib_path(cell, label).read_bytes()
