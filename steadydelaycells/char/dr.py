"""Liberty for the dual-rail domino cells (family "dr"): the model and its benches.

    characterise(cell, corners, workdir, th) -> ({corner label: lib.CellModel}, log)

Called by char/cd.py's `characterise_cell` (the one entry point, `python -m steadydelaycells.char.cd
dr_and2_1`), which writes cells/<function>/<cell>__<corner>.lib with views/liberty.py and merges them.
Everything runs on the Magic-extracted netlist with C (build/cells/<cell>/ext/<cell>.pex.spice), one
interactive ngspice process per cell (char/session.py), one circuit `source`d per corner (FET-only model
wrapper loaded once per corner), POOL instances of the cell, benches packed onto them; the same
SIM_OPTIONS and TMAX as the CD characteriser.

Clocking and encoding (the cells' datasheet): CLK low = precharge, both output rails low (the spacer);
CLK high = evaluation: the input rails go from the spacer to a valid code (one rail of each logical
input rises and stays up until CLK falls), exactly one output rail rises and holds until CLK falls.
Every pull-down is footed, so inputs may be valid before CLK rises (they are then "settled").

The model for OpenSTA, per output rail o (Y_T, Y_F; pull-down expression e_o over the input rails):

* CLK (clock : true) -> o, `rising_edge` (cell_rise, rise_transition): evaluation with the inputs
  settled: a valid code with e_o = 1 set before CLK rises, o rises after CLK rises. And `falling_edge`
  (cell_fall, fall_transition): precharge, o falls after CLK falls. Both from the same bench (the
  code with the largest CLK->o rise at the mid slew and load). Index: CLK slew x o load.
* input rail p -> o, combinational, positive_unate, cell_rise/rise_transition only: CLK rises first
  (mid slew) with the other inputs' rails of a valid code up and p low (e_o = 0), then p rises with its
  50 % point DATA_AFTER_PS after CLK's 50 % (past CLK's ramp: the foot is on), o rises; delay p 50 % to
  o 50 %. An arc exists where p rising makes e_o go 0 -> 1 for some code; the side code is the one with
  the largest delay at the mid slew and load. A falling input rail never moves o (the pull-downs are
  nMOS only, the keeper holds the evaluated node), so the arcs have no fall tables. Index: p slew x o load.
* setup_falling on each input rail, related CLK, rise_constraint only (index: CLK slew x pin slew): the
  latest 50 % arrival of p rising, relative to CLK's 50 % fall, at which o still reaches HIGH_FRAC VDD
  before CLK's 50 % fall (a valid rail for the next stage before the precharge); rise_constraint =
  -(that arrival), bisection N_BISECT steps, pass side, load loads[CON_LOAD_INDEX], using p's arc with
  the largest mid-slew delay. Inputs return to the spacer after CLK falls (no falling check: a rail
  that falls after o has evaluated changes nothing).
* Power (hs convention, pJ; supply energy of the half period minus C_load VDD^2 / 2): CLK -> o
  rise_power (evaluation half, o rises) and fall_power (precharge half, o falls); p -> o rise_power:
  the evaluation half of the data bench minus the same half with every input at the spacer (so CLK's
  own share is not counted twice); CLK hidden power with the spacer (no rail moves), 1-D in CLK slew.
* Pin capacitance: charge of the pin's current over its edges / VDD, median over the table runs.
  Leakage per state: CLK low and high, each with the spacer and with every valid code (VDD x supply
  current at the DC operating point; the state's rails are checked; only a true DC solution is used,
  see Runner.leakage).
"""
import itertools
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..sim import domino, functional, spice
from ..views import liberty as lib
from . import characterise as ch
from .session import Session, read_raw

SLEWS = ch.DEFAULT_SLEWS
CON_SLEWS = (0.01, 0.1317, 1.5)
MID = 3
CON_LOAD_INDEX = 2
DATA_AFTER_PS = 200.0          # data arc: pin 50 % this long after CLK 50 % rise (mid CLK ramp ends 110 ps after)
SU_LO_PS = 500.0               # setup bisection range: pin 50 % from -(CLK ramp/2 + pin ramp/2 + SU_LO_PS) to 0
                               # relative to CLK's 50 % fall (the pin settled SU_LO_PS before CLK starts falling)
N_BISECT = 6
HIGH_FRAC, LOW_FRAC = functional.HIGH_FRAC, functional.LOW_FRAC
SETTLE_TOL = 0.01
POOL = 24
T0 = 0.1e-9
MAX_RETRIES = 3
TMAX = ch.TMAX
SIM_OPTIONS = ch.SIM_OPTIONS
FAR = 1e-6
OTHER_LOAD = 1e-3              # pF on the rail a bench does not measure


class DRCharError(RuntimeError):
    pass


# --------------------------------------------------------------------------- logic
def expr_of(cell) -> dict:
    return dict(zip(cell.outs, cell.functions))


def ev(expr: str, rails: dict) -> int:
    return int(eval(expr.replace("!", "~"), {"__builtins__": {}}, dict(rails))) & 1


def codes(cell) -> list:
    """(label, {rail pin: 0/1}) of every valid code, binary order over the logical inputs."""
    names = domino.logic_inputs(cell)
    out = []
    for bits in itertools.product((0, 1), repeat=len(names)):
        r = {p: 0 for p in cell.inputs}
        for n, b in zip(names, bits):
            r[domino.rail(n, b)] = 1
        out.append(("".join(map(str, bits)), r))
    return out


def spacer(cell) -> dict:
    return {p: 0 for p in cell.inputs}


def arcs(cell) -> dict:
    """{(pin, out): [(code label, side rails with pin low)]}: pin rising makes e_out go 0 -> 1."""
    ex = expr_of(cell)
    out = {}
    for label, r in codes(cell):
        for p in cell.inputs:
            if not r[p]:
                continue
            side = {**r, p: 0}
            for o, e in ex.items():
                if ev(e, r) == 1 and ev(e, side) == 0:
                    out.setdefault((p, o), []).append((label, side))
    return out


def cond(vec: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in vec.items())


# --------------------------------------------------------------------------- benches
@dataclass
class Bench:
    kind: str                  # clk / data / spc / su
    key: tuple
    vec: dict                  # rail levels (data/su: the pin starts low)
    out: str | None            # the measured rail
    sc: float                  # CLK slew ns
    load: float                # pF on `out`
    settle: float              # s after the last evaluation edge
    pin: str | None = None
    sd: float | None = None
    x: float | None = None     # data: pin 50 % after CLK 50 % rise; su: pin 50 % relative to CLK 50 % fall
    t: dict = field(default_factory=dict)


def _ramp(th, slew_ns):
    frac = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
    return slew_ns * 1e-9 / th["slew_derate_from_library"] / frac


def timeline(b: Bench, th):
    rc = _ramp(th, b.sc)
    rd = _ramp(th, b.sd) if b.sd is not None else 0.0
    t = {"rc": rc, "rd": rd}
    early = max(0.0, rd / 2 - b.x) if b.kind == "data" else 0.0  # a slow pin starts before CLK's 50 %
    t["c50"] = T0 + max(rc / 2, early)                          # CLK 50 % rise
    t["crs"] = t["c50"] - rc / 2
    last = t["c50"] + rc / 2
    if b.kind == "data":
        t["d50"] = t["c50"] + b.x
        t["ds"] = t["d50"] - rd / 2
        last = max(last, t["ds"] + rd)
    if b.kind == "su":
        t["f50"] = last + rd + SU_LO_PS * 1e-12 + rc            # the lowest arrival ends SU_LO_PS before CLK's fall
        t["d50"] = t["f50"] + b.x
        t["ds"] = t["d50"] - rd / 2
    else:
        t["f50"] = last + b.settle + rc / 2                     # CLK 50 % fall
    t["fs"] = t["f50"] - rc / 2
    t["sample"] = t["fs"] - 10e-12
    t["stop"] = t["f50"] + rc / 2 + b.settle
    if b.kind == "data":                                        # the pin returns to the spacer in precharge
        t["drs"] = t["f50"] + rc / 2 + 50e-12
        t["stop"] = max(t["stop"], t["drs"] + rd + 0.5e-9)
    if b.kind == "su":
        t["stop"] = t["f50"] + rc / 2 + 20e-12
    b.t = t
    return t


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


def waves(b: Bench, vdd, clock) -> dict:
    t = b.t
    out = {clock: _pwl(0, [(t["crs"], t["rc"], 1), (t["fs"], t["rc"], 0)], vdd)}
    for p, lev in b.vec.items():
        if p == b.pin and b.kind == "data":
            out[p] = _pwl(0, [(t["ds"], t["rd"], 1), (t["drs"], t["rd"], 0)], vdd)
        elif p == b.pin and b.kind == "su":
            out[p] = _pwl(0, [(t["ds"], t["rd"], 1)], vdd)
        else:
            out[p] = _pwl(lev, [], vdd)
    return out


def circuit_text(cell, pins, c: spice.Corner) -> str:
    L = [f"* {cell.name} dual-rail domino characterisation, corner {c.label}, {POOL} instances",
         f'.include "models_{c.name}.spice"', '.include "dut.spice"', f".temp {c.temp:g}",
         f"Vsup sup 0 {c.vdd:g}"]
    save = []
    sig = [cell.clock, *cell.inputs]
    for k in range(POOL):
        L.append(f"Vs_{k} sup s_{k} 0")
        save.append(f"i(vs_{k})")
        for p in sig:
            q = p.lower()
            pts = " ".join(f"{tt:.6e} {v:g}" for tt, v in _pwl(0, [], c.vdd))
            L.append(f"Vn_{k}_{q} n_{k}_{q} 0 PWL({pts})")
            L.append(f"Vi_{k}_{q} n_{k}_{q} i_{k}_{q} 0")
            save += [f"v(n_{k}_{q})", f"i(vi_{k}_{q})"]
        nets = []
        for p in pins:
            u = p.upper()
            if u in ("VGND", "VNB") or u in functional.SUBSTRATE:
                nets.append("0")
            elif u in ("VPWR", "VPB"):
                nets.append(f"s_{k}")
            elif u in (o.upper() for o in cell.outs):
                nets.append(f"o_{k}_{u.lower()}")
            else:
                nets.append(f"i_{k}_{p.lower()}")
        L.append(f"X{k} {' '.join(nets)} {cell.name}")
        for o in cell.outs:
            L.append(f"Cl_{k}_{o.lower()} o_{k}_{o.lower()} 0 1e-15")
            save.append(f"v(o_{k}_{o.lower()})")
    L.append(".save " + " ".join(save))
    L.append(".end")
    return "\n".join(L) + "\n"


_cross = ch._cross
_integ = ch._integ


def _at(t, y, x):
    return float(np.interp(x, t, y))


class Runner:
    def __init__(self, s: Session, cell, c: spice.Corner, workdir: Path, th):
        self.s, self.cell, self.c, self.wd, self.th = s, cell, c, workdir, th
        self.runs = 0
        self.sig = [cell.clock, *cell.inputs]
        self.ex = expr_of(cell)

    def run(self, benches) -> list:
        out = [None] * len(benches)
        todo = list(range(len(benches)))
        for attempt in range(MAX_RETRIES + 1):
            for i in todo:
                timeline(benches[i], self.th)
            order = sorted(todo, key=lambda i: (benches[i].t["stop"], i))
            again = []
            for n in range(0, len(order), POOL):
                pack = order[n:n + POOL]
                for i, r in zip(pack, self._tran([benches[i] for i in pack])):
                    if r is None:
                        again.append(i)
                    else:
                        out[i] = r
            if not again:
                return out
            if attempt == MAX_RETRIES:
                b = benches[again[0]]
                raise DRCharError(f"{self.cell.name} {self.c.label}: {b.kind} {b.key} not settled")
            for i in again:
                benches[i].settle *= 2
            todo = sorted(again)
        return out

    def _set(self, k, w, loads):
        for p in self.sig:
            pts = " ".join(f"{tt:.6e} {v:g}" for tt, v in w[p])
            self.s.cmd(f"alter @vn_{k}_{p.lower()}[pwl] = [ {pts} ]")
        for o in self.cell.outs:
            self.s.cmd(f"alter cl_{k}_{o.lower()} = {loads.get(o, OTHER_LOAD) * 1e-12:.6e}")

    def _tran(self, pack) -> list:
        vdd = self.c.vdd
        for k in range(POOL):
            if k < len(pack):
                b = pack[k]
                self._set(k, waves(b, vdd, self.cell.clock), {b.out: b.load} if b.out else {})
            else:
                self._set(k, {p: _pwl(0, [], vdd) for p in self.sig}, {})
        tstop = max(b.t["stop"] for b in pack)
        self.runs += 1
        raw = f"dr_{self.c.name}_{self.runs}.raw"
        self.s.cmd(f"tran {TMAX:.3e} {tstop:.6e}")
        self.s.cmd(f"write {raw}")
        self.s.cmd("destroy all")
        d = read_raw(self.wd / raw)
        (self.wd / raw).unlink()
        return [self._measure(b, k, d) for k, b in enumerate(pack)]

    def leakage(self, states) -> list:
        """[nW] of DC operating points; states: [{pin: 0/1}] over CLK and the input rails. Packs of POOL
        states share one `op`; a pack whose op has no DC solution (ngspice's "Transient op" fallback,
        Session.op) is split in halves, the freed instances parked in the precharge with the spacer
        (one DC solution), down to one state per op; a state with no DC solution alone is an error."""
        out = []
        self.leak_ops = []
        for n in range(0, len(states), POOL):
            out += self._leak_pack(states[n:n + POOL])
        return out

    def _leak_pack(self, pack) -> list:
        vdd = self.c.vdd
        for k in range(POOL):
            st = pack[k] if k < len(pack) else {}
            self._set(k, {p: _pwl(st.get(p, 0), [], vdd) for p in self.sig}, {})
        dc = self.s.op()
        self.leak_ops.append((len(pack), dc))
        if not dc:
            self.s.cmd("destroy all")
            if len(pack) == 1:
                raise DRCharError(f"{self.cell.name} {self.c.label}: DC state {cond(pack[0])}: no DC solution "
                                  "(ngspice fell back to a transient op)")
            h = (len(pack) + 1) // 2
            return self._leak_pack(pack[:h]) + self._leak_pack(pack[h:])
        out = []
        names = [f"i(vs_{k})" for k in range(len(pack))] + \
                [f"v(o_{k}_{o.lower()})" for k in range(len(pack)) for o in self.cell.outs]
        vals = self.s.values(names)
        for k, st in enumerate(pack):
            rails = {o: vals[f"v(o_{k}_{o.lower()})"] for o in self.cell.outs}
            for o, v in rails.items():
                want = st[self.cell.clock] and ev(self.ex[o], {p: st[p] for p in self.cell.inputs})
                if (v > HIGH_FRAC * vdd) != bool(want) or LOW_FRAC * vdd <= v <= HIGH_FRAC * vdd:
                    raise DRCharError(f"{self.cell.name} {self.c.label}: DC state {cond(st)} has {o} = {v:.3f} V")
            out.append(vdd * vals[f"i(vs_{k})"] * 1e9)
        self.s.cmd("destroy all")
        return out

    def _measure(self, b: Bench, k: int, d) -> dict | None:
        vdd, th, t = self.c.vdd, self.th, b.t
        tm = d["time"]
        clk = d[f"v(n_{k}_{self.cell.clock.lower()})"]
        isup = d[f"i(vs_{k})"]
        r = {}
        if b.kind == "su":
            y = d[f"v(o_{k}_{b.out.lower()})"]
            tv = _cross(tm, y, HIGH_FRAC * vdd, True, t["crs"])
            r["ok"] = tv is not None and tv <= t["f50"]
            return r
        # every rail: the evaluated one ends high, the others low; all low (settled) at the end
        want = {o: ev(e, {**b.vec, **({b.pin: 1} if b.kind == "data" else {})}) for o, e in self.ex.items()}
        for o in self.cell.outs:
            y = d[f"v(o_{k}_{o.lower()})"]
            end = _at(tm, y, t["sample"])
            if want[o] and end < LOW_FRAC * vdd or not want[o] and end > LOW_FRAC * vdd:
                raise DRCharError(f"{self.cell.name} {self.c.label}: {b.kind} {b.key}: {o} = {end:.3f} V at the end "
                                  f"of the evaluation, want {want[o]}")
            if want[o] and end < (1 - SETTLE_TOL) * vdd:
                return None
            if abs(_at(tm, y, t["stop"])) > SETTLE_TOL * vdd:
                return None
        iclk = d[f"i(vi_{k}_{self.cell.clock.lower()})"]
        ev_h, pre_h = (t["crs"], t["fs"]), (t["fs"], t["stop"])
        r["e_eval"] = vdd * _integ(tm, isup, *ev_h) * 1e12          # pJ
        r["e_pre"] = vdd * _integ(tm, isup, *pre_h) * 1e12
        r["q_clk_rise"] = abs(_integ(tm, iclk, *ev_h)) / vdd * 1e12
        r["q_clk_fall"] = abs(_integ(tm, iclk, *pre_h)) / vdd * 1e12
        if b.kind == "spc":
            return r
        y = d[f"v(o_{k}_{b.out.lower()})"]
        half = 0.5 * b.load * 1e-12 * vdd ** 2 * 1e12
        der = th["slew_derate_from_library"]

        def edge(ref_t, rising, t_from):
            dd = "rise" if rising else "fall"
            to = _cross(tm, y, vdd * th[f"output_threshold_pct_{dd}"], rising, t_from)
            a = _cross(tm, y, vdd * th[f"slew_lower_threshold_pct_{dd}"], rising, t_from)
            z = _cross(tm, y, vdd * th[f"slew_upper_threshold_pct_{dd}"], rising, t_from)
            if None in (to, a, z, ref_t):
                raise DRCharError(f"{self.cell.name} {self.c.label}: {b.kind} {b.key}: {b.out} did not cross a threshold")
            return (to - ref_t) * 1e9, abs(z - a) * der * 1e9

        tcr = _cross(tm, clk, vdd * th["input_threshold_pct_rise"], True, t["crs"] - 1e-12)
        tcf = _cross(tm, clk, vdd * th["input_threshold_pct_fall"], False, t["fs"] - 1e-12)
        if b.kind == "clk":
            r["cell_rise"], r["rise_transition"] = edge(tcr, True, t["crs"])
            r["cell_fall"], r["fall_transition"] = edge(tcf, False, t["fs"])
            r["rise_power"] = r["e_eval"] - half
            r["fall_power"] = r["e_pre"] - half
        elif b.kind == "data":
            din = d[f"v(n_{k}_{b.pin.lower()})"]
            idin = d[f"i(vi_{k}_{b.pin.lower()})"]
            if _at(tm, y, t["ds"]) > LOW_FRAC * vdd:
                raise DRCharError(f"{self.cell.name} {self.c.label}: {b.key}: {b.out} rose before the pin")
            tdr = _cross(tm, din, vdd * th["input_threshold_pct_rise"], True, t["ds"] - 1e-12)
            r["cell_rise"], r["rise_transition"] = edge(tdr, True, t["ds"])
            r["q_rise"] = abs(_integ(tm, idin, t["ds"], t["fs"])) / vdd * 1e12
            r["q_fall"] = abs(_integ(tm, idin, t["drs"], t["stop"])) / vdd * 1e12
        return r


# --------------------------------------------------------------------------- one corner
def corner_model(run: Runner, cell, c: spice.Corner, loads, area, log) -> lib.CellModel:
    vdd = c.vdd
    ex = expr_of(cell)
    A = arcs(cell)
    lm = loads[MID]
    S0 = lambda load: 1.0e-9 + 25e-9 * load   # noqa: E731  settle (s) per load (pF)
    cds = codes(cell)
    rising = {label: [o for o, e in ex.items() if ev(e, r)][0] for label, r in cds}
    x_data = DATA_AFTER_PS * 1e-12

    # 1. screening at the mid slews and load: every code (CLK arc), every data event
    scr = [Bench("clk", ("s", label), r, rising[label], SLEWS[MID], lm, 2e-9) for label, r in cds]
    ev_list = [(p, o, label, side) for (p, o), lst in sorted(A.items()) for label, side in lst]
    scr += [Bench("data", ("s", p, o, label), side, o, SLEWS[MID], lm, 2e-9, p, SLEWS[MID], x_data)
            for p, o, label, side in ev_list]
    by = {b.key: r for b, r in zip(scr, run.run(scr))}
    v_clk = {o: max(((label, r) for label, r in cds if rising[label] == o),
                    key=lambda lr: (by[("s", lr[0])]["cell_rise"], lr[0]))
             for o in cell.outs}
    v_data = {(p, o): max(lst, key=lambda ls: (by[("s", p, o, ls[0])]["cell_rise"], ls[0])) for (p, o), lst in A.items()}
    info = {"clk_vector": {o: v[0] for o, v in v_clk.items()},
            "data_vector": {f"{p}->{o}": v[0] for (p, o), v in sorted(v_data.items())},
            "screen_clk_ns": {label: by[("s", label)]["cell_rise"] for label, _ in cds},
            "screen_data_ns": {f"{p}->{o}:{label}": by[("s", p, o, label)]["cell_rise"] for p, o, label, _ in ev_list}}

    # leakage: CLK low and high, the spacer and every code
    states = [{cell.clock: ck, **r} for ck in (0, 1) for r in [spacer(cell)] + [r for _, r in cds]]
    leakage = [(cond(st), v) for st, v in zip(states, run.leakage(states))]
    info["leakage_ops"] = [f"{n} states {'DC' if dc else 'no DC solution, split'}" for n, dc in run.leak_ops]

    # 2. setup bisection per pin (its arc with the largest mid-slew delay)
    pin_arc = {}
    for (p, o) in sorted(A):
        d = by[("s", p, o, v_data[(p, o)][0])]["cell_rise"]
        if p not in pin_arc or d > pin_arc[p][1]:
            pin_arc[p] = (o, d)
    con_load = loads[CON_LOAD_INDEX]
    keys = [(p, sc, sd) for p in cell.inputs if p in pin_arc for sc in CON_SLEWS for sd in CON_SLEWS]

    def su(key, x):
        p, sc, sd = key
        o = pin_arc[p][0]
        return Bench("su", key, v_data[(p, o)][1], o, sc, con_load, 0.3e-9, p, sd, x)

    lo = {k: -(_ramp(run.th, k[1]) / 2 + _ramp(run.th, k[2]) / 2 + SU_LO_PS * 1e-12) for k in keys}
    first = run.run([su(k, lo[k]) for k in keys] + [su(k, 0.0) for k in keys])
    st = {}
    for i, k in enumerate(keys):
        if not first[i]["ok"]:
            raise DRCharError(f"{cell.name} {c.label}: setup bench {k} fails with the pin {-lo[k] * 1e12:.0f} ps "
                              "before CLK falls")
        st[k] = [lo[k], None if first[len(keys) + i]["ok"] else 0.0]
    live = [k for k in keys if st[k][1] is not None]
    for _ in range(N_BISECT):
        bs = [su(k, (st[k][0] + st[k][1]) / 2) for k in live]
        for k, b, r in zip(live, bs, run.run(bs)):
            st[k][0 if r["ok"] else 1] = b.x
    info["setup_resolution_ps"] = max((st[k][1] - st[k][0] for k in live), default=0.0) * 1e12
    info["setup_at_range_end"] = sorted(":".join(map(str, k)) for k in keys if st[k][1] is None)
    info["setup_arc"] = {p: o for p, (o, _) in sorted(pin_arc.items())}

    # 3. NLDM tables
    tb = [Bench("clk", ("clk", o, i, j), v_clk[o][1], o, sc, l, S0(l))
          for o in cell.outs for i, sc in enumerate(SLEWS) for j, l in enumerate(loads)]
    tb += [Bench("data", ("data", p, o, i, j), v_data[(p, o)][1], o, SLEWS[MID], l, S0(l), p, sd, x_data)
           for (p, o) in sorted(A) for i, sd in enumerate(SLEWS) for j, l in enumerate(loads)]
    tb += [Bench("spc", ("spc", i), spacer(cell), None, sc, lm, 1.0e-9) for i, sc in enumerate(SLEWS)]
    m = {b.key: r for b, r in zip(tb, run.run(tb))}

    def tab(fn):
        return lib.Table(SLEWS, loads, [[fn(i, j) for j in range(len(loads))] for i in range(len(SLEWS))])

    half = lambda j: 0.5 * loads[j] * vdd ** 2   # noqa: E731  pJ
    e_spc = m[("spc", MID)]["e_eval"]
    clk = cell.clock
    timing, power, pins = [], [], []
    for o in cell.outs:
        q = lambda k, i, j, o=o: m[("clk", o, i, j)][k]   # noqa: E731
        timing.append(lib.Arc(o, clk, None, "rising_edge", {"cell_rise": tab(lambda i, j: q("cell_rise", i, j)),
                                                            "rise_transition": tab(lambda i, j: q("rise_transition", i, j))}))
        timing.append(lib.Arc(o, clk, None, "falling_edge", {"cell_fall": tab(lambda i, j: q("cell_fall", i, j)),
                                                             "fall_transition": tab(lambda i, j: q("fall_transition", i, j))}))
        power.append(lib.PowerArc(o, clk, {"rise_power": tab(lambda i, j: q("rise_power", i, j)),
                                           "fall_power": tab(lambda i, j: q("fall_power", i, j))}))
    for (p, o) in sorted(A):
        q = lambda k, i, j, p=p, o=o: m[("data", p, o, i, j)][k]   # noqa: E731
        timing.append(lib.Arc(o, p, "positive_unate", "combinational",
                              {"cell_rise": tab(lambda i, j: q("cell_rise", i, j)),
                               "rise_transition": tab(lambda i, j: q("rise_transition", i, j))}))
        power.append(lib.PowerArc(o, p, {"rise_power": tab(lambda i, j: q("e_eval", i, j) - e_spc - half(j))}))
    for p in cell.inputs:
        runs = [m[k] for k in m if k[0] == "data" and k[1] == p]
        rc = float(np.median([r["q_rise"] for r in runs]))
        fc = float(np.median([r["q_fall"] for r in runs]))
        pins.append(lib.Pin(p, "input", capacitance=(rc + fc) / 2, rise_capacitance=rc, fall_capacitance=fc,
                            max_transition=max(SLEWS)))
        if p in pin_arc:
            timing.append(lib.Arc(p, clk, None, "setup_falling", {"rise_constraint": lib.Table(
                CON_SLEWS, CON_SLEWS, [[-st[(p, sc, sd)][0] * 1e9 for sd in CON_SLEWS] for sc in CON_SLEWS])}))
    runs = [m[k] for k in m if k[0] == "clk"]
    rc = float(np.median([r["q_clk_rise"] for r in runs]))
    fc = float(np.median([r["q_clk_fall"] for r in runs]))
    pins.append(lib.Pin(clk, "input", capacitance=(rc + fc) / 2, rise_capacitance=rc, fall_capacitance=fc,
                        clock=True, max_transition=max(SLEWS)))
    power.append(lib.PowerArc(clk, None, {
        "rise_power": lib.Table(SLEWS, (), [m[("spc", i)]["e_eval"] for i in range(len(SLEWS))]),
        "fall_power": lib.Table(SLEWS, (), [m[("spc", i)]["e_pre"] for i in range(len(SLEWS))])}, cond(spacer(cell))))
    allp = [clk, *cell.inputs]
    for o, e in ex.items():
        ones = {v for v in itertools.product((0, 1), repeat=len(allp))
                if v[0] == 1 and ev(e, dict(zip(cell.inputs, v[1:])))}
        pins.append(lib.Pin(o, "output", function=ch.sop(allp, ones), max_capacitance=max(loads)))
    model = lib.CellModel(cell.name, area, pins, timing, power, leakage)
    k = SLEWS[MID]
    info.update({
        "clk_rise_ns": {o: m[("clk", o, MID, MID)]["cell_rise"] for o in cell.outs},
        "clk_fall_ns": {o: m[("clk", o, MID, MID)]["cell_fall"] for o in cell.outs},
        "rise_transition_ns": {o: m[("clk", o, MID, MID)]["rise_transition"] for o in cell.outs},
        "data_ns": {f"{p}->{o}": m[("data", p, o, MID, MID)]["cell_rise"] for (p, o) in sorted(A)},
        "setup_ns": {p: -st[(p, k, k)][0] * 1e9 for p in cell.inputs if p in pin_arc},
        "mid_slew_ns": k, "mid_load_pF": lm})
    model.comments = comment_lines(cell, c, info, loads)
    log[c.label] = info
    return model


def comment_lines(cell, c, info, loads) -> list:
    from .cd import netlist_digest
    names = "".join(domino.logic_inputs(cell))
    L = [
        f"{cell.name} at {c.label}: generated by steadydelaycells.char.dr (via steadydelaycells.char.cd) from the",
        f"Magic-extracted netlist with C (build/cells/{cell.name}/ext/{cell.name}.pex.spice,",
        f"netlist sha256 {netlist_digest(cell)}), one ngspice process for all corners.",
        "Dual-rail domino: CLK low = precharge, both output rails low (spacer); CLK high = evaluation, the input",
        "rails go from the spacer to a valid code and exactly one output rail rises, held until CLK falls.",
        "Rails: " + "; ".join(f"{o} rises when {e}" for o, e in expr_of(cell).items()) + ".",
        "CLK->rail rising_edge: evaluation with the inputs settled (valid code before CLK rises); falling_edge:",
        "precharge, the rail falls after CLK falls; code (" + names + ") per rail: " +
        ", ".join(f"{o} {v}" for o, v in sorted(info["clk_vector"].items())) +
        f" (largest CLK->rail rise at slew {SLEWS[MID]} ns, load {loads[MID]} pF).",
        f"rail->rail (positive_unate, rise only): CLK rises first ({SLEWS[MID]} ns slew), the pin rises with its",
        f"50 % point {DATA_AFTER_PS:g} ps after CLK's 50 %; delay pin 50 % to rail 50 %; final code (" + names + ")",
        "per arc (the largest delay at the mid slew and load): " +
        ", ".join(f"{k} {v}" for k, v in sorted(info["data_vector"].items())) + ".",
        "setup_falling (related CLK, index CLK slew x pin slew), rise_constraint = -(latest 50 % arrival of the",
        "pin rising, relative to CLK's 50 % fall, at which the rail still reaches "
        f"{HIGH_FRAC:g} VDD before CLK's 50 % fall);",
        f"bisection {N_BISECT} steps, pass side, load {loads[CON_LOAD_INDEX]} pF; arcs " +
        ", ".join(f"{p}->{o}" for p, o in sorted(info["setup_arc"].items())) + ".",
        "Power (pJ): supply energy of the half period minus C V^2/2; rail->rail rise_power excludes the energy",
        "of the same evaluation with the spacer; CLK hidden power: the spacer (no rail moves).",
    ]
    return L


def characterise(cell, corners, workdir: Path, th) -> tuple:
    from .cd import lef_area, loads_of, pex_path
    missing = [p for p in cell.inputs if not any(k[0] == p for k in arcs(cell))]
    if missing:
        raise DRCharError(f"{cell.name}: input rails {missing} never make an output rail rise")
    src = re.sub(r"\s+\*\*FLOATING\s*$", "", pex_path(cell).read_text(), flags=re.M)
    text, subckts = functional.normalise_netlist(src)
    if cell.name.lower() not in subckts:
        raise DRCharError(f"{pex_path(cell)} has no .subckt {cell.name}")
    pins = subckts[cell.name.lower()]
    (workdir / "dut.spice").write_text(text)
    loads = loads_of(cell)
    area = lef_area(cell)
    models, log = {}, {}
    with Session(workdir) as s:
        for ci, cname in enumerate(corners):
            c = spice.corner(cname)
            t0 = time.monotonic()
            spice.write_wrapper(c.name, workdir)
            ckt = workdir / f"ckt_{c.name}.cir"
            ckt.write_text(circuit_text(cell, pins, c))
            if ci:
                s.cmd("remcirc")
            s.cmd(f"source {ckt.name}")
            s.cmd("option noinit")
            s.cmd(f"option {SIM_OPTIONS}")
            run = Runner(s, cell, c, workdir, th)
            models[c.label] = corner_model(run, cell, c, loads, area, log)
            log[c.label].update({"trans": run.runs, "seconds": time.monotonic() - t0})
            print(f"{cell.name} {c.label}: {run.runs} transients, {time.monotonic() - t0:.0f} s", flush=True)
    return models, log
