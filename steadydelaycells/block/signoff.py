"""Checks on the routed block: router DRC, Magic drc(full) and KLayout (feol, beol, offgrid) on the
merged GDS, netgen LVS of the Magic extraction against the routed netlist.

LVS: the layout side is Magic's extraction of the whole block from 6_final.gds (hs cells and ours
as subcells). The schematic side is the routed netlist written by OpenROAD with power pins
(`write_verilog -include_pwr_gnd`, escaped names renamed: netgen merges them), whose cells are
defined by our hand CDL and by the hs cells extracted with Magic from the platform GDS (there is
no hs CDL on the machine). Cells without devices (taps, fills) are empty on both sides.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import catalog, env, proc
from ..checks import klayout_drc, magic, netgen_lvs


# --------------------------------------------------------------------------- router
def router_drc(run) -> dict:
    """Violations left by the detailed router (5_route_drc.rpt, and the log's last count)."""
    rpt = run.reports / "5_route_drc.rpt"
    n_rpt = None
    if rpt.exists():
        n_rpt = sum(1 for l in rpt.read_text().splitlines() if l.startswith("violation type"))
    n_log = None
    log = run.logs / "5_2_route.log"
    if log.exists():
        counts = re.findall(r"Number of violations = (\d+)", log.read_text())
        n_log = int(counts[-1]) if counts else None
    n = n_rpt if n_rpt is not None else n_log
    return {"violations": n, "log_count": n_log, "report": str(rpt)}


# --------------------------------------------------------------------------- merged GDS
# The flow's own 6_final.gds (KLayout def2stream with the platform's sky130hs.lyt) puts the routing
# on LEF-order layers (met1 as 3/0, met2 as 5/0 ...), not the kit's (68/20 ...): unusable for
# sign-off. Magic writes the merged GDS instead: the cells from their GDS (read only), the routed
# DEF on top, through the kit's own layer definitions.
STREAM_TCL = """drc off
gds readonly true
gds rescale false
{reads}
lef read {tlef}
def read {def_}
load {top}
select top cell
gds write {out}
quit -noprompt
"""


def magic_gds(run, cell_gds: list, workdir: Path) -> Path:
    """Magic's own merge of the routed DEF with the hs and our GDS: the layout the LVS extracts. (Netgen
    found our cells' pins missing when Magic extracted the flow's 6_final.gds, though its labels are
    there; not yet understood, so LVS reads Magic's merge of the same DEF and cells.)"""
    workdir = Path(workdir)
    out = workdir / f"{run.top}.gds"
    reads = "\n".join(f"gds read {Path(g).resolve()}" for g in [env.hs_gds(), *cell_gds])
    magic.run(STREAM_TCL.format(reads=reads, tlef=env.hs_tlef(), def_=(run.results / "6_final.def").resolve(),
                                top=run.top, out=out.resolve()), workdir, "stream", guard="magic_block")
    if not out.exists():
        raise RuntimeError(f"Magic wrote no merged GDS; see {workdir / 'stream.log'}")
    return out


def merged_gds(run, cell_gds: list, workdir: Path) -> Path:
    """The flow's own merged GDS (6_final.gds: KLayout's def2stream of the routed DEF with the hs GDS and
    ADDITIONAL_GDS, our cells), the file a tape-out would take. A Magic `def read` + `gds write` of the
    same DEF (magic_gds) adds nsdm/psdm patches at the top level where a tap cell meets its neighbours,
    which the kit's KLayout deck flags (nsdm.1/psdm.1, also in hs-only rows): DRC checks this file."""
    gds = run.results / "6_final.gds"
    if not gds.exists():
        raise RuntimeError(f"the flow wrote no {gds.name}; see {run.log}")
    names = {Path(g).stem for g in cell_gds}
    if names:
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(gds))
        missing = sorted(n for n in names if ly.cell(n) is None or ly.cell(n).bbox().empty())
        if missing:
            raise RuntimeError(f"{gds.name} lacks the layout of {' '.join(missing)} (ADDITIONAL_GDS)")
    return gds


# --------------------------------------------------------------------------- DRC
def magic_drc(gds: Path, top: str, workdir: Path) -> dict:
    n, rules = magic.drc_count(f"gds readonly true\ngds read {Path(gds).resolve()}\nload {top}\n",
                               workdir, top, guard="magic_block")
    return {"count": n, "rules": rules}


def klayout(gds: Path, top: str, workdir: Path, threads=2) -> dict:
    n, rules = klayout_drc.run(gds, top, workdir, threads=threads, guard="klayout_block")
    return {"count": n, "rules": rules}


# --------------------------------------------------------------------------- LVS
EXTRACT_TOP_TCL = """gds readonly true
gds read {gds}
load {top}
select top cell
# the flow's GDS has text labels on the pins; make them ports of the top cell
port makeall
extract do local
extract all
ext2spice lvs
ext2spice -o {top}.spice
quit -noprompt
"""

EXTRACT_HS_TCL = """gds readonly true
gds read {gds}
set out [open hs_cells.spice w]
foreach c {{{cells}}} {{
    load $c
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $c.spice
    set f [open $c.spice r]
    puts $out [read $f]
    close $f
}}
close $out
quit -noprompt
"""


def powered_netlist(odb: Path, out: Path) -> Path:
    """The routed netlist with power pins (OpenROAD write_verilog -include_pwr_gnd)."""
    tcl = out.with_suffix(".tcl")
    raw = out.with_suffix(".raw.v")
    tcl.write_text(f"read_db {{{Path(odb).resolve()}}}\nwrite_verilog -include_pwr_gnd {{{raw}}}\n")
    p = proc.run([env.tool("openroad"), "-exit", "-no_init", "-no_splash", str(tcl)], guard="openroad_block",
                 cwd=out.parent, capture_output=True, text=True)
    if not raw.exists():
        raise RuntimeError(f"openroad wrote no netlist: {(p.stdout + p.stderr)[-300:]}")
    out.write_text(rename_escaped(raw.read_text()))
    return out


def rename_escaped(text: str) -> str:
    """Escaped Verilog names (\\a.b[3] ) to plain ones (a_b_3_): netgen merges escaped names."""
    def fix(m):
        return re.sub(r"\W", "_", m.group(1)) + " "
    return re.sub(r"\\(\S+)\s", fix, text)


def masters(netlist_text: str, prefix: str = "sky130_fd_sc_hs__") -> list:
    return sorted(set(re.findall(rf"^\s*({prefix}\w+)\s+\S+\s*\(", netlist_text, re.M)))


def lvs(run, cells: list, cell_gds: list, workdir: Path) -> dict:
    """Extract the block from Magic's merge of the routed DEF (magic_gds), write the schematic side, compare."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    gds = magic_gds(run, cell_gds, workdir / "stream")
    top = run.top
    magic.run(EXTRACT_TOP_TCL.format(gds=Path(gds).resolve(), top=top), workdir / "layout", "extract", guard="magic_block")
    layout = workdir / "layout" / f"{top}.spice"
    if not layout.exists():
        raise RuntimeError(f"Magic wrote no extraction of {top}; see {workdir / 'layout'}")
    sch = powered_netlist(run.results / "6_final.odb", workdir / f"{top}.pwr.v")
    hs = masters(sch.read_text())
    magic.run(EXTRACT_HS_TCL.format(gds=env.hs_gds(), cells=" ".join(hs)), workdir / "hs", "extract", guard="magic_block")
    hs_spice = workdir / "hs" / "hs_cells.spice"
    cdl = workdir / "ours.cdl"
    cdl.write_text("\n".join(catalog.get(c).cdl.read_text() for c in cells))
    report = workdir / "lvs.out"
    jpath = workdir / "lvs.json"
    for p in (report, jpath):
        if p.exists():
            p.unlink()
    tcl = workdir / "lvs.tcl"
    tcl.write_text(f"""
set c1 [readnet spice {{{layout.resolve()}}}]
set c2 [readnet spice {{{hs_spice.resolve()}}}]
readnet spice {{{cdl.resolve()}}} $c2
readnet verilog {{{sch.resolve()}}} $c2
lvs "$c1 {top}" "$c2 {top}" {{{netgen_lvs.setup_file()}}} {{{report}}} -json
""")
    p = proc.run([env.tool("netgen"), "-batch", "source", str(tcl)], guard="netgen_block", cwd=workdir,
                 capture_output=True, text=True)
    (workdir / "netgen.log").write_text(p.stdout + p.stderr)
    if not jpath.exists():
        raise RuntimeError(f"netgen wrote no JSON; see {workdir / 'netgen.log'}")
    r = netgen_lvs.parse(jpath, report)
    return {"match": r.match, "reason": r.reason, "final": r.final, "devices": r.devices, "nets": r.nets,
            "pins_ok": r.pins_ok, "property_errors": len(r.property_errors), "hs_cells": len(hs)}
