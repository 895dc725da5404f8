"""The build: every cell through layout, views and checks, one progress line per cell and step,
then a pass/fail table. `python -m steadydelaycells.flow build|check [--jobs N] [CELL ...]`."""
import argparse
import json
import shutil
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import BUILD, REPO, catalog, cdl, env, files, lock

# every program the build, the block and the test suite run (yosys and make: the block's ORFS flow)
TOOLS = ("magic", "netgen", "klayout", "ngspice", "iverilog", "vvp", "openroad", "sta", "yosys", "make", "tclsh")


def preflight():
    """Fail early, in one line, on a missing kit, flow or tool."""
    env.pdk_root()
    env.flow_home()
    for t in TOOLS:
        env.tool(t)


def _fresh(folder: Path) -> Path:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


# ---- steps: each takes (cell, ctx) and returns (ok, summary, data)
def step_layout(cell, ctx):
    from .checks import magic
    from .layout.cell import generate
    from .layout.magic_export import tcl
    lay = generate(cell)
    d = _fresh(cell.build / "layout")
    magic.run(tcl(lay, cell.pins, d, d / f"{cell.name}.gds"), d, "export")
    ctx["layout"] = lay
    sites = lay.width // 480
    return True, f"{sites} sites, {len(lay.devices)} transistors", {
        "width_um": lay.width / 1000, "sites": sites, "transistors": len(lay.devices),
        "total_w_um": round(sum(d.w for d in lay.devices) / 1000, 3)}


def step_views(cell, ctx):
    from .views.lef import write_lef
    from .views import verilog
    files.write(cell.built_lef, write_lef(cell, ctx["layout"]))
    verilog.write(cell)
    return True, "lef, verilog", {}


def step_drc(cell, ctx):
    from .checks import klayout_drc, magic
    from .layout import arrays
    gds = cell.build / "layout" / f"{cell.name}.gds"
    d = _fresh(cell.build / "drc")
    data, ok = {}, True
    for kind, make in (("tapsw", arrays.sandwich), ("abut", arrays.abutment)):
        top = f"{cell.name}_{kind}"
        out = make(cell.name, gds, d / f"{top}.gds")
        n_m, r_m = magic.drc_count(f"gds read {out}\nload {top}\n", d, top)
        n_k, r_k = klayout_drc.run(out, top, d / f"klayout_{kind}", threads=1)
        data[kind] = {"magic": n_m, "magic_rules": r_m, "klayout": n_k, "klayout_rules": r_k}
        ok &= n_m == 0 and n_k == 0
    s = " ".join(f"{k}: magic {v['magic']} klayout {v['klayout']}" for k, v in data.items())
    return ok, s, data


def step_lvs(cell, ctx):
    from .checks import magic, netgen_lvs
    d = cell.build
    lvs, pex = magic.extract(d / "layout" / f"{cell.name}.mag", _fresh(d / "ext"))
    r = netgen_lvs.run(lvs, cell.name, cell.cdl, cell.name, _fresh(d / "lvs"))
    ctx["pex"] = pex
    return r.match, r.reason, {"match": r.match, "reason": r.reason, "devices": r.devices, "nets": r.nets,
                               "pins_ok": r.pins_ok, "property_errors": len(r.property_errors)}


def step_sim(cell, ctx):
    from .sim import functional, tbdelay
    pex = ctx.get("pex") or cell.build / "ext" / f"{cell.name}.pex.spice"
    if cell.family == "tb":  # no logic: the stated CLK->CLKD transient test instead
        data = tbdelay.run(cell, pex, _fresh(cell.build / "sim"))
        ok = all(v["pass"] for v in data.values())
        return ok, " ".join(f"{c} {v['rise_ps']}/{v['fall_ps']} ps in {v['range_ps']}" for c, v in data.items()), data
    if cell.family == "dr":  # dual-rail domino: functional vs Icarus, encoding, monotonicity, hold (sim/domino.py)
        return _step_sim_dr(cell, pex)
    res = functional.run(cell, pex, cell.name, _fresh(cell.build / "sim"), corners=("tt", "ss"))
    data = {c: {"pass": v["pass"], "vectors": len(v["vectors"]), "x_high_min": v["x_high_min"],
                "x_low_max": v["x_low_max"],
                "mismatches": [str(x) for x in v["vectors"] if x[1] != x[2]]} for c, v in res.items()}
    ok = all(v["pass"] for v in data.values())
    return ok, " ".join(f"{c} {'ok' if v['pass'] else 'FAIL'} ({v['vectors']} samples)" for c, v in data.items()), data


def _step_sim_dr(cell, pex):
    from .sim import domino
    res = domino.run(cell, pex, workdir=_fresh(cell.build / "sim"), corners=("tt", "ss"))
    data = {c: {"pass": v["pass"], "vectors": v["samples"], "mismatches": [str(x) for x in v["mismatches"]],
                "encoding_ok": v["encoding_ok"], "monotonic_ok": v["monotonic_ok"], "mono_bound_V": v["mono_bound_V"],
                "low_rail_peak_V": v["low_rail_peak_V"], "high_rail_fall_back_V": v["high_rail_fall_back_V"],
                "encoding_bad": [str(x) for x in v["encoding_bad"]], "monotonic_bad": [str(x) for x in v["monotonic_bad"]]}
            for c, v in res.items() if c in ("tt", "ss")}
    data["hold"] = res["hold"]
    ok = all(v["pass"] and v["encoding_ok"] and v["monotonic_ok"] for c, v in data.items() if c != "hold") \
        and res["hold"]["pass"]
    s = " ".join(f"{c} {'ok' if data[c]['pass'] else 'FAIL'} ({data[c]['vectors']} samples, low-rail peak "
                 f"{data[c]['low_rail_peak_V'] * 1000:.0f} mV)" for c in ("tt", "ss"))
    h = res["hold"]
    return ok, s + f", hold {h['hold_us']:g} us {'ok' if h['pass'] else 'FAIL'} (worst low rail {h['worst_low_end_V'] * 1000:.1f} mV)", data


BENCH_OK = ("cq_ok", "dq_ok", "glitch_logic_ok", "glitch_nx_ok", "glitch_x_ok", "margin_ok")


def step_bench(cell, ctx):
    """CD benches on the extracted layout: C-Q, D-Q, glitch against its Vt bound, window margin; the
    minimum pre-discharge pulse (sim/predischarge.py, under the key "predischarge")."""
    if cell.family == "dr":
        return True, "dual-rail domino: its benches run in the sim step", {"skipped": True}
    if cell.family != "cd":
        return True, "no logic block (tb cell)", {"skipped": True}
    from .sim import cdbench, predischarge
    pex = ctx.get("pex") or cell.build / "ext" / f"{cell.name}.pex.spice"
    res = cdbench.run(cell, dut=pex, workdir=_fresh(cell.build / "cdbench"))
    ok = all(res[c].get(k) for c in res for k in BENCH_OK)
    tt = res["tt"]
    s = (f"tt C-Q {tt['cq_ps']:.0f} D-Q {tt['dq_ps']:.0f} ps, nx glitch {tt['glitch_nx_V'] * 1000:.0f}/"
         f"{tt['bound_nx_V'] * 1000:.0f} mV, margin " + "/".join(f"{res[c]['margin']:.2f}" for c in res))
    pd = predischarge.run(cell, pex, _fresh(cell.build / "predischarge"))
    return ok and pd["ok"], s + ", min pulse " + predischarge.summary(pd), {**res, "predischarge": pd}


def step_place(cell, ctx):
    from .checks import openroad_place
    r = openroad_place.run([cell.built_lef], [cell.name, cell.name], _fresh(cell.build / "place"))
    return r.ok, "; ".join(r.messages[:3]) if not r.ok else f"{r.instances} instances, {r.taps} taps", {
        "ok": r.ok, "messages": r.messages, "instances": r.instances, "taps": r.taps}


BUILD_STEPS = [("layout", step_layout), ("views", step_views), ("drc", step_drc), ("lvs", step_lvs),
               ("sim", step_sim), ("bench", step_bench), ("place", step_place)]
CHECK_STEPS = [s for s in BUILD_STEPS if s[0] != "views"]


def run_cell(name, steps, quiet=False):
    cell = catalog.get(name)
    # nothing of an earlier build survives a stopped or failed one (results.json, GDS, ext/ that a later
    # step or the block would trust): the folder goes first, results.json comes last
    _fresh(cell.build)
    _forget_derived(cell)
    ctx, results = {}, {}
    if not any(n == "layout" for n, _ in steps):
        from .layout.cell import generate
        ctx["layout"] = generate(cell)
    for sname, fn in steps:
        t = time.time()
        try:
            ok, summary, data = fn(cell, ctx)
        except Exception as e:  # a failing step is reported, the others still run where they can
            ok, summary, data = False, f"{type(e).__name__}: {e}".splitlines()[0], {"error": traceback.format_exc()}
        dt = time.time() - t
        results[sname] = {"ok": ok, "summary": summary, "seconds": round(dt, 1), **data}
        if not quiet:
            print(f"{cell.name:12s} {sname:7s} {'ok  ' if ok else 'FAIL'} {dt:6.1f}s  {summary}", flush=True)
        if not ok and sname == "layout":
            break
    files.write(cell.build / "results.json", json.dumps(results, indent=1, default=str))
    return name, results


def _forget_derived(cell):
    """The neighbour comparison and the drive pair were measured on the build being replaced: the
    datasheet must not quote them for the new one (sim/compare.py, sim/drive.py write them again)."""
    from .sim import compare, drive
    (compare.WORK / cell.name / "compare.json").unlink(missing_ok=True)
    (drive.WORK / cell.name.rsplit("_", 1)[0] / "drive.json").unlink(missing_ok=True)
    for view in (cell.built_lef, cell.built_verilog, cell.built_sheet):   # the views step writes them again
        view.unlink(missing_ok=True)


def run(names, steps, jobs, quiet=False):
    """Build the named cells (all when none) for a caller that has not checked them (pytest's session)."""
    cells = catalog.select(names)
    cdl.check_cells(cells)  # broken CDL or plan: one line, before anything is deleted or written
    with lock.held():
        return _run_cells(cells, steps, jobs, quiet)


def _run_cells(cells, steps, jobs, quiet=False):
    out = {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(cells)))) as ex:
        futs = [ex.submit(run_cell, c.name, steps, quiet) for c in cells]
        for f in as_completed(futs):
            name, res = f.result()
            out[name] = res
    return {c.name: out[c.name] for c in cells}


def library_drc(names):
    """The abutment array of every built cell beside every other: Magic and KLayout DRC counts."""
    from .checks import klayout_drc, magic
    from .layout import arrays
    cells = {c.name: c.build / "layout" / f"{c.name}.gds" for c in catalog.select(names)}
    missing = [n for n, p in cells.items() if not p.exists()]
    if missing:
        return {"ok": False, "summary": f"no layout for {' '.join(missing)}"}
    d = _fresh(BUILD / "library" / "drc")
    out = arrays.library(cells, d / "sdc_library_abut.gds")
    n_m, r_m = magic.drc_count(f"gds read {out}\nload sdc_library_abut\n", d, "sdc_library_abut", guard="magic_library")
    n_k, r_k = klayout_drc.run(out, "sdc_library_abut", d / "klayout", threads=4, guard="klayout_library")
    res = {"ok": n_m == 0 and n_k == 0, "magic": n_m, "magic_rules": r_m, "klayout": n_k,
           "klayout_rules": r_k, "cells": list(cells), "summary": f"magic {n_m} klayout {n_k}"}
    files.write(BUILD / "library" / "drc.json", json.dumps(res, indent=1))
    return res


def table(results, steps):
    names = [s for s, _ in steps]
    lines = [f"{'cell':12s} " + " ".join(f"{n:7s}" for n in names)]
    for cell, res in results.items():
        lines.append(f"{cell:12s} " + " ".join(
            f"{('pass' if res[n]['ok'] else 'FAIL') if n in res else '-':7s}" for n in names))
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="steadydelaycells.flow")
    ap.add_argument("action", choices=["build", "check", "preflight"])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=env.cpus())
    a = ap.parse_intermixed_args(argv)
    preflight()
    if a.action == "preflight":   # the machine check alone (.ci/run, before anything is installed)
        print(f"preflight ok: PDK_ROOT, FLOW_HOME and {' '.join(TOOLS)} found")
        return 0
    cells = catalog.select(a.cells)
    cdl.check_cells(cells)  # unknown names, broken CDLs and plans: before anything is written
    with lock.held():  # the whole build, views and datasheets included: one build at a time in a checkout
        return _build(a, cells)


def _build(a, cells):
    steps = BUILD_STEPS if a.action == "build" else CHECK_STEPS
    t = time.time()
    res = _run_cells(cells, steps, a.jobs)
    lib = library_drc(a.cells)
    print(f"{'library':12s} {'abut':7s} {'ok  ' if lib['ok'] else 'FAIL'}          {lib['summary']}", flush=True)
    bad = 0
    if a.action == "build" and not a.cells:  # the neighbour comparison of every cell of the families compared
        from .sim import compare
        cmp = compare.run((), a.jobs, quiet=True)
        want = [c.name for c in catalog.select([]) if c.family in compare.FAMILIES]
        ok = sorted(cmp["results"]) == sorted(want) and not cmp["missing"]
        bad += not ok
        print(f"{'library':12s} {'compare':7s} {'ok  ' if ok else 'FAIL'}          {len(cmp['results'])}/{len(want)} cells "
              f"-> {cmp['report'].relative_to(REPO)}" + "".join(f"; {n}: {w}" for n, w in cmp["missing"].items()), flush=True)
        from .sim import drive  # _2 against _1 at 4x the _1 input load, every pair
        dres, dmiss = drive.run((), a.jobs, quiet=True)
        ok = all(r["ok"] for r in dres.values()) and not dmiss
        bad += not ok
        print(f"{'library':12s} {'drive':7s} {'ok  ' if ok else 'FAIL'}          {sum(r['ok'] for r in dres.values())}/"
              f"{len(dres) + len(dmiss)} pairs: _2 faster" + "".join(f"; {b}: {w}" for b, w in dmiss.items()), flush=True)
    if a.action == "build":  # datasheets last: they quote every result above; none for a failed cell
        from .views import datasheet
        sheets = [c for c in cells if c.family in datasheet.WRITERS]
        no = datasheet.write_all(sheets)
        bad += bool(no)
        print(f"{'library':12s} {'sheets':7s} {'ok  ' if not no else 'FAIL'}          {len(sheets) - len(no)}/{len(sheets)} "
              "datasheets -> build/views" + "".join(f"; {n}: {w}" for n, w in no.items()), flush=True)
    print()
    print(table(res, steps))
    bad += sum(not r["ok"] for cr in res.values() for r in cr.values()) + (not lib["ok"])
    print(f"\n{len(res)} cells, {bad} failed steps, {time.time() - t:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
