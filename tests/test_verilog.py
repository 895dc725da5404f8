"""The behavioural Verilog views: deterministic, in step with the catalogue, compile in Icarus."""

import pytest

from steadydelaycells import BUILD, proc
from steadydelaycells.catalog import all_cells
from steadydelaycells.views.verilog import write_verilog

CELLS = sorted(all_cells())


@pytest.mark.parametrize("name", CELLS)
def test_deterministic_and_current(name):
    cell = all_cells()[name]
    text = write_verilog(cell)
    assert text == write_verilog(cell)
    assert f"module {cell.name} (" in text
    if cell.family == "tb":  # timing block: CLKD follows CLK
        assert f"assign {cell.output} = CLK;" in text
    elif cell.family == "dr":  # dual-rail domino: each rail rises on its expression while CLK is high
        for o, e in zip(cell.outs, cell.functions):
            assert f"else if ({e}) {o.lower()}_q = 1'b1;" in text
    else:
        assert f"assign X = CLK ? 1'b1 : ({cell.function});" in text
    for p in (*cell.inputs, "CLK"):
        assert f"({p} => {cell.output}) = (0, 0);" in text


@pytest.mark.parametrize("define", [[], ["-DUSE_POWER_PINS"]])
def test_compiles(define):
    out = BUILD / "tests" / "verilog"
    out.mkdir(parents=True, exist_ok=True)
    files = [str(all_cells()[n].verilog) for n in CELLS]
    r = proc.run(["iverilog", "-g2012", "-Wall", *define, "-o", str(out / "all.vvp"), *files], guard="iverilog_library",
                 cwd=out, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "warning" not in r.stderr.lower(), r.stderr
