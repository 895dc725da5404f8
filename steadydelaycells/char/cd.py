"""Liberty for the constant-delay (CD) cells and the timing-block cells, and the merged library.

    characterise_cell(cell) -> {corner label: path}   cells/<function>/<cell>__<corner>.lib
    merge(cells, corner)    -> path                     build/liberty/steadydelaycells_<corner>.lib

Everything runs on the Magic-extracted netlist with C (build/cells/<cell>/ext/<cell>.pex.spice,
made by `python -m steadydelaycells.flow build <cell>`), at tt_025C_1v80, ss_100C_1v60 and
ff_n40C_1v95, in one interactive ngspice process per cell (char/session.py) that `source`s one
circuit per corner (the FET-only model wrapper of sim/spice.py is loaded once per corner).

Timing-block cells (cd_tbs_1, cd_tbl_1: CLK -> CLKD, two or four inverters) are static: they go
through the generic characteriser (char/characterise.py), CLK -> CLKD positive_unate.

CD cells (CLK high: pre-discharge, X = 1; CLK low: evaluation, X = f(inputs), f monotone
positive: the pull-down network is nMOS only) are modelled for OpenSTA as follows.

* CLK (clock : true) -> X, `rising_edge` (cell_rise, rise_transition): pre-discharge, X rises
  when CLK rises; and `falling_edge` (cell_fall, fall_transition): C-Q, inputs settled with
  f = 0 before CLK falls, X falls after CLK falls. Index: CLK slew x X load.
* data -> X, combinational, positive_unate, cell_fall/fall_transition only (D-Q): CLK falls
  first (at the mid slew) with f = 1, then the pin falls so that f goes 1 -> 0 and X falls;
  the pin's 50 % point is DQ_ARRIVAL_PS after CLK's 50 % (inside the window); delay from the
  pin's 50 % to X's 50 %. Index: pin slew x X load. A rising pin never moves X during an
  evaluation (that is the setup constraint below), so the arc has no rise tables. The
  functions of our CD cells are all positive unate (an nMOS pull-down on the inputs), so
  every arc is positive_unate; a function that is not (the truth table shows an input whose
  rise turns f off under some side inputs) is refused with an error rather than modelled.
* setup_falling on each data pin, related_pin CLK (index: CLK slew x pin slew):
  - rise_constraint: the pin rising (f 0 -> 1) must settle before CLK falls. Bisection of the
    pin's 50 % arrival x relative to CLK's 50 %: the latest x at which the evaluation is still
    correct (nx < 0.2 VDD and X > 0.8 VDD at the end of the evaluation, and X never dips
    below VDD - Vt_n/2, the datasheet's glitch bound on X of sim/cdbench.py with Vt_n extracted
    at the corner the same way); rise_constraint = -x (the pass side of the bisection).
  - fall_constraint = -(latest D-Q arrival): bisection of the falling pin's 50 % arrival after
    CLK's 50 %: the latest at which the evaluation is correct (nx > 0.8 VDD, X < 0.2 VDD at the
    end) and the D-Q delay is within LATE_PUSHOUT of the one at DQ_ARRIVAL_PS (cdbench's
    dq_latest_ps); OpenSTA then lets the data fall up to that long after CLK falls.
* "Worst over side-input vectors": every input vector is simulated once at the mid CLK/data
  slew and mid load (screening); the C-Q tables use the f = 0 vector with the largest C-Q, a
  pin's D-Q table the event (side vector) with the largest D-Q; if a pin has more than one
  event, its constraint tables use the event with the earliest latest arrival (bisected at the
  mid slews). The comment in each Liberty cell names the vectors.
* Power (hs convention, pJ): internal energy = VDD x integral of the cell's supply current over
  the edge's half period minus C_load VDD^2 / 2. CLK -> X: rise_power (CLK rise, X rises),
  fall_power (CLK fall, X falls, f = 0). data -> X fall_power: the evaluation half period of
  the D-Q bench minus the same half period with the pin held high (contention, X stays high),
  so the clock's own share is not counted twice. CLK hidden power (when f = 1: X stays high,
  contention mode): energy of each CLK edge, worst f = 1 vector, 1-D in CLK slew.
* Pin capacitance: charge of the pin's current over its edges / VDD, median over the table
  runs (rise and fall separately). Leakage per state: every input vector with CLK high
  and CLK low, VDD x supply current at the DC operating point (`op`; with CLK low and
  f = 0 the guess nx = VDD selects the state the evaluation leaves, see circuit_text). Only a
  true DC solution is used: a pack of states whose op ends in ngspice's "Transient op" fallback
  is solved again in smaller packs (Runner.leakage).
"""
import itertools
import json
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD, catalog
from ..sim import cdbench, functional, spice
from ..views import liberty as lib
from . import characterise as ch
from . import libread
from .session import Session, read_raw

CORNERS = ("tt", "ss", "ff")
SLEWS = ch.DEFAULT_SLEWS                  # ns: 7 points over the hs index range 0.01 .. 1.5
LOADS_1 = ch.DEFAULT_LOADS                # pF for a _1 cell (hs _1 cells: max_capacitance ~0.15)
CON_SLEWS = (0.01, 0.1317, 1.5)           # constraint tables: CLK slew x pin slew (hs index points)
MID = 3                                   # index of the mid slew (0.1317 ns) and the mid load
CON_LOAD_INDEX = 2                        # load of the constraint benches (4.7 fF for a _1)
DQ_ARRIVAL_PS = cdbench.DQ_ARRIVAL_PS     # D-Q: pin 50 % this long after CLK 50 %
LATE_PUSHOUT = cdbench.LATE_PUSHOUT       # latest arrival: D-Q within 10 % of the one at DQ_ARRIVAL_PS
LATE_HI_PS = 800.0                        # latest-fall bisection range [DQ_ARRIVAL_PS, LATE_HI_PS]
RISE_HI_PS = 800.0                        # rise bisection range [-(ramp/2 + RISE_LO_PS), RISE_HI_PS]
RISE_LO_PS = 300.0
N_BISECT = 9
HIGH_FRAC, LOW_FRAC = cdbench.HIGH_FRAC, cdbench.LOW_FRAC
SETTLE_TOL = 0.01                         # settled: X within 1 % of VDD of its rail
POOL = 24                                 # DUT instances in the circuit (benches run in packs)
T0 = 0.1e-9
MAX_RETRIES = 3
TMAX = ch.TMAX
SIM_OPTIONS = ch.SIM_OPTIONS
FAR = 1e-6                                # time of the padding points of every PWL source


class CDCharError(RuntimeError):
    pass


def loads_of(cell) -> tuple:
    drive = int(cell.name.rsplit("_", 1)[1])
    return tuple(round(l * drive, 6) for l in LOADS_1)


def lef_area(cell) -> float:
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", cell.built_lef.read_text(), re.M)
    if not m:
        raise CDCharError(f"{cell.built_lef}: no SIZE")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def pex_path(cell) -> Path:
    p = cell.build / "ext" / f"{cell.name}.pex.spice"
    if not p.exists():
        raise CDCharError(f"{p} is missing: run `python -m steadydelaycells.flow build {cell.name}` first")
    return p


def netlist_digest(cell) -> str:
    """sha256 (first 16 hex digits) of the extracted netlist the Liberty was made from; it is written
    into each file's comment, so a test can tell a stale Liberty without simulating."""
    import hashlib
    return hashlib.sha256(pex_path(cell).read_bytes()).hexdigest()[:16]


DIGEST_RE = re.compile(r"netlist sha256 ([0-9a-f]{16})")


def lib_digest(path) -> str | None:
    m = DIGEST_RE.search(Path(path).read_text())
    return m.group(1) if m else None


def lib_path(cell, corner_label: str) -> Path:
    return cell.folder / lib.cell_file_name(cell.name, corner_label)


# --------------------------------------------------------------------------- logic
def f_of(cell, vec: dict) -> int:
    return cdbench._f(cell, vec)


def vectors(cell) -> list:
    return [dict(zip(cell.inputs, b)) for b in itertools.product((0, 1), repeat=len(cell.inputs))]


def vname(v: dict) -> str:
    return "".join(str(v[k]) for k in v)


def check_monotone(cell):
    for v in vectors(cell):
        for p in cell.inputs:
            if v[p] == 0 and f_of(cell, v) == 1 and f_of(cell, {**v, p: 1}) == 0:
                raise CDCharError(f"{cell.name}: {cell.function} is not positive unate in {p} "
                                  f"(rising {p} turns f off at {vname(v)}); the CD model here does not cover it")


def events(cell) -> dict:
    """{pin: [side vector v (f(v) = 1, v[pin] = 1) such that pin falling makes f = 0]}."""
    out = {}
    for v in vectors(cell):
        if f_of(cell, v) != 1:
            continue
        for p in cell.inputs:
            if v[p] == 1 and f_of(cell, {**v, p: 0}) == 0:
                out.setdefault(p, []).append(v)
    return out


def cond(vec: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in vec.items())


# --------------------------------------------------------------------------- benches
@dataclass
class Bench:
    """One DUT instance for one run: waveforms of CLK and the inputs, a load, what to measure."""
    kind: str                 # cq / ct / dq / late / rise
    key: tuple
    vec: dict                 # input levels before any data edge
    sc: float                 # CLK slew (ns)
    load: float               # pF
    settle: float             # s, evaluation time after the last edge of the evaluation
    pin: str | None = None    # data pin with edges (dq / late / rise)
    sd: float | None = None   # its slew (ns)
    x: float | None = None    # its 50 % arrival after CLK's 50 % fall (s)
    full: bool = True         # False: stop at the end of the evaluation (constraint benches)
    # filled by timeline()
    t: dict = field(default_factory=dict)


class Ramps:
    def __init__(self, th):
        self.th = th

    def ramp(self, slew_ns, rising=True):
        d = "rise" if rising else "fall"
        frac = self.th[f"slew_upper_threshold_pct_{d}"] - self.th[f"slew_lower_threshold_pct_{d}"]
        return slew_ns * 1e-9 / self.th["slew_derate_from_library"] / frac


def timeline(b: Bench, R: Ramps):
    rc = R.ramp(b.sc)
    rd = R.ramp(b.sd) if b.sd is not None else 0.0
    x = b.x or 0.0
    t = {"rc": rc, "rd": rd}
    t["c50"] = T0 + rc / 2 + rd + max(0.0, -x)                 # CLK 50 % fall
    t["cfs"] = t["c50"] - rc / 2                                # CLK fall ramp start
    last = t["c50"] + rc / 2
    if b.pin:
        t["d50"] = t["c50"] + x                                 # pin 50 % (fall for dq/late, rise for rise)
        t["ds"] = t["d50"] - rd / 2
        last = max(last, t["ds"] + rd)
    t["r50"] = last + b.settle + rc / 2                         # CLK 50 % rise
    t["rs"] = t["r50"] - rc / 2                                 # CLK rise ramp start
    t["sample"] = t["rs"] - 10e-12                              # end of the evaluation
    if not b.full:
        t["stop"] = t["rs"]
    else:
        t["stop"] = t["r50"] + rc / 2 + b.settle
        if b.kind == "dq":                                      # the pin rises back in pre-discharge
            t["drs"] = t["r50"] + rc / 2 + 50e-12
            t["stop"] = max(t["stop"], t["drs"] + rd + 0.5e-9)
    b.t = t
    return t


def waves(b: Bench, vdd: float) -> dict:
    """{'CLK': [(t, v)], pin: [(t, v)]} six points each."""
    t = b.t
    out = {"CLK": _pwl(1, [(t["cfs"], t["rc"], 0), (t["rs"], t["rc"], 1)], vdd)}
    for p, lev in b.vec.items():
        if p == b.pin and b.kind in ("dq", "late"):
            edges = [(t["ds"], t["rd"], 0)]
            if b.kind == "dq":
                edges.append((t["drs"], t["rd"], 1))
            out[p] = _pwl(1, edges, vdd)
        elif p == b.pin and b.kind == "rise":
            out[p] = _pwl(0, [(t["ds"], t["rd"], 1)], vdd)
        else:
            out[p] = _pwl(lev, [], vdd)
    return out


def _pwl(level0, edges, vdd):
    pts, lev = [(0.0, level0 * vdd)], level0
    for ts, r, new in edges:
        pts += [(ts, lev * vdd), (ts + r, new * vdd)]
        lev = new
    k = 1
    while len(pts) < 6:
        pts.append((FAR * k, lev * vdd))
        k += 1
    return pts


# --------------------------------------------------------------------------- circuit
def dut_text(cell) -> tuple:
    """(netlist text of the extracted cell with an nx probe port, its subckt pins)."""
    sub, probes = cdbench.probe_subckt(pex_path(cell), cell)
    name = cell.name + "_p"
    return sub.text(name=name, extra_pins=["nx"]), sub.pins, name


def circuit_text(cell, pins, subname, c: spice.Corner, wl_n) -> str:
    L = [f"* {cell.name} CD characterisation, corner {c.label}, {POOL} instances",
         f'.include "models_{c.name}.spice"', '.include "dut.spice"', f".temp {c.temp:g}",
         f"Vsup sup 0 {c.vdd:g}"]
    save = []
    sig = [cell.clock, *cell.inputs]
    for k in range(POOL):
        L.append(f"Vs_{k} sup s_{k} 0")
        save.append(f"i(vs_{k})")
        for p in sig:
            q = p.lower()
            pts = " ".join(f"{tt:.6e} {v:g}" for tt, v in _pwl(1 if p == cell.clock else 0, [], c.vdd))
            L.append(f"Vn_{k}_{q} n_{k}_{q} 0 PWL({pts})")
            L.append(f"Vi_{k}_{q} n_{k}_{q} i_{k}_{q} 0")
            save += [f"v(n_{k}_{q})", f"i(vi_{k}_{q})"]
        nets = []
        for p in pins:
            u = p.upper()
            if u in ("VGND", "VNB"):
                nets.append("0")
            elif u in ("VPWR", "VPB"):
                nets.append(f"s_{k}")
            elif u == cell.output.upper():
                nets.append(f"o_{k}")
            else:
                nets.append(f"i_{k}_{p.lower()}")
        L.append(f"X{k} {' '.join(nets)} nx_{k} {subname}")
        L.append(f"Cl_{k} o_{k} 0 1e-15")
        save += [f"v(o_{k})", f"v(nx_{k})"]
    # The Vt probe is swept in a circuit of its own (vt_circuit_text) but stays here, idle: without it
    # the solver's matrix changes and the tables move in their 6th digit (measured on cd_buf_1, cd_and2_1),
    # so the committed Liberty would no longer regenerate byte-identical.
    wn, ln = wl_n
    L += [f"Vvtd vtd 0 {c.vdd:g}", f"Vvtg vtg 0 {cdbench.VT_SWEEP[0]:g}",
          f"Xvtn vtd vtg 0 0 sky130_fd_pr__nfet_01v8_lvt w={wn:g} l={ln:g}"]
    save += ["i(vvtd)", "v(vtg)"]
    # DC guess nx high: with CLK low and f = 0 the DC state nx = 1 (P1 on) is the one the evaluation
    # leaves; nx = 0 (P1 off, nx floating) is a second DC solution. With CLK high or f = 1 the DC state
    # is unique (nx held low), the guess does not matter there.
    L.append(".nodeset " + " ".join(f"v(nx_{k})={c.vdd:g}" for k in range(POOL)))
    L.append(".save " + " ".join(save))
    L.append(".end")
    return "\n".join(L) + "\n"


# --------------------------------------------------------------------------- measurement helpers
_cross = ch._cross
_integ = ch._integ


def _at(t, y, x):
    return float(np.interp(x, t, y))


class Runner:
    """Packs benches onto the instance pool, runs them and measures each."""

    def __init__(self, s: Session, cell, c: spice.Corner, workdir: Path, th):
        self.s, self.cell, self.c, self.wd, self.th = s, cell, c, workdir, th
        self.R = Ramps(th)
        self.runs = 0
        self.sig = [cell.clock, *cell.inputs]

    def run(self, benches) -> list:
        """Measurements (dicts) in the order of benches; unsettled benches are rerun with a doubled settle."""
        out = [None] * len(benches)
        todo = list(range(len(benches)))
        for attempt in range(MAX_RETRIES + 1):
            for b in (benches[i] for i in todo):
                timeline(b, self.R)
            order = sorted(todo, key=lambda i: (benches[i].t["stop"], i))
            again = []
            for n in range(0, len(order), POOL):
                pack = order[n:n + POOL]
                res = self._tran([benches[i] for i in pack])
                for i, r in zip(pack, res):
                    if r is None:
                        again.append(i)
                    else:
                        out[i] = r
            if not again:
                return out
            if attempt == MAX_RETRIES:
                b = benches[again[0]]
                raise CDCharError(f"{self.cell.name} {self.c.label}: {b.kind} {b.key} not settled after "
                                  f"{MAX_RETRIES} window doublings")
            for i in again:
                benches[i].settle *= 2
            todo = sorted(again)
        return out

    def _tran(self, pack) -> list:
        s, vdd = self.s, self.c.vdd
        for k in range(POOL):
            if k < len(pack):
                b = pack[k]
                w = waves(b, vdd)
                load = b.load
            else:
                w = {p: _pwl(1 if p == self.cell.clock else 0, [], vdd) for p in self.sig}
                load = 1e-3
            for p in self.sig:
                pts = " ".join(f"{tt:.6e} {v:g}" for tt, v in w[p])
                s.cmd(f"alter @vn_{k}_{p.lower()}[pwl] = [ {pts} ]")
            s.cmd(f"alter cl_{k} = {load * 1e-12:.6e}")
        tstop = max(b.t["stop"] for b in pack)
        self.runs += 1
        raw = f"cd_{self.c.name}_{self.runs}.raw"
        s.cmd(f"tran {TMAX:.3e} {tstop:.6e}")
        s.cmd(f"write {raw}")
        s.cmd("destroy all")
        d = read_raw(self.wd / raw)
        (self.wd / raw).unlink()
        return [self._measure(b, k, d) for k, b in enumerate(pack)]

    def leakage(self, states) -> list:
        """VDD x supply current (nW) of DC operating points; states: [{pin: 0/1}] over CLK and the inputs.

        Packs of POOL states share one `op`. A pack whose op has no DC solution (ngspice fell back to its
        "Transient op", Session.op) is split in halves, the freed instances parked in the pre-discharge
        state (CLK high, inputs low: nx held low, one DC solution), down to one state per op; a state
        that has no DC solution alone is an error. A pack that converges is solved exactly as before."""
        out = []
        self.leak_ops = []          # (states in the op, converged) of every op, for the log
        for n in range(0, len(states), POOL):
            out += self._leak_pack(states[n:n + POOL])
        return out

    def _leak_pack(self, pack) -> list:
        vdd = self.c.vdd
        for k in range(POOL):
            st = pack[k] if k < len(pack) else {self.cell.clock: 1}
            for p in self.sig:
                pts = " ".join(f"{tt:.6e} {v:g}" for tt, v in _pwl(st.get(p, 0), [], vdd))
                self.s.cmd(f"alter @vn_{k}_{p.lower()}[pwl] = [ {pts} ]")
        dc = self.s.op()
        self.leak_ops.append((len(pack), dc))
        if not dc:
            self.s.cmd("destroy all")
            if len(pack) == 1:
                raise CDCharError(f"{self.cell.name} {self.c.label}: DC state {cond(pack[0])}: no DC solution "
                                  "(ngspice fell back to a transient op)")
            h = (len(pack) + 1) // 2
            return self._leak_pack(pack[:h]) + self._leak_pack(pack[h:])
        out = []
        vals = self.s.values([f"i(vs_{k})" for k in range(len(pack))] + [f"v(nx_{k})" for k in range(len(pack))])
        for k, st in enumerate(pack):
            f = 1 if st[self.cell.clock] else f_of(self.cell, {p: st[p] for p in self.cell.inputs})
            nx = vals[f"v(nx_{k})"]
            if (f == 1 and nx > LOW_FRAC * vdd) or (f == 0 and nx < HIGH_FRAC * vdd):
                raise CDCharError(f"{self.cell.name} {self.c.label}: DC state {cond(st)} has nx = {nx:.3f} V")
            out.append(vdd * vals[f"i(vs_{k})"] * 1e9)
        self.s.cmd("destroy all")
        return out

    def _measure(self, b: Bench, k: int, d) -> dict | None:
        vdd, th, t = self.c.vdd, self.th, b.t
        tm = d["time"]
        x = d[f"v(o_{k})"]
        nx = d[f"v(nx_{k})"]
        isup = d[f"i(vs_{k})"]
        clk = d[f"v(n_{k}_{self.cell.clock.lower()})"]
        iclk = d[f"i(vi_{k}_{self.cell.clock.lower()})"]
        r = {}
        x_end, nx_end = _at(tm, x, t["sample"]), _at(tm, nx, t["sample"])
        f_end = f_of(self.cell, b.vec) if b.kind != "late" and b.kind != "dq" else 0
        if b.kind == "rise":
            f_end = 1
        r["ok"] = (x_end < LOW_FRAC * vdd and nx_end > HIGH_FRAC * vdd) if f_end == 0 else \
                  (x_end > HIGH_FRAC * vdd and nx_end < LOW_FRAC * vdd)
        r["x_min"] = float(np.min(x[(tm >= t["cfs"]) & (tm <= t["sample"])]))
        if not b.full:
            if b.kind == "late":
                din = d[f"v(n_{k}_{b.pin.lower()})"]
                ti = _cross(tm, din, vdd * th["input_threshold_pct_fall"], False, t["ds"] - 1e-12)
                to = _cross(tm, x, vdd * th["output_threshold_pct_fall"], False, t["cfs"])
                tc = _cross(tm, clk, vdd * th["input_threshold_pct_fall"], False, t["cfs"] - 1e-12)
                r["dq"] = None if ti is None or to is None or to > t["sample"] else to - ti
                r["cx"] = None if tc is None or to is None or to > t["sample"] else to - tc
            return r
        # a wrong evaluation (X stuck high, nx low: the window closed first) is an error, not a slow settle
        if f_end == 0 and x_end > HIGH_FRAC * vdd and nx_end < LOW_FRAC * vdd:
            raise CDCharError(f"{self.cell.name} {self.c.label}: {b.kind} {b.key} evaluated wrongly "
                              f"(X {x_end:.3f} V, nx {nx_end:.3f} V at the end of the evaluation)")
        # settled at the end of the evaluation and of the pre-discharge
        tgt = 0.0 if f_end == 0 else vdd
        if abs(x_end - tgt) > SETTLE_TOL * vdd or abs(_at(tm, x, t["stop"]) - vdd) > SETTLE_TOL * vdd:
            return None
        if not r["ok"]:
            raise CDCharError(f"{self.cell.name} {self.c.label}: {b.kind} {b.key} evaluated wrongly "
                              f"(X {x_end:.3f} V, nx {nx_end:.3f} V at the end of the evaluation)")
        lo, hi = (t["cfs"], t["rs"]), (t["rs"], t["stop"])
        r["e_fall"] = vdd * _integ(tm, isup, *lo) * 1e12          # pJ, evaluation half
        r["e_rise"] = vdd * _integ(tm, isup, *hi) * 1e12          # pJ, pre-discharge half
        r["q_clk_fall"] = abs(_integ(tm, iclk, *lo)) / vdd * 1e12
        r["q_clk_rise"] = abs(_integ(tm, iclk, *hi)) / vdd * 1e12
        half = 0.5 * b.load * 1e-12 * vdd ** 2 * 1e12
        ci, co = th["input_threshold_pct_fall"], th["output_threshold_pct_fall"]
        lf, uf = th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"]
        lr, ur = th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]
        der = th["slew_derate_from_library"]

        def edge(ref_t, rising, t_from):
            to = _cross(tm, x, vdd * th["output_threshold_pct_" + ("rise" if rising else "fall")], rising, t_from)
            a = _cross(tm, x, vdd * (lr if rising else lf), rising, t_from)
            z = _cross(tm, x, vdd * (ur if rising else uf), rising, t_from)
            if None in (to, a, z):
                raise CDCharError(f"{self.cell.name} {self.c.label}: {b.kind} {b.key}: X did not cross a threshold")
            return (to - ref_t) * 1e9, abs(z - a) * der * 1e9

        if b.kind == "cq":
            tcf = _cross(tm, clk, vdd * ci, False, t["cfs"] - 1e-12)
            tcr = _cross(tm, clk, vdd * th["input_threshold_pct_rise"], True, t["rs"] - 1e-12)
            r["cell_fall"], r["fall_transition"] = edge(tcf, False, t["cfs"])
            r["cell_rise"], r["rise_transition"] = edge(tcr, True, t["rs"])
            r["fall_power"] = r["e_fall"] - half
            r["rise_power"] = r["e_rise"] - half
        elif b.kind == "dq":
            din = d[f"v(n_{k}_{b.pin.lower()})"]
            idin = d[f"i(vi_{k}_{b.pin.lower()})"]
            tdf = _cross(tm, din, vdd * ci, False, t["ds"] - 1e-12)
            r["cell_fall"], r["fall_transition"] = edge(tdf, False, t["cfs"])
            r["q_fall"] = abs(_integ(tm, idin, t["ds"], t["rs"])) / vdd * 1e12
            r["q_rise"] = abs(_integ(tm, idin, t["drs"], t["stop"])) / vdd * 1e12
        elif b.kind == "ct":
            r["glitch_x"] = vdd - r["x_min"]
        return r


# --------------------------------------------------------------------------- one corner
def vt_circuit_text(c: spice.Corner, wl_n) -> str:
    """The Vt probe of circuit_text alone (same sources, device and names), for vt_n's DC sweep."""
    wn, ln = wl_n
    return "\n".join([f"* nfet_01v8_lvt Vt probe, corner {c.label}", f'.include "models_{c.name}.spice"',
                      f".temp {c.temp:g}", f"Vvtd vtd 0 {c.vdd:g}", f"Vvtg vtg 0 {cdbench.VT_SWEEP[0]:g}",
                      f"Xvtn vtd vtg 0 0 sky130_fd_pr__nfet_01v8_lvt w={wn:g} l={ln:g}",
                      ".save i(vvtd) v(vtg)", ".end"]) + "\n"


def vt_n(s: Session, workdir: Path, vdd: float, wl_n) -> float:
    lo, hi, st = cdbench.VT_SWEEP
    s.cmd(f"dc vvtg {lo:g} {hi:g} {st:g}")
    s.cmd("write vt.raw")
    s.cmd("destroy all")
    d = read_raw(workdir / "vt.raw")
    (workdir / "vt.raw").unlink()
    i = np.abs(d["i(vvtd)"])
    g = d["v(vtg)"]
    target = cdbench.VT_I0 * wl_n[0] / wl_n[1]
    j = int(np.nonzero(i >= target)[0][0])
    return float(g[j - 1] + (target - i[j - 1]) * (g[j] - g[j - 1]) / (i[j] - i[j - 1]))


def corner_model(run: Runner, cell, c: spice.Corner, loads, area, bound_x, log) -> lib.CellModel:
    vdd = c.vdd
    ev = events(cell)
    lm = loads[MID]
    con_load = loads[CON_LOAD_INDEX]
    S0 = lambda load: 1.0e-9 + 25e-9 * load   # noqa: E731  settle (s) per load (pF)

    # 1. screening: every vector (C-Q or contention), every D-Q event, at the mid slews and load
    vecs = vectors(cell)
    scr = [Bench("cq" if f_of(cell, v) == 0 else "ct", ("screen", vname(v)), v, SLEWS[MID], lm, 3e-9)
           for v in vecs]
    dqe = [(p, v) for p in cell.inputs for v in ev.get(p, [])]
    scr += [Bench("dq", ("screen", p, vname(v)), v, SLEWS[MID], lm, 3e-9, p, SLEWS[MID], DQ_ARRIVAL_PS * 1e-12)
            for p, v in dqe]
    res = run.run(scr)
    by = {b.key: r for b, r in zip(scr, res)}
    states = [{cell.clock: ck, **v} for ck in (1, 0) for v in vecs]
    leakage = [(cond(st), val) for st, val in zip(states, run.leakage(states))]
    f0 = [v for v in vecs if f_of(cell, v) == 0]
    f1 = [v for v in vecs if f_of(cell, v) == 1]
    v_cq = max(f0, key=lambda v: (by[("screen", vname(v))]["cell_fall"], -vecs.index(v)))
    v_ct = max(f1, key=lambda v: (by[("screen", vname(v))]["e_fall"] + by[("screen", vname(v))]["e_rise"],
                                  -vecs.index(v)))
    e_ct = {vname(v): by[("screen", vname(v))]["e_fall"] for v in f1}
    glitch = max(by[("screen", vname(v))]["glitch_x"] for v in f1)
    v_dq = {p: max(ev[p], key=lambda v: (by[("screen", p, vname(v))]["cell_fall"], -ev[p].index(v)))
            for p in cell.inputs}
    info = {"cq_vector": vname(v_cq), "ct_vector": vname(v_ct), "glitch_x_V": glitch,
            "leakage_ops": [f"{n} states {'DC' if dc else 'no DC solution, split'}" for n, dc in run.leak_ops],
            "dq_vector": {p: vname(v) for p, v in v_dq.items()},
            "screen_cq_ns": {vname(v): by[("screen", vname(v))]["cell_fall"] for v in f0},
            "screen_dq_ns": {f"{p}:{vname(v)}": by[("screen", p, vname(v))]["cell_fall"] for p, v in dqe}}

    # 2. constraint bisections. "late" (fall constraint): regime a when the pin falling DQ_ARRIVAL_PS after
    # CLK evaluates correctly: the latest x with a D-Q delay within LATE_PUSHOUT of the one at DQ_ARRIVAL_PS,
    # searched in [DQ_ARRIVAL_PS, LATE_HI_PS]; regime b otherwise (a slow pin against a short window, e.g.
    # 1.5 ns at ff): the pin must be mostly down before the window closes; the latest x in
    # [x_lo, DQ_ARRIVAL_PS] with a correct evaluation and a CLK-to-X time within LATE_PUSHOUT of the one
    # with the pin settled early (x_lo = -(ramp/2 + RISE_LO_PS): the pin's ramp ends before CLK's 50 %).
    # "rise" (rise constraint): the latest x in [x_lo, RISE_HI_PS] at which X keeps above VDD - bound_x.
    def bisect(points):
        """points: {key: (kind, pin, vec, sc, sd)}; returns {key: (x_pass s, resolution s or None, regime)}."""
        R = run.R
        x_lo = {k: -(R.ramp(sd) / 2 + RISE_LO_PS * 1e-12) for k, (_, _, _, _, sd) in points.items()}

        def mk(key, x):
            kind, p, v, sc, sd = points[key]
            vec = v if kind == "late" else {**v, p: 0}
            return Bench(kind, key, vec, sc, con_load, 1.5e-9, p, sd, x, full=False)

        def passes(key, r, regime, ref):
            if not r["ok"]:
                return False
            if points[key][0] == "rise":
                return r["x_min"] > vdd - bound_x
            if regime == "a":
                return r["dq"] is not None and r["dq"] <= LATE_PUSHOUT * ref
            return r["cx"] is not None and r["cx"] <= LATE_PUSHOUT * ref

        keys = sorted(points, key=repr)
        dqa = DQ_ARRIVAL_PS * 1e-12
        late = [k for k in keys if points[k][0] == "late"]
        rise = [k for k in keys if points[k][0] == "rise"]
        # step 0: late at DQ_ARRIVAL_PS and at x_lo, rise at x_lo; both at the top of their range
        bs = [mk(k, dqa) for k in late] + [mk(k, x_lo[k]) for k in keys] + \
             [mk(k, LATE_HI_PS * 1e-12) for k in late] + [mk(k, RISE_HI_PS * 1e-12) for k in rise]
        rs = dict(zip([("dqa", k) for k in late] + [("lo", k) for k in keys] + [("hi", k) for k in late + rise],
                      run.run(bs)))
        st = {}
        for k in keys:
            kind = points[k][0]
            if kind == "late" and rs[("dqa", k)]["ok"] and rs[("dqa", k)]["dq"] is not None:
                st[k] = {"regime": "a", "lo": dqa, "hi": LATE_HI_PS * 1e-12, "ref": rs[("dqa", k)]["dq"]}
            elif kind == "late":
                r0 = rs[("lo", k)]
                if not r0["ok"] or r0["cx"] is None:
                    raise CDCharError(f"{cell.name} {c.label}: fall constraint bench {k[:2]} {k[3:]} evaluates "
                                      f"wrongly even with the pin settled {-x_lo[k] * 1e12:.0f} ps before CLK")
                st[k] = {"regime": "b", "lo": x_lo[k], "hi": dqa, "ref": r0["cx"]}
            else:
                if not passes(k, rs[("lo", k)], None, None):
                    raise CDCharError(f"{cell.name} {c.label}: rise constraint bench {k[:2]} {k[3:]} fails with "
                                      f"the pin settled {-x_lo[k] * 1e12:.0f} ps before CLK")
                st[k] = {"regime": "", "lo": x_lo[k], "hi": RISE_HI_PS * 1e-12, "ref": None}
            if st[k]["regime"] != "b" and passes(k, rs[("hi", k)], st[k]["regime"], st[k]["ref"]):
                st[k]["lo"], st[k]["hi"] = st[k]["hi"], None       # passes at the range end: keep the end
        live = [k for k in keys if st[k]["hi"] is not None]
        for _ in range(N_BISECT):
            bs = [mk(k, (st[k]["lo"] + st[k]["hi"]) / 2) for k in live]
            for k, b, r in zip(live, bs, run.run(bs)):
                st[k]["lo" if passes(k, r, st[k]["regime"], st[k]["ref"]) else "hi"] = b.x
        return {k: (st[k]["lo"], None if st[k]["hi"] is None else st[k]["hi"] - st[k]["lo"], st[k]["regime"])
                for k in keys}

    # 2a. the worst event per pin for the constraints (bisected at the mid slews when a pin has several)
    v_con = {}
    multi = {p: ev[p] for p in cell.inputs if len(ev[p]) > 1}
    if multi:
        pts = {}
        for p, vs in multi.items():
            for v in vs:
                for kind in ("late", "rise"):
                    pts[(kind, p, vname(v))] = (kind, p, v, SLEWS[MID], SLEWS[MID])
        sb = bisect(pts)
        for p, vs in multi.items():
            for kind in ("late", "rise"):
                v_con[(kind, p)] = min(vs, key=lambda v: (sb[(kind, p, vname(v))][0], vs.index(v)))
        info["screen_constraint_ps"] = {":".join(k): v[0] * 1e12 for k, v in sorted(sb.items())}
    for p in cell.inputs:
        for kind in ("late", "rise"):
            v_con.setdefault((kind, p), ev[p][0])
    info["constraint_vector"] = {f"{k}:{p}": vname(v) for (k, p), v in sorted(v_con.items())}

    # 2b. constraint tables (CLK slew x pin slew), and the latest fall at the mid CLK slew for every D-Q
    # slew (the D-Q arrival of a slew in regime b)
    pts = {}
    for p in cell.inputs:
        for sc in CON_SLEWS:
            for sd in CON_SLEWS:
                pts[("late", p, sc, sd)] = ("late", p, v_con[("late", p)], sc, sd)
                pts[("rise", p, sc, sd)] = ("rise", p, v_con[("rise", p)], sc, sd)
        for sd in SLEWS:
            pts[("late", p, SLEWS[MID], sd)] = ("late", p, v_con[("late", p)], SLEWS[MID], sd)
    con = bisect(pts)
    info["constraint_resolution_ps"] = max((r for _, r, _ in con.values() if r is not None), default=0) * 1e12
    info["constraint_at_range_end"] = sorted(":".join(map(str, k)) for k, (_, r, _) in con.items() if r is None)
    info["regime_b"] = sorted(":".join(map(str, k)) for k, (_, _, g) in con.items() if g == "b")

    # 3. NLDM tables: C-Q (CLK slew x load), D-Q per pin (pin slew x load), contention CLK power
    def dq_arrival(p, sd):
        x, _, regime = con[("late", p, SLEWS[MID], sd)]
        return DQ_ARRIVAL_PS * 1e-12 if regime == "a" else x

    info["dq_arrival_ps"] = {f"{p}:{sd}": dq_arrival(p, sd) * 1e12 for p in cell.inputs for sd in SLEWS}
    tb = [Bench("cq", ("cq", i, j), v_cq, sc, l, S0(l)) for i, sc in enumerate(SLEWS) for j, l in enumerate(loads)]
    tb += [Bench("dq", ("dq", p, i, j), v_dq[p], SLEWS[MID], l, S0(l), p, sd, dq_arrival(p, sd))
           for p in cell.inputs for i, sd in enumerate(SLEWS) for j, l in enumerate(loads)]
    tb += [Bench("ct", ("ct", i), v_ct, sc, lm, 1.0e-9) for i, sc in enumerate(SLEWS)]
    res = run.run(tb)
    m = {b.key: r for b, r in zip(tb, res)}

    # ---- model
    def tab(idx1, fn):
        return lib.Table(idx1, loads, [[fn(i, j) for j in range(len(loads))] for i in range(len(idx1))])

    clk, out = cell.clock, cell.output
    arcs = [lib.Arc(out, clk, None, "rising_edge",
                    {"cell_rise": tab(SLEWS, lambda i, j: m[("cq", i, j)]["cell_rise"]),
                     "rise_transition": tab(SLEWS, lambda i, j: m[("cq", i, j)]["rise_transition"])}),
            lib.Arc(out, clk, None, "falling_edge",
                    {"cell_fall": tab(SLEWS, lambda i, j: m[("cq", i, j)]["cell_fall"]),
                     "fall_transition": tab(SLEWS, lambda i, j: m[("cq", i, j)]["fall_transition"])})]
    power = [lib.PowerArc(out, clk, {"rise_power": tab(SLEWS, lambda i, j: m[("cq", i, j)]["rise_power"]),
                                     "fall_power": tab(SLEWS, lambda i, j: m[("cq", i, j)]["fall_power"])})]
    half = lambda j: 0.5 * loads[j] * vdd ** 2   # noqa: E731  pJ
    pins = []
    for p in cell.inputs:
        ep = e_ct[vname(v_dq[p])]
        arcs.append(lib.Arc(out, p, "positive_unate", "combinational",
                            {"cell_fall": tab(SLEWS, lambda i, j: m[("dq", p, i, j)]["cell_fall"]),
                             "fall_transition": tab(SLEWS, lambda i, j: m[("dq", p, i, j)]["fall_transition"])}))
        power.append(lib.PowerArc(out, p, {"fall_power": tab(
            SLEWS, lambda i, j: m[("dq", p, i, j)]["e_fall"] - ep - half(j))}))
        ct = lambda kind: lib.Table(CON_SLEWS, CON_SLEWS, [[-con[(kind, p, sc, sd)][0] * 1e9   # noqa: E731
                                                             for sd in CON_SLEWS] for sc in CON_SLEWS])
        arcs.append(lib.Arc(p, clk, None, "setup_falling", {"rise_constraint": ct("rise"),
                                                            "fall_constraint": ct("late")}))
        qf = [m[("dq", p, i, j)]["q_fall"] for i in range(len(SLEWS)) for j in range(len(loads))]
        qr = [m[("dq", p, i, j)]["q_rise"] for i in range(len(SLEWS)) for j in range(len(loads))]
        rc, fc = float(np.median(qr)), float(np.median(qf))
        pins.append(lib.Pin(p, "input", capacitance=(rc + fc) / 2, rise_capacitance=rc, fall_capacitance=fc,
                            max_transition=max(SLEWS)))
    qf = [m[("cq", i, j)]["q_clk_fall"] for i in range(len(SLEWS)) for j in range(len(loads))]
    qr = [m[("cq", i, j)]["q_clk_rise"] for i in range(len(SLEWS)) for j in range(len(loads))]
    rc, fc = float(np.median(qr)), float(np.median(qf))
    pins.append(lib.Pin(clk, "input", capacitance=(rc + fc) / 2, rise_capacitance=rc, fall_capacitance=fc,
                        clock=True, max_transition=max(SLEWS)))
    fexpr = ch.sop(list(cell.inputs), {tuple(v[q] for q in cell.inputs) for v in f1})
    power.append(lib.PowerArc(clk, None, {
        "rise_power": lib.Table(SLEWS, (), [m[("ct", i)]["e_rise"] for i in range(len(SLEWS))]),
        "fall_power": lib.Table(SLEWS, (), [m[("ct", i)]["e_fall"] for i in range(len(SLEWS))])}, fexpr))
    xfun = ch.sop([clk, *cell.inputs], {tuple(v) for v in itertools.product((0, 1), repeat=len(cell.inputs) + 1)
                                        if v[0] == 1 or f_of(cell, dict(zip(cell.inputs, v[1:]))) == 1})
    pins.append(lib.Pin(out, "output", function=xfun, max_capacitance=max(loads)))
    model = lib.CellModel(cell.name, area, pins, arcs, power, leakage)
    model.comments = comment_lines(cell, c, info, loads, bound_x)
    info.update(mid_values(cell, m, con, loads))
    log[c.label] = info
    return model


def mid_values(cell, m, con, loads) -> dict:
    """Numbers at the mid slew and load (for the report)."""
    i = j = MID
    k = SLEWS[MID]
    return {"cq_fall_ns": m[("cq", i, j)]["cell_fall"], "cq_rise_ns": m[("cq", i, j)]["cell_rise"],
            "x_fall_transition_ns": m[("cq", i, j)]["fall_transition"],
            "dq_ns": {p: m[("dq", p, i, j)]["cell_fall"] for p in cell.inputs},
            "setup_rise_ns": {p: -con[("rise", p, k, k)][0] * 1e9 for p in cell.inputs},
            "setup_fall_ns": {p: -con[("late", p, k, k)][0] * 1e9 for p in cell.inputs},
            "mid_slew_ns": SLEWS[MID], "mid_load_pF": loads[MID]}


def comment_lines(cell, c, info, loads, bound_x) -> list:
    dq = ", ".join(f"{p}: side {v}" for p, v in sorted(info["dq_vector"].items()))
    con = ", ".join(f"{k} {v}" for k, v in sorted(info["constraint_vector"].items()))
    order = "".join(cell.inputs)
    slow = sorted({float(k.split(":")[3]) for k in info["regime_b"] if k.split(":")[2] == str(SLEWS[MID])})
    L = [
        f"{cell.name} at {c.label}: generated by steadydelaycells.char.cd from the Magic-extracted netlist with C",
        f"(build/cells/{cell.name}/ext/{cell.name}.pex.spice, netlist sha256 {netlist_digest(cell)}), one ngspice",
        "process for all corners.",
        f"CLK high: pre-discharge, X = 1. CLK low: evaluation, X = {cell.function}.",
        "CLK->X rising_edge: X rises when CLK rises; falling_edge: C-Q, inputs settled with f = 0 before CLK",
        f"falls, vector {order}={info['cq_vector']} (largest C-Q of the f = 0 vectors at slew {SLEWS[MID]} ns, "
        f"load {loads[MID]} pF).",
        f"data->X (D-Q, positive_unate, fall only): CLK falls first ({SLEWS[MID]} ns slew) with f = 1, the pin",
        f"falls with its 50 % point {DQ_ARRIVAL_PS:g} ps after CLK's 50 % and X falls; delay pin 50 % to X 50 %;",
        f"worst side vector at the mid slew and load: {dq}."]
    if slow:
        L += [f"At pin slews {', '.join(f'{x:g}' for x in slow)} ns a pin falling {DQ_ARRIVAL_PS:g} ps after CLK "
              "evaluates wrongly (the",
              "window closes first): those D-Q rows are measured with the pin at its latest arrival of the",
              "fall_constraint (regime b below), so D-Q plus that arrival gives the X fall at the limit."]
    L += [
        "setup_falling (related CLK, index CLK slew x pin slew): rise_constraint = -(latest 50 % arrival of",
        f"the pin rising, f 0 -> 1, relative to CLK's 50 % fall at which X never dips below VDD - {bound_x:.3f} V",
        "(Vt_n/2, the datasheet's glitch bound) and the evaluation ends correct); fall_constraint =",
        "-(latest 50 % arrival of the pin falling relative to CLK's 50 % fall at which the evaluation is",
        f"correct and (a) the D-Q delay is within {LATE_PUSHOUT:g} x the one at {DQ_ARRIVAL_PS:g} ps, or (b) where "
        f"{DQ_ARRIVAL_PS:g} ps fails,",
        f"the CLK-to-X time is within {LATE_PUSHOUT:g} x the one with the pin settled early). Bisection, "
        f"{N_BISECT} steps, pass side,",
        f"load {loads[CON_LOAD_INDEX]} pF; side vectors {con}.",
        "Power (pJ): supply energy of the half period minus C V^2/2; data->X fall_power excludes the",
        f"energy of the same evaluation with f = 1; CLK hidden power: f = 1 vector {order}={info['ct_vector']}.",
    ]
    return L


# --------------------------------------------------------------------------- cells
def _cd_cell(cell, corners, workdir: Path, th) -> tuple:
    check_monotone(cell)
    ev = events(cell)
    missing = [p for p in cell.inputs if p not in ev]
    if missing:
        raise CDCharError(f"{cell.name}: inputs {missing} never make X fall")
    text, pins, subname = dut_text(cell)
    (workdir / "dut.spice").write_text(text)
    hand = cdbench.Subckt.read(cell.cdl.read_text(), cell.name)
    wl_n = cdbench._wl(hand, cell, True)
    loads = loads_of(cell)
    area = lef_area(cell)
    models, log, runs = {}, {}, 0
    with Session(workdir) as s:
        for ci, cname in enumerate(corners):
            c = spice.corner(cname)
            t0 = time.monotonic()
            spice.write_wrapper(c.name, workdir)
            ckt = workdir / f"ckt_{c.name}.cir"
            ckt.write_text(circuit_text(cell, pins, subname, c, wl_n))
            if ci:
                s.cmd("remcirc")
            # Vt first, in a circuit of its own: swept in the main circuit, every DC point also solved
            # all POOL benches (cd_g4_2 at ff: 7 min against under a second, same Vt to 7 digits)
            vtc = workdir / f"vt_{c.name}.cir"
            vtc.write_text(vt_circuit_text(c, wl_n))
            s.cmd(f"source {vtc.name}")
            s.cmd("option noinit")
            s.cmd(f"option {SIM_OPTIONS}")
            vt = vt_n(s, workdir, c.vdd, wl_n)
            s.cmd("remcirc")
            s.cmd(f"source {ckt.name}")
            s.cmd("option noinit")
            s.cmd(f"option {SIM_OPTIONS}")
            bound_x = cdbench.glitch_bounds(vt)["x"]
            run = Runner(s, cell, c, workdir, th)
            models[c.label] = corner_model(run, cell, c, loads, area, bound_x, log)
            log[c.label].update({"vt_n_V": vt, "bound_x_V": bound_x, "trans": run.runs,
                                 "seconds": time.monotonic() - t0})
            runs += run.runs
    return models, log


def _tb_cell(cell, corners, workdir: Path, th) -> tuple:
    loads = loads_of(cell)
    t0 = time.monotonic()
    r = ch.characterise(pex_path(cell), cell.name, workdir, corners=corners, grid=ch.default_grid(SLEWS, loads),
                        inputs=[cell.clock], outputs=[cell.output], thresholds=th, area=lef_area(cell))
    for label, mdl in r.cells.items():
        a = [x for x in mdl.arcs if x.pin == cell.output][0]
        mdl.comments = [
            f"{cell.name} at {label}: generated by steadydelaycells.char.cd (static characteriser char/characterise.py)",
            f"from the Magic-extracted netlist with C (build/cells/{cell.name}/ext/{cell.name}.pex.spice,",
            f"netlist sha256 {netlist_digest(cell)}).",
            f"CLK -> {cell.output}: the CD cells' timing block as a delay cell, {a.timing_sense}."]
    log = {label: {"seconds": r.runtime_s / len(corners), "trans": r.runs // len(corners),
                   "mid_ns": {k: r.raw[label][(cell.output, cell.clock)][k][(SLEWS[MID], loads[MID])]
                              for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
           for label in r.cells}
    return r.cells, log


def characterise_cell(cell, corners=CORNERS, workdir=None, out_dir=None) -> dict:
    """Characterise one CD, timing-block or dual-rail domino (char/dr.py) cell; write cells/<function>/<cell>__<corner>.lib.

    Returns {corner label: path}. Runs one ngspice process (all corners in it); writes
    scratch files only into workdir (default build/cells/<cell>/liberty) and a summary.json there.
    out_dir: write the Liberty files there instead of the cell's folder (tests).
    """
    if isinstance(cell, str):
        cell = catalog.get(cell)
    workdir = Path(workdir) if workdir else cell.build / "liberty"
    workdir.mkdir(parents=True, exist_ok=True)
    th = libread.thresholds()
    t0 = time.monotonic()
    digest = netlist_digest(cell)
    if cell.family == "tb":
        models, log = _tb_cell(cell, list(corners), workdir, th)
    elif cell.family == "cd":
        models, log = _cd_cell(cell, list(corners), workdir, th)
    elif cell.family == "dr":      # dual-rail domino: its model is in char/dr.py
        from . import dr
        models, log = dr.characterise(cell, list(corners), workdir, th)
    else:
        raise CDCharError(f"{cell.name}: family {cell.family!r} has no Liberty model here")
    if netlist_digest(cell) != digest:
        raise CDCharError(f"{pex_path(cell)} changed while {cell.name} was characterised; run again")
    paths = {}
    for cname in corners:
        c = spice.corner(cname)
        dest = Path(out_dir) / lib.cell_file_name(cell.name, c.label) if out_dir else lib_path(cell, c.label)
        paths[c.label] = lib.write(dest, f"{cell.name}__{c.label}", ch.lib_corner(c),
                                   [models[c.label]], th)
    summary = {"cell": cell.name, "seconds": time.monotonic() - t0, "corners": log,
               "files": {k: v.name for k, v in paths.items()}}
    (workdir / "summary.json").write_text(json.dumps(summary, indent=1, sort_keys=True, default=str) + "\n")
    return paths


# --------------------------------------------------------------------------- merged library
def merge(cells, corner, out_dir=None) -> Path:
    """Merge the committed per-cell Liberty files of `cells` at `corner` (name or label) into
    build/liberty/steadydelaycells_<corner label>.lib; returns its path."""
    label = spice.corner(corner).label if corner in spice.CORNERS else corner
    texts = []
    for cell in cells:
        if isinstance(cell, str):
            cell = catalog.get(cell)
        p = lib_path(cell, label)
        if not p.exists():
            raise CDCharError(f"{p} is missing: characterise {cell.name} first (characterise_cell)")
        texts.append(p.read_text())
    out = Path(out_dir) if out_dir else BUILD / "liberty"
    path = out / f"steadydelaycells_{label}.lib"
    return lib.write_text(path, lib.merge_texts(f"steadydelaycells_{label}", texts))


def built_ok(cell) -> bool:
    """The cell's build (results.json) passed every step."""
    p = cell.build / "results.json"
    if not p.exists():
        return False
    r = json.loads(p.read_text())
    return bool(r) and all(v.get("ok") for v in r.values())


def _one_corner(job):
    """One (cell, corner) in a process of its own, in its own scratch folder (parallel runs)."""
    name, corner = job
    cell = catalog.get(name)
    t = time.monotonic()
    paths = characterise_cell(cell, (corner,), workdir=cell.build / "liberty" / corner)
    return name, corner, paths, time.monotonic() - t


def main(argv=None):
    """python -m steadydelaycells.char.cd [--corners=tt,ss,ff] [--jobs N] CELL ...
    With --jobs N > 1 every (cell, corner) runs in a process of its own, N at a time."""
    import argparse
    from concurrent.futures import ProcessPoolExecutor, as_completed
    ap = argparse.ArgumentParser(prog="python -m steadydelaycells.char.cd")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    corners = tuple(a.corners.split(","))
    for cn in corners:
        spice.corner(cn)                   # an unknown corner stops here, before any work
    cells = catalog.select(a.cells)
    if a.jobs > 1:
        jobs = [(c.name, cn) for c in cells for cn in corners]
        with ProcessPoolExecutor(a.jobs) as ex:
            for f in as_completed([ex.submit(_one_corner, j) for j in jobs]):
                name, cn, paths, dt = f.result()
                print(f"{name} {cn}: {' '.join(str(p) for p in paths.values())} ({dt:.0f} s)", flush=True)
    else:
        for cell in cells:
            t = time.monotonic()
            paths = characterise_cell(cell, corners)
            print(f"{cell.name}: {' '.join(str(p) for p in paths.values())} ({time.monotonic() - t:.0f} s)", flush=True)
    every = catalog.all_cells().values()
    for cn in corners:
        print(merge([c for c in every if lib_path(c, spice.corner(cn).label).exists()], cn))


if __name__ == "__main__":
    main()
