"""`python -m steadydelaycells.block [--jobs N]` (make block): the CD block and its static baseline
through the flow, the checks, STA, reports/block.md and build/block/block.png.

One progress line per variant and step. Exit status 1 when any check fails or is short.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
import time
import traceback

from .. import REPO, built_view, catalog, env, files, lock
from . import design, orfs, pathsim, pinaccess, report, signoff, simulate, spec, sta

# a step is ok only when its check holds, not merely when it ran
VERDICTS = {"_router_drc": lambda r: r["violations"] == 0, "_magic_drc": lambda r: r["count"] == 0,
            "_klayout_drc": lambda r: r["count"] == 0, "_lvs": lambda r: bool(r["match"]),
            "_spice": lambda r: abs(r["rel_error"]) <= spec.read().num("SPEC_SPICE_STA_TOL"),
            "behaviour": lambda r: r["errors"] == 0}


def preflight():
    """Everything the block needs, before it deletes or writes anything: env.SetupError is a SystemExit,
    which step()'s `except Exception` lets through, so a missing tool stopped the run minutes into the flow."""
    from ..flow import preflight as library_preflight
    library_preflight()       # the kit, the flow and every tool, the block's make, yosys, openroad, sta among them
    if not (env.flow_home() / "Makefile").is_file():
        raise env.SetupError(f"FLOW_HOME={os.environ['FLOW_HOME']} has no Makefile; point FLOW_HOME at ORFS' flow folder")
    design.check_library()


def step(res: dict, name: str, fn, *args):
    t = time.monotonic()
    try:
        out = fn(*args)
        ok = all(check(out) for k, check in VERDICTS.items() if name.endswith(k))
    except Exception as e:  # a failing step is reported, the rest runs where it can
        out, ok = {"error": f"{type(e).__name__}: {e}".splitlines()[0], "trace": traceback.format_exc()}, False
    dt = time.monotonic() - t
    res[name] = {"ok": ok, "seconds": round(dt, 1), **(out if isinstance(out, dict) else {"value": out})}
    summary = res[name].get("error") or report.one_line(name, res[name])
    print(f"block {name:16s} {'ok  ' if ok else 'FAIL'} {dt:6.1f}s  {summary}", flush=True)
    return out if ok else None


def run_variant(variant: str, p, res: dict, jobs: int):
    s = spec.read()
    period = s.period(variant)
    # no result of an earlier run may stand in for this one (orfs.run clears it too, but only once it runs)
    shutil.rmtree(orfs.work_dir(variant), ignore_errors=True)
    r = step(res, f"{variant}_flow", lambda: _flow(variant, p, jobs))
    run = orfs.Run(variant, False, 0, orfs.work_dir(variant), orfs.work_dir(variant) / "flow.log")
    lib = design.OUT / "liberty" / "steadydelaycells_tt_025C_1v80.lib" if variant == "cd" else None
    routed = (run.results / "6_final.odb").exists()
    odb = run.results / ("6_final.odb" if routed else "4_cts.odb")
    if odb.exists():
        step(res, f"{variant}_sta", lambda: {**sta.run(odb, run.results / "6_final.spef" if routed else None, lib,
                                                        variant == "cd", period, run.work / "sta"),
                                             "stage": "routed" if routed else "cts (placement RC)"})
        step(res, f"{variant}_area", lambda: report.area(odb))
        if routed:
            # SPICE of the critical path (delay vs STA; energy per add at the block's min period)
            mp = (res.get(f"{variant}_sta") or {}).get("min_period_ns")
            step(res, f"{variant}_spice", lambda: pathsim.run(odb, run.results / "6_final.spef", lib, variant == "cd",
                                                              period, run.work / "spice",
                                                              energy_period=mp or period,
                                                              high=s.num("SPEC_HIGH"), corners=s.corners))
    if not routed:
        return
    step(res, f"{variant}_router_drc", lambda: signoff.router_drc(run))
    cells = p.cells if variant == "cd" else []
    cell_gds = [design.OUT / "gds" / f"{c}.gds" for c in cells]
    gds = step(res, f"{variant}_gds", lambda: {"gds": str(signoff.merged_gds(run, cell_gds, run.work / "signoff"))})
    if gds:
        g = gds["gds"]
        step(res, f"{variant}_magic_drc", lambda: signoff.magic_drc(g, run.top, run.work / "drc_magic"))
        step(res, f"{variant}_klayout_drc", lambda: signoff.klayout(g, run.top, run.work / "drc_klayout", threads=jobs))
        step(res, f"{variant}_lvs", lambda: signoff.lvs(run, cells, cell_gds, run.work / "lvs"))
        if variant == "cd":
            step(res, "png", lambda: {"png": str(report.render_png(g, run.top, design.OUT / "block.png"))})


def _flow(variant, p, jobs):
    r = orfs.run(variant, design.flow_env(p), jobs=jobs)
    stage = orfs.last_stage(r)
    if not r.ok:
        raise RuntimeError(f"flow stopped in {stage}: {orfs.first_error(r)}")
    return {"seconds_flow": round(r.seconds, 1), "stage": stage}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="steadydelaycells.block")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", choices=["cd", "static"], default=None)
    a = ap.parse_args(argv)
    preflight()
    with lock.held():  # one build at a time in a checkout: the block reads build/cells
        return _run(a)


def _run(a):
    # written last: a stopped run leaves none, rather than the last one's
    (design.OUT / "results.json").unlink(missing_ok=True)
    t0 = time.monotonic()
    res = {}
    p = design.plan()
    # a cell left out of the block is a failure of the run, not a smaller block
    res["plan"] = {"ok": not p.short, "wrap": p.wrap, "adders": p.adders, "extras": p.extras, "short": p.short,
                   "catalog": len(catalog.all_cells()), "phase_cell": design.PHASE_CELL}
    res["spec"] = dict(spec.read())
    # the CD cells' minimum pre-discharge pulses (their datasheets'), which the high time must cover
    res["pulse_needs"] = design.pulse_needs(p)
    print(f"block plan             {len(p.cells)} of {len(catalog.all_cells())} cells "
          f"(carry wrapper: {p.wrap}); not in the block: {', '.join(f'{k} ({v})' for k, v in p.short.items()) or '-'}",
          flush=True)
    blocked = {n: pinaccess.blocked_pins(catalog.get(n).built_lef) for n in p.cells}
    blocked = {n: b for n, b in blocked.items() if b}
    res["pin_access"] = {"ok": not blocked, "blocked": blocked}
    print(f"block pin_access       {'ok  ' if not blocked else 'FAIL'}         "
          + ("every pin reachable from met1" if not blocked else
             "no met1 access: " + ", ".join(f"{n} {'/'.join(b)}" for n, b in blocked.items())), flush=True)
    src = design.write_sources(p)
    design.snapshot_gds(p)
    step(res, "behaviour", lambda: simulate.run(p, src))
    for v in (["cd", "static"] if a.only is None else [a.only]):
        run_variant(v, p, res, a.jobs)
    res["seconds"] = round(time.monotonic() - t0, 1)
    files.write(design.OUT / "results.json", json.dumps(res, indent=1, default=str))
    md = report.write(res, built_view(REPO / "reports" / "block.md"))
    print(f"block report           {md} ({res['seconds']:.0f} s)")
    # every step's verdict (VERDICTS: DRC counts, LVS, SPICE against STA) is in its "ok"
    bad = [k for k, v in res.items() if isinstance(v, dict) and not v.get("ok", True)]
    if bad:
        print(f"block: short or failing: {' '.join(sorted(bad))}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
