"""Functional tests of the CD cells: ngspice on the netlist against Icarus on the Verilog model."""
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from steadydelaycells import BUILD
from steadydelaycells.catalog import Cell, get
from steadydelaycells.sim import functional, spice
from steadydelaycells.views import verilog


WORK = BUILD / "tests" / "functional"


def _run(cell, netlist, name, corners=("tt", "ss")):
    return functional.run(cell, netlist, cell.name, WORK / name, corners=corners)


def _check_all_match(res, corners):
    assert set(res) == set(corners)
    for cname, r in res.items():
        bad = [row for row in r["vectors"] if row[1] != row[2]]
        assert not bad, f"{cname}: mismatches (vector, expected, got): {bad}"
        assert r["pass"]
        vdd = spice.CORNERS[cname].vdd
        assert r["x_high_min"] > 0.8 * vdd and r["x_low_max"] < 0.2 * vdd
        # both phases of every cycle sampled, both values seen
        assert {s["phase"] for s in r["samples"]} == {"high", "low"}
        assert {row[1] for row in r["vectors"]} == {0, 1}


@pytest.mark.parametrize("name", ["cd_buf_1", "cd_and2_1"])
def test_hand_cdl_matches_verilog(name):
    cell = get(name)
    verilog.write(cell)
    res = _run(cell, cell.cdl, f"{name}_cdl")
    _check_all_match(res, ("tt", "ss"))
    n = len(functional.vectors(cell))
    assert n == 2 * 2 ** len(cell.inputs)
    assert all(len(r["vectors"]) == 2 * n for r in res.values())


def _cut_pulldown(text):
    """cd_and2_1 with the B transistor's source cut from VGND: nx can never discharge."""
    new, n = re.subn(r"^(XNB na B) VGND", r"\1 cut_open", text, flags=re.M)
    assert n == 1
    return new


def test_cut_pulldown_fails():
    cell = get("cd_and2_1")
    verilog.write(cell)
    bad = WORK / "bad_cut" / "cd_and2_1_cut.cdl"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(_cut_pulldown(cell.cdl.read_text()))
    res = functional.run(cell, bad, cell.name, WORK / "bad_cut", corners=("tt",))
    r = res["tt"]
    assert not r["pass"]
    wrong = [row for row in r["vectors"] if row[1] != row[2]]
    # exactly the evaluations with A = B = 1 go wrong (X stays 0)
    assert wrong and all(v == (1, 1) and e == 1 and g == 0 for v, e, g in wrong)


def test_stuck_input_fails():
    """cd_buf_1 with the pull-down gate tied to VPWR instead of A: X = 1 always."""
    cell = get("cd_buf_1")
    verilog.write(cell)
    text, n = re.subn(r"^(XNA nx) A ", r"\1 VPWR ", cell.cdl.read_text(), flags=re.M)
    assert n == 1
    bad = WORK / "bad_stuck" / "cd_buf_1_stuck.cdl"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text)
    r = functional.run(cell, bad, cell.name, WORK / "bad_stuck", corners=("tt",))["tt"]
    assert not r["pass"]
    assert {(v, e, g) for v, e, g in r["vectors"] if e != g} == {((0,), 0, 1)}


def _magic_style(cell, text):
    """The hand CDL rewritten as an extracted netlist could look: pins in another order,
    .option scale with sizes in 5 nm units, M-cards with unit suffixes, continuation lines."""
    lines = []
    for i, line in enumerate(text.splitlines()):
        if line.startswith(".subckt"):
            pins = list(cell.pins)
            lines.append(f".subckt {cell.name} " + " ".join(reversed(pins)))
            continue
        m = re.match(r"^X(\S+) (.*) (sky130_fd_pr__\S+) w=(\S+) l=(\S+)$", line)
        if m:
            name, nodes, model, w, l = m.groups()
            w, l = float(w), float(l)
            if i % 2:
                lines.append(f"M{name} {nodes} {model} w={w:g}u l={l:g}u")
            else:
                lines.append(f"X{name} {nodes} {model}\n+ w={round(w / 0.005)} l={round(l / 0.005)}"
                             f" ad={round(w * 0.29 / 0.005 ** 2)} pd={round((2 * w + 0.58) / 0.005)}")
            continue
        lines.append(line)
    return ".option scale=5n\n" + "\n".join(lines) + "\n.end\n"


def test_normalise_netlist_units():
    cell = get("cd_and2_1")
    text, subckts = functional.normalise_netlist(_magic_style(cell, cell.cdl.read_text()))
    assert subckts["cd_and2_1"] == list(reversed(cell.pins))
    assert "scale=" not in text.lower().replace("(scale", "")
    assert not re.search(r"^M", text, re.M)
    pat = r"^X\S+ .* w=(\S+) l=(\S+)"
    sizes = [(float(w), float(l)) for w, l in re.findall(pat, text, re.M)]
    ref = [(float(w), float(l)) for w, l in re.findall(pat, cell.cdl.read_text(), re.M)]
    from steadydelaycells.layout.stick import read_cdl
    assert len(sizes) == len(ref) == len(read_cdl(cell.cdl)[1]) > 0
    assert sizes == [pytest.approx(r) for r in ref]
    assert re.search(r"ad=0\.18\d* ", text)   # 0.64 um * 0.29 um in um^2


def test_extracted_style_netlist_matches():
    cell = get("cd_and2_1")
    verilog.write(cell)
    net = WORK / "magic_style" / "cd_and2_1.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(_magic_style(cell, cell.cdl.read_text()))
    res = functional.run(cell, net, cell.name, WORK / "magic_style", corners=("tt",))
    _check_all_match(res, ("tt",))


def test_expected_values_come_from_verilog(tmp_path):
    """Change the model's function: the expectations follow the Verilog, not Python."""
    @dataclass
    class OrCell(Cell):
        @property
        def built_verilog(self) -> Path:      # the model the simulation reads
            return tmp_path / f"{self.name}.v"

    base = get("cd_and2_1")
    cell = OrCell(name=base.name, inputs=base.inputs, function="A | B", plan_n="", plan_p="")
    cell.built_verilog.write_text(verilog.write_verilog(cell))
    sch = functional.schedule(cell)
    exp = functional.expected(cell, sch, tmp_path)
    for (t, k, phase), e in zip(sch["samples"], exp):
        v = sch["vectors"][k]
        assert e == (1 if phase == "high" else (v["A"] | v["B"]))


def test_unknown_subckt_and_pins():
    cell = get("cd_buf_1")
    with pytest.raises(ValueError):
        functional.run(cell, cell.cdl, "no_such_cell", WORK / "bad_name", corners=("tt",))
    bad = WORK / "bad_pins" / "x.cdl"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(cell.cdl.read_text().replace("VPWR X\n", "VPWR Y\n", 1))
    with pytest.raises(ValueError):
        functional.run(cell, bad, cell.name, WORK / "bad_pins", corners=("tt",))


def test_corner_wrapper(tmp_path):
    assert spice.CORNERS["tt"].label == "tt_025C_1v80"
    assert spice.CORNERS["ss"].label == "ss_100C_1v60"
    assert spice.CORNERS["ff"].label == "ff_n40C_1v95"
    p = spice.write_wrapper("ss", tmp_path)
    text = p.read_text()
    incs = re.findall(r'^\.include "(.*)"$', text, re.M)
    assert [Path(i).name for i in incs] == ["parameters_fet_ss.spice", "parameters_res_nom.spice",
                                            "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice"]
    assert all(Path(i).is_file() for i in incs)
    assert text.index("MC_MM_SWITCH=0") < text.index(".include")
