"""What goes into the block, from the cells that exist today.

    p = plan()          which cells the adders use, which the 'every cell' part adds, which are short
    write_sources(p)    build/block/src/{cd_wrap,cd_step,sdc_every}.v, merged tt Liberty

The adders (block/sdc_adders.v) use the carry wrappers sdc_ao21 / sdc_g4: block/cd_wrap_cells.v
(cd_ao21_2, cd_g4_2) when they have Liberty, else block/cd_wrap_split.v (cd_and2_1 + cd_or2_1).
Every other cell of the catalogue that has tt Liberty and a passing build is placed once in
sdc_every, its inputs on register outputs, its outputs into the x register (X_BITS bits), so that it is
placed, routed and checked with the rest. The phase line's step (sdc_step) is PHASE_CELL, in build/block/src/cd_step.v.
"""
from __future__ import annotations

import json
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, REPO, catalog, env
from .. import results as build_results

BLOCK_SRC = REPO / "block"
OUT = BUILD / "block"
TT = "tt_025C_1v80"
X_BITS = 16                                 # sdc_every's outputs into the block's x register (sdc_block.v)
PHASE_CELL = "cd_tbb_1"                     # the phase line's step (sdc_step of block/sdc_block.v)
WRAPS = {"cells": ("cd_ao21_2", "cd_g4_2"), "split": ("cd_and2_1", "cd_or2_1")}


@dataclass
class Plan:
    wrap: str                                # "cells" or "split"
    adders: list                             # cells the adders and the phase line instantiate
    extras: list                             # cells placed once in sdc_every
    short: dict = field(default_factory=dict)  # cell -> why it is not in the block

    @property
    def cells(self) -> list:
        return self.adders + self.extras


def has_liberty(cell) -> bool:
    return (cell.folder / f"{cell.name}__{TT}.lib").exists()


def built(cell) -> bool:
    """The cell's GDS exists and its build passed every step."""
    r = cell.build / "results.json"
    if not (cell.build / "layout" / f"{cell.name}.gds").exists() or not r.exists():
        return False
    res = json.loads(r.read_text())
    return bool(res) and all(v.get("ok") for v in res.values())


def gds(cell) -> Path:
    return cell.build / "layout" / f"{cell.name}.gds"


def library_error(cell) -> str | None:
    """Why the cell's build cannot go into the block, in one line that names the fix; None when it can."""
    why = build_results.failed(cell)
    if why:
        return why
    if not gds(cell).exists():
        return f"{gds(cell).relative_to(REPO)} missing: run make CELL={cell.name}"
    return None


def check_library():
    """Every cell of the catalogue built and passing, before the block deletes or writes anything."""
    for c in catalog.all_cells().values():
        err = library_error(c)
        if err:
            raise env.SetupError(err)


def snapshot_gds(p: Plan, out: Path = OUT) -> dict:
    """Copies of the cells' GDS in build/block/gds (a library build in progress rewrites build/cells)."""
    d = out / "gds"
    d.mkdir(parents=True, exist_ok=True)
    paths = {}
    for n in p.cells:
        err = library_error(catalog.get(n))  # never an old or half-built cell's GDS
        if err:
            raise env.SetupError(err)
        dst = d / f"{n}.gds"
        shutil.copyfile(gds(catalog.get(n)), dst)
        paths[n] = dst
    return paths


def plan() -> Plan:
    cells = catalog.all_cells()
    usable = {n: c for n, c in cells.items() if has_liberty(c) and built(c)}
    short = {}
    for n, c in cells.items():
        if n not in usable:
            short[n] = "no tt Liberty" if not has_liberty(c) else "build not passing"
    wrap = "cells" if all(n in usable for n in WRAPS["cells"]) else "split"
    adders = [*WRAPS[wrap], PHASE_CELL]
    missing = [n for n in adders if n not in usable]
    if missing:
        raise SystemExit(f"error: the adders need {' '.join(missing)} (tt Liberty and a passing build); "
                         f"characterise them with `python -m steadydelaycells.char.cd {' '.join(missing)}`")
    extras = [n for n in usable if n not in adders]
    return Plan(wrap=wrap, adders=adders, extras=extras, short=short)


def pulse_needs(p: Plan) -> dict:
    """{cell: {"tt": ps, "ss": ps}}: the minimum pre-discharge pulse of each CD cell of the block, from its
    build's bench results (None where the build has none)."""
    out = {}
    for n in p.cells:
        c = catalog.get(n)
        if c.family != "cd":
            continue
        r = json.loads((c.build / "results.json").read_text()) if (c.build / "results.json").exists() else {}
        pd = (r.get("bench") or {}).get("predischarge") or {}
        out[n] = {k: (pd.get(label) or {}).get("min_pulse_ps") for k, label in (("tt", "tt_025C_1v80"),
                                                                               ("ss", "ss_100C_1v60"))}
    return out


def _pin_bits(n: int, start: int) -> list:
    """n distinct register bits a[..] then b[..] from `start` on (64 in all, wrapping)."""
    out = []
    for k in range(start, start + n):
        k %= 64
        out.append(f"a[{k}]" if k < 32 else f"b[{k - 32}]")
    return out


def every_verilog(extras: list, n_phases: int = 14) -> str:
    """sdc_every: each extra cell once; CD and domino cells on register bits, clocked by ph[0] (clk: the
    spare timing-block cells are not balanced, and a clock through one would lose part of clk's short high
    phase, the pre-discharge); the timing-block cells on ph[0] too, their outputs into x like the others'."""
    cells = [catalog.get(n) for n in extras]
    tbs = [c for c in cells if c.family == "tb"]
    logic = [c for c in cells if c.family != "tb"]
    lines = ["// generated by steadydelaycells.block.design: every cell the adders do not use, once",
             f"module sdc_every #(parameter N = 14) (input [31:0] a, input [31:0] b, input [N:0] ph, output [{X_BITS - 1}:0] x);"]
    outs = []
    for i, c in enumerate(tbs):
        lines.append(f"    wire ck_{i};")
        lines.append(f"    {c.name} u_{c.name} (.{c.clock}(ph[0]), .{c.output}(ck_{i}));")
        outs.append(f"ck_{i}")
    bit = 0
    for i, c in enumerate(logic):
        pins = _pin_bits(len(c.inputs), bit)
        bit += len(c.inputs)
        conns = [f".{p}({b})" for p, b in zip(c.inputs, pins)]
        conns.append(f".{c.clock}(ph[0])")
        # every output pin on a net (a dual-rail cell's false rail too): an output left open has no net
        # in the routed netlist, and LVS then finds the cell's pin missing on one side
        ys = [f"y_{i}" if k == 0 else f"y_{i}_{k}" for k in range(len(c.outs))]
        conns += [f".{o}({y})" for o, y in zip(c.outs, ys)]
        lines += [f"    wire {y};" for y in ys]
        lines.append(f"    {c.name} u_{c.name} ({', '.join(conns)});")
        outs += ys
    # X_BITS register bits, each the xor of every X_BITS-th output: one xor level behind a cell, so that these
    # cells' paths stay shorter than the adders' (one xor of all of them was the block's critical path)
    for b in range(X_BITS):
        terms = outs[b::X_BITS]
        lines.append(f"    assign x[{b}] = {' ^ '.join(terms) if terms else chr(49) + chr(39) + 'b0'};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def step_verilog(cell: str = PHASE_CELL) -> str:
    c = catalog.get(cell)
    return ("// generated by steadydelaycells.block.design: the phase step of block/sdc_block.v\n"
            f"module sdc_step (input A, output X);\n    {c.name} u (.{c.clock}(A), .{c.output}(X));\nendmodule\n")


def write_sources(p: Plan, out: Path = OUT) -> dict:
    """The generated sources and the merged Liberty of the cells in the block; returns their paths."""
    from ..char import cd
    src = out / "src"
    src.mkdir(parents=True, exist_ok=True)
    wrap = src / "cd_wrap.v"
    shutil.copyfile(BLOCK_SRC / f"cd_wrap_{p.wrap}.v", wrap)
    every = src / "sdc_every.v"
    every.write_text(every_verilog(p.extras))
    step = src / "cd_step.v"
    step.write_text(step_verilog())
    lib = cd.merge(p.cells, "tt", out_dir=out / "liberty")
    return {"wrap": wrap, "every": every, "step": step, "liberty": lib}


def flow_env(p: Plan, out: Path = OUT) -> dict:
    """Environment for block/config.mk."""
    cells = [catalog.get(n) for n in p.cells]
    return {
        "SDC_REPO": str(REPO),
        "SDC_BLOCK_BUILD": str(out),
        "SDC_LEFS": " ".join(str(c.built_lef) for c in cells),
        "SDC_GDS": " ".join(str(out / "gds" / f"{c.name}.gds") for c in cells),
        "SDC_DONT_USE": " ".join(sorted(catalog.all_cells())),
    }
