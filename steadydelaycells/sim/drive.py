"""Do the _2 cells really drive more? C-Q and D-Q of a _1 cell and its _2 sibling at 4x the _1's input load.

Issue 4: "The _2 cells really drive more: their delay at 4x the _1 input load must beat the _1's."

Load. C_in = the largest input capacitance of the _1 cell over its logic inputs, measured on its
Magic-extracted netlist (C, no R) at the corner: one instance per input, CLK held high
(pre-discharge), the other inputs at 1, the input rising and then falling with the CD bench's slew;
C_pin = (|charge of the rise| + |charge of the fall|) / 2 / VDD. The load on X of every delay
instance, of both cells, is then LOAD_FACTOR x C_in (a fan-out of four _1 cells), set by `alter`
in the same ngspice process before the delay transient.

Delays. The CD bench's definitions and timeline (sim/cdbench.py, reused, not copied): C-Q =
CLK fall 50 % to X fall 50 %, every f = 0 vector settled before CLK falls; D-Q = input fall 50 % to
X fall 50 %, the input falling DQ_ARRIVAL_PS after CLK's 50 % with f going 1 -> 0, every such
(vector, input) event; both measured in the second clock cycle, slew cdbench.SLEW_PS, worst over
vectors/events. Every instance must also evaluate correctly (nx high, X low at the end).

Pass: at every corner the _2's worst C-Q is below the _1's, and so is its worst D-Q.

One ngspice process per (_1, _2) pair: per corner it `source`s the C_in circuit (FET-only model
wrapper of sim/spice.py), measures, then `source`s the delay circuit, alters the loads and runs it.
`python -m steadydelaycells.sim.drive [BASE ...] [--jobs N]` (BASE e.g. cd_and2; default every pair
whose two builds have an extracted netlist); writes build/drive/<base>/drive.json.
"""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import BUILD, catalog
from .. import results as build_results
from . import cdbench, spice

LOAD_FACTOR = 4
CORNERS = ("tt", "ss")
WORK = BUILD / "drive"
# C_in circuit timeline (ps): CLK high throughout; the input rises, then falls
CIN_RISE, CIN_FALL, CIN_STOP = 200.0, 1200.0, 2200.0


class DriveError(RuntimeError):
    pass


def pairs() -> list:
    """[(base, _1 cell, _2 cell)] of the CD family, in catalogue order."""
    cells = catalog.all_cells()
    out = []
    for name, c in cells.items():
        if c.family == "cd" and name.endswith("_2") and name[:-2] + "_1" in cells:
            out.append((name[:-2], cells[name[:-2] + "_1"], c))
    return out


def pex(cell) -> Path:
    return cell.build / "ext" / f"{cell.name}.pex.spice"


def built(cell) -> tuple:
    """(usable, reason): the cell's build passed every step (a failed one is not measured, so no
    datasheet quotes it) and its extracted netlist exists."""
    why = build_results.failed(cell)
    if why:
        return False, why
    if not pex(cell).exists():
        return False, "no extracted netlist"
    return True, ""


def _cin_deck(c1, sub1, probes1, corner) -> tuple:
    """The C_in circuit: one _1 instance per input. Returns (Deck, [(pin, source)])."""
    d = cdbench.Deck(corner.vdd)
    clk = d.source(1, [])
    srcs = []
    for p in c1.inputs:
        name = f"cin_{p.lower()}"
        s = d.sweep_source(name, 0, [(CIN_RISE, 1), (CIN_FALL, 0)], cdbench.RAMP_PS, 0.0)
        others = {q.upper(): d.source(1, []) for q in c1.inputs if q != p}
        n = d.instance(name, sub1, probes1, {c1.clock.upper(): clk, p.upper(): s, **others})
        d.lines.append(f"Cl_{name} {n[c1.output.upper()]} 0 {cdbench.LOAD_F:g}")
        srcs.append((p, s))
    return d, srcs


def _delay_deck(cells, corner) -> tuple:
    """The delay circuit: C-Q and D-Q instances of both cells. Returns (Deck, meas, caps, checks)."""
    d = cdbench.Deck(corner.vdd)
    h = f"{corner.vdd / 2:g}"
    clk = d.clock()
    td = f"td={cdbench.T_FALL2 - 100:g}p"
    meas, caps, checks = [], [], []
    for tag, cell, sub, probes in cells:
        ev = cdbench.events(cell)
        out = cell.output.upper()

        def inst(k, src):
            n = d.instance(k, sub, probes, {cell.clock.upper(): clk, **src})
            d.lines.append(f"Cl_{k} {n[out]} 0 {cdbench.LOAD_F:g}")
            caps.append(f"Cl_{k}")
            for what, node in (("nx_end", n["nx"]), ("x_end", n[out])):
                meas.append((f"{k}:{what}", f"find v({node}) at={cdbench.T_SAMPLE[1]:g}p"))
            checks.append(k)
            return n

        for v in ev["cq"]:
            k = f"{tag}_cq_{cdbench._vname(v)}"
            n = inst(k, {p.upper(): d.source(v[p], []) for p in cell.inputs})
            meas.append((f"{k}:d", f"trig v({clk}) val={h} fall=1 {td} targ v({n[out]}) val={h} fall=1 {td}"))
        for v, p in ev["dq"]:
            k = f"{tag}_dq_{cdbench._vname(v)}_{p.lower()}"
            t0 = cdbench.T_C50[1] + cdbench.DQ_ARRIVAL_PS - cdbench.RAMP_PS / 2
            src = {q.upper(): d.source(v[q], [(t0, 0)] if q == p else []) for q in cell.inputs}
            n = inst(k, src)
            meas.append((f"{k}:d", f"trig v({src[p.upper()]}) val={h} fall=1 {td} "
                                   f"targ v({n[out]}) val={h} fall=1 {td}"))
    return d, meas, caps, checks


def _circuit(title, corner, deck) -> str:
    return "\n".join([f"* {title}, corner {corner.label}", f'.include "models_{corner.name}.spice"',
                      '.include "duts.spice"', f".temp {corner.temp:g}", f"Vdd vdd 0 {corner.vdd:g}",
                      *deck.lines, ".end"]) + "\n"


def run_pair(base: str, workdir: Path = None, corners=CORNERS) -> dict:
    """The drive bench of one pair in one ngspice process; returns (and writes) drive.json's dict."""
    c1, c2 = catalog.get(base + "_1"), catalog.get(base + "_2")
    for c in (c1, c2):
        ok, why = built(c)
        if not ok:
            raise DriveError(f"{c.name}: {why}")
    workdir = Path(workdir) if workdir else WORK / base
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "drive.json").unlink(missing_ok=True)  # written last: a failed run leaves none, not the last one's
    subs, texts = {}, []
    for tag, c in (("s1", c1), ("s2", c2)):
        snap = workdir / f"{c.name}.pex.spice"      # a snapshot: a build may rewrite ext/
        snap.write_text(pex(c).read_text())
        sub, probes = cdbench.probe_subckt(snap, c)
        subs[tag] = (c, sub, probes)
        texts.append(sub.text(name=sub.name + "_b", extra_pins=probes))
    (workdir / "duts.spice").write_text("".join(texts))
    spice.write_spiceinit(workdir)
    lines = [f"* {base}: _1 and _2 at {LOAD_FACTOR}x the _1 input load", ".control", "set noaskquit"]
    plan = {}
    for cn in corners:
        c = spice.corner(cn)
        spice.write_wrapper(cn, workdir)
        cd, srcs = _cin_deck(c1, subs["s1"][1], subs["s1"][2], c)
        dd, meas, caps, checks = _delay_deck([(t, *subs[t]) for t in ("s1", "s2")], c)
        (workdir / f"cin_{cn}.cir").write_text(_circuit(f"{c1.name} input capacitance", c, cd))
        (workdir / f"delay_{cn}.cir").write_text(_circuit(f"{base} delays", c, dd))
        plan[cn] = (meas, checks)
        lines += [f"source cin_{cn}.cir",
                  f"tran {cdbench.T_STEP_PS:g}p {CIN_STOP:g}p 0 {cdbench.T_MAX_PS:g}p"]
        qs = []
        for p, s in srcs:
            for edge, t0, t1 in (("rise", CIN_RISE - 50, CIN_FALL - 50), ("fall", CIN_FALL - 50, CIN_STOP)):
                q = f"q_{p.lower()}_{edge}"
                lines += [f"meas tran {q} integ i(V{s}) from={t0:g}p to={t1:g}p",
                          f'echo "@M {cn} cin:{p}:{edge} $&{q}"']
            qs.append(f"(abs(q_{p.lower()}_rise) + abs(q_{p.lower()}_fall)) / {2 * c.vdd:g}")
        lines.append(f"let cin = {qs[0]}")
        for q in qs[1:]:
            lines += [f"let cq = {q}", "if cq > cin", "  let cin = cq", "end"]
        lines += [f"let cl = {LOAD_FACTOR} * cin", 'set cl = "$&cl"', f'echo "@M {cn} load $cl"',
                  "destroy all", f"source delay_{cn}.cir"]
        lines += [f"alter {cap} = $cl" for cap in caps]
        lines.append(f"tran {cdbench.T_STEP_PS:g}p {cdbench.T_STOP:g}p 0 {cdbench.T_MAX_PS:g}p")
        for i, (key, text) in enumerate(meas):
            lines += [f"meas tran m{i} {text}", f'echo "@M {cn} {key} $&m{i}"', f"unlet m{i}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    (workdir / "drive.spice").write_text("\n".join(lines) + "\n")
    got, runtime = spice.run_batch("drive.spice", workdir, corners, DriveError, guard="ngspice_drive")

    res = {"base": base, "cells": [c1.name, c2.name], "load_factor": LOAD_FACTOR, "runtime_s": round(runtime, 1),
           "corners": {}}
    for cn in corners:
        c, m = spice.corner(cn), got[cn]
        meas, checks = plan[cn]
        r = {"label": c.label, "cin_by_pin_fF": {}}
        for pin in c1.inputs:
            qr, qf = m.get(f"cin:{pin}:rise"), m.get(f"cin:{pin}:fall")
            r["cin_by_pin_fF"][pin] = None if None in (qr, qf) else round((abs(qr) + abs(qf)) / 2 / c.vdd * 1e15, 4)
        r["cin_fF"] = max(r["cin_by_pin_fF"].values())
        r["load_fF"] = None if m.get("load") is None else round(m["load"] * 1e15, 4)
        for tag, (cell, _, _) in subs.items():
            vdd = c.vdd
            bad = [k for k in checks if k.startswith(tag + "_") and not (
                (m.get(f"{k}:nx_end") or 0) > cdbench.HIGH_FRAC * vdd
                and m.get(f"{k}:x_end") is not None and m[f"{k}:x_end"] < cdbench.LOW_FRAC * vdd)]
            d = {}
            for kind in ("cq", "dq"):
                vals = {k.split(f"{tag}_{kind}_", 1)[1][:-2]: m.get(k) for k, _ in meas
                        if k.startswith(f"{tag}_{kind}_") and k.endswith(":d")}
                d[f"{kind}_by_case_ps"] = {k: None if v is None else round(v * 1e12, 2) for k, v in vals.items()}
                d[f"{kind}_ps"] = None if not vals or None in vals.values() else round(max(vals.values()) * 1e12, 2)
            d["evaluations_ok"] = not bad
            d["wrong"] = bad
            r[cell.name] = d
        a, b = r[c1.name], r[c2.name]
        r["beats"] = {k: a[f"{k}_ps"] is not None and b[f"{k}_ps"] is not None and b[f"{k}_ps"] < a[f"{k}_ps"]
                      for k in ("cq", "dq")}
        r["ok"] = all(r["beats"].values()) and a["evaluations_ok"] and b["evaluations_ok"]
        res["corners"][cn] = r
    res["ok"] = all(r["ok"] for r in res["corners"].values())
    (workdir / "drive.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


def summary(res: dict) -> str:
    c1, c2 = res["cells"]
    out = []
    for cn, r in res["corners"].items():
        a, b = r[c1], r[c2]
        out.append(f"{res['base']:9s} {cn}: load {r['load_fF']:.2f} fF (C_in {r['cin_fF']:.2f} fF) "
                   f"C-Q {a['cq_ps']:.1f} -> {b['cq_ps']:.1f} ps, D-Q {a['dq_ps']:.1f} -> {b['dq_ps']:.1f} ps "
                   f"{'ok' if r['ok'] else 'FAIL'}")
    return "\n".join(out)


def _one(args):
    base, work = args
    return run_pair(base, Path(work) / base)


def run(bases=(), jobs=3, work: Path = WORK, quiet=False) -> dict:
    """Run the named pairs (default: every pair whose two cells are built); {base: result}, {base: reason}."""
    todo, missing = [], {}
    for base, c1, c2 in pairs():
        if bases and base not in bases:
            continue
        why = [f"{c.name}: {built(c)[1]}" for c in (c1, c2) if not built(c)[0]]
        if why:
            missing[base] = "; ".join(why)
        else:
            todo.append(base)
    unknown = set(bases) - {b for b, _, _ in pairs()}
    if unknown:
        raise SystemExit(f"error: no _1/_2 pair named {' '.join(sorted(unknown))}")
    results = {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(todo) or 1))) as ex:
        for res in ex.map(_one, [(b, str(work)) for b in todo]):
            results[res["base"]] = res
            if not quiet:
                print(summary(res), flush=True)
    return results, missing


def main(argv=None):
    ap = argparse.ArgumentParser(prog="steadydelaycells.sim.drive")
    ap.add_argument("bases", nargs="*")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    results, missing = run(a.bases, a.jobs)
    for b, why in missing.items():
        print(f"{b:9s} not measured: {why}")
    return 0 if all(r["ok"] for r in results.values()) and not missing else 1


if __name__ == "__main__":
    sys.exit(main())
