"""Each CD cell beside its nearest hs cell, extracted the same way and run in the same bench.

`python -m steadydelaycells.sim.compare [CELL ...]` writes reports/compare.md (fixed order and
number format) for the cells whose build passed (build/cells/<cell>/results.json all ok; for the
cd family also the bench step with its cdbench.json). `--out PATH` writes elsewhere.

Both netlists are Magic extractions with parasitic C and no R: ours is the build's
build/cells/<cell>/ext/<cell>.pex.spice; the hs cell is extracted here, at run time, from
$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds into build/compare/hs/ with the very
same Magic commands (checks/magic.EXTRACT_TCL after a read-only `gds read`). No kit cell is
copied into the repository.

One ngspice process per CD cell holds the cell and its neighbour(s) (cd_aoi22: a22o and a22oi),
one instance each with its own VDD and input sources, and `source`s one circuit per corner (tt 25 C
1.80 V, ss 100 C 1.60 V) that includes the FET-only model wrapper of sim/spice.py, so the models
are loaded once per corner. Per corner one transient (max step T_MAX_STEP_PS) in two sections, then
one operating point per static state:

* **delay section**: every arc of the hs cell (each input with every side-input vector that makes
  the output depend on it, input rising and falling) in its own ARC_PS slot, 50 %-50 %, input slew
  SLEW_PS 20-80 %, LOAD_F on the output; tpd = the worst arc. The CD cell's D-Q and C-Q come from
  its cdbench.json (same slew, load and thresholds). Timing-block cells (family tb) are measured
  here: CLK->CLKD, worst of both edges, against the hs delay cell's A->X. (Static extra instances
  per arc made the long transient 5-10x slower; hence one instance per cell, arcs in time.)
* **energy section**: both cells get the same input sequence, every input vector in binary order and
  then in reverse (the order of functional.vectors: each vector after two different predecessors),
  one vector per CYCLE_PS, inputs changing T_INPUT_PS after the cycle starts; the CD cell also gets
  CLK, high for the first half of each cycle and low for the second. A warm-up cycle with the last
  vector comes first and is not counted. Energy per operation = VDD x integral of the cell's own
  supply current over the counted cycles / cycles. The energy the ideal input (and clock) sources
  put into the pins is reported beside it, separately. The hs cell's output is checked against its
  function at every cycle end (the CD cell's at the end of every phase), so a wrong pin mapping
  cannot pass unnoticed.
* **leakage** (operating points, same circuit): the sources are `alter`ed to each static state in
  turn and an `op` solved; leakage = VDD x the cell's DC supply current, averaged over the states
  with equal weight. hs: every input vector. CD: every input vector with CLK high (pre-discharge)
  and with CLK low (evaluated); timing blocks and hs delay cells: CLK (A) high and low. Every
  state's output is checked, and for a CD cell ny too (high where the function is 1: the contention
  has ended; low elsewhere), so the DC solution is the evaluated state. (A transient's late-phase
  current is no leakage here: in pre-discharge the floating node between M2 and P1 creeps down
  through P1 for microseconds and its junction to the n-well draws ~30 nA from VPWR/VPB, 100x the
  DC value.)

Inputs map by position when both cells have the same number of inputs (the same bit sequence);
a timing-block cell's CLK drives the hs delay cell's A.

Neighbours: Cell.neighbour, plus EXTRA ones by function (cd_aoi22: a22oi beside a22o; timing blocks:
clkbuf_1 beside the dlygate). Where no single hs cell computes the function (cd_g4: G3:0), the neighbour
is a netlist of extracted hs cells (COMPOSITES: two a21o in a carry chain) with the CD cell's own input
names; its area and devices are the sums of its parts'. The report also sets the D-Q of the paper's
five expressions at _1 side by side with their hs neighbours' tpd (the paper's constant-delay claim).
A cell whose comparison fails is listed under "Cells not compared" with the error; the others still run.
"""
import argparse
import itertools
import json
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import BUILD, REPO, built_view, catalog, env, files
from .. import results as build_results
from . import functional, spice

SLEW_PS = 100.0              # input and clock transition, 20-80 %
RAMP_PS = SLEW_PS / 0.6      # 0-100 % ramp of the PWL sources
LOAD_F = 5e-15               # on every output
CYCLE_PS = 4000.0            # one input vector per cycle; CLK high the first half, low the second
T_INPUT_PS = 300.0           # inputs change this long after the cycle (and CLK's rise) starts
T_CHECK_PS = 50.0            # outputs are checked this long before the end of each phase
ARC_PS = 4000.0              # delay section: one slot per arc; side inputs change at its start,
ARC_EDGES = (1000.0, 2500.0)  # the switching input's rising and falling ramps start this far into it
T_MAX_STEP_PS = 2.0
CORNERS = ("tt", "ss")
WORK = BUILD / "compare"
REPORT = built_view(REPO / "reports" / "compare.md")   # the committed one is reports/compare.md
FAMILIES = ("cd", "tb", "dr")      # the families compared
EXPRESSIONS = ("cd_and2_1", "cd_and3_1", "cd_or2_1", "cd_or3_1", "cd_aoi22_1")  # the paper's five
OTHER_EXPRESSIONS = ("cd_ao21_1", "cd_g4_1")
HIGH_FRAC, LOW_FRAC = 0.8, 0.2

# Functions of the hs neighbours (hs data sheets), by name without prefix and drive: (output, expression).
HS_FUNCTIONS = {
    "buf": ("X", "A"),
    "and2": ("X", "A & B"),
    "and3": ("X", "A & B & C"),
    "or2": ("X", "A | B"),
    "or3": ("X", "A | B | C"),
    "a21o": ("X", "(A1 & A2) | B1"),
    "a22o": ("X", "(A1 & A2) | (B1 & B2)"),
    "a22oi": ("Y", "~((A1 & A2) | (B1 & B2))"),
    "a221o": ("X", "(A1 & A2) | (B1 & B2) | C1"),
    "a2bb2o": ("X", "(~A1_N & ~A2_N) | (B1 & B2)"),
    "dlygate4sd1": ("X", "A"),
    "dlygate4sd2": ("X", "A"),
    "dlygate4sd3": ("X", "A"),
    "clkbuf": ("X", "A"),
    "xor2": ("X", "A ^ B"),
    "xnor2": ("Y", "~(A ^ B)"),
}
HS_PREFIX = "sky130_fd_sc_hs__"
# Extra neighbours beyond Cell.neighbour (issue 4: cd_aoi22 against a22o and a22oi; the timing blocks also
# against clkbuf_1, two inverters like our short TB, the plainest hs non-inverting delay).
EXTRA = {"cd_aoi22": ("a22oi",), "cd_tbs": ("clkbuf",), "cd_tbl": ("clkbuf",), "dr_xor2": ("xnor2",)}
EXTRA_DRIVE = {"cd_tbs": "1", "cd_tbl": "1"}     # drive of the EXTRA cells where not the cell's own

# Functions no single hs cell computes: the neighbour is a netlist of hs cells (COMPOSITES), in place of
# Cell.neighbour. cd_g4 computes G3:0 = G3 + P3 (G2 + P2 G10); no hs cell has that function (a221o,
# a311o, a32o are other functions), so the hs neighbour is the carry chain of two a21o: g = a21o(P2, G10, G2)
# (an a21o_1, internal) and X = a21o(P3, g, G3) at the cell's drive. Composite names start with
# COMPOSITE_PREFIX; parts are (hs cell base, its drive or None = the CD cell's, {hs pin: net}).
COMPOSITE_PREFIX = "hsnet__"
COMPOSITES = {
    "cd_g4": ("a21o_a21o", [("a21o", "1", {"A1": "P2", "A2": "G10", "B1": "G2", "X": "g"}),
                            ("a21o", None, {"A1": "P3", "A2": "g", "B1": "G3", "X": "X"})]),
}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class CompareError(RuntimeError):
    pass


# --------------------------------------------------------------------------- hs cells
def hs_function(hs_name: str):
    """(output, inputs in expression order, expression) of an hs cell."""
    base = hs_name[len(HS_PREFIX):] if hs_name.startswith(HS_PREFIX) else hs_name
    base = base.rsplit("_", 1)[0]
    if base not in HS_FUNCTIONS:
        raise CompareError(f"no function known for hs cell {hs_name}; add it to compare.HS_FUNCTIONS")
    out, expr = HS_FUNCTIONS[base]
    ins = []
    for tok in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr):
        if tok not in ins:
            ins.append(tok)
    return out, tuple(sorted(ins)), expr


def evaluate(expr: str, vec: dict) -> int:
    return int(eval(expr.replace("!", "~"), {"__builtins__": {}}, dict(vec))) & 1


def neighbours(cell) -> list:
    """hs cells compared with `cell`: Cell.neighbour (or the COMPOSITES netlist of its function) and the
    EXTRA ones of its function, same drive."""
    fam, drive = cell.name.rsplit("_", 1)
    if fam in COMPOSITES:
        out = [f"{COMPOSITE_PREFIX}{COMPOSITES[fam][0]}_{drive}"]
    elif not cell.neighbour:
        raise CompareError(f"{cell.name} names no neighbour")
    else:
        out = [cell.neighbour]
    for base in EXTRA.get(fam, ()):
        out.append(f"{HS_PREFIX}{base}_{EXTRA_DRIVE.get(fam, drive)}")
    return out


def is_composite(name: str) -> bool:
    return name.startswith(COMPOSITE_PREFIX)


def composite_parts(cell, name: str) -> list:
    """[(hs cell name, {hs pin: net})] of a composite neighbour of `cell`."""
    fam, drive = cell.name.rsplit("_", 1)
    label, parts = COMPOSITES[fam]
    if name != f"{COMPOSITE_PREFIX}{label}_{drive}":
        raise CompareError(f"{name} is not the composite neighbour of {cell.name}")
    return [(f"{HS_PREFIX}{base}_{d or drive}", pins) for base, d, pins in parts]


def hs_cells(cell) -> list:
    """Every hs cell the comparison of `cell` extracts (the parts of composites)."""
    out = []
    for h in neighbours(cell):
        for name in ([p for p, _ in composite_parts(cell, h)] if is_composite(h) else [h]):
            if name not in out:
                out.append(name)
    return out


def composite_text(cell, name: str) -> str:
    """The composite as one subckt (pins: the CD cell's inputs, supplies, output) plus its parts' subckts."""
    texts, seen, body = [], set(), []
    for j, (part, pins) in enumerate(composite_parts(cell, name)):
        t, subckts = functional.normalise_netlist(extract_hs(part).read_text())
        if part not in seen:
            texts.append(t)
            seen.add(part)
        nodes = []
        for p in subckts[part.lower()]:
            k = p.upper()
            nodes.append("VGND" if k in functional.SUBSTRATE else p if k in SUPPLIES else pins[k])
        body.append(f"X{j} {' '.join(nodes)} {part}")
    pins = [*cell.inputs, *SUPPLIES, cell.output]
    return "".join(texts) + "\n".join([f".subckt {name} {' '.join(pins)}", *body, f".ends {name}"]) + "\n"


def hs_area(cell, name: str) -> tuple:
    """(width, height) um of an hs neighbour from the platform LEF; a composite: its parts side by side."""
    if not is_composite(name):
        return lef_size(env.hs_lef(), name)
    sizes = [lef_size(env.hs_lef(), p) for p, _ in composite_parts(cell, name)]
    return round(sum(w for w, _ in sizes), 4), sizes[0][1]


def hs_devices(cell, name: str, text: str) -> dict:
    if not is_composite(name):
        return devices(text, name)
    out = {"transistors": 0, "nfet": 0, "pfet": 0, "total_w_um": 0.0}
    for part, _ in composite_parts(cell, name):
        d = devices(text, part)
        for k in out:
            out[k] += d[k]
    out["total_w_um"] = round(out["total_w_um"], 4)
    return out


EXTRACT_HS_TCL = "gds readonly true\ngds read {gds}\n"


def extract_hs(name: str, workdir: Path = None) -> Path:
    """The hs cell extracted from the platform GDS with our cells' Magic commands (C, no R)."""
    from ..checks import magic
    workdir = Path(workdir) if workdir else WORK / "hs" / name
    pex = workdir / f"{name}.pex.spice"
    gds = env.hs_gds()
    if pex.exists() and pex.stat().st_mtime >= gds.stat().st_mtime and f".subckt {name}" in pex.read_text():
        magic.finish(pex=pex)
        return pex
    workdir.mkdir(parents=True, exist_ok=True)
    # magic.EXTRACT_TCL is what the build runs on our .mag; here the cell comes from the GDS.
    script = EXTRACT_HS_TCL.format(gds=gds) + magic.EXTRACT_TCL.format(mag=name, name=name)
    magic.run(script, workdir, f"{name}.extract")
    if not pex.exists() or f".subckt {name}" not in pex.read_text():
        raise CompareError(f"extraction of {name} wrote no subckt; see {workdir}")
    magic.finish(pex=pex)
    return pex


# --------------------------------------------------------------------------- static data
def lef_size(path: Path, macro: str):
    """(width, height) in um of MACRO in a LEF file."""
    text = Path(path).read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text, re.M | re.S)
    if not m:
        raise CompareError(f"{path} has no MACRO {macro}")
    s = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise CompareError(f"MACRO {macro} in {path} has no SIZE")
    return float(s.group(1)), float(s.group(2))


def devices(netlist_text: str, subckt: str) -> dict:
    """Transistor count and total W (um) of a subckt (after normalisation, W in microns)."""
    from .cdbench import Subckt
    sub = Subckt.read(netlist_text, subckt)
    fets = sub.fets()
    w = sum(float(f[7]["w"]) * float(f[7].get("mult", f[7].get("m", 1))) for f in fets)
    nf = sum(1 for f in fets if "nfet" in f[6])
    return {"transistors": len(fets), "nfet": nf, "pfet": len(fets) - nf, "total_w_um": round(w, 4)}


# --------------------------------------------------------------------------- build state
def build_status(cell) -> tuple:
    """(usable, reason): the cell's build passed and the files the comparison needs exist."""
    why = build_results.failed(cell)
    if why:
        return False, why
    res = build_results.read(cell)
    need = ["layout", "lvs", "sim"] + (["bench"] if cell.family == "cd" else [])
    missing = [s for s in need if s not in res]
    if missing:
        return False, "build lacks steps: " + ", ".join(missing)
    if not (cell.build / "ext" / f"{cell.name}.pex.spice").exists():
        return False, "no extracted netlist"
    if cell.family == "cd" and not (cell.build / "cdbench" / "cdbench.json").exists():
        return False, "no cdbench.json"
    if not cell.built_lef.exists():
        return False, "no LEF in build/views"
    return True, ""


# --------------------------------------------------------------------------- deck
def _pwl(level0, edges, vdd) -> str:
    pts, lev = [(0.0, level0 * vdd)], level0
    for t, new in edges:
        if new == lev:
            continue
        pts += [(t, lev * vdd), (t + RAMP_PS, new * vdd)]
        lev = new
    return "PWL(" + " ".join(f"{t:.3f}p {v:g}" for t, v in pts) + ")"


class Dut:
    """One cell in the bench: subckt name, pin list, inputs, output, clock (or None), function."""

    def __init__(self, key, subckt, pins, inputs, output, clock, expr, family):
        self.key, self.subckt, self.pins = key, subckt, pins
        self.inputs, self.output, self.clock, self.expr, self.family = inputs, output, clock, expr, family
        self.probes = []   # internal nets brought out as extra ports (CD cells: nx, ny, tb1, clkd)

    def nodes(self, prefix, supply, pin_nodes):
        out = []
        for p in self.pins:
            k = p.upper()
            if k in functional.SUBSTRATE or k in ("VGND", "VNB"):
                out.append("0")
            elif k in ("VPWR", "VPB"):
                out.append(supply)
            elif k in pin_nodes:
                out.append(pin_nodes[k])
            else:
                raise CompareError(f"{self.subckt}: pin {p} is not driven in the bench")
        return out + [f"{prefix}_{r}" for r in self.probes]


def sequence(n_inputs: int):
    """Input vectors (tuples of bits) in the energy sequence: binary order, then the reverse."""
    combos = list(itertools.product((0, 1), repeat=n_inputs))
    return combos + combos[::-1]


def arcs_of(dut) -> list:
    """Delay arcs [(name, switching input, {side input: level})]: every input with every side vector
    that makes the output depend on it (a timing block: its CLK)."""
    ins = list(dut.inputs) if dut.clock is None else [dut.clock]
    out = []
    for p in ins:
        others = [q for q in ins if q != p]
        for side in itertools.product((0, 1), repeat=len(others)):
            sv = dict(zip(others, side))
            if dut.clock is None and evaluate(dut.expr, {**sv, p: 0}) == evaluate(dut.expr, {**sv, p: 1}):
                continue
            out.append((p + ("" if not others else "_" + "".join(f"{q}{sv[q]}" for q in others)), p, sv))
    return out


def energy_schedule(n_inputs: int, t_start: float):
    """(vectors, all vectors, {input index: edges}, clock edges, stop) of the energy section, which
    starts at t_start. Cycle 0 is the warm-up (last vector); cycles 1..N carry the sequence."""
    vecs = sequence(n_inputs)
    allv = [vecs[-1]] + vecs
    edges = {i: [] for i in range(n_inputs)}
    clk = []
    for k, v in enumerate(allv):
        t0 = t_start + k * CYCLE_PS
        clk.append((t0, 1))
        for i in range(n_inputs):
            if k == 0 or v[i] != allv[k - 1][i]:
                edges[i].append((t0 + T_INPUT_PS, v[i]))
        clk.append((t0 + CYCLE_PS / 2, 0))
    return vecs, allv, edges, clk, t_start + len(allv) * CYCLE_PS


class Bench:
    def __init__(self, cell, duts, vdd):
        self.cell, self.duts, self.vdd = cell, duts, vdd
        self.lines, self.meas, self.lets = [], [], []
        self.arcs = {}   # dut key -> [arc names]

    def add(self, line):
        self.lines.append(line)


def _sources(b: Bench, pre: str, sup: str, waves: dict) -> tuple:
    """An instance's supply and one PWL source per pin (waves: pin -> (level at 0, edges)); returns
    ({PIN: node}, [source nodes])."""
    b.add(f"V{sup} {sup} 0 {b.vdd:g}")
    pin_nodes, srcs = {}, []
    for q, (level0, edges) in waves.items():
        node = f"{pre}_{q.lower()}"
        b.add(f"V{node} {node} 0 {_pwl(level0, edges, b.vdd)}")
        pin_nodes[q.upper()] = node
        srcs.append(node)
    return pin_nodes, srcs


def _timed_instance(b: Bench, dut: Dut, drive: dict, start: dict, arcs: list, t_e, stop, cycles, phases):
    """One instance with its own supply and sources. Delay section: arc j occupies [j ARC_PS, (j + 1) ARC_PS),
    side inputs set at its start, the switching input rises at ARC_EDGES[0] and falls at ARC_EDGES[1] into
    the slot; then the energy section's edges (`drive`: pin -> edges). Measures every arc, the supply and
    pin energy from the second energy cycle on, and the output at each (name, offset) of `phases` in every
    energy cycle after the first."""
    vdd = b.vdd
    h = f"{vdd / 2:g}"
    pre = f"e_{dut.key}".lower()
    sup = f"{pre}_vdd"
    pre_edges = {q: [] for q in drive}
    b.arcs[dut.key] = []
    for j, (arc, p, sv) in enumerate(arcs):
        t0 = j * ARC_PS
        for q in drive:
            lvl = sv.get(q, 0)
            if j == 0:
                start[q] = lvl
            else:
                pre_edges[q].append((t0, lvl))
        pre_edges[p] += [(t0 + ARC_EDGES[0], 1), (t0 + ARC_EDGES[1], 0)]
        b.arcs[dut.key].append(arc)
    pin_nodes, srcs = _sources(b, pre, sup, {q: (start[q], pre_edges[q] + e) for q, e in drive.items()})
    onode = f"{pre}_out"
    pin_nodes[dut.output.upper()] = onode
    b.add(f"X{pre} {' '.join(dut.nodes(pre, sup, pin_nodes))} {dut.subckt}")
    b.add(f"C{pre} {onode} 0 {LOAD_F:g}")
    for j, (arc, p, sv) in enumerate(arcs):
        inn = pin_nodes[p.upper()]
        for edge, t in (("rise", ARC_EDGES[0]), ("fall", ARC_EDGES[1])):
            td = f"td={j * ARC_PS + t - 100:g}p"
            b.meas.append((f"{dut.key}:{arc}:{edge}",
                           f"trig v({inn}) val={h} {edge}=1 {td} targ v({onode}) val={h} cross=1 {td}"))
    t_from = t_e + CYCLE_PS
    b.meas.append((f"{dut.key}:supply_integ", f"integ i(V{sup}) from={t_from:g}p to={stop:g}p"))
    b.lets.append((f"pin_{pre}", "-(" + " + ".join(f"v({s}) * i(V{s})" for s in srcs) + ")"))
    b.meas.append((f"{dut.key}:pin_integ", f"integ pin_{pre} from={t_from:g}p to={stop:g}p"))
    for k in range(1, cycles):
        t0 = t_e + k * CYCLE_PS
        for phase, dt in phases:
            b.meas.append((f"{dut.key}:out:{k}:{phase}", f"find v({onode}) at={t0 + dt - T_CHECK_PS:g}p"))


def build_bench(cell, cd: Dut, hs: list, c: spice.Corner) -> Bench:
    """One instance per cell, each with its own VDD and input sources; one transient: the delay
    section (one ARC_PS slot per arc of the hs cells, and of a timing block), then the energy section."""
    b = Bench(cell, [cd, *hs], c.vdd)
    n = len(cd.inputs) if cd.family == "cd" else 1
    for dut in hs:
        if len(dut.inputs) != n:
            raise CompareError(f"{cell.name} has {n} inputs, {dut.subckt} {len(dut.inputs)}: no common sequence")
    timed = [d for d in (cd, *hs) if d is not cd or cd.family == "tb"]
    arcs = {d.key: arcs_of(d) for d in timed}
    t_e = max(len(a) for a in arcs.values()) * ARC_PS
    vecs, allv, edges, clk_edges, stop = energy_schedule(n, t_e)
    b.energy = {"vectors": vecs, "stop": stop, "cycles": len(vecs), "start": t_e}

    for dut in (cd, *hs):
        # the pins driven in the energy section: inputs by position, a CD cell's CLK; timing blocks: CLK / A
        if cd.family == "tb":
            drive = {(dut.clock or dut.inputs[0]): clk_edges}
        else:
            drive = {q: edges[i] for i, q in enumerate(dut.inputs)}
            if dut.clock:
                drive[dut.clock] = clk_edges
        start = {q: 1 if q == dut.clock else allv[0][list(dut.inputs).index(q)] if q in dut.inputs else 0
                 for q in drive}
        phases = (("high", CYCLE_PS / 2), ("low", CYCLE_PS)) if dut.clock or cd.family == "tb" \
            else (("cycle", CYCLE_PS),)
        _timed_instance(b, dut, drive, start, arcs.get(dut.key, []), t_e, stop, len(allv), phases)

    # --- leakage: the energy instances, sources set to each static state, one operating point each
    b.leak = []     # [(state, {source: level}, {dut key: (supply, output node, want, ny want)})]
    for bits in itertools.product((0, 1), repeat=n):
        for ck in ((1, 0) if cd.family == "cd" else (None,)):
            state = "".join(map(str, bits)) + ("" if ck is None else f"_clk{ck}")
            levels, checks = {}, {}
            for dut in (cd, *hs):
                pre = f"e_{dut.key}".lower()
                if cd.family == "tb":
                    vec = {(dut.clock or dut.inputs[0]): bits[0]}
                else:
                    vec = dict(zip(dut.inputs, bits))
                    if dut.clock:
                        vec[dut.clock] = ck
                levels.update({f"{pre}_{q.lower()}": v for q, v in vec.items()})
                ny = None
                if dut.family == "cd":
                    f = evaluate(dut.expr, {q: vec[q] for q in dut.inputs})
                    want = 1 if ck else f
                    ny = 0 if ck else f      # evaluated with f = 1: ny high has ended the contention
                elif dut.family == "tb":
                    want = vec[dut.clock]
                else:
                    want = evaluate(dut.expr, vec)
                checks[dut.key] = (f"{pre}_vdd", f"{pre}_out", want, f"{pre}_ny" if dut.family == "cd" else None, ny)
            b.leak.append((state, levels, checks))
    return b


def circuit_text(cell, c, b: Bench) -> str:
    return "\n".join([f"* {cell.name} vs hs neighbours, corner {c.label}", f'.include "models_{c.name}.spice"',
                      '.include "duts.spice"', f".temp {c.temp:g}", *b.lines, ".end"]) + "\n"


def control_text(cell, benches: dict) -> str:
    lines = [f"* {cell.name} vs hs neighbours: one ngspice process, one circuit per corner", ".control",
             "set noaskquit"]
    i = 0
    for cname, b in benches.items():
        lines += [f"source ckt_{cname}.cir", f"tran 1p {b.energy['stop']:g}p 0 {T_MAX_STEP_PS:g}p"]
        for name, expr in b.lets:
            lines.append(f"let {name} = {expr}")
        for key, text in b.meas:
            lines += [f"meas tran m{i} {text}", f'echo "@M {cname} {key} $&m{i}"', f"unlet m{i}"]
            i += 1
        lines.append("destroy all")
        for state, levels, checks in b.leak:
            for src, lvl in levels.items():
                lines.append(f"alter @V{src}[pwl] = [ 0 {lvl * b.vdd:g} 1e-9 {lvl * b.vdd:g} ]")
            lines.append("op")
            for key, (sup, onode, _, ny_node, _) in checks.items():
                probes = [("leak", f"i(V{sup})"), ("lout", f"v({onode})")] + \
                    ([("lny", f"v({ny_node})")] if ny_node else [])
                for tag, vec in probes:
                    lines += [f"let m{i} = {vec}", f'echo "@M {cname} {key}:{tag}:{state} $&m{i}"']
                    i += 1
            lines.append("destroy")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------- dual-rail domino cells
# A dr cell (family "dr") beside its hs neighbours in the same kind of bench. Its CLK is high in the first
# half of each cycle (evaluation) and low in the second (precharge), its input rails take each vector's
# valid code DR_T_DATA_PS... see build_bench_dr. Delays (50 %-50 %, same slew and load): CLK->rail (inputs
# settled before CLK rises, every code; rise = evaluation, fall = precharge) and data->rail (CLK high first,
# then the input rail rises DR_T_DATA_PS after CLK's edge starts; every rail and side code that makes an
# output rail rise).
DR_T_DATA_PS = 300.0         # delay section: a data rail rises this long after CLK starts rising
DR_T_RTZ_PS = 100.0          # rails return to the spacer this long after CLK starts falling


def dr_codes(cell) -> list:
    """(code label, {rail: 0/1}) of every valid code, binary order over the logical inputs."""
    from .domino import logic_inputs, rail
    names = logic_inputs(cell)
    out = []
    for bits in itertools.product((0, 1), repeat=len(names)):
        r = {p: 0 for p in cell.inputs}
        for nm, v in zip(names, bits):
            r[rail(nm, v)] = 1
        out.append(("".join(map(str, bits)), r))
    return out


def dr_slots(cell) -> list:
    """Delay slots of a dr cell: (name, rails held in the slot, data rail or None, output rail measured)."""
    ex = dict(zip(cell.outs, cell.functions))
    slots, data = [], []
    for code, r in dr_codes(cell):
        slots.append((f"CLK_{code}", r, None, [o for o in cell.outs if evaluate(ex[o], r)][0]))
        for p in cell.inputs:
            if not r[p]:
                continue
            side = {**r, p: 0}
            for o in cell.outs:
                if evaluate(ex[o], r) and not evaluate(ex[o], side):
                    data.append((f"{p}_{code}", side, p, o))
    return slots + sorted(data, key=lambda s: (s[2], s[0]))


def build_bench_dr(cell, cd: Dut, hs: list, c: spice.Corner) -> Bench:
    """build_bench for a dr cell: its own delay slots (CLK->rail, data->rail), the hs arcs in slots beside
    them, then the energy section (same vectors for all; the dr rails return to the spacer each cycle)."""
    from .domino import logic_inputs
    vdd = c.vdd
    h = f"{vdd / 2:g}"
    b = Bench(cell, [cd, *hs], vdd)
    n = len(logic_inputs(cell))
    for dut in hs:
        if len(dut.inputs) != n:
            raise CompareError(f"{cell.name} has {n} logical inputs, {dut.subckt} {len(dut.inputs)}: no common sequence")
    ex = dict(zip(cell.outs, cell.functions))
    slots = dr_slots(cell)
    arcs = {d.key: arcs_of(d) for d in hs}
    t_e = max([len(slots)] + [len(a) for a in arcs.values()]) * ARC_PS
    vecs, allv, edges, clk_edges, stop = energy_schedule(n, t_e)
    b.energy = {"vectors": vecs, "stop": stop, "cycles": len(vecs), "start": t_e}
    t_from = t_e + CYCLE_PS
    codes = dict(dr_codes(cell))

    # --- the dr cell
    pre = f"e_{cd.key}".lower()
    sup = f"{pre}_vdd"
    ev = {cd.clock: []}
    ev.update({p: [] for p in cd.inputs})
    for j, (name, rails, pin, o) in enumerate(slots):
        t0 = j * ARC_PS
        ev[cd.clock] += [(t0 + ARC_EDGES[0], 1), (t0 + ARC_EDGES[1], 0)]
        for p in cd.inputs:
            ev[p].append((t0, rails[p]))
            if p == pin:
                ev[p].append((t0 + ARC_EDGES[0] + DR_T_DATA_PS, 1))
            ev[p].append((t0 + ARC_EDGES[1] + DR_T_RTZ_PS, 0))
    for k, v in enumerate(allv):
        t0 = t_e + k * CYCLE_PS
        r = codes["".join(map(str, v))]
        for p in cd.inputs:
            ev[p] += [(t0 + T_INPUT_PS, r[p]), (t0 + CYCLE_PS / 2 + DR_T_RTZ_PS, 0)]
    ev[cd.clock] += clk_edges
    pin_nodes, srcs = _sources(b, pre, sup, {q: (0, e) for q, e in ev.items()})
    onode = {o: f"{pre}_out" + ("" if i == 0 else f"{i}") for i, o in enumerate(cell.outs)}
    pin_nodes.update({o.upper(): nd for o, nd in onode.items()})
    b.add(f"X{pre} {' '.join(cd.nodes(pre, sup, pin_nodes))} {cd.subckt}")
    for o in cell.outs:
        b.add(f"C{pre}_{o.lower()} {onode[o]} 0 {LOAD_F:g}")
    b.arcs[cd.key] = []
    for j, (name, rails, pin, o) in enumerate(slots):
        t0 = j * ARC_PS
        if pin is None:
            cn = pin_nodes[cd.clock.upper()]
            for edge, t in (("rise", ARC_EDGES[0]), ("fall", ARC_EDGES[1])):
                td = f"td={t0 + t - 100:g}p"
                b.meas.append((f"{cd.key}:{name}:{edge}",
                               f"trig v({cn}) val={h} {edge}=1 {td} targ v({onode[o]}) val={h} {edge}=1 {td}"))
                b.arcs[cd.key].append(f"{name}:{edge}")
        else:
            td = f"td={t0 + ARC_EDGES[0] + DR_T_DATA_PS - 100:g}p"
            b.meas.append((f"{cd.key}:{name}:rise",
                           f"trig v({pin_nodes[pin.upper()]}) val={h} rise=1 {td} targ v({onode[o]}) val={h} rise=1 {td}"))
            b.arcs[cd.key].append(f"{name}:rise")
    b.meas.append((f"{cd.key}:supply_integ", f"integ i(V{sup}) from={t_from:g}p to={stop:g}p"))
    b.lets.append((f"pin_{pre}", "-(" + " + ".join(f"v({s}) * i(V{s})" for s in srcs) + ")"))
    b.meas.append((f"{cd.key}:pin_integ", f"integ pin_{pre} from={t_from:g}p to={stop:g}p"))
    for k in range(1, len(allv)):
        t0 = t_e + k * CYCLE_PS
        for phase, te in (("high", t0 + CYCLE_PS / 2), ("low", t0 + CYCLE_PS)):
            for o in cell.outs:
                b.meas.append((f"{cd.key}:rail:{k}:{phase}:{o}", f"find v({onode[o]}) at={te - T_CHECK_PS:g}p"))

    # --- the hs cells (as in build_bench)
    for dut in hs:
        drive = {q: edges[i] for i, q in enumerate(dut.inputs)}
        start = {q: allv[0][list(dut.inputs).index(q)] for q in drive}
        _timed_instance(b, dut, drive, start, arcs[dut.key], t_e, stop, len(allv), (("cycle", CYCLE_PS),))

    # --- leakage: every code with CLK high (evaluated) and low (precharged); hs: every vector
    b.leak = []
    for bits in itertools.product((0, 1), repeat=n):
        code = codes["".join(map(str, bits))]
        for ck in (1, 0):
            state = "".join(map(str, bits)) + f"_clk{ck}"
            levels = {f"e_{cd.key}_{cd.clock.lower()}".lower(): ck}
            levels.update({f"e_{cd.key}_{p.lower()}".lower(): v for p, v in code.items()})
            t, f_ = cell.outs[0], cell.outs[1]
            checks = {cd.key: (f"e_{cd.key}_vdd".lower(), onode[t], ck and evaluate(ex[t], code), onode[f_],
                               ck and evaluate(ex[f_], code))}
            for dut in hs:
                pre = f"e_{dut.key}".lower()
                vec = dict(zip(dut.inputs, bits))
                levels.update({f"{pre}_{q.lower()}": v for q, v in vec.items()})
                checks[dut.key] = (f"{pre}_vdd", f"{pre}_out", evaluate(dut.expr, vec), None, None)
            b.leak.append((state, levels, checks))
    return b


def dr_delays(cell, m: dict, b: Bench) -> dict:
    """The dr cell's measured delays (ps): every slot, the worst CLK->rail rise (evaluation), fall
    (precharge) and data->rail rise, with the slot names."""
    arcs = {}
    for a in b.arcs["cd"]:
        v = m.get(f"cd:{a}")
        arcs[a] = None if v is None else round(v * 1e12, 3)
    if not arcs or None in arcs.values():
        raise CompareError(f"{cell.name}: missing delay of the dr cell: {arcs}")
    out = {"arcs": arcs}
    for key, sel in (("clk", lambda a: a.startswith(cell.clock + "_") and a.endswith(":rise")),
                     ("pre", lambda a: a.startswith(cell.clock + "_") and a.endswith(":fall")),
                     ("data", lambda a: not a.startswith(cell.clock + "_"))):
        ks = [a for a in arcs if sel(a)]
        w = max(ks, key=lambda a: (arcs[a], a))
        out[f"{key}_ps"], out[f"{key}_worst"] = arcs[w], w
    return out


# --------------------------------------------------------------------------- one cell
def _dut_from(path, subckt, key, inputs, output, clock, expr, family):
    text, subckts = functional.normalise_netlist(Path(path).read_text())
    if subckt.lower() not in subckts:
        raise CompareError(f"{path} has no .subckt {subckt}")
    return text, Dut(key, subckt, subckts[subckt.lower()], inputs, output, clock, expr, family)


def run_cell(name: str, workdir: Path = None, corners=CORNERS) -> dict:
    """Compare one built cell with its neighbour(s); returns a JSON-able dict (also written to workdir)."""
    cell = catalog.get(name)
    workdir = Path(workdir) if workdir else WORK / name
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "compare.json").unlink(missing_ok=True)  # written last: a failed run leaves none, not the last one's
    pex = cell.build / "ext" / f"{cell.name}.pex.spice"
    # snapshots first: the build may rewrite ext/ and cdbench/ while this runs
    bench = json.loads((cell.build / "cdbench" / "cdbench.json").read_text()) if cell.family == "cd" else {}
    cd_text_raw = pex.read_text()
    (workdir / f"{cell.name}.pex.spice").write_text(cd_text_raw)   # a snapshot: the build may rewrite ext/
    cd_text, cd = _dut_from(workdir / f"{cell.name}.pex.spice", cell.name, "cd", tuple(cell.inputs),
                            cell.output, cell.clock, cell.function, cell.family)
    if cell.family == "cd":   # bring nx and ny out: the leakage states are checked on ny
        from .cdbench import probe_subckt
        sub, probes = probe_subckt(workdir / f"{cell.name}.pex.spice", cell)
        cd.subckt, cd.probes = f"{cell.name}_b", probes
        cd_text = sub.text(name=cd.subckt, extra_pins=probes)
    texts, hs = [cd_text], []
    for j, hname in enumerate(neighbours(cell)):
        if is_composite(hname):   # same input names and order as the CD cell, same function
            hp = workdir / f"{hname}.spice"
            hp.write_text(composite_text(cell, hname))
            out, ins, expr = cell.output, tuple(cell.inputs), cell.function
        else:
            out, ins, expr = hs_function(hname)
            hp = extract_hs(hname)
        t, d = _dut_from(hp, hname, f"hs{j}", ins, out, None, expr, "hs")
        texts.append(t)
        hs.append(d)
    (workdir / "duts.spice").write_text("".join(texts))
    spice.write_spiceinit(workdir)
    benches = {}
    for cname in corners:
        c = spice.corner(cname)
        spice.write_wrapper(cname, workdir)
        benches[cname] = (build_bench_dr if cell.family == "dr" else build_bench)(cell, cd, hs, c)
        (workdir / f"ckt_{cname}.cir").write_text(circuit_text(cell, c, benches[cname]))
    deck = workdir / "compare.spice"
    deck.write_text(control_text(cell, benches))
    got, runtime = spice.run_batch(deck.name, workdir, corners, CompareError, guard="ngspice_compare")

    res = {"cell": cell.name, "family": cell.family, "runtime_s": round(runtime, 2), "corners": {},
           "hs": [d.subckt for d in hs]}
    w, hgt = lef_size(cell.built_lef, cell.name)
    res["area"] = {"cd": round(w * hgt, 4), "cd_size": [w, hgt]}
    res["devices"] = {"cd": devices(cd_text, cd.subckt)}
    for d, t in zip(hs, texts[1:]):
        hw, hh = hs_area(cell, d.subckt)
        res["area"][d.subckt] = round(hw * hh, 4)
        res["area"][d.subckt + ":size"] = [hw, hh]
        res["devices"][d.subckt] = hs_devices(cell, d.subckt, t)
    for cn in corners:
        c = spice.corner(cn)
        m, b = got[cn], benches[cn]
        r = {"vdd": c.vdd, "temp": c.temp, "label": c.label}
        if cell.family == "cd":
            r["cd_dq_ps"], r["cd_cq_ps"] = bench[cn]["dq_ps"], bench[cn]["cq_ps"]
        if cell.family == "dr":
            r["dr"] = dr_delays(cell, m, b)
        for d in [*hs] + ([cd] if cell.family == "tb" else []):
            arcs = {}
            for arc in b.arcs[d.key]:
                for edge in ("rise", "fall"):
                    v = m.get(f"{d.key}:{arc}:{edge}")
                    arcs[f"{arc}:{edge}"] = None if v is None else round(v * 1e12, 3)
            if not arcs or None in arcs.values():
                raise CompareError(f"{cell.name} {cn}: missing delay of {d.subckt}: {arcs}")
            worst = max(arcs, key=lambda k: (arcs[k], k))
            r[d.key] = {"arcs": arcs, "tpd_ps": arcs[worst], "worst_arc": worst}
        n = b.energy["cycles"]
        for d in (cd, *hs):
            sup = m.get(f"{d.key}:supply_integ")
            pin = m.get(f"{d.key}:pin_integ")
            e = r.setdefault(d.key, {})
            e["energy_fJ"] = None if sup is None else round(-sup * c.vdd / n * 1e15, 4)
            e["pin_energy_fJ"] = None if pin is None else round(pin / n * 1e15, 4)
            bad = []

            def logic(v):
                return None if v is None else 1 if v > HIGH_FRAC * c.vdd else 0 if v < LOW_FRAC * c.vdd else None
            for k in range(1, n + 1):
                vec = b.energy["vectors"][k - 1]
                for phase in ("high", "low", "cycle"):
                    key = f"{d.key}:out:{k}:{phase}"
                    if key not in m:
                        continue
                    vout = m[key]
                    if phase == "high" and cell.family == "cd" and d is cd:
                        want = 1
                    elif cell.family == "tb":
                        want = 1 if phase == "high" else 0
                    else:
                        want = evaluate(d.expr, dict(zip(d.inputs, vec)))
                    if logic(vout) != want:
                        bad.append(f"energy bench cycle {k} {phase} vector {''.join(map(str, vec))}: {vout}")
                for phase, o in itertools.product(("high", "low"), cell.outs if d is cd and cell.family == "dr" else ()):
                    vout = m.get(f"{d.key}:rail:{k}:{phase}:{o}")
                    code = dict(dr_codes(cell))["".join(map(str, vec))]
                    want = int(phase == "high" and evaluate(dict(zip(cell.outs, cell.functions))[o], code))
                    if logic(vout) != want:
                        bad.append(f"energy bench cycle {k} {phase} {o} vector {''.join(map(str, vec))}: {vout}")
            leaks = {}
            for state, _, checks in b.leak:
                _, _, want, ny_node, ny_want = checks[d.key]
                i_dc, vout = m.get(f"{d.key}:leak:{state}"), m.get(f"{d.key}:lout:{state}")
                if i_dc is None or logic(vout) != want:
                    bad.append(f"static state {state}: output {vout}, want {want}")
                    continue
                if ny_node and logic(m.get(f"{d.key}:lny:{state}")) != ny_want:
                    bad.append(f"static state {state}: ny {m.get(f'{d.key}:lny:{state}')}, want {ny_want}")
                    continue
                leaks[state] = -i_dc * c.vdd
            if bad:
                raise CompareError(f"{cell.name} {cn}: {d.subckt} output wrong: {bad[:4]}")
            e["leak_by_state_nW"] = {k: round(v * 1e9, 4) for k, v in leaks.items()}
            e["leak_nW"] = round(sum(leaks.values()) / len(leaks) * 1e9, 4)
            # CD cells: CLK high / low (evaluated); timing blocks: CLK high / low
            tags = (("_clk1", "high"), ("_clk0", "low")) if cell.family in ("cd", "dr") else (("1", "high"), ("0", "low"))
            for tag, phase in (tags if d is cd else ()):
                v = [x for k, x in leaks.items() if k.endswith(tag)]
                if v:
                    e[f"leak_{phase}_nW"] = round(sum(v) / len(v) * 1e9, 4)
        res["corners"][cn] = r
    (workdir / "compare.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


# --------------------------------------------------------------------------- report
def _f(x, fmt):
    return "n/a" if x is None or (isinstance(x, float) and not math.isfinite(x)) else format(x, fmt)


def _ratio(a, b):
    return None if a is None or b in (None, 0) else a / b


def short(hs_name: str) -> str:
    """a21o_1 for sky130_fd_sc_hs__a21o_1; a composite: its parts, a21o_1+a21o_2."""
    if is_composite(hs_name):
        base, drive = hs_name[len(COMPOSITE_PREFIX):].rsplit("_", 1)
        fam = [f for f, (label, _) in COMPOSITES.items() if label == base][0]
        return "+".join(f"{b}_{d or drive}" for b, d, _ in COMPOSITES[fam][1])
    return hs_name[len(HS_PREFIX):] if hs_name.startswith(HS_PREFIX) else hs_name


def report(results: dict, missing: dict, corners=CORNERS) -> str:
    """The markdown report; results in catalogue order, fixed number formats, no run times."""
    cd_rows = [r for r in results.values() if r["family"] == "cd"]
    tb_rows = [r for r in results.values() if r["family"] == "tb"]
    dr_rows = [r for r in results.values() if r["family"] == "dr"]
    L = ["# CD cells beside their nearest hs cells", "",
         "Generated by `python -m steadydelaycells.sim.compare` (steadydelaycells/sim/compare.py); do not edit.",
         "Both cells of a row are Magic extractions with parasitic C and no R (`extract do local; extract all;",
         "ext2spice lvs; ext2spice cthresh 0`): ours from the build's layout, the hs cell from the sky130hs platform",
         "GDS at run time. Each CD cell and its neighbour(s) run in one ngspice process, models loaded once per corner:",
         f"tt = {spice.CORNERS['tt'].label}, ss = {spice.CORNERS['ss'].label}. Input slew {SLEW_PS:g} ps (20-80 %), "
         f"load {LOAD_F * 1e15:g} fF, delays 50 %-50 %.", ""]
    comps = sorted({h for r in results.values() for h in r["hs"] if is_composite(h)})
    if comps:
        L += ["Where no single hs cell computes the function, the neighbour is a netlist of hs cells (each extracted as",
              "above, area = the sum of the parts' LEF areas, devices summed), written `part+part`:"]
        for fam, (label, parts) in COMPOSITES.items():
            if any(h.startswith(f"{COMPOSITE_PREFIX}{label}_") for h in comps):
                L.append(f"{fam}: " + "; ".join(
                    f"{b}_{d or '<drive>'}({', '.join(f'{k}={v}' for k, v in pins.items())})" for b, d, pins in parts)
                    + ". No hs cell computes G3:0 = G3 + P3 G2 + P3 P2 G10 in one stage.")
        L.append("")
    if results:
        L += ["## Area and devices", "",
              "Area from the LEF SIZE (ours: cells/<function>/<cell>.lef; hs: the platform's merged LEF). Transistors",
              "and total W counted in the extracted netlists (each finger a device).", "",
              "| cell | hs cell | area um2 | hs area um2 | area ratio | transistors | hs transistors | W um | hs W um |",
              "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
        for r in cd_rows + tb_rows + dr_rows:
            for h in r["hs"]:
                a, ha = r["area"]["cd"], r["area"][h]
                d, hd = r["devices"]["cd"], r["devices"][h]
                L.append(f"| {r['cell']} | {short(h)} | {a:.3f} | {ha:.3f} | {_f(_ratio(a, ha), '.2f')} | "
                         f"{d['transistors']} | {hd['transistors']} | {d['total_w_um']:.2f} | {hd['total_w_um']:.2f} |")
    if cd_rows:
        L += ["", "## Delay", "",
              "CD: D-Q and C-Q from the cell's CD bench (build/cells/<cell>/cdbench/cdbench.json, worst over inputs).",
              "hs: tpd = worst arc (every input with every sensitising side vector, input rising and falling),",
              "measured here; arc `B_A1:fall` = B falling with A at 1.", "",
              "| cell | hs cell | corner | D-Q ps | C-Q ps | hs tpd ps | hs worst arc | D-Q / tpd | C-Q / tpd |",
              "|---|---|---|---:|---:|---:|---|---:|---:|"]
        for r in cd_rows:
            for j, h in enumerate(r["hs"]):
                for cn in corners:
                    c = r["corners"][cn]
                    hv = c[f"hs{j}"]
                    L.append(f"| {r['cell']} | {short(h)} | {cn} | {_f(c['cd_dq_ps'], '.1f')} | {_f(c['cd_cq_ps'], '.1f')} | "
                             f"{hv['tpd_ps']:.1f} | {hv['worst_arc']} | {_f(_ratio(c['cd_dq_ps'], hv['tpd_ps']), '.2f')} | "
                             f"{_f(_ratio(c['cd_cq_ps'], hv['tpd_ps']), '.2f')} |")
    if tb_rows:
        L += ["", "## Timing blocks against the hs delay cells", "",
              "CLK->CLKD of our cell and A->X of the hs delay cell, both measured here, worst of both edges.", "",
              "| cell | hs cell | corner | CLK->CLKD ps | hs A->X ps | ratio |", "|---|---|---|---:|---:|---:|"]
        for r in tb_rows:
            for j, h in enumerate(r["hs"]):
                for cn in corners:
                    c = r["corners"][cn]
                    a, hv = c["cd"]["tpd_ps"], c[f"hs{j}"]["tpd_ps"]
                    L.append(f"| {r['cell']} | {short(h)} | {cn} | {a:.1f} | {hv:.1f} | {_f(_ratio(a, hv), '.2f')} |")
    if dr_rows:
        L += ["", "## Dual-rail domino cells against hs", "",
              "Measured here, 50 %-50 %, worst over codes. CLK->rail: the inputs' valid code set before CLK rises, "
              "CLK rise to", "the rising rail (evaluation); precharge: CLK fall to that rail's fall. data->rail: CLK "
              f"high first, then an input rail rises", f"({DR_T_DATA_PS:g} ps after CLK's edge starts) and an output "
              "rail rises; every rail and side code that makes an output rail rise.",
              "hs tpd = worst arc of the hs cell (every input with every sensitising side vector, rising and falling).",
              "In the energy bench below a dr cell gets CLK high (evaluation) in the first half of each cycle, its "
              "input rails take", f"the vector's code {T_INPUT_PS:g} ps into the cycle and return to the spacer "
              f"{DR_T_RTZ_PS:g} ps after CLK starts falling; its leakage low/high = CLK low",
              "(precharged) / high (evaluated), each over every valid code.",
              "",
              "| cell | hs cell | corner | CLK->rail ps | precharge ps | data->rail ps | worst data arc | hs tpd ps | "
              "hs worst arc | CLK->rail / tpd | data->rail / tpd |",
              "|---|---|---|---:|---:|---:|---|---:|---|---:|---:|"]
        for r in dr_rows:
            for j, h in enumerate(r["hs"]):
                for cn in corners:
                    c = r["corners"][cn]
                    d, hv = c["dr"], c[f"hs{j}"]
                    L.append(f"| {r['cell']} | {short(h)} | {cn} | {d['clk_ps']:.1f} | {d['pre_ps']:.1f} | "
                             f"{d['data_ps']:.1f} | {d['data_worst']} | {hv['tpd_ps']:.1f} | {hv['worst_arc']} | "
                             f"{_f(_ratio(d['clk_ps'], hv['tpd_ps']), '.2f')} | {_f(_ratio(d['data_ps'], hv['tpd_ps']), '.2f')} |")
    if results:
        L += ["", "## Energy per operation and leakage", "",
              f"Same input sequence for both cells: every input vector in binary order and then in reverse, one per "
              f"{CYCLE_PS / 1000:g} ns", f"cycle (inputs change {T_INPUT_PS:g} ps into it); the CD cell also gets "
              f"CLK, {CYCLE_PS / 2000:g} ns high then {CYCLE_PS / 2000:g} ns low (timing blocks: CLK,",
              "and the hs delay cell the same waveform on A). Energy = VDD x integral of the cell's own supply current",
              "over the cycles / cycles; the energy the ideal sources put into the input (and clock) pins is listed",
              "apart (pin fJ). Leakage = VDD x the DC supply current (operating point), averaged over every static",
              "state: hs cells every input vector; CD cells every input vector with CLK low after the evaluation and with",
              "CLK high (pre-discharge), the two averages listed as low/high; timing blocks and hs delay cells CLK/A",
              "high and low.", "",
              "| cell | hs cell | corner | energy fJ | hs energy fJ | ratio | pin fJ | hs pin fJ | leakage nW (low/high) | hs leakage nW | ratio |",
              "|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|"]
        for r in cd_rows + tb_rows + dr_rows:
            for j, h in enumerate(r["hs"]):
                for cn in corners:
                    c = r["corners"][cn]
                    e, he = c["cd"], c[f"hs{j}"]
                    L.append(f"| {r['cell']} | {short(h)} | {cn} | {e['energy_fJ']:.2f} | {he['energy_fJ']:.2f} | "
                             f"{_f(_ratio(e['energy_fJ'], he['energy_fJ']), '.2f')} | {e['pin_energy_fJ']:.2f} | "
                             f"{he['pin_energy_fJ']:.2f} | {e['leak_nW']:.3f} ({e['leak_low_nW']:.3f}/{e['leak_high_nW']:.3f}) | "
                             f"{he['leak_nW']:.3f} | {_f(_ratio(e['leak_nW'], he['leak_nW']), '.2f')} |")
    exprs = [results[n] for n in ("cd_buf_1", *EXPRESSIONS) if n in results]
    L += ["", "## Does the CD delay depend on the logic expression?", "",
          "The paper claims the CD delay barely depends on the expression. D-Q (and C-Q) of the five expressions at",
          "_1 and of cd_buf_1, from their CD benches; spread = max / min over the five expressions (and over all six).", ""]
    have = [r for r in exprs if r["cell"] in EXPRESSIONS]
    if exprs:
        L += ["The rows `hs tpd` give, for contrast, the worst-arc delay of each cell's hs neighbour (the first one:",
              ", ".join(f"{r['cell']}: {short(r['hs'][0])}" for r in exprs) + ") in the same bench.", ""]
        L += ["| corner | " + " | ".join(r["cell"] for r in exprs) + " | spread (5) | spread (6) |",
              "|---|" + "---:|" * (len(exprs) + 2)]
        for q, label in (("cd_dq_ps", "D-Q"), ("cd_cq_ps", "C-Q")):
            for cn in corners:
                vals = [r["corners"][cn][q] for r in exprs]
                five = [r["corners"][cn][q] for r in have]
                s5 = "n/a" if len(five) < 2 else _f(max(five) / min(five), ".2f") + (
                    "" if len(have) == len(EXPRESSIONS) else f" ({len(have)} of {len(EXPRESSIONS)})")
                s6 = "n/a" if len(vals) < 2 else _f(max(vals) / min(vals), ".2f") + (
                    "" if len(exprs) == len(EXPRESSIONS) + 1 else f" ({len(exprs)} of {len(EXPRESSIONS) + 1})")
                L.append(f"| {label} {cn} | " + " | ".join(_f(v, ".1f") for v in vals) + f" | {s5} | {s6} |")
        for cn in corners:
            vals = [r["corners"][cn]["hs0"]["tpd_ps"] for r in exprs]
            five = [r["corners"][cn]["hs0"]["tpd_ps"] for r in have]
            s5 = "n/a" if len(five) < 2 else _f(max(five) / min(five), ".2f")
            s6 = "n/a" if len(vals) < 2 else _f(max(vals) / min(vals), ".2f")
            L.append(f"| hs tpd {cn} | " + " | ".join(_f(v, ".1f") for v in vals) + f" | {s5} | {s6} |")
        more = [results[n] for n in OTHER_EXPRESSIONS if n in results]
        if more:
            L += ["", "The carry cells at _1 (not among the paper's five), same benches:", "",
                  "| corner | " + " | ".join(r["cell"] for r in more) + " |", "|---|" + "---:|" * len(more)]
            for q, label in (("cd_dq_ps", "D-Q"), ("cd_cq_ps", "C-Q")):
                for cn in corners:
                    L.append(f"| {label} {cn} | " + " | ".join(_f(r["corners"][cn][q], ".1f") for r in more) + " |")
        absent = [n for n in ("cd_buf_1", *EXPRESSIONS) if n not in results]
        if absent:
            L += ["", "Not yet in this table (no passing build): " + ", ".join(absent) + "."]
    else:
        L.append("No cell of the five expressions has a passing build yet.")
    if missing:
        L += ["", "## Cells not compared", "", "| cell | reason |", "|---|---|"]
        for n, why in missing.items():
            L.append(f"| {n} | {why.replace(str(REPO) + '/', '')} |")   # no machine paths
    return "\n".join(L) + "\n"


# --------------------------------------------------------------------------- main
def _one(args):
    """(name, result or None, error line): a failing comparison is reported, the others still run."""
    name, work = args
    try:
        return name, run_cell(name, Path(work) / name), ""
    except (CompareError, ValueError, OSError) as e:
        return name, None, f"{type(e).__name__}: {e}".splitlines()[0]


def run(names=(), jobs=None, out: Path = REPORT, quiet=False, work: Path = WORK) -> dict:
    """Compare the named cells (default: every cd/tb cell of the catalogue) that have a passing build;
    write the report to `out`. Returns {"results": {...}, "missing": {...}}."""
    cells = [c for c in catalog.select(list(names)) if c.family in FAMILIES]
    usable, missing = [], {}
    for c in cells:
        ok, why = build_status(c)
        if ok:
            usable.append(c.name)
        else:
            missing[c.name] = why
    # hs extractions first, one per cell, so parallel workers do not race on the same folder
    for h in sorted({h for c in cells if c.name in usable for h in hs_cells(c)}):
        extract_hs(h)
    results = {}
    jobs = jobs or env.cpus()
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(usable) or 1))) as ex:
        for name, res, err in ex.map(_one, [(n, str(work)) for n in usable]):
            if res is None:
                missing[name] = "comparison failed: " + err
                if not quiet:
                    print(f"{name:12s} comparison FAILED: {err}", flush=True)
                continue
            results[name] = res
            if not quiet:
                print(f"{name:12s} compared with {' '.join(short(h) for h in res['hs'])} in {res['runtime_s']:.1f} s",
                      flush=True)
    order = [c.name for c in cells]
    missing = {n: missing[n] for n in order if n in missing}
    out = files.write(out, report(results, missing))
    return {"results": results, "missing": missing, "report": out}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="steadydelaycells.sim.compare")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out", default=str(REPORT))
    ap.add_argument("--jobs", type=int, default=env.cpus())
    a = ap.parse_args(argv)
    t = time.time()
    r = run(a.cells, a.jobs, Path(a.out))
    for n, why in r["missing"].items():
        print(f"{n:12s} not compared: {why}")
    print(f"wrote {r['report']} ({len(r['results'])} cells, {time.time() - t:.0f} s)")
    return 1 if r["missing"] else 0


if __name__ == "__main__":
    sys.exit(main())
