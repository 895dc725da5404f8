"""Characteriser validation on hs and2_1 and inv_1 (issue 3, item 4) and the Liberty writer.

The hs cells are extracted from the platform GDS with Magic into build/, characterised at
tt_025C_1v80 with the kit's own indices and compared with the kit's tt Liberty entry by entry.
Acceptance: median <= 5 % and worst <= 15 % relative error per cell over every cell_rise,
cell_fall, rise_transition and fall_transition entry. OpenSTA must read the written Liberty
without a warning.
"""
import re

import numpy as np
import pytest

import unmet
from steadydelaycells import BUILD, REPO, proc
from steadydelaycells.checks import freshness
from steadydelaycells.char import characterise as ch
from steadydelaycells.char import hsval, libread
from steadydelaycells.views import liberty as lib


WORK = BUILD / "tests" / "characteriser"


@pytest.fixture(scope="module")
def validation():
    return hsval.validate(workdir=WORK)


@pytest.mark.parametrize("cell", hsval.CELLS)
def test_arcs_and_function_match_kit(validation, cell):
    v = validation[cell]
    kit = v["kit"]
    ours = {(a.pin, a.related_pin): a.timing_sense for a in v["model"].arcs}
    assert ours == kit["sense"]
    for p in v["model"].pins:
        if p.direction == "output":
            assert p.function == kit["functions"][p.name]
    # every kit index was simulated
    for a in v["model"].arcs:
        for kind, t in a.tables.items():
            i1, i2, _ = kit["tables"][(a.pin, a.related_pin, kind)]
            assert t.index_1 == tuple(i1) and t.index_2 == tuple(i2)


# Known failure, reported on issue 3 and kept visible (strict: it must be looked at once it passes).
# The bound is unchanged. With the uniform LOD parameters (rules.fet_lod) inv_1 is at median 3.2 %,
# and2_1 at 5.3 %; the worst entries are cell_rise of and2_1 at slews >= 0.67 ns and small loads (~40 ps of a
# 2.5 ns ramp) and inv_1 cell_fall at load 0 where the kit's delay crosses zero (0.0031 ns).
# Cause measured (issue 3): the kit's Liberty was made from netlists whose FETs carry their own sa/sb (the
# distance from each gate edge to the end of its diffusion strip, from the layout); the uniform 0.265 um makes
# a pfet on a long shared strip ~15 % too strong. Per-device sa/sb measured from the hs GDS: and2_1 median
# 1.5 %, worst 19.8 % (A->X cell_rise at load 0, slew 1.5 ns: 76.7 vs 64.0 ps); inv_1 median 2.6 %, worst
# 58.7 % (entries under 3 ps). Not yet applied: it changes every extracted netlist, so every Liberty file.
@pytest.mark.parametrize("cell", [unmet.param("tests/test_characteriser.py::test_timing_tables_within_bounds", c, c)
                                  for c in hsval.CELLS])
def test_timing_tables_within_bounds(validation, cell):
    cmp = validation[cell]["cmp"]
    a = cmp["all"]
    per = "; ".join(f"{k}: median {100 * s['median']:.1f} %, worst {100 * s['worst']:.1f} %"
                    for k, s in cmp["kinds"].items())
    w = cmp["worst_at"]
    msg = (f"{cell}: median {100 * a['median']:.1f} % (bound {100 * hsval.MEDIAN_BOUND:.0f} %), "
           f"worst {100 * a['worst']:.1f} % (bound {100 * hsval.WORST_BOUND:.0f} %) at {w}; {per}")
    assert a["n"] == sum(s["n"] for s in cmp["kinds"].values()) > 0
    assert a["median"] <= hsval.MEDIAN_BOUND, msg
    assert a["worst"] <= hsval.WORST_BOUND, msg


def test_committed_report_is_regenerated(validation):
    """reports/characteriser.md equals the report of this validation, regenerated into build/views/."""
    assert REPO / "build" in hsval.write_report(validation).parents
    assert freshness.differ(REPO / "reports" / "characteriser.md") == ""


@pytest.mark.parametrize("cell", hsval.CELLS)
def test_sta_reads_written_liberty_without_warning(validation, cell):
    out = hsval.sta_read(validation[cell]["liberty"], WORK / "sta" / cell)
    assert not re.search(r"warning|error", out, re.I), out
    assert "cells: 1" in out, out


def test_sta_times_every_arc(validation):
    """A tiny netlist (inv_1 driving both and2_1 inputs) is timed through every written arc."""
    d = WORK / "sta_design"
    d.mkdir(parents=True, exist_ok=True)
    (d / "top.v").write_text(
        "module top (a, x);\n  input a;\n  output x;\n  wire y;\n"
        "  sky130_fd_sc_hs__inv_1 u1 (.A(a), .Y(y));\n"
        "  sky130_fd_sc_hs__and2_1 u2 (.A(y), .B(y), .X(x));\nendmodule\n")
    libs = "\n".join(f"read_liberty {validation[c]['liberty'].resolve()}" for c in hsval.CELLS)
    (d / "run.tcl").write_text(
        f"{libs}\nread_verilog {(d / 'top.v').resolve()}\nlink_design top\n"
        "create_clock -name vclk -period 10\nset_input_delay -clock vclk 0 [get_ports a]\nset_input_transition 0.1 [get_ports a]\n"
        "set_load 0.01 [get_ports x]\nset_output_delay -clock vclk 0 [get_ports x]\n"
        "report_checks -rise_from [get_ports a] -through [get_pins u2/A] -to [get_ports x] "
        "-format full -digits 4\n"
        "report_checks -fall_from [get_ports a] -through [get_pins u2/B] -to [get_ports x] "
        "-format full -digits 4\n")
    r = proc.run(["sta", "-no_init", "-no_splash", "-exit", str((d / "run.tcl").resolve())], guard="sta_liberty",
                 capture_output=True, text=True, cwd=d)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert out.count("data arrival time") >= 4, out
    for inst in ("u1/Y", "u2/X"):
        assert inst in out, out


@pytest.mark.parametrize("cell", hsval.CELLS)
def test_liberty_regenerates_byte_identical(validation, cell, tmp_path):
    v = validation[cell]
    first = v["liberty"].read_bytes()
    again = hsval.write_liberty(v["model"], tmp_path)
    assert again.read_bytes() == first
    # the text depends on the data, not on the order it was given in
    m = v["model"]
    shuffled = lib.CellModel(m.name, m.area, m.pins[::-1], m.arcs[::-1], m.power[::-1], m.leakage[::-1], m.footprint)
    assert (hsval.write_liberty(shuffled, tmp_path / "s")).read_bytes() == first


@pytest.mark.parametrize("cell", hsval.CELLS)
def test_written_tables_read_back(validation, cell):
    """Our own Liberty reader finds every written table back, to the written number format."""
    v = validation[cell]
    g = libread.cell(cell, v["liberty"])
    assert libread.thresholds(v["liberty"]) == libread.thresholds()
    for a in v["model"].arcs:
        pin = g.find("pin", a.pin)[0]
        tim = [t for t in pin.find("timing") if t.attrs["related_pin"] == a.related_pin]
        assert len(tim) == 1 and tim[0].attrs["timing_sense"] == a.timing_sense
        for tab in tim[0].groups:
            i1, i2, rows = libread.table(tab)
            ref = a.tables[tab.kind]
            assert np.allclose(rows, ref.values, rtol=0, atol=0.6 * 10 ** -lib.DECIMALS)
            assert np.allclose(i1, ref.index_1) and np.allclose(i2, ref.index_2)


def test_lod_parameters_added_to_fets_only():
    text = ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15\n"
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15 sa=0.5 sb=0.5\n"
            "C0 Y VGND 0.1f\n")
    lines = ch.with_lod(text).splitlines()
    assert lines[0].endswith("l=0.15 sa=0.265 sb=0.265 sd=0.28")
    assert lines[1].endswith("sa=0.5 sb=0.5")          # given values are kept
    assert lines[2] == "C0 Y VGND 0.1f"


@pytest.mark.parametrize("cell", hsval.CELLS)
def test_simulated_netlist_carries_lod(validation, cell):
    dut = (WORK / cell / "char" / "dut.spice").read_text()
    fets = [l for l in dut.splitlines() if l.startswith("X") and "sky130_fd_pr__" in l]
    assert fets and all("sa=0.265 sb=0.265 sd=0.28" in l for l in fets)


def test_function_from_truth_table():
    assert ch.sop(["A", "B"], {(1, 1)}) == "(A&B)"
    assert ch.sop(["A"], {(0,)}) == "(!A)"
    assert ch.sop(["A", "B", "C"], {(1, 1, 0), (1, 1, 1), (0, 0, 1), (1, 0, 1)}) == "(!B&C) | (A&B)"
    assert ch.sop(["A", "B"], {(0, 1), (1, 0)}) == "(!A&B) | (A&!B)"


def test_number_format_is_fixed():
    assert lib.num(-0.0) == lib.num(0.0) == "0.0000000"
    assert lib.num(-1e-12) == "0.0000000"
    assert lib.num(0.12345678) == "0.1234568"


def test_regeneration_from_simulation_is_byte_identical(validation, tmp_path):
    """Two independent characterisations (tt, ss, ff; default 7 x 7 grid) give byte-identical Liberty."""
    src = WORK / "sky130_fd_sc_hs__inv_1" / "sky130_fd_sc_hs__inv_1.spice"
    texts = []
    for i in range(2):
        r = ch.characterise(src, "sky130_fd_sc_hs__inv_1", tmp_path / f"run{i}", corners=("tt", "ss", "ff"), area=1.0)
        assert set(r.cells) == {"tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"}
        texts.append([lib.library_text(f"x__{k}", ch.lib_corner(r.corners[k]), [m]) for k, m in sorted(r.cells.items())])
        # slower at ss than at tt, faster at ff (same table entry)
        cr = {k: m.arcs[0].tables["cell_rise"].values[3][3] for k, m in r.cells.items()}
        assert cr["ff_n40C_1v95"] < cr["tt_025C_1v80"] < cr["ss_100C_1v60"]
    assert texts[0] == texts[1]
