"""Validation of the characteriser on cells nobody here drew: hs and2_1 and inv_1 at tt_025C_1v80.

Each cell is extracted from the platform GDS with Magic at build time (`ext2spice cthresh 0`,
no extresist) into build/; the characteriser adds the kit's LOD parameters (sa/sb/sd, see
rules.fet_lod) that Magic does not extract; the cell is characterised with the kit's own slew and load indices (per arc and
per table, read from the kit's tt Liberty), and every cell_rise, cell_fall, rise_transition and
fall_transition entry is compared with the kit's: error = |ours - kit| / |kit|.
Acceptance (issue 3): median <= 5 % and worst <= 15 % per cell over all those entries.
The kit-derived Liberty that this writes stays in build/ (never committed).

    python -m steadydelaycells.char.hsval      # writes reports/characteriser.md
"""
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import BUILD, REPO, built_view, env, files, proc
from ..checks import magic
from ..sim import spice
from ..views import liberty as lib
from . import characterise as ch
from . import libread

CELLS = ("sky130_fd_sc_hs__and2_1", "sky130_fd_sc_hs__inv_1")
CORNER = "tt"
KINDS = ch.TIMING_TABLES
MEDIAN_BOUND = 0.05
WORST_BOUND = 0.15
WORK = BUILD / "char" / "hs"
REPORT = built_view(REPO / "reports" / "characteriser.md")   # the committed one is reports/characteriser.md

EXTRACT_TCL = """gds readonly true
gds read {gds}
load {cell}
select top cell
extract do local
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {cell}.spice
quit -noprompt
"""


def extract(cell: str, workdir: Path) -> Path:
    """Magic extraction (with C, no R) of an hs cell from the platform GDS into workdir."""
    workdir = Path(workdir)
    out = workdir / f"{cell}.spice"
    gds = env.hs_gds()
    if out.exists() and out.stat().st_mtime >= gds.stat().st_mtime:
        return out
    workdir.mkdir(parents=True, exist_ok=True)
    magic.run(EXTRACT_TCL.format(gds=gds, cell=cell), workdir, f"{cell}.extract")
    if not out.exists() or f".subckt {cell}" not in out.read_text():
        raise magic.MagicError(f"extraction of {cell} wrote no subckt; see {workdir}")
    return out


def output_stage(netlist: Path, outputs) -> list:
    """Sorted (model, W, L) of the devices whose drain or source is an output pin."""
    devs = []
    for line in Path(netlist).read_text().splitlines():
        toks = line.split()
        if not toks or toks[0][0] not in "XxMm":
            continue
        pos = [t for t in toks[1:] if "=" not in t]
        kv = dict(t.split("=", 1) for t in toks[1:] if "=" in t)
        if len(pos) >= 5 and (pos[0] in outputs or pos[2] in outputs):
            devs.append((pos[4].replace("sky130_fd_pr__", ""), float(kv.get("w", "nan")), float(kv.get("l", "nan"))))
    return sorted(devs)


def lef_area(cell: str) -> float:
    text = env.hs_lef().read_text()
    m = re.search(r"^MACRO " + re.escape(cell) + r"\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise ValueError(f"{cell} has no SIZE in {env.hs_lef()}")
    return float(m.group(1)) * float(m.group(2))


def kit_data(cell: str) -> dict:
    """The kit's tt view of the cell: indices, tables, senses, pin caps, leakage, functions."""
    g = libread.cell(cell)
    d = {"grid": {}, "tables": {}, "sense": {}, "caps": {}, "leakage": {}, "functions": {}, "power": {}}
    for lk in g.find("leakage_power"):
        d["leakage"][lk.attrs.get("when", "")] = float(lk.attrs["value"])
    for pin in g.find("pin"):
        name = pin.args[0]
        if "capacitance" in pin.attrs:
            d["caps"][name] = float(pin.attrs["capacitance"])
        if "function" in pin.attrs:
            d["functions"][name] = pin.attrs["function"]
        for t in pin.find("timing"):
            key = (name, t.attrs["related_pin"])
            d["sense"][key] = t.attrs.get("timing_sense")
            for tab in t.groups:
                i1, i2, rows = libread.table(tab)
                d["grid"].setdefault(key, {})[tab.kind] = (tuple(i1), tuple(i2))
                d["tables"][key + (tab.kind,)] = (i1, i2, rows)
        for p in pin.find("internal_power"):
            if "related_pin" not in p.attrs:
                continue
            key = (name, p.attrs["related_pin"])
            for tab in p.groups:
                i1, i2, rows = libread.table(tab)
                d["grid"].setdefault(key, {})[tab.kind] = (tuple(i1), tuple(i2))
                d["power"][key + (tab.kind,)] = (i1, i2, rows)
    return d


def _stats(errs) -> dict:
    a = np.asarray(errs, dtype=float)
    return {"n": int(a.size), "median": float(np.median(a)), "worst": float(a.max())}


def compare(model: lib.CellModel, kit: dict) -> dict:
    """Relative errors of every timing entry, per table kind and over all kinds."""
    out = {"kinds": {}, "worst_at": None}
    every = []
    worst = (-1.0, None)
    for a in model.arcs:
        for kind in KINDS:
            i1, i2, rows = kit["tables"][(a.pin, a.related_pin, kind)]
            ours = np.array(a.tables[kind].values)
            ref = np.array(rows)
            err = np.abs(ours - ref) / np.abs(ref)
            key = f"{a.related_pin}->{a.pin} {kind}"
            s = _stats(err.ravel())
            s["max_abs_ps"] = float(np.max(np.abs(ours - ref)) * 1e3)
            out["kinds"][key] = s
            every += list(err.ravel())
            for i, j in np.argwhere(err > WORST_BOUND):
                out.setdefault("over", []).append((key, i1[i], i2[j], float(ours[i, j]), float(ref[i, j]), float(err[i, j])))
            i, j = np.unravel_index(int(np.argmax(err)), err.shape)
            if err[i, j] > worst[0]:
                worst = (float(err[i, j]), (key, i1[i], i2[j], float(ours[i, j]), float(ref[i, j])))
    out["all"] = _stats(every)
    out.setdefault("over", [])
    out["kit_negative"] = sum(int((np.array(kit["tables"][(a.pin, a.related_pin, k)][2]) < 0).sum())
                              for a in model.arcs for k in KINDS)
    # drive of the output stage: transition per pF at the smallest slew and the largest load
    drive = {}
    for a in model.arcs:
        for kind in ("rise_transition", "fall_transition"):
            i1, i2, rows = kit["tables"][(a.pin, a.related_pin, kind)]
            t = a.tables[kind]
            drive[f"{a.related_pin}->{a.pin} {kind}"] = (t.values[0][-1] / t.index_2[-1], rows[0][-1] / i2[-1], i2[-1])
    out["drive"] = drive
    out["worst_at"] = worst[1]
    # information only (not part of the acceptance): pin caps, leakage, internal power
    out["caps"] = {p.name: (p.capacitance, kit["caps"].get(p.name)) for p in model.pins if p.direction == "input"}
    out["leakage"] = {w: (v, kit["leakage"].get(w)) for w, v in model.leakage}
    pw = []
    for pa in model.power:
        for kind, t in pa.tables.items():
            k = (pa.pin, pa.related_pin, kind)
            if k in kit["power"]:
                ref = np.array(kit["power"][k][2])
                pw.append(float(np.median(np.abs(np.array(t.values) - ref))))
    out["power_median_abs_pj"] = float(np.median(pw)) if pw else None
    return out


def validate_cell(cell: str, workdir=WORK) -> dict:
    t0 = time.monotonic()
    wd = Path(workdir) / cell
    cached = (wd / f"{cell}.spice").exists()
    net = extract(cell, wd)
    t_ext = time.monotonic() - t0
    kit = kit_data(cell)

    def grid(o, r):
        if (o, r) not in kit["grid"]:
            raise ch.CharError(f"{cell}: arc {r}->{o} is not in the kit Liberty")
        return kit["grid"][(o, r)]

    res = ch.characterise(net, cell, wd / "char", corners=(CORNER,), grid=grid, name=cell,
                          thresholds=libread.thresholds(), area=lef_area(cell),
                          footprint=cell.split("__")[1].rsplit("_", 1)[0])
    label = spice.corner(CORNER).label
    model = res.cells[label]
    cmp = compare(model, kit)
    libfile = write_liberty(model, wd)
    stage = output_stage(net, [p.name for p in model.pins if p.direction == "output"])
    return {"output_stage": stage, "cell": cell, "model": model, "result": res, "kit": kit, "cmp": cmp, "liberty": libfile,
            "extract_s": t_ext, "extract_cached": cached and t_ext < 1.0, "char_s": res.runtime_s, "runs": res.runs}


def write_liberty(model: lib.CellModel, folder: Path) -> Path:
    c = spice.corner(CORNER)
    name = lib.cell_file_name(model.name, c.label)
    return lib.write(Path(folder) / name, name[:-4], ch.lib_corner(c), [model], libread.thresholds())


def validate(cells=CELLS, workdir=WORK, jobs=1) -> dict:
    """Validate the cells; jobs=1 (one after the other) by default: two `ngspice -p` processes side by
    side on 2 cores ran > 10 x slower than one after the other (36 s), measured here."""
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        out = dict(zip(cells, ex.map(lambda c: validate_cell(c, workdir), cells)))
    wall = time.monotonic() - t0
    for v in out.values():
        v["wall_s"] = wall
    # the speed is printed, not asserted: a busy machine is slower, not wrong
    print(f"hsval: {len(out)} cells characterised and compared in {wall:.1f} s wall", flush=True)
    return out


def passes(v: dict) -> bool:
    a = v["cmp"]["all"]
    return a["median"] <= MEDIAN_BOUND and a["worst"] <= WORST_BOUND


def sta_read(libfile: Path, workdir: Path) -> str:
    """Run OpenSTA read_liberty on libfile; return its output (stdout + stderr)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / "read_liberty.tcl"
    tcl.write_text(f"read_liberty {Path(libfile).resolve()}\n"
                   f"puts \"cells: [llength [get_lib_cells */*]]\"\n")
    r = proc.run([env.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], guard="sta_liberty",
                 capture_output=True, text=True, cwd=workdir)
    return r.stdout + r.stderr + (f"\n(exit {r.returncode})" if r.returncode else "")


def _pct(x):
    return f"{100 * x:.1f} %"


def report_text(vals: dict) -> str:
    L = ["# Characteriser validation on hs cells (generated)", "",
         "Generated by `python -m steadydelaycells.char.hsval`. Cells extracted from the sky130hs platform GDS with",
         "Magic (`ext2spice cthresh 0`, no extresist; LOD sa=0.265 sb=0.265 sd=0.28 um on every FET as in the kit's own",
         "netlists, since Magic does not extract them), characterised by `steadydelaycells.char` at "
         f"{spice.corner(CORNER).label} (FET-only tt model wrapper of `sim/spice.py`) with the kit's own slew and",
         "load indices, compared entry by entry with the kit's tt Liberty. Error = |ours - kit| / |kit|.",
         f"Acceptance: median <= {_pct(MEDIAN_BOUND)} and worst <= {_pct(WORST_BOUND)} per cell over every "
         "cell_rise, cell_fall, rise_transition and fall_transition entry.", ""]
    L += ["| cell | entries | median | worst | worst entry (table, slew ns, load pF, ours ns, kit ns) | verdict |",
          "|---|---|---|---|---|---|"]
    for c, v in vals.items():
        a = v["cmp"]["all"]
        w = v["cmp"]["worst_at"]
        L.append(f"| {c} | {a['n']} | {_pct(a['median'])} | {_pct(a['worst'])} | "
                 f"{w[0]}, {w[1]:g}, {w[2]:g}, {w[3]:.4f}, {w[4]:.4f} | {'pass' if passes(v) else 'FAIL'} |")
    L += ["", "Per table:", "", "| cell | arc, table | median | worst | max abs error (ps) |", "|---|---|---|---|---|"]
    for c, v in vals.items():
        for k, s in v["cmp"]["kinds"].items():
            L.append(f"| {c} | {k} | {_pct(s['median'])} | {_pct(s['worst'])} | {s['max_abs_ps']:.1f} |")
    th = libread.thresholds()
    ramp = 1 / th["slew_derate_from_library"] / (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"])
    L += ["", f"Entries beyond the worst bound ({_pct(WORST_BOUND)}), with the absolute error and the input ramp "
          f"(0-100 %, = slew x {ramp:.4g}); the kit itself allows negative delays (negative kit entries per cell: "
          + ", ".join(f"{c} {v['cmp']['kit_negative']}" for c, v in vals.items()) + "):", "",
          "| cell | arc, table | slew (ns) | load (pF) | ours (ns) | kit (ns) | error | abs error (ps) | ramp (ns) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c, v in vals.items():
        for k, sl, ld, o, kt, e in sorted(v["cmp"]["over"], key=lambda x: -x[5]):
            L.append(f"| {c} | {k} | {sl:g} | {ld:g} | {o:.4f} | {kt:.4f} | {_pct(e)} | {1e3 * abs(o - kt):.1f} | "
                     f"{sl * ramp:.3f} |")
    L += ["", "Output-stage drive, transition / load at the smallest slew and the largest kit load (ns/pF):", "",
          "| cell | arc, table | load (pF) | ours | kit | ours / kit |", "|---|---|---|---|---|---|"]
    for c, v in vals.items():
        for k, (o, kt, ld) in v["cmp"]["drive"].items():
            L.append(f"| {c} | {k} | {ld:g} | {o:.3f} | {kt:.3f} | {o / kt:.3f} |")
    L += ["", "Not part of the acceptance (information):", "",
          "| cell | pin caps ours / kit (fF) | leakage ours / kit (nW) | internal power, median abs diff (fJ) |",
          "|---|---|---|---|"]
    for c, v in vals.items():
        caps = ", ".join(f"{p} {1e3 * o:.2f} / {1e3 * k:.2f}" for p, (o, k) in v["cmp"]["caps"].items()
                         if o is not None and k is not None)
        leak = ", ".join(f"{w} {o:.3f} / {k:.3f}" for w, (o, k) in v["cmp"]["leakage"].items() if k is not None)
        pw = v["cmp"]["power_median_abs_pj"]
        L.append(f"| {c} | {caps} | {leak} | {pw * 1e3:.2f} |" if pw is not None else f"| {c} | {caps} | {leak} | - |")
    # counts only: run times change every run and go to the log, never into a committed report
    L += ["", "Simulation runs (one ngspice process per cell, one cell after the other):", ""]
    for c, v in vals.items():
        L.append(f"- {c}: {v['runs']} transient runs, {len(v['result'].arcs)} arcs")
    if len(vals) > 1:
        names = list(vals)
        stages = {n: ", ".join(f"{m} W {w:g} L {l:g}" for m, w, l in vals[n]["output_stage"]) for n in names[:2]}
        same = stages[names[0]] == stages[names[1]]
        L += ["", "Output stages in the extracted netlists: " + "; ".join(f"{n}: {st}" for n, st in stages.items())
              + (" (the same devices)." if same else "."),
              "Drive ratio between the cells (first / second), ours and the kit's:", ""]
        for kind in ("rise_transition", "fall_transition"):
            d = [next(x for k, x in vals[n]["cmp"]["drive"].items() if k.endswith(kind)) for n in names[:2]]
            L.append(f"- {kind}: ours {d[0][0] / d[1][0]:.3f}, kit {d[0][1] / d[1][1]:.3f}")
    L.append("")
    return "\n".join(L)


def write_report(vals: dict) -> Path:
    """The report of a validation, into build/views/ (`make views` copies it to reports/)."""
    return files.write(REPORT, report_text(vals))


def main(argv=None):
    vals = validate()
    print(write_report(vals).read_text())
    ok = all(passes(v) for v in vals.values())
    print(f"wrote {REPORT.relative_to(REPO)}; acceptance {'met' if ok else 'NOT met'}")
    raise SystemExit(0 if ok else 1)


if __name__ == "__main__":
    main(sys.argv[1:])
