"""reports/block.md (written to build/views/reports/block.md; `make views` copies it) from
build/block/results.json, the block's area, and a PNG of the routed block. No run times: they go to the log."""
from __future__ import annotations

from pathlib import Path

from .. import env, files, proc


def _period(v) -> str:
    return "none up to the search bound" if v is None else f"{v:.3f} ns"


def one_line(name: str, r: dict) -> str:
    if name.endswith("_flow"):
        return f"{r.get('stage')} in {r.get('seconds_flow')} s"
    if name.endswith("_sta"):
        if "eval_ns" in r:
            return (f"{r['stage']}: evaluation {r['eval_ns']} ns, inputs {r['setup_ns']} ns, window slack "
                    f"{r['window_slack_ns']} ns, min period {_period(r['min_period_ns'])}")
        return f"{r['stage']}: path {r['path_ns']} ns, min period {_period(r['min_period_ns'])}"
    if name.endswith("_spice"):
        return (f"{r['endpoint']}: SPICE {r['spice_ns']} ns, STA {r['sta_ns']} ns ({100 * r['rel_error']:+.1f} %); "
                f"energy per add {r['energy_100_pj']} / {r['energy_10_pj']} pJ (100 / 10 %) at {r['energy_period_ns']:.3f} ns")
    if name.endswith("_area"):
        return f"core {r['core_um2']:.0f} um2, cells {r['cells_um2']:.0f} um2 ({r['instances']} instances)"
    if name.endswith("_router_drc"):
        return f"{r['violations']} violations"
    if name.endswith(("_magic_drc", "_klayout_drc")):
        return f"{r['count']} " + " ".join(f"{k}:{v}" for k, v in r["rules"].items())
    if name.endswith("_lvs"):
        return r["reason"]
    if name == "behaviour":
        return f"{r['checked']} cycles, {r['errors']} mismatches against the static baseline"
    return ", ".join(f"{k} {v}" for k, v in r.items() if k not in ("ok", "seconds"))[:100]


AREA_TCL = """read_db {odb}
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0.0; set ours 0.0; set n 0
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  if {{[$m getType] ne "CORE" && [$m getType] ne "CORE_TIEHIGH" && [$m getType] ne "CORE_TIELOW"}} continue
  set a [expr {{double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}}]
  set cells [expr {{$cells + $a}}]; incr n
  if {{![string match sky130_fd_sc_hs__* [$m getName]]}} {{ set ours [expr {{$ours + $a}}] }}
}}
puts "SDC_AREA [expr {{double([$core dx]) * [$core dy] / $dbu / $dbu}}] $cells $ours $n"
"""


def area(odb: Path) -> dict:
    """Core area and the area of the logic cells (taps and fills excluded), ours separately (um2)."""
    tcl = Path(odb).parent.parent.parent.parent.parent / "area.tcl"
    tcl.write_text(AREA_TCL.format(odb=Path(odb).resolve()))
    p = proc.run([env.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], guard="openroad_block",
                 cwd=tcl.parent, capture_output=True, text=True)
    for line in p.stdout.splitlines():
        if line.startswith("SDC_AREA"):
            core, cells, ours, n = line.split()[1:]
            return {"core_um2": float(core), "cells_um2": float(cells), "ours_um2": float(ours), "instances": int(n)}
    raise RuntimeError(f"no area from openroad: {(p.stdout + p.stderr)[-200:]}")


PNG_PY = """
import pya
lv = pya.LayoutView()
lv.load_layout({gds!r}, 0)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.zoom_fit()
lv.save_image({png!r}, 1600, 1600)
"""


def render_png(gds: Path, top: str, png: Path) -> Path:
    png = Path(png)
    script = png.with_suffix(".py")
    script.write_text(PNG_PY.format(gds=str(Path(gds).resolve()), png=str(png.resolve())))
    p = proc.run([env.tool("klayout"), "-zz", "-r", str(script)], guard="klayout_png", cwd=png.parent,
                 capture_output=True, text=True)
    if not png.exists():
        raise RuntimeError(f"klayout wrote no PNG: {(p.stdout + p.stderr)[-200:]}")
    return png


def _pct(e) -> str:
    return "-" if e is None else f"{100 * e:+.1f} %"


def _g(res, key, field, fmt="{}"):
    v = res.get(key, {}).get(field)
    return "-" if v is None else fmt.format(v)


def _nominp(sta: dict) -> str:
    if not sta:
        return "-"
    w = sta.get("window_slack_ns")
    return "none (CD window slack negative at every period)" if w is not None and w < 0 else "none up to 4x the target"


def stage_leads(sta: dict) -> dict:
    """{instance: (lead ns, clock net)}: a D-Q stage's lead is that of its latest data pin."""
    out = {}
    for pin, d in (sta.get("leads") or {}).items():
        inst = pin.rsplit("/", 1)[0]
        if inst not in out or d["data_ns"] > out[inst][2]:
            out[inst] = (d["lead_ns"], d["clock_net"], d["data_ns"])
    return {i: (v[0], v[1]) for i, v in out.items()}


def _f(v, fmt="{:.3f}"):
    return "-" if v is None else fmt.format(v)


def clocking(res: dict, spec: dict) -> list:
    """The clock section: the high time and what sets it, the phase steps, the phase nets, the D-Q leads."""
    sta, cs = res.get("cd_sta", {}), res.get("cd_spice", {})
    if not sta.get("steps"):
        return []
    high, margin = float(spec["SPEC_HIGH"]), float(spec["SPEC_HIGH_MARGIN"])
    needs = res.get("pulse_needs", {})
    worst_ss = max(((v.get("ss"), c) for c, v in needs.items() if v.get("ss") is not None), default=(None, "-"))
    inp = sta.get("setup_ns")
    need = None if inp is None or worst_ss[0] is None else (1 + margin) * max(inp, worst_ss[0] / 1000)
    phase = res.get("plan", {}).get("phase_cell", "-")
    steps = [s for s in sta["steps"].values() if s["ref"] == phase]
    match = [abs(s["rise_ns"] - s["fall_ns"]) / max(s["rise_ns"], s["fall_ns"]) for s in steps]
    nets = {n: c for n, c in sta.get("clock_nets", {}).items() if c["driver"] == phase}
    pulses = sta.get("pulses", {})
    min_pulse = min(pulses.items(), key=lambda kv: kv[1]) if pulses else ("-", None)
    L = ["## The clock: a short high phase and a phase line that keeps it", "",
         f"One spec (block/spec.mk) is read by the SDC, the flow's config and sta.py. CLK is high for "
         f"{high:.3f} ns (the CD cells' pre-discharge and the input half), then low for the rest of the period: "
         f"the min-period search varies the period with the high time fixed.", "",
         "| what sets the high time | ns |", "|---|---:|",
         f"| input half: the latest path launched at clk's rise into a CD data pin, plus its setup (STA, tt) | {_f(inp)} |",
         f"| slowest CD cell's minimum pre-discharge pulse at ss ({worst_ss[1]}, its datasheet) "
         f"| {_f(None if worst_ss[0] is None else worst_ss[0] / 1000)} |",
         f"| needed: (1 + {margin:.2f}) x the longer | {_f(need)} |",
         f"| the spec's high time | {high:.3f} |", "",
         f"Phase line: {len(steps)} {phase} steps (one library cell, balanced edges). Per step (STA, tt, routed): "
         f"rise {_f(min((s['rise_ns'] for s in steps), default=None))}-{_f(max((s['rise_ns'] for s in steps), default=None))} ns, "
         f"fall {_f(min((s['fall_ns'] for s in steps), default=None))}-{_f(max((s['fall_ns'] for s in steps), default=None))} ns, "
         f"rise/fall mismatch at most {_f(max(match, default=None), '{:.1%}')} (spec: within {float(spec['SPEC_STEP_MATCH']):.0%}). "
         f"Phase nets: {len(nets)}, the most loaded {_f(max((c['cap_pf'] for c in nets.values()), default=None), '{:.4f}')} pF "
         f"(spec: at most {float(spec['SPEC_PHASE_MAX_LOAD']):.3f} pF, pins and wire). The shortest high pulse at a CD "
         f"cell's CLK pin: {_f(min_pulse[1])} ns ({min_pulse[0]}).", ""]
    # D-Q leads, per clock net (a level of the adders)
    by_net, clock_at = {}, {}
    drivers = sta.get("clock_nets", {})
    for pin, d in sta["leads"].items():
        # the clock tree's leaves (level 0: clk itself) as one row
        n = d["clock_net"] if drivers.get(d["clock_net"], {}).get("driver") == phase else "clk (tree leaves)"
        clock_at[n] = min(clock_at.get(n, d["clock_ns"]), d["clock_ns"])
    for inst, (lead, net) in stage_leads(sta).items():
        n = net if drivers.get(net, {}).get("driver") == phase else "clk (tree leaves)"
        by_net.setdefault(n, []).append((lead, inst))
    order = sorted(by_net, key=lambda n: clock_at[n])
    L += ["D-Q lead of each carry stage: its clock's fall ahead of its latest data's fall (a stage's lead is "
          "that of its latest data pin; the first stages of a chain, clocked by clk with settled inputs, have none). "
          f"Spec: at least {float(spec['SPEC_DQ_LEAD']):.3f} ns at tt and ss. STA (tt) for every stage, by clock net; "
          "SPICE (tt, ss) for the stages of the critical path.", "",
          "| clock net | stages | clock falls (ns after clk's fall at the port) | lead min (ns) | lead max (ns) |",
          "|---|---:|---:|---:|---:|"]
    edge0 = high
    for n in order:
        v = by_net[n]
        L.append(f"| {n} | {len(v)} | {clock_at[n] - edge0:.3f} | {min(v)[0]:.3f} | {max(v)[0]:.3f} |")
    L.append("")
    cor = cs.get("corners", {})
    if cor:
        L += ["| critical-path stage | " + " | ".join(f"lead {c} (ns)" for c in cor) + " |",
              "|---|" + "---:|" * len(cor)]
        insts = [d["inst"] for d in next(iter(cor.values()))["leads"]]
        for i, inst in enumerate(insts):
            L.append(f"| {inst} | " + " | ".join(_f(cor[c]["leads"][i]["lead_ns"]) if i < len(cor[c]["leads"]) else "-"
                                             for c in cor) + " |")
        L.append("")
    return L


def ratios(res: dict, spec: dict) -> list:
    """CD/static period and EDP at tt (STA periods, SPICE energies) and ss (SPICE paths), beside the paper's."""
    cd, st = res.get("cd_sta", {}), res.get("static_sta", {})
    cs, ss = res.get("cd_spice", {}), res.get("static_spice", {})
    tp, ep = float(spec["SPEC_PAPER_PERIOD_RATIO"]), float(spec["SPEC_PAPER_EDP_RATIO"])
    L = ["## CD against static", "",
         "| | tt | ss | the paper |", "|---|---:|---:|---:|"]
    r_tt = (cd["min_period_ns"] / st["min_period_ns"]) if cd.get("min_period_ns") and st.get("min_period_ns") else None
    c_ss, s_ss = cs.get("corners", {}).get("ss", {}), ss.get("corners", {}).get("ss", {})
    # ss: each block's tt min period scaled by its critical path's SPICE delay at ss against tt
    per_ss = {}
    for v, sta_v, sp in (("cd", cd, cs), ("static", st, ss)):
        c = sp.get("corners", {})
        if sta_v.get("min_period_ns") and c.get("ss", {}).get("spice_ns") and c.get("tt", {}).get("spice_ns"):
            per_ss[v] = sta_v["min_period_ns"] * c["ss"]["spice_ns"] / c["tt"]["spice_ns"]
    r_ss = per_ss["cd"] / per_ss["static"] if len(per_ss) == 2 else None
    L.append(f"| min period, CD / static | {_f(r_tt, '{:.2f}')} | {_f(r_ss, '{:.2f}')} | {tp:.2f} |")
    L.append(f"| min period (ns), CD and static | {_f(cd.get('min_period_ns'))}, {_f(st.get('min_period_ns'))} "
             f"| {_f(per_ss.get('cd'))}, {_f(per_ss.get('static'))} | - |")
    for act in (100, 10):
        e_c, e_s = cs.get(f"energy_{act}_pj"), ss.get(f"energy_{act}_pj")
        edp = (e_c * cd["min_period_ns"]) / (e_s * st["min_period_ns"]) if e_c and e_s and r_tt else None
        e_c2, e_s2 = c_ss.get(f"energy_{act}_pj"), s_ss.get(f"energy_{act}_pj")
        edp_ss = (e_c2 * per_ss["cd"]) / (e_s2 * per_ss["static"]) if e_c2 and e_s2 and r_ss else None
        L.append(f"| energy-delay product at {act} % activity, CD / static | {_f(edp, '{:.2f}')} | {_f(edp_ss, '{:.2f}')} | "
                 f"{ep:.2f}{'' if act == 100 else ' (100 %)'} |")
    L += ["", "tt: min periods from STA on the routed blocks, energies per add from SPICE of the critical paths (below). "
          "ss (hs has no ss Liberty here): each block's tt min period scaled by its critical path's SPICE delay at ss "
          "against tt, and the energies per add of the same paths in SPICE at ss at those periods. The high time is the "
          "spec's at both (set from the tt input half and the ss pre-discharge).", ""]
    return L


def write(res: dict, path: Path) -> Path:
    plan = res.get("plan", {})
    cd_sta, st_sta = res.get("cd_sta", {}), res.get("static_sta", {})
    L = ["# The block: CD adders on sky130hs, routed, beside a static baseline", "",
         "Generated by `make block` (steadydelaycells.block) from build/block/results.json; do not edit.", "",
         "## What is in it", "",
         f"- Carry cells: `{plan.get('wrap')}` wrapper ({', '.join(plan.get('adders', []))}).",
         f"- Every other cell once: {', '.join(plan.get('extras', [])) or '-'}.",
         f"- Not in the block: {', '.join(f'{k} ({v})' for k, v in plan.get('short', {}).items()) or '-'}.",
         f"- Pin access (LEF check, met1 over li1 pins): "
         + ("every pin reachable." if res.get("pin_access", {}).get("ok") else
            "; ".join(f"{n}: {' '.join(b)}" for n, b in res.get("pin_access", {}).get("blocked", {}).items())),
         f"- Behaviour (Icarus, CD block vs static baseline): {_g(res, 'behaviour', 'checked')} cycles, "
         f"{_g(res, 'behaviour', 'errors')} mismatches.", "",
         "## Figures", "",
         "| | CD block | static baseline |", "|---|---|---|",
         f"| flow | {_g(res, 'cd_flow', 'stage')}{' ' + res['cd_flow']['error'] if res.get('cd_flow', {}).get('error') else ''} "
         f"| {_g(res, 'static_flow', 'stage')}{' ' + res['static_flow']['error'] if res.get('static_flow', {}).get('error') else ''} |",
         f"| STA on | {cd_sta.get('stage', '-')} | {st_sta.get('stage', '-')} |",
         f"| critical path (ns) | evaluation {_g(res, 'cd_sta', 'eval_ns')} (clk fall to register D + setup) "
         f"| {_g(res, 'static_sta', 'path_ns')} (clk rise to register D + setup) |",
         f"| input half period (ns) | {_g(res, 'cd_sta', 'setup_ns')} | - |",
         f"| CD window slack (ns) | {_g(res, 'cd_sta', 'window_slack_ns')} at {_g(res, 'cd_sta', 'window_endpoint')} | - |",
         f"| min period (ns) | {_g(res, 'cd_sta', 'min_period_ns', '{:.3f}') if cd_sta.get('min_period_ns') else _nominp(cd_sta)} "
         f"| {_g(res, 'static_sta', 'min_period_ns', '{:.3f}') if st_sta.get('min_period_ns') else _nominp(st_sta)} |",
         f"| core area (um2) | {_g(res, 'cd_area', 'core_um2', '{:.0f}')} | {_g(res, 'static_area', 'core_um2', '{:.0f}')} |",
         f"| cell area (um2), ours | {_g(res, 'cd_area', 'cells_um2', '{:.0f}')}, {_g(res, 'cd_area', 'ours_um2', '{:.0f}')} "
         f"| {_g(res, 'static_area', 'cells_um2', '{:.0f}')} |",
         f"| router DRC | {_g(res, 'cd_router_drc', 'violations')} | {_g(res, 'static_router_drc', 'violations')} |",
         f"| Magic drc(full) | {_g(res, 'cd_magic_drc', 'count')} {_g(res, 'cd_magic_drc', 'rules')} "
         f"| {_g(res, 'static_magic_drc', 'count')} {_g(res, 'static_magic_drc', 'rules')} |",
         f"| KLayout feol/beol/offgrid | {_g(res, 'cd_klayout_drc', 'count')} {_g(res, 'cd_klayout_drc', 'rules')} "
         f"| {_g(res, 'static_klayout_drc', 'count')} {_g(res, 'static_klayout_drc', 'rules')} |",
         f"| LVS (netgen) | {_g(res, 'cd_lvs', 'reason')} | {_g(res, 'static_lvs', 'reason')} |", ""]
    ev, sp = cd_sta.get("eval_ns"), st_sta.get("path_ns")
    if ev and sp:
        mins = (f"min periods {cd_sta['min_period_ns'] / st_sta['min_period_ns']:.2f}"
                if cd_sta.get("min_period_ns") and st_sta.get("min_period_ns") else
                "no min-period ratio: " + ("the CD block meets setup at no period (negative window slack)"
                                           if not cd_sta.get("min_period_ns") else "the static block has none"))
        L += [f"The CD block's period is its high time ({cd_sta.get('high_ns', 0):.3f} ns) plus its evaluation "
              f"({ev:.3f} ns); CD/static {mins}.", ""]
    spec = res.get("spec", {})
    if spec:
        L += ratios(res, spec) + clocking(res, spec)
    cs, ss = res.get("cd_spice", {}), res.get("static_spice", {})
    L += ["## The critical path in SPICE", "",
          "ngspice at tt (25 C, 1.80 V) and ss (100 C, 1.60 V) on the STA critical path of each routed block "
          "(steadydelaycells.block.pathsim): every cell on the path, and every cell driving one of its clock pins "
          "back to clk (phase steps, tree buffers), as its Magic extraction with C (ours from build/cells, hs from "
          "the platform GDS), each net's routed load from the SPEF lumped, side inputs at a sensitising vector. "
          "Energy per add: the same netlist with random side inputs toggling at 100 % and 10 % activity (the "
          "paper's Table IV columns), at the block's min period, energy of every source (VDD, ideal inputs and "
          "clk) per cycle: the critical path's cells and their clock cells, not the whole block.", "",
          "| | CD block | static baseline |", "|---|---|---|",
          f"| path endpoint | {_g(res, 'cd_spice', 'endpoint')} | {_g(res, 'static_spice', 'endpoint')} |",
          f"| cells on the path | {_g(res, 'cd_spice', 'cells')} | {_g(res, 'static_spice', 'cells')} |",
          f"| STA arrival (ns, from the clock edge at the port) | {_g(res, 'cd_spice', 'sta_ns')} | {_g(res, 'static_spice', 'sta_ns')} |",
          f"| SPICE arrival (ns) | {_g(res, 'cd_spice', 'spice_ns')} | {_g(res, 'static_spice', 'spice_ns')} |",
          f"| SPICE vs STA | {_pct(cs.get('rel_error'))} | {_pct(ss.get('rel_error'))} |",
          f"| clock period of the energy runs (ns) | {_g(res, 'cd_spice', 'energy_period_ns', '{:.3f}')} "
          f"| {_g(res, 'static_spice', 'energy_period_ns', '{:.3f}')} |",
          f"| energy per add, 100 % activity (pJ) | {_g(res, 'cd_spice', 'energy_100_pj')} | {_g(res, 'static_spice', 'energy_100_pj')} |",
          f"| energy per add, 10 % activity (pJ) | {_g(res, 'cd_spice', 'energy_10_pj')} | {_g(res, 'static_spice', 'energy_10_pj')} |",
          ""]
    tol = float(res.get("spec", {}).get("SPEC_SPICE_STA_TOL", "nan"))
    for v, r in (("CD", cs), ("static", ss)):
        if r.get("rel_error") is not None:
            ok = abs(r["rel_error"]) <= tol
            L += [f"{v} critical path, SPICE against OpenSTA: {_pct(r['rel_error'])} ({'within' if ok else 'outside'} "
                  f"the spec's {100 * tol:.0f} %{'' if ok else '; listed in UNMET.md'}).", ""]
    L += ["Picture of the routed block: build/block/block.png (when routed).", ""]
    return files.write(path, "\n".join(L))
