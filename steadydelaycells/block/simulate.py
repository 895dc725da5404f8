"""Behaviour of the CD block against the static baseline in Icarus (tests/cases/block_tb.v).

The cells' behavioural models switch X with CLK in the same time step as the registers sample; the
simulation copies of the models (build/block/sim/) give every cell output a 10 ps delay, as the
real cells have, so the registers see the value from before the edge.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import REPO, catalog, env, proc
from .design import OUT, Plan

TB = REPO / "tests" / "cases" / "block_tb.v"


def delayed_model(text: str) -> str:
    return re.sub(r"\bassign\s+(\w+)\s*=", r"assign #0.01 \1 =", text)


def run(p: Plan, src: dict, workdir: Path = OUT / "sim") -> dict:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    models = []
    for n in p.cells:
        c = catalog.get(n)
        m = workdir / f"{n}.v"
        m.write_text(delayed_model(c.built_verilog.read_text()))
        models.append(m)
    files = [TB, REPO / "block" / "sdc_block.v", REPO / "block" / "sdc_adders.v",
             REPO / "block" / "sdc_block_static.v", src["wrap"], src["every"], src["step"], *models]
    exe = workdir / "block_tb.vvp"
    c = proc.run([env.tool("iverilog"), "-g2012", "-o", str(exe), *map(str, files)], guard="iverilog_block",
                 cwd=workdir, capture_output=True, text=True)
    if c.returncode:
        raise RuntimeError(f"iverilog failed: {c.stderr.strip().splitlines()[:3]}")
    r = proc.run([env.tool("vvp"), "-n", str(exe)], guard="vvp_block", cwd=workdir, capture_output=True, text=True)
    (workdir / "block_tb.log").write_text(r.stdout + r.stderr)
    m = re.search(r"CHECKED (\d+) ERRORS (\d+)", r.stdout)
    if not m:
        raise RuntimeError(f"simulation gave no result: {r.stdout[-300:]}")
    return {"checked": int(m.group(1)), "errors": int(m.group(2)),
            "mismatches": [l for l in r.stdout.splitlines() if l.startswith("MISMATCH")]}
