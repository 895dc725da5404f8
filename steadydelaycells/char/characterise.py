"""NLDM characterisation of a static combinational cell netlist, in one ngspice process.

Flow for one cell and a set of corners (one `ngspice -p` process, see session.py):
  per corner: `source ckt_<corner>.cir` (FET-only model wrapper of the corner, loaded once),
    1. truth table and leakage: every input state as DC sources, `op`; output logic level and
       VDD * I(VPWR + VPB) of one instance;
    2. arcs from the truth table: for each input and output, the first side-input vector
       (binary order) under which toggling the input toggles the output; the timing sense is
       positive_unate if the output follows the input, negative_unate if it inverts, and
       non_unate if side vectors disagree (the first vector is simulated);
    3. per arc and input slew: one `tran` with the input rising then falling (linear ramp
       whose lower-upper threshold time is slew / slew_derate) into one DUT instance per
       output load (all loads of every table of the arc in parallel, ideal source), `write`
       a raw file; delays, transitions, internal energy and input charge are measured from it
       in Python. Side inputs sit at their DC values. A run whose outputs did not settle
       within the window is repeated with a doubled window.
Sources are changed with `alter`, so the models are never reloaded within a corner.

Measurements (thresholds from the Liberty: input/output_threshold_pct_*, slew_*_threshold_pct_*):
  cell_rise/cell_fall  t(output crosses output threshold) - t(input crosses input threshold)
  *_transition         (t(upper) - t(lower)) * slew_derate_from_library
  rise/fall_power      VDD * integral of the instance's supply current over the edge window
                       - C_load * VDD^2 / 2 (pJ); this is the convention the hs tables follow
                       (their rise_power tends to +C V^2/2 and fall_power to -C V^2/2 at large loads)
  pin capacitance      |integral of the input pin current| / VDD over the edge window, median over
                       the arc's runs; rise_ and fall_capacitance from the rising and falling edges,
                       capacitance their mean.
Units: ns, pF, pJ, nW (as sky130_fd_sc_hs).
"""
import itertools
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..sim import functional, spice
from ..views import liberty as lib
from . import libread
from .session import Session, NgspiceError, read_raw
# Length-of-diffusion parameters (rules.fet_lod): added to every FET that has none; the extraction does
# the same for our cells, so hs cells and ours are simulated alike.
from ..checks.magic import with_lod  # noqa: E402

SUPPLY_NETS = {"VPWR": "sup", "VPB": "sup", "VGND": "0", "VNB": "0"}

DEFAULT_SLEWS = (0.01, 0.026, 0.0585, 0.1317, 0.2963, 0.6667, 1.5)          # ns
DEFAULT_LOADS = (0.0005, 0.0017, 0.0047, 0.0116, 0.0265, 0.0595, 0.1350)    # pF
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
ALL_TABLES = TIMING_TABLES + POWER_TABLES

T_START = 50e-12        # first input edge starts here (s)
SETTLE = 4e-9           # first window after an input ramp for the output to settle (s), doubled if needed
SETTLE_MIN = 1e-9       # least window (later windows follow the settling time of the previous slew)
SETTLE_TOL = 0.01       # settled: output within 1 % of VDD of its rail at the end of the window
TMAX = 10e-12           # maximum transient step (s); with SIM_OPTIONS, checked against 0.25 ps / default
                        # options on hs inv_1 (13 x 20): delays within 0.14 ps, transitions within 1.2 %
MAX_RETRIES = 3
SIM_OPTIONS = "reltol=1e-5 trtol=1"   # tighter local truncation error control than ngspice's default


class CharError(RuntimeError):
    pass


def default_grid(slews=DEFAULT_SLEWS, loads=DEFAULT_LOADS) -> dict:
    return {k: (tuple(slews), tuple(loads)) for k in ALL_TABLES}


@dataclass
class ArcPlan:
    pin: str              # output
    related_pin: str      # switching input
    sense: str            # positive_unate / negative_unate / non_unate
    side: dict            # {other input: 0/1}
    grid: dict            # table kind -> (slews ns, loads pF)

    @property
    def when(self) -> str | None:
        return _cond(self.side) or None


@dataclass
class Result:
    name: str
    cells: dict                       # corner label -> lib.CellModel
    corners: dict                     # corner label -> spice.Corner
    truth: dict                       # {input tuple: {output: 0/1}}
    functions: dict                   # {output: Liberty function}
    arcs: list                        # ArcPlan
    runtime_s: float
    runs: int
    raw: dict = field(default_factory=dict)   # corner label -> {(out, rel): {measure: {(slew, load): v}}}


# --------------------------------------------------------------------------- netlist
def _subckt_body(text: str, subckt: str) -> list:
    body, inside = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1] == subckt.lower():
            inside = True
            continue
        if inside and low.startswith(".ends"):
            break
        if inside:
            body.append(line.strip())
    return body


def infer_directions(text: str, subckt: str, pins: list) -> tuple:
    """(inputs, outputs) among the subckt pins: inputs touch only gates, outputs touch a drain/source."""
    gate, channel = set(), set()
    for line in _subckt_body(text, subckt):
        toks = line.split()
        if not toks or toks[0][0].lower() != "x":
            continue
        pos = [t for t in toks[1:] if "=" not in t]
        if len(pos) < 5 or not pos[4].lower().startswith(functional.DEVICE_PREFIX):
            continue
        d, g, s = pos[0], pos[1], pos[2]
        gate.add(g.upper())
        channel.update((d.upper(), s.upper()))
    sig = [p for p in pins if p.upper() not in SUPPLY_NETS and p.upper() not in functional.SUBSTRATE]
    inputs = [p for p in sig if p.upper() in gate and p.upper() not in channel]
    outputs = [p for p in sig if p.upper() in channel]
    return inputs, outputs




# --------------------------------------------------------------------------- logic
def _cond(vec: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in vec.items())


def sop(inputs: list, ones: set) -> str:
    """Liberty function of the minterms `ones` (tuples of 0/1 over inputs): prime implicants, greedy cover."""
    n = len(inputs)
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    terms = {"".join(str(b) for b in m) for m in ones}
    primes = set()
    while terms:
        nxt, used = set(), set()
        tl = sorted(terms)
        for a, b in itertools.combinations(tl, 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                nxt.add(a[:diff[0]] + "-" + a[diff[0] + 1:])
                used.update((a, b))
        primes |= terms - used
        terms = nxt

    def covers(p, m):
        return all(c == "-" or c == str(b) for c, b in zip(p, m))

    left, chosen = set(ones), []
    while left:
        best = max(sorted(primes), key=lambda p: (sum(covers(p, m) for m in left), p.count("-")))
        chosen.append(best)
        left = {m for m in left if not covers(best, m)}
    out = []
    for p in sorted(chosen):
        lits = [(inputs[i] if c == "1" else f"!{inputs[i]}") for i, c in enumerate(p) if c != "-"]
        out.append("(" + "&".join(lits) + ")")
    return " | ".join(out)


# --------------------------------------------------------------------------- deck
def _net(pin: str, k: int, outputs) -> str:
    u = pin.upper()
    if u in functional.SUBSTRATE:
        return "0"
    if u in SUPPLY_NETS:
        return "0" if SUPPLY_NETS[u] == "0" else f"s_{k}"
    if pin in outputs:
        return f"o_{k}_{pin.lower()}"
    return f"i_{k}_{pin.lower()}"


def circuit_text(subckt: str, pins: list, inputs: list, outputs: list, loads: list, c: spice.Corner) -> str:
    L = [f"* characterisation of {subckt}, corner {c.label}, {len(loads)} instances (one per load)",
         f'.include "models_{c.name}.spice"',
         '.include "dut.spice"',
         f".temp {c.temp:g}",
         f"Vsup sup 0 {c.vdd:g}"]
    for p in inputs:
        L.append(f"Vin_{p.lower()} n_{p.lower()} 0 PULSE(0 0 0 1e-12 1e-12 1e-9 1)")
    save = [f"v(n_{p.lower()})" for p in inputs]
    for k, load in enumerate(loads):
        L.append(f"Vs_{k} sup s_{k} 0")
        save.append(f"i(vs_{k})")
        for p in inputs:
            L.append(f"Vi_{k}_{p.lower()} n_{p.lower()} i_{k}_{p.lower()} 0")
            save.append(f"i(vi_{k}_{p.lower()})")
        L.append(f"X{k} {' '.join(_net(p, k, outputs) for p in pins)} {subckt}")
        for o in outputs:
            if load > 0:
                L.append(f"Cl_{k}_{o.lower()} o_{k}_{o.lower()} 0 {load * 1e-12:.6e}")
            save.append(f"v(o_{k}_{o.lower()})")
    L.append(".save " + " ".join(save))
    L.append(".end")
    return "\n".join(L) + "\n"


def _pulse(vlo, vhi, td, ramp, pw):
    return f"[ {vlo:.6g} {vhi:.6g} {td:.6e} {ramp:.6e} {ramp:.6e} {pw:.6e} 1 ]"


def _set_dc(s: Session, inputs, vec: dict, vdd: float):
    for p in inputs:
        v = vdd * vec[p]
        s.cmd(f"alter @vin_{p.lower()}[pulse] = {_pulse(v, v, 0, 1e-12, 1e-9)}")


# --------------------------------------------------------------------------- measurement
def _cross(t, v, level, rising: bool, t_from: float):
    """First time after t_from at which v crosses level in the given direction (linear interpolation)."""
    i0 = int(np.searchsorted(t, t_from))
    seg = v[i0:]
    if rising:
        idx = np.nonzero((seg[:-1] < level) & (seg[1:] >= level))[0]
    else:
        idx = np.nonzero((seg[:-1] > level) & (seg[1:] <= level))[0]
    if not len(idx):
        return None
    i = i0 + int(idx[0])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def _integ(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]))


# --------------------------------------------------------------------------- main
def characterise(netlist, subckt: str, workdir, corners=("tt",), grid=None, name=None,
                 inputs=None, outputs=None, thresholds=None, area=0.0, footprint=None) -> Result:
    """Characterise `subckt` of `netlist` at the corners (names of sim.spice.CORNERS).

    grid: None (DEFAULT_SLEWS x DEFAULT_LOADS for every table), a dict {table kind: (slews, loads)}
    for every arc, or a callable (output, related_pin) -> such a dict (e.g. the kit's indices).
    thresholds: fractions as libread.thresholds() returns; default: read from the hs tt Liberty.
    """
    t_begin = time.monotonic()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or subckt
    th = thresholds or libread.thresholds()
    # Magic marks caps to nets without a DC path to a port with a trailing "**FLOATING"
    src = re.sub(r"\s+\*\*FLOATING\s*$", "", Path(netlist).read_text(), flags=re.M)
    text, subckts = functional.normalise_netlist(src)
    text = with_lod(text)
    if subckt.lower() not in subckts:
        raise CharError(f"{netlist} has no .subckt {subckt} (found: {' '.join(subckts) or 'none'})")
    pins = subckts[subckt.lower()]
    (workdir / "dut.spice").write_text(text)
    inf_in, inf_out = infer_directions(text, subckt, pins)
    inputs = list(inputs) if inputs else inf_in
    outputs = list(outputs) if outputs else inf_out
    if not inputs or not outputs:
        raise CharError(f"{subckt}: no inputs or outputs found (inputs {inputs}, outputs {outputs})")
    missing = [p for p in ("VPWR", "VGND") if p not in [q.upper() for q in pins]]
    if missing:
        raise CharError(f"{subckt}: supply pins {missing} missing from the subckt pins {pins}")

    if grid is None:
        grid_of = lambda o, r: default_grid()         # noqa: E731
    elif callable(grid):
        grid_of = grid
    else:
        grid_of = lambda o, r: grid                   # noqa: E731

    corner_objs = [spice.corner(c) for c in corners]
    cells, raw_all, arcs, truth_ref, functions = {}, {}, None, None, {}
    runs = 0
    with Session(workdir) as s:
        for ci, c in enumerate(corner_objs):
            spice.write_wrapper(c.name, workdir)
            # the loads of every arc are known only after the truth table; the loads of all
            # possible arcs (every output, every input) are the union of the grids.
            loads = sorted({l for o in outputs for r in inputs for k, (_, ls) in grid_of(o, r).items() for l in ls})
            ckt = workdir / f"ckt_{c.name}.cir"
            ckt.write_text(circuit_text(subckt, pins, inputs, outputs, loads, c))
            if ci:
                s.cmd("remcirc")
            s.cmd(f"source {ckt.name}")
            s.cmd("option noinit")
            if SIM_OPTIONS:
                s.cmd(f"option {SIM_OPTIONS}")

            # 1. truth table and leakage
            truth, leak = {}, []
            for bits in itertools.product((0, 1), repeat=len(inputs)):
                vec = dict(zip(inputs, bits))
                _set_dc(s, inputs, vec, c.vdd)
                if not s.op():
                    raise CharError(f"{name} {c.label}: {_cond(vec)}: no DC solution (ngspice fell back to a "
                                    "transient op)")
                vals = s.values([f"v(o_0_{o.lower()})" for o in outputs] + ["i(vs_0)"])
                st = {}
                for o in outputs:
                    v = vals[f"v(o_0_{o.lower()})"]
                    if v > 0.9 * c.vdd:
                        st[o] = 1
                    elif v < 0.1 * c.vdd:
                        st[o] = 0
                    else:
                        raise CharError(f"{name} {c.label}: output {o} = {v:.3f} V for {_cond(vec)}: not a static cell")
                truth[bits] = st
                leak.append((_cond(vec), c.vdd * vals["i(vs_0)"] * 1e9))
            if truth_ref is None:
                truth_ref = truth
                arcs = _plan_arcs(inputs, outputs, truth, grid_of)
                for o in outputs:
                    functions[o] = sop(inputs, {b for b, st in truth.items() if st[o]})
            elif truth != truth_ref:
                raise CharError(f"{name}: truth table at {c.label} differs from {corner_objs[0].label}")

            # 2. arcs
            meas = {}
            for a in arcs:
                slews = sorted({x for k, (sl, _) in a.grid.items() for x in sl})
                m, hint = {}, {}
                for slew in slews:
                    runs += _run_slew(s, workdir, c, a, slew, loads, inputs, th, m, hint)
                meas[(a.pin, a.related_pin)] = m
            raw_all[c.label] = meas
            cells[c.label] = _model(name, c, inputs, outputs, functions, arcs, meas, leak, area, footprint, loads)
    return Result(name, cells, {c.label: c for c in corner_objs}, truth_ref, functions, arcs,
                  time.monotonic() - t_begin, runs, raw_all)


def _plan_arcs(inputs, outputs, truth, grid_of) -> list:
    arcs = []
    for o in outputs:
        for r in inputs:
            others = [p for p in inputs if p != r]
            first, senses = None, set()
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                v0 = truth[tuple(0 if p == r else side[p] for p in inputs)][o]
                v1 = truth[tuple(1 if p == r else side[p] for p in inputs)][o]
                if v0 != v1:
                    senses.add("positive_unate" if v1 == 1 else "negative_unate")
                    if first is None:
                        first = side
            if first is None:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            arcs.append(ArcPlan(o, r, sense, first, grid_of(o, r)))
    return arcs


def _settle_time(t, vo, target, tol, ws, we):
    """Time after ws from which vo stays within tol of target up to we (None if it never does)."""
    m = (t >= ws) & (t <= we)
    tt, vv = t[m], vo[m]
    bad = np.nonzero(np.abs(vv - target) > tol)[0]
    if not len(bad):
        return 0.0
    if bad[-1] == len(vv) - 1:
        return None
    return float(tt[bad[-1] + 1] - ws)


def _run_slew(s, workdir, c, a: ArcPlan, slew, loads, inputs, th, m, hint) -> int:
    """Simulate one input slew of arc a into every load; add measurements to m. Returns runs made.

    hint: {"settle": s} carried from slew to slew of an arc: the window is 1.5 x the settling time
    the previous slew needed (at least SETTLE_MIN), plus the ramp; doubled while outputs do not settle.
    """
    vdd = c.vdd
    derate = th["slew_derate_from_library"]
    # input ramp 0-100 %: the lower-upper threshold time is slew / derate (rise thresholds used)
    ramp = slew * 1e-9 / derate / (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"])
    settle = max(SETTLE_MIN, 1.5 * hint.get("settle", SETTLE / 1.5)) + ramp
    positive = a.sense != "negative_unate"
    need = {l for k, (sl, ls) in a.grid.items() if slew in sl for l in ls}
    for attempt in range(MAX_RETRIES + 1):
        t1 = T_START                      # input rise starts
        t2 = T_START + ramp + settle      # input fall starts
        tstop = t2 + ramp + settle
        for p in inputs:
            if p == a.related_pin:
                s.cmd(f"alter @vin_{p.lower()}[pulse] = {_pulse(0, vdd, t1, ramp, settle)}")
            else:
                v = vdd * a.side[p]
                s.cmd(f"alter @vin_{p.lower()}[pulse] = {_pulse(v, v, 0, 1e-12, 1e-9)}")
        rawname = f"tran_{c.name}_{a.pin}_{a.related_pin}_{slew:g}.raw"
        s.cmd(f"tran {TMAX:.3e} {tstop:.6e}")
        s.cmd(f"write {rawname}")
        s.cmd("destroy all")
        d = read_raw(workdir / rawname)
        (workdir / rawname).unlink()
        t = d["time"]
        vin = d[f"v(n_{a.related_pin.lower()})"]
        ok, needed = True, 0.0
        res = {}
        for k, load in enumerate(loads):
            if load not in need:
                continue
            vo = d[f"v(o_{k}_{a.pin.lower()})"]
            isup = d[f"i(vs_{k})"]
            iin = d[f"i(vi_{k}_{a.related_pin.lower()})"]
            for edge, (ws, we) in (("in_rise", (t1, t2)), ("in_fall", (t2, tstop))):
                in_rising = edge == "in_rise"
                out_rising = in_rising == positive
                st = _settle_time(t, vo, vdd if out_rising else 0.0, SETTLE_TOL * vdd, ws, we)
                if st is None:
                    ok = False
                    break
                needed = max(needed, st)
                ti = _cross(t, vin, vdd * th["input_threshold_pct_" + ("rise" if in_rising else "fall")], in_rising, ws)
                d_o = "rise" if out_rising else "fall"
                to = _cross(t, vo, vdd * th[f"output_threshold_pct_{d_o}"], out_rising, ws)
                lo = _cross(t, vo, vdd * th[f"slew_lower_threshold_pct_{d_o}"], out_rising, ws)
                hi = _cross(t, vo, vdd * th[f"slew_upper_threshold_pct_{d_o}"], out_rising, ws)
                if None in (ti, to, lo, hi):
                    raise CharError(f"{a.related_pin}->{a.pin} slew {slew} load {load} {edge}: output did not "
                                    f"cross a threshold")
                e_sup = vdd * _integ(t, isup, ws, we)                          # J
                e_int = e_sup - 0.5 * load * 1e-12 * vdd ** 2
                q_in = abs(_integ(t, iin, ws, we))
                res[(f"cell_{d_o}", slew, load)] = (to - ti) * 1e9
                res[(f"{d_o}_transition", slew, load)] = abs(hi - lo) * derate * 1e9
                res[(f"{d_o}_power", slew, load)] = e_int * 1e12
                res[("cap_" + ("rise" if in_rising else "fall"), slew, load)] = q_in / vdd * 1e12
            if not ok:
                break
        if ok:
            for (kind, sl, ld), v in res.items():
                m.setdefault(kind, {})[(sl, ld)] = v
            hint["settle"] = max(0.0, needed - ramp)
            return attempt + 1
        settle *= 2
    raise CharError(f"{a.related_pin}->{a.pin} slew {slew}: output not settled after {MAX_RETRIES} window doublings")


def _model(name, c, inputs, outputs, functions, arcs, meas, leak, area, footprint, loads) -> lib.CellModel:
    pins, timing, power = [], [], []
    max_load = max(loads)
    for p in inputs:
        cr = [v for a in arcs if a.related_pin == p for v in meas[(a.pin, p)].get("cap_rise", {}).values()]
        cf = [v for a in arcs if a.related_pin == p for v in meas[(a.pin, p)].get("cap_fall", {}).values()]
        rc = float(np.median(cr)) if cr else None
        fc = float(np.median(cf)) if cf else None
        cap = (rc + fc) / 2 if cr and cf else None
        slews = [x for a in arcs if a.related_pin == p for (sl, _) in a.grid.values() for x in sl]
        pins.append(lib.Pin(p, "input", capacitance=cap, rise_capacitance=rc, fall_capacitance=fc,
                            max_transition=max(slews) if slews else None))
    for o in outputs:
        pins.append(lib.Pin(o, "output", function=functions[o], max_capacitance=max_load))
    for a in arcs:
        m = meas[(a.pin, a.related_pin)]
        tabs = {}
        for kind in TIMING_TABLES + POWER_TABLES:
            if kind not in a.grid:
                continue
            sl, ls = a.grid[kind]
            tabs[kind] = lib.Table(sl, ls, [[m[kind][(x, y)] for y in ls] for x in sl])
        timing.append(lib.Arc(a.pin, a.related_pin, a.sense, "combinational",
                              {k: v for k, v in tabs.items() if k in TIMING_TABLES}))
        pw = {k: v for k, v in tabs.items() if k in POWER_TABLES}
        if pw:
            power.append(lib.PowerArc(a.pin, a.related_pin, pw, f"({a.when})" if a.when else None))
    return lib.CellModel(name, area, pins, timing, power, leak, footprint)


def lib_corner(c: spice.Corner) -> lib.Corner:
    return lib.Corner(c.label, c.vdd, c.temp)
