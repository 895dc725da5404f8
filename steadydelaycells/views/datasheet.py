"""One-page markdown datasheet per cell, generated from measured results into build/views/cells/<function>/<cell>.md
(`make views` copies it to cells/<function>/<cell>.md).

`python -m steadydelaycells.views.datasheet [CELL ...]` (default: every cell whose family has a writer
and whose build results exist). Every number comes from a file a tool wrote; none is typed here:

* build/cells/<cell>/results.json  the build's steps: layout (sites, devices), drc, lvs, sim (functional;
                                   timing blocks: CLK->CLKD), bench (CD benches, sim/cdbench.py);
* build/views/cells/<function>/<cell>.lef  the build's LEF: the SIZE (area);
* cells/<function>/<cell>.cdl      the hand schematic (transistor count and W, our recount of Table II);
* cells/<function>/<cell>__<corner>.lib  the committed Liberty where present (pin C, leakage, energy);
* build/compare/<cell>/compare.json      sim/compare.py (the nearest hs cell, same bench);
* build/drive/<base>/drive.json          sim/drive.py (_2 against _1 at 4x the _1 input load).

The only constants typed here are the CD paper's own Table II (quoted as the paper's, for the recount)
and prose. Output is deterministic: fixed order and number formats, no run times, repo-relative paths.
A section whose source is absent says so. Writers are chosen by Cell.family (WRITERS): a family is added
by adding its writer.
"""
import argparse
import json
import sys
from pathlib import Path

from .. import BUILD, REPO, catalog, cdl, files
from .. import results as build_results
from ..char import libread
from ..sim import cdbench, spice

CORNERS = ("tt", "ss")
LIB_CORNERS = ("tt", "ss", "ff")
COMPARE = BUILD / "compare"
DRIVE = BUILD / "drive"

# The CD paper (Chuang, Li, Sachdev, "Design of 32Bit Carry-lookahead Adder using Constant Delay
# Logic", ../shared/references/000_*.txt), Table II: (static W um, CD W um, static count, CD count).
PAPER_TABLE_II = {
    "and2": ("AND2", 11.0, 14.96, 6, 17),
    "and3": ("AND3", 18.0, 19.96, 8, 18),
    "or2": ("OR2", 13.0, 12.96, 6, 17),
    "or3": ("OR3", 24.0, 13.96, 6, 18),
    "aoi22": ("AOI22", 27.0, 18.96, 10, 19),
}

# What a function computes, where the expression alone does not say enough (prose, by function).
NOTES = {
    "cd_aoi22": ("This is the CD paper's expression Y = AB + CD (the paper calls it AOI22). Our output is "
                 "**not inverted**: during evaluation X = (A1 & A2) | (B1 & B2), an AND-OR (AO22), the "
                 "function of the hs a22o; the hs a22oi computes its complement."),
    "cd_ao21": ("The carry term G1:0 = G1 + P1 G0 (and G2:0 = G2 + P2 G1:0): A1 = P, A2 = G of the lower "
                "group, B1 = G of this bit."),
    "cd_g4": ("The group generate G3:0 = G3 + P3 (G2 + P2 (G1 + P1 G0)), expanded into three parallel "
              "pull-down branches G3 | P3 G2 | P3 P2 G10 (stacks of 1, 2 and 3 nMOS: none deeper than three), "
              "where G10 = G1:0 comes from a cd_ao21 (G1 + P1 G0). The fan-in-4 term P3 P2 P1 G0 is left "
              "out of this cell on purpose: it would need a stack of four."),
}


class DatasheetError(RuntimeError):
    pass


# --------------------------------------------------------------------------- formatting
def f(x, fmt=".1f", scale=1.0):
    return "n/a" if x is None else format(x * scale, fmt)


def rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(REPO.resolve()))
    except ValueError:
        return Path(path).name


def _numeric(x) -> bool:
    try:
        float(str(x).replace("**", ""))
        return True
    except ValueError:
        return str(x) in ("n/a", "-")


def table(head, rows) -> list:
    """A markdown table; columns whose every cell is a number are right-aligned."""
    align = ["---:" if rows and all(_numeric(r[i]) for r in rows) else "---" for i in range(len(head))]
    return ["| " + " | ".join(head) + " |", "|" + "|".join(align) + "|"] + \
           ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]


# --------------------------------------------------------------------------- sources
def results(cell) -> dict | None:
    return build_results.read(cell)


def _json(path: Path):
    return json.loads(path.read_text()) if path.exists() else None


def compare_result(cell):
    return _json(COMPARE / cell.name / "compare.json")


def drive_result(cell):
    base, drive = cell.name.rsplit("_", 1)
    return _json(DRIVE / base / "drive.json")


def lef_size(cell):
    from ..sim.compare import lef_size as size
    return size(cell.built_lef, cell.name) if cell.built_lef.exists() else None


def lib_file(cell, corner: str) -> Path:
    return cell.folder / f"{cell.name}__{spice.corner(corner).label}.lib"


def liberty(cell, corner: str):
    p = lib_file(cell, corner)
    return libread.cell(cell.name, p) if p.exists() else None


def _mid(tbl):
    """The middle entry of a Liberty table (the Liberty's mid slew and load), with its indices."""
    i1, i2, rows = libread.table(tbl)
    a = len(i1) // 2
    if not i2:
        return rows[0][a], i1[a], None
    b = len(i2) // 2
    return rows[a][b], i1[a], i2[b]


def lib_numbers(cell, corner: str) -> dict | None:
    """Pin C, leakage and energy per operation from the committed Liberty (None if absent).

    Energy per evaluation at the Liberty's mid slew and load, from its internal power (which excludes
    the load's C V^2): output switching (f = 0: X falls on CLK's fall, rises on CLK's rise; timing
    blocks: CLKD follows CLK) = internal rise + fall of the output pin related to CLK + C_load VDD^2;
    output static (f = 1, contention: X stays high) = the CLK pin's hidden rise + fall power."""
    g = liberty(cell, corner)
    if g is None:
        return None
    vdd = spice.corner(corner).vdd
    units = {"pJ": 1e3}   # internal power tables are pJ (hs convention); we print fJ
    r = {"file": rel(lib_file(cell, corner)), "leak_nW": float(g.attrs["cell_leakage_power"]),
         "leak_states": {lp.attrs.get("when", ""): float(lp.attrs["value"]) for lp in g.find("leakage_power")},
         "pins_fF": {}}
    from ..char.cd import lib_digest, netlist_digest
    try:
        r["current"] = lib_digest(lib_file(cell, corner)) == netlist_digest(cell)
    except Exception:
        r["current"] = None
    for pin in g.find("pin"):
        if pin.attrs.get("direction") == "input":
            r["pins_fF"][pin.args[0]] = float(pin.attrs["capacitance"]) * 1e3
    out = [p for p in g.find("pin") if p.args[0] == cell.output][0]
    clk = [p for p in g.find("pin") if p.args[0] == cell.clock]
    sw = [ip for ip in out.find("internal_power") if ip.attrs.get("related_pin") == cell.clock]
    if sw and sw[0].find("rise_power") and sw[0].find("fall_power"):
        rise, s, load = _mid(sw[0].find("rise_power")[0])
        fall, _, _ = _mid(sw[0].find("fall_power")[0])
        r["mid_slew_ns"], r["mid_load_pF"] = s, load
        r["e_switch_fJ"] = (rise + fall) * units["pJ"] + load * 1e-12 * vdd * vdd * 1e15
    if cell.family == "cd" and clk and clk[0].find("internal_power"):
        ip = clk[0].find("internal_power")[0]
        rise, s, _ = _mid(ip.find("rise_power")[0])
        fall, _, _ = _mid(ip.find("fall_power")[0])
        r["e_static_fJ"] = (rise + fall) * units["pJ"]
    return r


def recount(cell) -> dict:
    """Transistors and W of the hand CDL by block (our recount of the paper's Table II)."""
    sub = cdbench.Subckt.read(cell.cdl.read_text(), cell.name)
    fets = sub.fets()
    pins = {p.upper(): p for p in sub.pins}
    out = pins[cell.output.upper()]
    try:
        chain = set(cdbench.tb_chain(sub, cell)) if cell.family == "cd" else set()
    except ValueError:
        chain = set()
    blocks = {}
    for fet in fets:
        if cell.family == "tb":
            b = "timing block"
        elif cell.family == "dr":     # dual-rail domino: per rail output inverter, precharge + keeper, pull-down + foot
            outs = {pins[o.upper()] for o in cell.outs}
            b = "output inverters" if outs & {fet[2], fet[4]} else \
                "precharge + keepers" if "pfet" in fet[6] else "pull-downs + feet"
        elif fet[2] in chain or fet[4] in chain:
            b = "timing block"
        elif out in (fet[2], fet[4]):
            b = "output inverter"
        else:
            b = "logic block"
        w = float(fet[7]["w"]) * float(fet[7].get("m", fet[7].get("mult", 1)))
        d = blocks.setdefault(b, {"n": 0, "p": 0, "w": 0.0})
        d["n" if "nfet" in fet[6] else "p"] += 1
        d["w"] += w
    return {"blocks": blocks, "count": sum(d["n"] + d["p"] for d in blocks.values()),
            "w": sum(d["w"] for d in blocks.values()), "stages": len(chain)}


# --------------------------------------------------------------------------- common sections
def header(cell, res, what) -> list:
    return [f"# {cell.name}: {what}", "",
            f"Generated by `python -m steadydelaycells.views.datasheet {cell.name}` "
            "(steadydelaycells/views/datasheet.py) from the build's measured results; do not edit. "
            "Sources: " + ", ".join(f"`{s}`" for s in sources(cell)) + ".", ""]


def sources(cell) -> list:
    s = [rel(cell.build / "results.json"), rel(cell.built_lef), rel(cell.cdl)]
    s += [rel(lib_file(cell, c)) for c in LIB_CORNERS if lib_file(cell, c).exists()]
    if compare_result(cell):
        s.append(rel(COMPARE / cell.name / "compare.json"))
    if cell.family == "cd" and drive_result(cell):
        s.append(rel(DRIVE / cell.name.rsplit("_", 1)[0] / "drive.json"))
    return s


def checks(res) -> list:
    rows = []
    for step in ("layout", "drc", "lvs", "sim", "bench", "place"):
        if step in res:
            summary = res[step].get("summary", "").replace(str(REPO) + "/", "").replace("|", "/")  # no machine paths
            rows.append((step, "pass" if res[step].get("ok") else "**FAIL**", summary))
        else:
            rows.append((step, "not run", ""))
    return ["## Build checks", ""] + table(("step", "result", "summary"), rows)


def area_section(cell, res) -> list:
    size = lef_size(cell)
    lay = res.get("layout", {})
    L = ["## Area and devices", ""]
    if size:
        w, h = size
        L.append(f"Area {w * h:.3f} um2: {w:.2f} x {h:.2f} um from the LEF SIZE, {round(w / 0.48)} sites of the hs row "
                 f"(0.48 x 3.33).")
    else:
        L.append("Area: no LEF yet.")
    rc = recount(cell)
    what = "Transistors and total width by block" if cell.family == "dr" else \
        "Transistors and total width, our recount of the CD paper's Table II for this cell"
    L += ["", what + " (hand CDL, L = 0.15 um everywhere; nMOS nfet_01v8_lvt, pMOS pfet_01v8):", ""]
    rows = [(b, d["n"] + d["p"], d["n"], d["p"], f"{d['w']:.2f}") for b, d in sorted(rc["blocks"].items())]
    rows.append(("**total**", rc["count"], sum(d["n"] for d in rc["blocks"].values()),
                 sum(d["p"] for d in rc["blocks"].values()), f"{rc['w']:.2f}"))
    L += table(("block", "transistors", "nMOS", "pMOS", "W um"), rows)
    if lay.get("ok"):
        L += ["", f"Layout: {lay['transistors']} transistors (each finger a device), total W {lay['total_w_um']:.2f} um."]
    key = cell.name.split("_")[1] if cell.name.count("_") >= 2 else ""
    if cell.family == "cd" and key in PAPER_TABLE_II:
        name, ws, wc, ns, nc = PAPER_TABLE_II[key]
        L += ["", f"The paper's Table II for {name} (65 nm): CD {nc} transistors, {wc:g} um; static {ns}, {ws:g} um. "
              f"Ours: {rc['count']} transistors, {rc['w']:.2f} um (reported, not a pass criterion)."]
    return L


def power_rows(cell) -> list:
    rows = []
    for c in LIB_CORNERS:
        n = lib_numbers(cell, c)
        if n is None:
            continue
        rows.append((spice.corner(c).label, f"{n['leak_nW']:.3f}", f(n.get("e_switch_fJ"), ".2f"),
                     f(n.get("e_static_fJ"), ".2f") if cell.family == "cd" else "-",
                     "yes" if n["current"] else "no" if n["current"] is False else "n/a"))
    return rows


# --------------------------------------------------------------------------- the CD family
def function_cd(cell) -> list:
    vecs = cdbench.events(cell)
    n1, n = len(vecs["glitch"]), len(vecs["all"])
    rc = recount(cell)
    window = "long" if rc["stages"] > 2 else "short"
    L = ["## Function", "",
         f"- CLK high (pre-discharge): nx is pulled low, **X = 1** whatever the inputs.",
         f"- CLK low (evaluation): **X = {cell.function}** ({n1} of the {n} input vectors give 1).",
         f"- Verilog: `assign X = CLK ? 1'b1 : ({cell.function});` ({rel(cell.verilog)}).",
         "- Inputs must be settled, or may only fall, while CLK is low: a rising input during the evaluation is a"
         " setup violation (the Liberty's setup_falling constraint). A falling input during the window is the D-Q mode.",
         f"- Timing block: {window} window, {rc['stages']} inverters from CLK to clkd "
         f"({'stacked' if window == 'long' else 'parallel'} pull-down).", ""]
    base = cell.name.rsplit("_", 1)[0]
    if base in NOTES:
        L += [NOTES[base], ""]
    libs = {c: lib_numbers(cell, c) for c in CORNERS}
    rows = []
    for p in cell.pins:
        kind = "input" if p in cell.inputs or p == cell.clock else "output" if p == cell.output else "supply"
        role = {"VGND": "ground", "VNB": "p-substrate (ground)", "VPB": "n-well (VPWR)", "VPWR": "power",
                cell.clock: "clock: high pre-discharges, low evaluates", cell.output: "CD output"}.get(
            p, "logic input (nMOS pull-down gate)")
        caps = [f(libs[c]["pins_fF"].get(p), ".2f") if libs[c] and kind == "input" else "-" for c in CORNERS]
        rows.append((p, kind, role, *caps))
    L += ["## Pins", ""] + table(("pin", "direction", "role", "C tt fF", "C ss fF"), rows)
    if not any(libs.values()):
        L += ["", "Pin capacitances: no Liberty committed for this cell yet."]
    return L


def timing_cd(cell, res) -> list:
    b = res.get("bench", {})
    L = ["## Delay (CD bench on the extracted layout with C)", ""]
    if not all(c in b for c in CORNERS):
        return L + ["No CD bench result in the build."]
    t = b["tt"]
    L.append(f"CLK and data slew {t['slew_ps']:g} ps (20-80 %), load {t['load_fF']:g} fF on X, 50 % thresholds; "
             f"worst over vectors. D-Q: CLK falls first with f = 1, one input falls {t['dq_arrival_ps']:g} ps after "
             "CLK (50 % to 50 %), X falls; delay input 50 % to X 50 %. C-Q: inputs settled with f = 0 before CLK "
             "falls; CLK 50 % to X 50 %. CLK rise: X back to 1 (pre-discharge).")
    L.append("")
    rows = []
    for c in CORNERS:
        r = b[c]
        cqw = max(r["cq_by_vector"], key=lambda k: (r["cq_by_vector"][k] or 0, k))
        dqw = max(r["dq_by_event"], key=lambda k: (r["dq_by_event"][k] or 0, k))
        rows.append((r["corner"], f(r["dq_ps"]), dqw, f(r["cq_ps"]), cqw, f(r["cq_rise_ps"]), f(r["x_fall_slew_ps"]),
                     f(r["dq_latest_ps"])))
    L += table(("corner", "D-Q ps", "worst event (vector:input)", "C-Q ps", "worst vector", "CLK rise -> X ps",
                "X fall slew ps", "latest D-Q arrival ps"), rows)
    L += ["", "Vectors list the inputs in pin order (" + ", ".join(cell.inputs) + ")."]
    return L


def glitch_cd(cell, res) -> list:
    b = res.get("bench", {})
    L = ["## Contention glitch and its bound", ""]
    if not all(c in b for c in CORNERS):
        return L + ["No CD bench result in the build."]
    doc = [line for line in cdbench.GLITCH_BOUND_DOC.strip().splitlines()]
    L += doc + ["", f"Vt extraction: {b['tt']['vt_method']}.", ""]
    rows = []
    for c in CORNERS:
        r = b[c]
        g = r["glitch_by_vector"]
        worst = max(g, key=lambda k: (g[k]["nx_V"] or 0, k))
        rows.append((r["corner"], f(r["vt_n_V"], ".3f"), f(r["vt_p_abs_V"], ".3f"), f(r["glitch_nx_V"], ".0f", 1e3),
                     f(r["bound_nx_V"], ".0f", 1e3), f(r["glitch_x_V"], ".1f", 1e3), f(r["bound_x_V"], ".0f", 1e3),
                     worst, "yes" if r["glitch_nx_ok"] and r["glitch_x_ok"] and r["glitch_logic_ok"] else "**NO**"))
    L += table(("corner", "Vt_n V", "abs Vt_p V", "nx peak mV", "bound Vt_n mV", "X dip mV", "bound Vt_n/2 mV",
                "worst (previous->vector)", "within bound"), rows)
    return L


def window_cd(cell, res) -> list:
    b = res.get("bench", {})
    L = ["## Evaluation window", ""]
    if not all(c in b for c in CORNERS):
        return L + ["No CD bench result in the build."]
    L += [f"Minimum: the hand CDL's logic block with clkd replaced by an ideal edge ({b['tt']['clkd_sweep_slew_ps']:g} ps"
          " 20-80 %), its delay after CLK bisected: the narrowest window that still evaluates every C-Q vector and every"
          " D-Q event correctly (nx > 0.8 VDD, X < 0.2 VDD). Full speed: the narrowest with C-Q within 5 % of the"
          " widest window's. Shipped: CLK fall 50 % to clkd fall 50 % of the extracted layout's own timing block."
          f" Required margin shipped / minimum >= {cdbench.MIN_MARGIN:g}.", ""]
    rows = []
    for c in CORNERS:
        r = b[c]
        rows.append((r["corner"], f(r["min_window_ps"]), f(r["full_speed_window_ps"]), f(r["window_ps"]),
                     f(r["margin"], ".2f"), "yes" if r["margin_ok"] else "**NO**"))
    L += table(("corner", "minimum ps", "full speed ps", "shipped ps", "margin", f">= {cdbench.MIN_MARGIN:g}"), rows)
    L += ["", f"Bisection resolution {b['tt']['resolution_ps']['window']:g} ps."]
    return L


def pulse_cd(cell, res) -> list:
    from ..sim import predischarge as pd
    p = res.get("bench", {}).get("predischarge", {})
    labels = [spice.corner(c).label for c in CORNERS]
    L = ["## Minimum pre-discharge pulse", ""]
    if not all(lab in p for lab in labels):
        return L + ["No pre-discharge pulse result in the build."]
    r0 = p[labels[0]]
    evals = " / ".join(f"{f(p[lab]['eval_ps'], '.0f')} ps at {lab}" for lab in labels)
    L += [f"The shortest CLK high time w (CLK rise 50 % to fall 50 %) after which every evaluation is as good as after"
          f" a long one (sim/predischarge.py, the extracted layout with C; CLK and data slew {pd.SLEW_PS:g} ps 20-80 %,"
          f" {pd.LOAD_F * 1e15:g} fF on X). For a given w one transient runs every ordered pair (previous -> next) of"
          f" the {len(cell.inputs)} inputs' {2 ** len(cell.inputs)} vectors, self pairs included ({r0['pairs']} pairs),"
          f" once each, in a de Bruijn order: each cycle is CLK low for {evals} (the evaluation), then CLK high for w;"
          " the next vector's inputs switch with their 50 % at CLK's rise 50 %. A pair passes when, in its next"
          f" vector's evaluation: (a) f = 0: C-Q (CLK fall 50 % -> X fall 50 %) is within"
          f" {(pd.CQ_LIMIT - 1) * 100:.0f} % of the same pair's C-Q in the same order with w = {f(r0['long_ps'], '.0f')} ps;"
          f" (b) f = 1: X stays above {pd.X_HIGH:g} VDD from CLK's fall to the end of the evaluation; (c) clkd is"
          f" above {pd.CLKD_HIGH:g} VDD and X above {pd.X_HIGH:g} VDD when CLK falls (the timing block has recovered,"
          " the pre-discharge completed). Minimum = the smallest w at which every pair passes, on the grid of a"
          f" {pd.N_STEPS}-step bisection of [{r0['range_ps'][0]:g}, {r0['range_ps'][1]:g}] ps (resolution"
          f" {f(r0['resolution_ps'], 'g')} ps; pass/fail taken as monotonic in w); worst pair = the one furthest from"
          " passing one resolution step below it, with the criterion it fails. ngspice: largest step"
          f" {pd.T_MAX_PS:g} ps, charge tolerance {pd.CHGTOL:g} C, a time point on CLK's 50 %; against finer"
          " numerics the figure holds to one resolution step (sim/predischarge.py, Numerics).", ""]
    rows = []
    for lab in labels:
        r = p[lab]
        below = "-" if r["min_pulse_ps"] is None else f"{r['min_pulse_ps'] - r['resolution_ps']:g}"
        rows.append((lab, f(r["min_pulse_ps"], "g"), below, r["worst_pair"] or "-", r["worst_criterion"] or "-",
                     r["failing_pairs_below"], f(r["resolution_ps"], "g")))
    L += table(("corner", "minimum pulse ps", "fails at ps", "worst pair (previous->next)", "worst pair fails on",
                "pairs failing there", "resolution ps"), rows)
    L += ["", "Vectors list the inputs in pin order (" + ", ".join(cell.inputs) + ")."]
    return L


def power_cd(cell, res) -> list:
    L = ["## Leakage and energy per evaluation", ""]
    rows = power_rows(cell)
    if rows:
        n = lib_numbers(cell, next(c for c in LIB_CORNERS if lib_file(cell, c).exists()))
        L += [f"From the committed Liberty (cell_leakage_power: the mean over its states; energy at the mid slew "
              f"{n.get('mid_slew_ns', 0) * 1e3:g} ps and load {n.get('mid_load_pF', 0) * 1e3:g} fF). Energy of an"
              " evaluation that switches X (f = 0: X falls when CLK falls, rises again when CLK rises) = the internal"
              " rise + fall energy of X related to CLK + C_load VDD^2; of one that does not (f = 1, contention) = the"
              " CLK pin's rise + fall energy. \"current\": the Liberty was made from the present extraction.", ""]
        L += table(("corner", "leakage nW", "E switching fJ", "E contention fJ", "current"), rows)
    else:
        L += ["No Liberty committed for this cell yet."]
    return L + [""] + compare_energy(cell)


def compare_energy(cell) -> list:
    r = compare_result(cell)
    if not r:
        return ["Energy per operation in the neighbour bench: not compared yet."]
    rows = []
    for c in CORNERS:
        e = r["corners"][c]["cd"]
        rows.append((r["corners"][c]["label"], f(e["energy_fJ"], ".2f"), f(e["leak_nW"], ".3f"),
                     f(e.get("leak_low_nW"), ".3f"), f(e.get("leak_high_nW"), ".3f")))
    return ["Neighbour bench (sim/compare.py): energy per operation = one pre-discharge and one evaluation, averaged"
            " over every input vector in binary order and back, 5 fF load; leakage by DC operating points, every"
            " vector with CLK low (evaluated) and high.", ""] + \
        table(("corner", "energy per operation fJ", "leakage nW", "CLK low nW", "CLK high nW"), rows)


def hs_section(cell) -> list:
    r = compare_result(cell)
    L = ["## Against the nearest hs cell", ""]
    if not r:
        return L + ["Not compared yet (run `python -m steadydelaycells.sim.compare " + cell.name + "`)."]
    L.append("Both extracted with the same Magic commands (C, no R), same bench and corner (sim/compare.py, "
             "reports/compare.md). hs tpd = its worst arc.")
    L.append("")
    rows = []
    for j, h in enumerate(r["hs"]):
        hn = compare_short(h)
        ha = r["area"][h]
        for c in CORNERS:
            cc = r["corners"][c]
            hv = cc[f"hs{j}"]
            mine = (cc.get("cd_dq_ps"), cc.get("cd_cq_ps")) if cell.family == "cd" else (cc["cd"].get("tpd_ps"), None)
            rows.append((hn, c, f"{r['area']['cd'] / ha:.2f}", f(mine[0]), f(hv.get("tpd_ps")),
                         f(None if mine[0] is None else mine[0] / hv["tpd_ps"], ".2f"),
                         f(None if mine[1] is None else mine[1] / hv["tpd_ps"], ".2f"),
                         f(cc["cd"]["energy_fJ"] / hv["energy_fJ"], ".2f"),
                         f(cc["cd"]["leak_nW"] / hv["leak_nW"], ".2f"),
                         f"{r['devices']['cd']['transistors']}/{r['devices'][h]['transistors']}"))
    head = ("hs cell", "corner", "area ratio", "D-Q ps" if cell.family == "cd" else "CLK->CLKD ps", "hs tpd ps",
            "D-Q / tpd" if cell.family == "cd" else "CLK->CLKD / tpd", "C-Q / tpd", "energy ratio", "leakage ratio",
            "transistors ours/hs")
    return L + table(head, rows)


def drive_section(cell) -> list:
    d = drive_result(cell)
    base = cell.name.rsplit("_", 1)[0]
    L = ["## Drive: _1 and _2 at 4x the _1 input load", ""]
    if not d:
        return L + ["Not measured yet (`python -m steadydelaycells.sim.drive " + base + "`)."]
    c1, c2 = d["cells"]
    L.append(f"sim/drive.py: both cells loaded with {d['load_factor']} x C_in of {c1} (its largest input pin, "
             "measured at the corner), the CD bench's C-Q and D-Q; the _2 must be faster in both.")
    L.append("")
    rows = []
    for c in CORNERS:
        r = d["corners"][c]
        rows.append((r["label"], f(r["cin_fF"], ".2f"), f(r["load_fF"], ".2f"), f(r[c1]["cq_ps"]), f(r[c2]["cq_ps"]),
                     f(r[c1]["dq_ps"]), f(r[c2]["dq_ps"]), "yes" if r["ok"] else "**NO**"))
    return L + table(("corner", "C_in fF", "load fF", f"C-Q {c1}", f"C-Q {c2}", f"D-Q {c1}", f"D-Q {c2}",
                      "_2 faster"), rows)


KINDS = {"buf": "buffer", "g4": "group generate G3:0"}


def symbol(cell, note) -> list:
    """A text symbol: inputs on the left, the output on the right, the clock below."""
    ins = list(cell.inputs) if cell.family != "tb" else [cell.clock]
    inner = max(len(cell.name), len(note)) + 2
    w = max(len(p) for p in ins) if ins else 1
    rows = max(len(ins), 3)
    L = ["```", " " * (w + 4) + "+" + "-" * inner + "+"]
    labels = [cell.name, note] + [""] * rows
    mid = rows // 2
    for i in range(rows):
        left = f"{ins[i]:>{w}} -->" if i < len(ins) else " " * (w + 4)
        right = f"--> {cell.output}" if i == mid else ""
        L.append(f"{left}|{labels[i]:^{inner}}|{right}")
    if cell.family == "tb":
        L.append(" " * (w + 4) + "+" + "-" * inner + "+")
    else:
        half = inner // 2
        L += [" " * (w + 4) + "+" + "-" * half + "^" + "-" * (inner - half - 1) + "+",
              " " * (w + 5 + half - len(cell.clock) // 2) + cell.clock]
    return L + ["```", ""]


def sheet_cd(cell) -> str:
    res = results(cell)
    base, drive = cell.name.rsplit("_", 1)
    kind = base.split("_", 1)[1]
    L = header(cell, res, f"constant-delay {KINDS.get(kind, kind.upper())}, drive {drive}")
    L += symbol(cell, "CD") + function_cd(cell) + [""] + area_section(cell, res) + [""] + timing_cd(cell, res) + [""]
    L += glitch_cd(cell, res) + [""] + window_cd(cell, res) + [""] + pulse_cd(cell, res) + [""] + power_cd(cell, res) + [""]
    L += hs_section(cell) + [""]
    base = cell.name.rsplit("_", 1)[0]
    if any(b == base for b, _, _ in _pairs()):
        L += drive_section(cell) + [""]
    L += checks(res)
    return "\n".join(L) + "\n"


def compare_short(h):
    from ..sim.compare import short
    return short(h)


def _pairs():
    from ..sim.drive import pairs
    return pairs()


# --------------------------------------------------------------------------- the timing-block family
def sheet_tb(cell) -> str:
    res = results(cell)
    rc = recount(cell)
    L = header(cell, res, f"timing block, CLK -> {cell.output} delay")
    stages = tb_stages(cell)
    what = (f"a chain of {stages} inverters, each with its pull-up as strong as its pull-down (wide devices in "
            "fingers): a phase step of a delay line, whose rise and fall delays match so that a clock pulse keeps "
            "its width from step to step (see Balanced edges)." if cell.balanced_loads_ff else
            f"a chain of {stages} inverters: the same timing block the CD cells embed. In a CD cell the window is "
            "open from CLK's fall until clkd's fall.")
    L += symbol(cell, "delay") + ["## Function", "",
          f"- {cell.output} = {cell.clock} delayed (not inverted) by {what}",
          f"- Verilog: `{cell.output}` follows `{cell.clock}` ({rel(cell.verilog)}).", ""]
    libs = {c: lib_numbers(cell, c) for c in CORNERS}
    rows = []
    for p in cell.pins:
        kind = "input" if p == cell.clock else "output" if p == cell.output else "supply"
        role = {"VGND": "ground", "VNB": "p-substrate (ground)", "VPB": "n-well (VPWR)", "VPWR": "power",
                cell.clock: "clock in", cell.output: "delayed clock"}[p]
        caps = [f(libs[c]["pins_fF"].get(p), ".2f") if libs[c] and kind == "input" else "-" for c in CORNERS]
        rows.append((p, kind, role, *caps))
    L += ["## Pins", ""] + table(("pin", "direction", "role", "C tt fF", "C ss fF"), rows) + [""]
    L += area_section(cell, res) + [""]
    L += ["## CLK -> " + cell.output + " delay", ""]
    sim = res.get("sim", {})
    if all(c in sim for c in CORNERS):
        from ..sim import tbdelay
        L += [f"Stated range and the transient test on the extracted layout (sim/tbdelay.py: CLK slew {tbdelay.SLEW_PS} ps"
              f" 0-100 %, {tbdelay.C_LOAD * 1e15:g} fF load, 50 % to 50 %); the test passes when both edges lie in the "
              "range and the output swings rail to rail.", ""]
        rows = []
        for c in CORNERS:
            s = sim[c]
            rows.append((spice.corner(c).label, f"{s['range_ps'][0]}-{s['range_ps'][1]}", f(s["rise_ps"]),
                         f(s["fall_ps"]), "yes" if s["pass"] else "**NO**"))
        L += table(("corner", "stated range ps", "rise ps", "fall ps", "in range"), rows)
    else:
        L.append("No transient test result in the build.")
    if cell.balanced_loads_ff:
        L += [""] + balanced_tb(cell)
    L += ["", "## Leakage and energy", ""]
    rows = power_rows(cell)
    if rows:
        L += ["From the committed Liberty: energy of one CLK cycle (CLKD rises and falls) at the mid slew and load ="
              " internal rise + fall energy + C_load VDD^2.", ""]
        L += table(("corner", "leakage nW", "E per cycle fJ", "current"), [r[:3] + r[4:] for r in rows])
    else:
        L.append("No Liberty committed for this cell yet.")
    L += [""] + compare_energy(cell) + [""] + hs_section(cell) + [""] + checks(res)
    return "\n".join(L) + "\n"


def tb_stages(cell) -> int:
    """Inverter stages of a timing block: the nets its transistors drive (every terminal but the supplies)."""
    net = cdl.read(cell.cdl, cell.name)
    return len({t for fet in net.fets.values() for t in (fet.d, fet.s)} - {"VPWR", "VGND"})


def balanced_tb(cell) -> list:
    """The stated balanced-edge range, and rise/fall at the committed Liberty's index points inside it."""
    (l0, l1), (s0, s1) = cell.balanced_loads_ff, cell.balanced_slews_ps
    L = ["## Balanced edges", "",
         f"Stated: {cell.clock} -> {cell.output} rise and fall delays (50 % to 50 %) within "
         f"{catalog.BALANCED_WITHIN * 100:g} % of each other (|rise - fall| / max(rise, fall)) and inside the stated "
         f"range, at tt and ss, for {cell.output} loads {l0:g}-{l1:g} fF (**max {cell.output} load {l1:g} fF**) and "
         f"{cell.clock} slews {s0:g}-{s1:g} ps (20-80 %). Simulated on the extracted layout at the four corners of "
         "that range by tests/test_tb_balanced.py (checks/tb_balance.py, a bench of its own).", ""]
    rows = []
    for c in CORNERS:
        g = liberty(cell, c)
        if g is None:
            continue
        out = g.find("pin", cell.output)[0]
        (t,) = [t for t in out.find("timing") if t.attrs.get("related_pin") == cell.clock]
        i1, i2, rise = libread.table(t.find("cell_rise")[0])
        _, _, fall = libread.table(t.find("cell_fall")[0])
        si = [i for i, x in enumerate(i1) if s0 <= x * 1e3 <= s1]
        for j, load in enumerate(i2):
            if not l0 <= load * 1e3 <= l1:
                continue
            rows.append((spice.corner(c).label, f"{load * 1e3:g}", *(
                f"{rise[i][j] * 1e3:.1f} / {fall[i][j] * 1e3:.1f} ({abs(rise[i][j] - fall[i][j]) / max(rise[i][j], fall[i][j]) * 100:.1f} %)"
                for i in si)))
    if rows:
        slews = [x for x in i1 if s0 <= x * 1e3 <= s1]
        L += ["From the committed Liberty, at its index points inside that range: rise / fall ps (mismatch).", ""]
        L += table(("corner", "load fF", *(f"slew {x * 1e3:g} ps" for x in slews)), rows)
    else:
        L.append("No Liberty committed for this cell yet.")
    return L


# --------------------------------------------------------------------------- the dual-rail domino family
def _lib_timing(cell, corner: str) -> dict | None:
    """Mid-slew, mid-load numbers (ps) of the committed Liberty: CLK->rail rise/fall per rail, data->rail
    per arc, the setup (rise_constraint at the mid CLK and pin slews) per input rail."""
    g = liberty(cell, corner)
    if g is None:
        return None
    out = {"clk_rise": {}, "clk_fall": {}, "data": {}, "setup": {}}
    for pin in g.find("pin"):
        name = pin.args[0]
        for t in pin.find("timing"):
            typ, rel_ = t.attrs.get("timing_type", "combinational"), t.attrs.get("related_pin")
            for kind in ("cell_rise", "cell_fall", "rise_constraint"):
                tb = t.find(kind)
                if not tb:
                    continue
                v, s, load = _mid(tb[0])
                if typ == "rising_edge":
                    out["clk_rise"][name] = v * 1e3
                    out["mid"] = (s, load)
                elif typ == "falling_edge":
                    out["clk_fall"][name] = v * 1e3
                elif typ == "combinational":
                    out["data"][f"{rel_}->{name}"] = v * 1e3
                elif typ == "setup_falling":
                    out["setup"][name] = v * 1e3
    return out


def function_dr(cell) -> list:
    from ..sim import domino
    names = domino.logic_inputs(cell)
    ex = dict(zip(cell.outs, cell.functions))
    L = ["## Function", "",
         f"Dual-rail domino, footed: each logical input X comes as two rails X_T, X_F (X = 1: X_T high; X = 0: X_F "
         f"high; both low: the spacer, no value yet). Logical inputs {', '.join(names)}; output Y on Y_T / Y_F.", "",
         "- CLK low (precharge): both dynamic nodes high, **Y_T = Y_F = 0** (the spacer) whatever the inputs.",
         f"- CLK high (evaluation): the input rails go from the spacer to a valid code (one rail of each input rises "
         f"and stays up until CLK falls); exactly one output rail rises and holds (keeper) until CLK falls: "
         f"**Y = {cell.function}**.",
         "- Rails: " + "; ".join(f"`{o}` rises when `{e}`" for o, e in ex.items()) + ".",
         "- Inputs may arrive before CLK rises (every pull-down has its clocked foot) or during the evaluation; "
         "they return to the spacer after CLK falls. A rail rising too late is a setup violation (the Liberty's "
         "setup_falling rise_constraint against CLK's fall).",
         f"- Clocking: evaluated states hold {domino.HOLD_PERIODS} periods of the slowest clock, "
         f"{domino.F_MIN_HZ / 1e6:g} MHz ({domino.HOLD_PS / 1e6:g} us with CLK high), at ss 100 C, with the off input "
         f"rails up to {domino.V_IL_FRAC:g} VDD: clock at {domino.F_MIN_HZ / 1e6:g} MHz or faster.",
         f"- Verilog: {rel(cell.verilog)} (each rail latches high during evaluation, both low while CLK is low).", ""]
    libs = {c: lib_numbers(cell, c) for c in CORNERS}
    rows = []
    for p in cell.pins:
        kind = "input" if p in cell.inputs or p == cell.clock else "output" if p in cell.outs else "supply"
        role = {"VGND": "ground", "VNB": "p-substrate (ground)", "VPB": "n-well (VPWR)", "VPWR": "power",
                cell.clock: "clock: low precharges, high evaluates"}.get(p)
        if role is None:
            base, r = p.rsplit("_", 1)
            role = f"{'true' if r == 'T' else 'false'} rail of {base}" + (" (output)" if kind == "output" else
                                                                         " (nMOS pull-down gate)")
        caps = [f(libs[c]["pins_fF"].get(p), ".2f") if libs[c] and kind == "input" else "-" for c in CORNERS]
        rows.append((p, kind, role, *caps))
    L += ["## Pins", ""] + table(("pin", "direction", "role", "C tt fF", "C ss fF"), rows)
    if not any(libs.values()):
        L += ["", "Pin capacitances: no Liberty committed for this cell yet."]
    return L


def checks_dr(cell, res) -> list:
    from ..sim import domino
    sim = res.get("sim", {})
    L = ["## Encoding, monotonicity and hold (extracted layout with C)", ""]
    if not all(c in sim for c in CORNERS) or "hold" not in sim:
        return L + ["No domino bench result in the build."]
    L += [f"sim/domino.py on the build's extraction: every logical vector in binary order and back, one per clock "
          f"cycle ({domino.T_PRE_PS} ps precharge, {domino.T_EVAL_PS} ps evaluation), the input rails rising "
          f"{domino.STAGGER_PS} ps apart in both orders, {domino.C_LOAD * 1e15:g} fF on each rail; outputs compared "
          "with the Verilog model in Icarus. Encoding: after each evaluation exactly one rail > 0.8 VDD and the other "
          "< 0.2 VDD, after each precharge both < 0.2 VDD. Monotonicity: in each evaluation a rail that ends low "
          f"peaks below {domino.MONO_BOUND:g} VDD and a rail that ends high never falls back more than "
          f"{domino.MONO_BOUND:g} VDD (half the lvt Vt of a following pull-down).", ""]
    rows = []
    for c in CORNERS:
        s = sim[c]
        rows.append((spice.corner(c).label, s["vectors"], "yes" if s["pass"] else "**NO**",
                     "yes" if s["encoding_ok"] else "**NO**", f(s["low_rail_peak_V"], ".1f", 1e3),
                     f(s["high_rail_fall_back_V"], ".1f", 1e3), f(s["mono_bound_V"], ".0f", 1e3),
                     "yes" if s["monotonic_ok"] else "**NO**"))
    L += table(("corner", "samples", "equals Verilog", "encoding", "low-rail peak mV", "high-rail fall-back mV",
                "bound mV", "monotonic"), rows)
    h = sim["hold"]
    L += ["", f"Hold at {h['corner']}: CLK high for {h['hold_us']:g} us ({domino.HOLD_PERIODS} periods of "
          f"{h['f_min_MHz']:g} MHz), one instance per valid code and one with the spacer, the off input rails at "
          f"{h['v_il_V']:.2f} V; pass = every rail still on the right side of 0.2 / 0.8 VDD at the end "
          f"(the same test on a copy without keepers fails: tests/test_domino.py).", ""]
    L += table(("worst low rail at end mV", "worst high rail at end V", "bound low / high V", "pass"),
               [(f(h["worst_low_end_V"], ".3f", 1e3), f(h["worst_high_end_V"], ".3f"),
                 f"{0.2 * spice.corner('ss').vdd:.2f} / {0.8 * spice.corner('ss').vdd:.2f}",
                 "yes" if h["pass"] else "**NO**")])
    return L


def timing_dr(cell) -> list:
    L = ["## Delay", ""]
    libs = {c: _lib_timing(cell, c) for c in LIB_CORNERS}
    if any(libs.values()):
        mid = next(v["mid"] for v in libs.values() if v)
        L += [f"From the committed Liberty at the mid CLK/pin slew {mid[0] * 1e3:g} ps and mid load {mid[1] * 1e3:g} fF "
              "(char/dr.py): CLK->rail rise = evaluation with the inputs settled before CLK rises; CLK->rail fall = "
              "precharge; data->rail = CLK high first, then the input rail rises (positive unate, rise only); "
              "setup = the latest rise of an input rail before CLK falls that still gives a valid (0.8 VDD) rail "
              "before CLK's fall.", ""]
        rows = []
        for c in LIB_CORNERS:
            v = libs[c]
            if not v:
                continue
            for o in cell.outs:
                data = {k: x for k, x in v["data"].items() if k.endswith("->" + o)}
                w = max(data, key=lambda k: (data[k], k)) if data else None
                rows.append((spice.corner(c).label, o, f(v["clk_rise"].get(o)), f(v["clk_fall"].get(o)),
                             f(data.get(w)) if w else "n/a", w.split("->")[0] if w else "-"))
        L += table(("corner", "rail", "CLK->rail rise ps", "precharge fall ps", "worst data->rail ps", "from"), rows)
        rows = [(spice.corner(c).label, *[f(libs[c]["setup"].get(p)) for p in cell.inputs])
                for c in LIB_CORNERS if libs[c]]
        L += ["", "Setup (rise_constraint) before CLK's fall, ps:", ""] + table(("corner", *cell.inputs), rows)
    else:
        L.append("No Liberty committed for this cell yet.")
    r = compare_result(cell)
    L.append("")
    if r and "dr" in r["corners"][CORNERS[0]]:
        from ..sim import compare as cmp
        L += [f"Neighbour bench (sim/compare.py, {cmp.SLEW_PS:g} ps slew, {cmp.LOAD_F * 1e15:g} fF on each rail, worst "
              "over codes):", ""]
        rows = []
        for c in CORNERS:
            d = r["corners"][c]["dr"]
            rows.append((r["corners"][c]["label"], f(d["clk_ps"]), d["clk_worst"].split(":")[0], f(d["pre_ps"]),
                         f(d["data_ps"]), d["data_worst"].split(":")[0]))
        L += table(("corner", "CLK->rail ps", "worst code", "precharge ps", "data->rail ps", "worst (rail_code)"), rows)
    else:
        L.append("Neighbour bench delays: not compared yet.")
    return L


def power_dr(cell) -> list:
    L = ["## Leakage and energy per evaluation", ""]
    rows = power_rows(cell)
    if rows:
        n = lib_numbers(cell, next(c for c in LIB_CORNERS if lib_file(cell, c).exists()))
        L += [f"From the committed Liberty (cell_leakage_power: the mean over its states, CLK low and high, the spacer "
              f"and every valid code; energy at the mid slew {n.get('mid_slew_ns', 0) * 1e3:g} ps and load "
              f"{n.get('mid_load_pF', 0) * 1e3:g} fF). Energy of one evaluation and precharge (one rail rises and falls) "
              f"= the internal rise + fall energy of {cell.output} related to CLK + C_load VDD^2. \"current\": the "
              "Liberty was made from the present extraction.", ""]
        L += table(("corner", "leakage nW", "E per cycle fJ", "current"), [r[:3] + r[4:] for r in rows])
    else:
        L += ["No Liberty committed for this cell yet."]
    r = compare_result(cell)
    L.append("")
    if not r:
        return L + ["Energy per operation in the neighbour bench: not compared yet."]
    rows = []
    for c in CORNERS:
        e = r["corners"][c]["cd"]
        rows.append((r["corners"][c]["label"], f(e["energy_fJ"], ".2f"), f(e["leak_nW"], ".3f"),
                     f(e.get("leak_low_nW"), ".3f"), f(e.get("leak_high_nW"), ".3f")))
    return L + ["Neighbour bench (sim/compare.py): energy per operation = one evaluation and one precharge, averaged"
                " over every logical vector in binary order and back, 5 fF on each rail; leakage by DC operating points,"
                " every valid code with CLK low (precharged) and high (evaluated).", ""] + \
        table(("corner", "energy per operation fJ", "leakage nW", "CLK low nW", "CLK high nW"), rows)


def hs_section_dr(cell) -> list:
    r = compare_result(cell)
    L = ["## Against the nearest hs cell", ""]
    if not r:
        return L + ["Not compared yet (run `python -m steadydelaycells.sim.compare " + cell.name + "`)."]
    L += ["Both extracted with the same Magic commands (C, no R), same bench and corner (sim/compare.py, "
          "reports/compare.md). hs tpd = its worst arc. The dr cell computes both polarities (Y_T and Y_F) at once.", ""]
    rows = []
    for j, h in enumerate(r["hs"]):
        for c in CORNERS:
            cc = r["corners"][c]
            d, hv = cc["dr"], cc[f"hs{j}"]
            rows.append((compare_short(h), c, f"{r['area']['cd'] / r['area'][h]:.2f}", f(d["clk_ps"]), f(d["data_ps"]),
                         f(hv["tpd_ps"]), f(d["clk_ps"] / hv["tpd_ps"], ".2f"), f(d["data_ps"] / hv["tpd_ps"], ".2f"),
                         f(cc["cd"]["energy_fJ"] / hv["energy_fJ"], ".2f"), f(cc["cd"]["leak_nW"] / hv["leak_nW"], ".2f"),
                         f"{r['devices']['cd']['transistors']}/{r['devices'][h]['transistors']}"))
    return L + table(("hs cell", "corner", "area ratio", "CLK->rail ps", "data->rail ps", "hs tpd ps", "CLK->rail / tpd",
                      "data->rail / tpd", "energy ratio", "leakage ratio", "transistors ours/hs"), rows)


def symbol_dr(cell) -> list:
    ins = list(cell.inputs)
    outs = list(cell.outs)
    inner = len(cell.name) + 4
    w = max(len(p) for p in ins)
    L = ["```", " " * (w + 4) + "+" + "-" * inner + "+"]
    rows = max(len(ins), len(outs) + 1)
    first = 1 if len(ins) > len(outs) else 0       # the outputs' first row
    labels = [cell.name, "domino"] + [""] * rows
    for i in range(rows):
        left = f"{ins[i]:>{w}} -->" if i < len(ins) else " " * (w + 4)
        right = f"--> {outs[i - first]}" if 0 <= i - first < len(outs) else ""
        L.append(f"{left}|{labels[i]:^{inner}}|{right}")
    half = inner // 2
    L += [" " * (w + 4) + "+" + "-" * half + "^" + "-" * (inner - half - 1) + "+",
          " " * (w + 5 + half - len(cell.clock) // 2) + cell.clock]
    return L + ["```", ""]


def sheet_dr(cell) -> str:
    res = results(cell)
    base, drive = cell.name.rsplit("_", 1)
    kind = base.split("_", 1)[1]
    L = header(cell, res, f"dual-rail domino {KINDS.get(kind, kind.upper())}, drive {drive}")
    L += symbol_dr(cell) + function_dr(cell) + [""] + area_section(cell, res) + [""] + timing_dr(cell) + [""]
    L += checks_dr(cell, res) + [""] + power_dr(cell) + [""] + hs_section_dr(cell) + [""] + checks(res)
    return "\n".join(L) + "\n"


WRITERS = {"cd": sheet_cd, "tb": sheet_tb, "dr": sheet_dr}


def path(cell) -> Path:
    """Where the build writes the datasheet (build/views/...); `make views` copies it to cell.sheet."""
    return cell.built_sheet


def text(cell) -> str:
    if cell.family not in WRITERS:
        raise DatasheetError(f"{cell.name}: no datasheet writer for family '{cell.family}'")
    if results(cell) is None:
        raise DatasheetError(f"{cell.name}: no build results ({rel(cell.build / 'results.json')})")
    return WRITERS[cell.family](cell)


def unusable(cell) -> str:
    """Why the cell gets no datasheet ('' when it does): no writer, or no passing build to quote. A
    failed build writes none (and removes the build's old one), so nothing stale is left to compare."""
    if cell.family not in WRITERS:
        return "no writer for its family"
    return build_results.failed(cell)


def write(cell) -> Path:
    return files.write(path(cell), text(cell))


def write_all(cells) -> dict:
    """The datasheet of each cell that has a passing build; a cell without one gets none (the build's old
    one is removed). {cell name: why it has none} for those."""
    why = {}
    for cell in cells:
        why[cell.name] = unusable(cell)
        if why[cell.name]:
            cell.built_sheet.unlink(missing_ok=True)
        else:
            write(cell)
    return {n: w for n, w in why.items() if w}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="steadydelaycells.views.datasheet")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = catalog.select(a.cells)
    none = write_all(cells)
    for cell in cells:
        print(f"{cell.name:12s} " + (f"no datasheet: {none[cell.name]}" if cell.name in none else f"-> {rel(path(cell))}"))
    return 1 if none else 0


if __name__ == "__main__":
    sys.exit(main())
