"""KLayout DRC with the kit deck sky130A_mr.drc; returns the violation count per rule.

    count, per_rule = run(gds_path, top_cell, workdir)

The deck runs in batch (`klayout -b -r DECK -rd input=... -rd report=...`) with
feol=1 beol=1 offgrid=1 (without them it checks almost nothing). The deck reads
the top cell from `-rd top_cell=`. Input and report paths are made absolute so
nothing is written beside the kit or the input.
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import env, proc


class DrcRunError(RuntimeError):
    """The deck did not run to the end (no report, Ruby error, ...)."""


def deck() -> Path:
    p = env.sky130a() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not p.is_file():
        raise env.SetupError(f"KLayout DRC deck missing: {p}; install the sky130A KLayout tech files")
    return p


def command(gds_path, top_cell, report, threads: int = 4) -> list[str]:
    return [
        env.tool("klayout"), "-b", "-r", str(deck()),
        "-rd", f"input={Path(gds_path).resolve()}",
        "-rd", f"top_cell={top_cell}",
        "-rd", f"report={Path(report).resolve()}",
        "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
        "-rd", f"thr={threads}",
    ]


def parse_lyrdb(report) -> dict[str, int]:
    """{rule: number of items} from a KLayout report database (.lyrdb)."""
    root = ET.parse(report).getroot()
    counts: Counter[str] = Counter()
    items = root.find("items")
    if items is not None:
        for item in items.findall("item"):
            cat = (item.findtext("category") or "").strip().strip("'")
            counts[cat] += 1
    return dict(counts)


def run(gds_path, top_cell: str, workdir, threads: int = 4, guard: str = "klayout_cell"):
    """Run the deck on top_cell of gds_path; return (total, {rule: count})."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    gds_path = Path(gds_path).resolve()
    if not gds_path.is_file():
        raise FileNotFoundError(gds_path)
    report = workdir / f"{top_cell}.lyrdb"
    if report.exists():
        report.unlink()
    p = proc.run(command(gds_path, top_cell, report, threads), guard=guard, cwd=workdir,
                 capture_output=True, text=True)
    (workdir / f"{top_cell}.klayout_drc.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not report.is_file():
        lines = (p.stdout + p.stderr).strip().splitlines()
        errs = [ln for ln in lines if ln.startswith("ERROR")] or lines[-1:] or ["no output"]
        raise DrcRunError(f"klayout DRC failed (rc={p.returncode}): {errs[0]}")
    per_rule = parse_lyrdb(report)
    return sum(per_rule.values()), per_rule
