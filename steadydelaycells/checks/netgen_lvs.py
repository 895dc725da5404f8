"""netgen LVS with the kit setup file; the verdict comes from the JSON, not the exit code.

    result = run(layout_netlist, layout_cell, schematic_netlist, schematic_cell, workdir)
    result.match   # True only if devices, nets and pins match and no property errors
    result.reason  # one short line

netgen exits 0 whether or not the circuits match, and prints "Circuits match
uniquely" even when property (size) errors follow, so the JSON is parsed:
for every compared circuit the device lists and net counts must be equal,
badnets/badelements/properties empty, and the pin lists equal pair by pair with
no "(no matching pin)" or "(no pin)". The report's final line must also say
"Circuits match uniquely." (it says "Top level cell failed pin matching." otherwise).

Trap: netgen refuses to compare a netlist file with itself ("Both cells are in the
same netlist: Cannot compare!", no JSON); the schematic is then copied into workdir.
"""
from __future__ import annotations

import json
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import env, proc

NO_PIN = ("(no matching pin)", "(no pin)")


class LvsRunError(RuntimeError):
    """netgen did not produce a JSON result."""


@dataclass
class LvsResult:
    match: bool
    reason: str
    devices: list = field(default_factory=list)   # [[[model, n], ...] layout, [...] schematic] of the top cell
    nets: list = field(default_factory=list)      # [layout, schematic] of the top cell
    pins_ok: bool = False
    property_errors: list = field(default_factory=list)
    final: str = ""                               # netgen's "Final result:" line
    report: Path | None = None
    json_path: Path | None = None

    def __bool__(self):
        return self.match


def setup_file() -> Path:
    p = env.sky130a() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    if not p.is_file():
        raise env.SetupError(f"netgen setup missing: {p}; install the sky130A netgen tech files")
    return p


def _pins_ok(pins) -> tuple[bool, str]:
    if not pins:
        return True, ""
    if len(pins) != 2 or len(pins[0]) != len(pins[1]):
        return False, f"pin lists differ in length: {[len(p) for p in pins]}"
    for a, b in zip(*pins):
        if a in NO_PIN or b in NO_PIN or str(a).lower() != str(b).lower():
            return False, f"pin mismatch: {a} vs {b}"
    return True, ""


def _prop(pair) -> str:
    """[[dev, [[k, v]...]], [dev, [[k, v]...]]] -> 'dev w=1.12 vs w=1.5'."""
    try:
        (dev, a), (_, b) = pair
        fmt = lambda kv: " ".join(f"{k}={v}" for k, v in kv)
        return f"{dev} {fmt(a)} vs {fmt(b)}"
    except (TypeError, ValueError):
        return str(pair)


def parse(json_path, report_path=None) -> LvsResult:
    """Judge a netgen -json result (and the text report, when given)."""
    data = json.loads(Path(json_path).read_text())
    if isinstance(data, dict):
        data = [data]
    reasons: list[str] = []
    pins_ok = True
    props: list = []
    top: dict = {}
    for entry in data:
        ok, why = _pins_ok(entry.get("pins"))
        if not ok:
            pins_ok = False
            name = entry.get("name", ["?"])[0]
            reasons.append(f"{name}: {why}")
        if "name" not in entry:
            continue
        top = entry  # the top cell comes last
        name = entry["name"][0]
        devs = entry.get("devices", [[], []])
        if len(devs) == 2 and sorted(map(tuple, devs[0])) != sorted(map(tuple, devs[1])):
            reasons.append(f"{name}: devices differ {devs[0]} vs {devs[1]}")
        nets = entry.get("nets", [])
        if len(nets) == 2 and nets[0] != nets[1]:
            reasons.append(f"{name}: nets {nets[0]} vs {nets[1]}")
        if entry.get("badnets"):
            reasons.append(f"{name}: {len(entry['badnets'])} unmatched net group(s)")
        if entry.get("badelements"):
            reasons.append(f"{name}: {len(entry['badelements'])} unmatched device group(s)")
        if entry.get("properties"):
            props.extend(entry["properties"])
            reasons.append(f"{name}: {len(entry['properties'])} property error(s), first "
                           f"{_prop(entry['properties'][0])}")
    if not top:
        reasons.append("no compared circuit in the JSON")
    final = ""
    if report_path and Path(report_path).is_file():
        for line in Path(report_path).read_text(errors="replace").splitlines():
            if line.startswith("Final result:"):
                final = line.split(":", 1)[1].strip()
        if final != "Circuits match uniquely.":
            reasons.append(f"netgen: {final or 'no final result'}")
    match = not reasons
    return LvsResult(
        match=match,
        reason="match" if match else "; ".join(reasons),
        devices=top.get("devices", []),
        nets=top.get("nets", []),
        pins_ok=pins_ok,
        property_errors=props,
        final=final,
        report=Path(report_path) if report_path else None,
        json_path=Path(json_path),
    )


def run(layout_netlist, layout_cell: str, schematic_netlist, schematic_cell: str, workdir,
        guard: str = "netgen_cell") -> LvsResult:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lay = Path(layout_netlist).resolve()
    sch = Path(schematic_netlist).resolve()
    for p in (lay, sch):
        if not p.is_file():
            raise FileNotFoundError(p)
    if lay == sch:  # netgen: "Both cells are in the same netlist: Cannot compare!"
        copy = workdir / f"schematic_{sch.name}"
        shutil.copyfile(sch, copy)
        sch = copy
    stem = f"{layout_cell}_lvs"
    report = workdir / f"{stem}.out"
    jpath = workdir / f"{stem}.json"
    for p in (report, jpath):
        if p.exists():
            p.unlink()
    cmd = [env.tool("netgen"), "-batch", "lvs", f"{lay} {layout_cell}", f"{sch} {schematic_cell}",
           str(setup_file()), report.name, "-json"]
    p = proc.run(cmd, guard=guard, cwd=workdir, capture_output=True, text=True)
    (workdir / f"{stem}.log").write_text(p.stdout + p.stderr)
    if not jpath.is_file():
        lines = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.strip()]
        hint = next((ln for ln in lines if "annot" in ln or "rror" in ln), lines[-1] if lines else "no output")
        raise LvsRunError(f"netgen wrote no JSON (rc={p.returncode}): {hint.strip()}")
    return parse(jpath, report)
