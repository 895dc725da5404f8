"""Minimum pre-discharge pulse of a CD cell: the shortest CLK high time after which the next evaluation
is as good as after a long one, over every (previous -> next) pair of input vectors.

A CD block runs its clock with a short high time; the spec takes it from the slowest cell's minimum at
ss (plus a margin). While CLK is high, MD pulls nx low (X rises) and the timing block's clkd rises
through its inverter chain, so that ny = NOR(nx, clkd) falls and P1 is on again for the next window.

**Bench** (the CD bench's stimulus, sim/cdbench.py: CLK and data slew SLEW_PS 20-80 %, LOAD_F on X,
50 % thresholds), on the extracted netlist. For a pulse width w (CLK rise 50 % to CLK fall 50 %) one
transient runs every ordered pair of the cell's input vectors, self pairs included, once each: the
vectors follow a de Bruijn order (de_bruijn(): n^2 + 1 evaluations for n vectors, every ordered pair
once between two consecutive ones). Each cycle is CLK low for EVAL_PS[corner] (CLK fall 50 % to rise
50 %: the evaluation), then CLK high for w; the next vector's inputs switch with their 50 % at CLK's
rise 50 %. The first vector is evaluated after CLK high from time 0 (the operating point: pre-discharged).

**Pass at w** (passes(); a pair is judged in the evaluation of its next vector):
  (a) next vector with f = 0: C-Q (CLK fall 50 % -> X fall 50 %) <= CQ_LIMIT x that pair's C-Q in the
      reference run (the same order with w = LONG_PS);
  (b) next vector with f = 1: X > X_HIGH x VDD from CLK's fall 50 % to the end of the evaluation (CLK
      rise 50 %): no false evaluation, no droop from a half-done pre-discharge;
  (c) clkd > CLKD_HIGH x VDD at CLK's fall 50 % (the timing block has recovered: the next window is full
      length), and X > X_HIGH x VDD there (the pre-discharge completed).
The reference run must pass (b) and (c) itself.

**Minimum pulse** = the smallest passing w on the grid W_LO + k x RESOLUTION_PS (k = 0 .. 2^N_STEPS: the
grid of an N_STEPS-step bisection of [W_LO, W_HI]), with pass/fail assumed monotonic in w: checked by
scanning every grid point over 120-150 ps around the minimum (cd_and2_1 at tt and ss, cd_or3_1 tt,
cd_or2_2 tt, cd_and3_1 tt, cd_aoi22_1 tt, cd_ao21_1 ss, cd_buf_2 ss): every pair switched once, from
fail to pass, and the first grid point where all passed was search()'s answer. search() finds it with whole-order transients only:
it starts at the grid point above the reference run's own recovery (the latest time, over the pairs,
at which clkd passes CLKD_HIGH and X passes X_HIGH after CLK's rise: criterion (c) read off the long
pulse), steps by doubling away from it until it holds a pass above a fail, then bisects between them.
When the prediction is right to one grid step that is two transients (the minimum passes, one step
below fails); the answer is the bisection's, in at most 2 N_STEPS + 1 transients. The worst pair is the
one with the smallest slack (slack(): the margin of its failing criterion, a fraction of the C-Q limit
or of VDD) at one grid step below the minimum.

**Numerics.** ngspice's largest step is T_MAX_PS (quiet evaluations and long pulses take few points);
every CLK and input edge is a piecewise-linear ramp with points at 0, 50 and 100 % (breakpoints: a time
point falls on CLK's 50 %, where (c) is read); CHGTOL: ngspice's default charge tolerance (1e-14 C) is
above the charge of these nodes (a few fF x VDD), so its step control let the clkd edge off by 33 mV
and C-Q by 6.5 ps (cd_and2_1, tt, w = 220 ps, against a 1 ps step); at CHGTOL 8 mV and 1 ps. Accuracy
of the figure, measured on nine cells (cd_buf, cd_and2, cd_or2 _1 and _2, cd_or3_1, cd_ao21_1,
cd_and3_1) at tt and ss against a 2 ps step with CHGTOL / 3: equal on 11 of 18, one resolution step
apart on 7, either way; a 50 ps largest step moves as many by one step (the readings carry 1-2 ps of
numerical noise against the 5 ps grid): the figure holds to one resolution step. Tighter (ngspice's
trtol 3 and CHGTOL / 3: one step apart on 2 of 18, each where the 2 ps run itself missed by < 1.2 mV)
costs 2.3 x on cd_g4. Only X and clkd are saved (a binary raw file, read back and removed), one run
folder per transient.
"""
import json
import math
from pathlib import Path

import numpy as np

from ..catalog import Cell
from . import cdbench, spice

EVAL_PS = {"tt": 1500.0, "ss": 2000.0}   # CLK low (evaluation), 50 % to 50 %: long enough to settle
LONG_PS = 2000.0                         # the reference pulse
W_LO, W_HI = 0.0, 640.0                  # grid range (ps)
N_STEPS = 7                              # bisection steps of [W_LO, W_HI]: the grid
RESOLUTION_PS = (W_HI - W_LO) / 2 ** N_STEPS
CQ_LIMIT = 1.05                          # (a) C-Q within 5 % of the reference's
X_HIGH = 0.8                             # (b), (c) X above 0.8 VDD
CLKD_HIGH = 0.9                          # (c) clkd above 0.9 VDD when CLK falls
T_START_PS = 100.0                       # CLK high before the first fall (the operating point is pre-discharged)
T_STEP_PS = 1.0
T_MAX_PS = 500.0                         # largest time step (quiet evaluations and long pulses)
CHGTOL = 3e-16                           # ngspice charge tolerance (C), see Numerics
SLEW_PS, RAMP_PS, LOAD_F = cdbench.SLEW_PS, cdbench.RAMP_PS, cdbench.LOAD_F


class PulseError(RuntimeError):
    pass


# --------------------------------------------------------------------------- order and verdict
def de_bruijn(n: int) -> list:
    """Vector indices 0..n-1 in an order where every ordered pair (a, b), a == b included, occurs exactly
    once as consecutive entries: the de Bruijn sequence B(n, 2) (concatenated Lyndon words) closed by its
    first entry; n^2 + 1 entries."""
    seq, a = [], [0] * 3

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        db(t + 1, p)
        for j in range(a[t - p] + 1, n):
            a[t] = j
            db(t + 1, t)
    db(1, 1)
    return seq + seq[:1]


def slack(f: int, vdd: float, cq, cq_ref, x_fall, x_min, clkd_fall) -> tuple:
    """(slack, criterion) of one pair: its smallest margin, positive when it passes. C-Q as a fraction
    of the reference (CQ_LIMIT - cq / cq_ref), levels as a fraction of VDD."""
    m = [(clkd_fall / vdd - CLKD_HIGH, "clkd at CLK fall"), (x_fall / vdd - X_HIGH, "X at CLK fall")]
    if f:
        m.append((x_min / vdd - X_HIGH, "X during evaluation"))
    else:
        m.append((-1.0 if cq is None or not cq_ref else CQ_LIMIT - cq / cq_ref, "C-Q"))
    return min(m)


def passes(f: int, vdd: float, cq, cq_ref, x_fall, x_min, clkd_fall) -> bool:
    """The pass predicate of one pair (module doc): C-Q within 5 % (inclusive), levels strictly above."""
    cq_ok = bool(f) or (cq is not None and bool(cq_ref) and cq <= CQ_LIMIT * cq_ref)
    x_ok = not f or x_min > X_HIGH * vdd
    return bool(cq_ok and x_ok and x_fall > X_HIGH * vdd and clkd_fall > CLKD_HIGH * vdd)


def search(ok, k0: int, k_max: int = 2 ** N_STEPS) -> tuple:
    """(k, tried): the smallest k in 1..k_max with ok(k), given ok(k - 1) is False, for ok monotonic
    (False below a threshold, True from it); None when ok(k_max) is False, 0 when ok(0) is True.
    Starts at k0, doubles its step away from it until a pass lies above a fail, then bisects.
    tried: {k: ok(k)} in the order called; at most 2 N_STEPS + 1 calls."""
    tried = {}

    def t(k):
        if k not in tried:
            tried[k] = bool(ok(k))
        return tried[k]
    k0 = min(max(k0, 0), k_max)
    lo, hi, step = None, None, 1
    if t(k0):
        hi = k0
        while lo is None and hi > 0:
            k = max(hi - step, 0)
            if t(k):
                hi = k
            else:
                lo = k
            step *= 2
        if lo is None:
            return 0, tried
    else:
        lo = k0
        while hi is None and lo < k_max:
            k = min(lo + step, k_max)
            if t(k):
                hi = k
            else:
                lo = k
            step *= 2
        if hi is None:
            return None, tried
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t(mid):
            hi = mid
        else:
            lo = mid
    return hi, tried


# --------------------------------------------------------------------------- stimulus
def schedule(n_cycles: int, w: float, eval_ps: float) -> list:
    """[(CLK fall 50 %, CLK rise 50 %)] of each evaluation (ps)."""
    out, tf = [], T_START_PS + RAMP_PS / 2
    for _ in range(n_cycles):
        out.append((tf, tf + eval_ps))
        tf += eval_ps + w
    return out


def _ramp(t50, v0, v1) -> list:
    """A linear edge of RAMP_PS (0-100 %) centred on t50: points at 0, 50 and 100 % (each a breakpoint,
    so ngspice takes a time point at the 50 %)."""
    return [(t50 - RAMP_PS / 2, v0), (t50, (v0 + v1) / 2), (t50 + RAMP_PS / 2, v1)]


def clock_pwl(sched, w, vdd) -> list:
    """CLK: high at 0, then every (fall, rise) of the schedule; a pulse narrower than the ramp is a
    triangle (both ramps keep their slope, the 50 % points stay w apart)."""
    pts = [(0.0, vdd)] + _ramp(sched[0][0], vdd, 0.0)
    for _, tr in sched[:-1]:
        rise, fall = _ramp(tr, 0.0, vdd), _ramp(tr + w, vdd, 0.0)
        if w > RAMP_PS:
            pts += rise + fall
        else:   # the ramps cross at tr + w / 2: the points of each on its side, and the peak
            tc = tr + w / 2
            pts += [p for p in rise if p[0] < tc] + [(tc, vdd * (w + RAMP_PS) / (2 * RAMP_PS))] + \
                [p for p in fall if p[0] > tc]
    return pts + _ramp(sched[-1][1], 0.0, vdd)


def input_pwl(bits, sched, vdd) -> list:
    """One input: bits[k] in evaluation k; each change has its 50 % at the CLK rise before it."""
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts += _ramp(sched[k - 1][1], bits[k - 1] * vdd, bits[k] * vdd)
    return pts


def _pwl_card(name, node, pts) -> str:
    return f"V{name} {node} 0 PWL(\n" + "\n".join(f"+ {t:.3f}p {v:.5g}" for t, v in pts) + " )"


def stop_ps(sched) -> float:
    return sched[-1][1] + RAMP_PS


def deck_text(cell: Cell, c: spice.Corner, seq: list, w: float, eval_ps: float, dut: cdbench.Subckt,
              probes) -> tuple:
    """(deck, schedule) of one transient: the vectors seq (dicts pin -> 0/1), one per evaluation, at
    pulse width w. dut: the probed subckt (defined as <name>_b in dut.spice)."""
    sched = schedule(len(seq), w, eval_ps)
    vdd = c.vdd
    lines = [f"* {cell.name} pre-discharge pulse w = {w:g} ps, corner {c.label} (steadydelaycells.sim.predischarge)",
             f'.include "models_{c.name}.spice"', '.include "dut.spice"', f".temp {c.temp:g}",
             f".option chgtol={CHGTOL:g}", f"Vdd vdd 0 {vdd:g}", _pwl_card("clk", "clk", clock_pwl(sched, w, vdd))]
    for i, p in enumerate(cell.inputs):
        lines.append(_pwl_card(f"in{i}", f"in_{p.lower()}", input_pwl([v[p] for v in seq], sched, vdd)))
    nodes = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", cell.clock.upper(): "clk",
             cell.output.upper(): "x", **{p.upper(): f"in_{p.lower()}" for p in cell.inputs},
             **{s: "0" for s in cdbench.functional.SUBSTRATE}}
    pins = [nodes.get(p.upper()) for p in dut.pins]
    if None in pins:
        raise PulseError(f"{cell.name}: a DUT pin is not a pin of the cell: {' '.join(dut.pins)}")
    lines += [f"Xdut {' '.join(pins + list(probes))} {dut.name}_b", f"Cload x 0 {LOAD_F:g}",
              ".control", "set noaskquit", "set filetype=binary", "save v(x) v(clkd)",
              f"tran {T_STEP_PS:g}p {stop_ps(sched):.3f}p 0 {T_MAX_PS:g}p", "write pd.raw v(x) v(clkd)",
              'echo "@M run done 1"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sched


# --------------------------------------------------------------------------- analysis
def _cross(t, v, j, level) -> float:
    """The time v crosses level between samples j - 1 and j (linear)."""
    if j == 0 or v[j] == v[j - 1]:
        return float(t[j])
    return float(t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))


def measure(raw: dict, sched, vdd) -> list:
    """Per evaluation (CLK fall tf, rise tr): {cq_ps, x_fall, x_min, clkd_fall, recovery_ps} from the raw
    vectors (time, v(x), v(clkd)). recovery_ps: in the CLK high before the evaluation, the time from CLK's
    rise 50 % to the later of clkd > CLKD_HIGH VDD and X > X_HIGH VDD (None when not reached before the
    fall, and for the first evaluation)."""
    t = raw["time"] * 1e12
    x, clkd = raw["v(x)"], raw["v(clkd)"]
    out = []
    for k, (tf, tr) in enumerate(sched):
        i0, i1 = np.searchsorted(t, tf), np.searchsorted(t, tr, side="right")
        xf = float(np.interp(tf, t, x))
        seg = x[i0:i1]
        below = np.nonzero(seg < vdd / 2)[0]
        cq = None
        if len(below) and xf >= vdd / 2 and i0 + below[0] > 0:
            cq = _cross(t, x, i0 + below[0], vdd / 2) - tf
        xmin = min(xf, float(np.interp(tr, t, x)), float(seg.min()) if len(seg) else xf)
        rec = [None]
        if k:
            rise = sched[k - 1][1]
            j0, j1 = np.searchsorted(t, rise), i0
            rec = []
            for v, lim in ((clkd, CLKD_HIGH * vdd), (x, X_HIGH * vdd)):
                above = np.nonzero(v[j0:j1] > lim)[0]
                if not len(above):
                    rec.append(None)
                else:   # above at CLK's rise already (X after an f = 1 evaluation): no wait
                    rec.append(0.0 if above[0] == 0 else _cross(t, v, j0 + above[0], lim) - rise)
        out.append({"cq_ps": cq, "x_fall": xf, "x_min": xmin, "clkd_fall": float(np.interp(tf, t, clkd)),
                    "recovery_ps": None if None in rec else max(rec)})
    return out


# --------------------------------------------------------------------------- run
def _vname(cell, v) -> str:
    return "".join(str(v[p]) for p in cell.inputs)


class Bench:
    """One cell at one corner: the order, its reference run and the transients at each w (cached)."""

    def __init__(self, cell: Cell, dut_sub, probes, dut_text, corner: str, workdir: Path):
        self.cell, self.sub, self.probes, self.dut_text = cell, dut_sub, probes, dut_text
        self.c = spice.corner(corner)
        self.eval_ps = EVAL_PS[corner]
        self.workdir = Path(workdir) / corner
        ev = cdbench.events(cell)
        ones = {_vname(cell, v) for v in ev["glitch"]}
        self.vectors = ev["all"]
        self.order = de_bruijn(len(self.vectors))
        self.seq = [self.vectors[i] for i in self.order]
        self.names = [_vname(cell, v) for v in self.seq]
        self.f = [int(n in ones) for n in self.names]
        self.seconds = 0.0
        self.runs = 0

    def simulate(self, w: float, tag: str) -> list:
        """Measurements of evaluations 1..n^2 (each judges the pair (seq[k - 1], seq[k]))."""
        from ..char.session import read_raw
        folder = self.workdir / tag
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder)
        spice.write_wrapper(self.c.name, folder)
        (folder / "dut.spice").write_text(self.dut_text)
        deck, sched = deck_text(self.cell, self.c, self.seq, w, self.eval_ps, self.sub, self.probes)
        (folder / "pd.spice").write_text(deck)
        _, secs = spice.run_batch("pd.spice", folder, ["run"], PulseError, guard="ngspice_predischarge")
        self.seconds += secs
        self.runs += 1
        raw = read_raw(folder / "pd.raw")
        (folder / "pd.raw").unlink()
        if raw["time"][-1] * 1e12 < stop_ps(sched) - 1.0:   # ngspice stopped early (timestep too small)
            log = (folder / "pd.log").read_text().splitlines()
            raise PulseError(f"{self.cell.name} {self.c.label} w = {w:g} ps: the transient stopped at "
                             f"{raw['time'][-1] * 1e12:.0f} ps of {stop_ps(sched):.0f}: {' / '.join(log[-3:])}")
        return measure(raw, sched, self.c.vdd)[1:]

    def judge(self, meas, ref) -> list:
        """Per pair: (pass, slack, criterion, 'prev->next', k)."""
        rows = []
        for k, (m, r) in enumerate(zip(meas, ref), start=1):
            args = (self.f[k], self.c.vdd, m["cq_ps"], r["cq_ps"], m["x_fall"], m["x_min"], m["clkd_fall"])
            s, crit = slack(*args)
            rows.append((passes(*args), s, crit, f"{self.names[k - 1]}->{self.names[k]}", k))
        return rows

    def run(self) -> dict:
        ref = self.simulate(LONG_PS, "ref")
        ref_rows = self.judge(ref, ref)
        rec = [m["recovery_ps"] for m in ref]
        predicted = None if None in rec else max(rec)
        judged = {}

        def ok(k):
            w = W_LO + k * RESOLUTION_PS
            judged[k] = self.judge(self.simulate(w, f"w{w:g}"), ref)
            return all(r[0] for r in judged[k])
        # the grid point at or above the prediction (the middle of the grid if the reference never recovered)
        k0 = 2 ** (N_STEPS - 1) if predicted is None else math.ceil((predicted - W_LO) / RESOLUTION_PS)
        k, tried = search(ok, k0)
        below = judged.get(k - 1) if k else None
        worst = min((r for r in below if not r[0]), key=lambda r: (r[1], r[3])) if below else None
        res = {"min_pulse_ps": None if k is None else W_LO + k * RESOLUTION_PS,
               "worst_pair": worst[3] if worst else None,
               "worst_criterion": worst[2] if worst else None,
               "worst_slack": None if worst is None else round(worst[1], 5),
               # the vector evaluated before the worst pair's previous one (its history in the order)
               "worst_before": self.names[worst[4] - 2] if worst and worst[4] >= 2 else None,
               "failing_pairs_below": sum(not r[0] for r in below) if below else 0,
               "resolution_ps": RESOLUTION_PS, "range_ps": [W_LO, W_HI], "pairs": len(self.seq) - 1,
               "eval_ps": self.eval_ps, "long_ps": LONG_PS,
               "predicted_ps": None if predicted is None else round(predicted, 2),
               "reference_ok": all(r[0] for r in ref_rows),
               "numerics": {"t_max_ps": T_MAX_PS, "chgtol": CHGTOL, "ramp_points": [0, 50, 100]},
               "cq_ref_max_ps": max((m["cq_ps"] for m in ref if m["cq_ps"] is not None), default=None),
               "runs": [{"w_ps": W_LO + j * RESOLUTION_PS, "pass": p,
                        "failing_pairs": sum(not r[0] for r in judged[j])} for j, p in tried.items()]}
        res["ok"] = res["reference_ok"] and res["min_pulse_ps"] is not None and bool(k)
        self.detail = {"pairs": [r[3] for r in ref_rows],
                       "slack": {str(W_LO + j * RESOLUTION_PS): [round(r[1], 5) for r in rows] for j, rows in judged.items()},
                       "slack_reference": [round(r[1], 5) for r in ref_rows]}
        return res


def run(cell: Cell, dut, workdir, corners=("tt", "ss")) -> dict:
    """{corner label: {min_pulse_ps, worst_pair, resolution_ps, ...}, "ok", "ngspice_s", "transients"}.
    Writes only into workdir (the per-pair slacks in predischarge.json there)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sub, probes = cdbench.probe_subckt(dut, cell)
    dut_text = f"* DUT {Path(dut).name} with probe ports\n" + sub.text(name=sub.name + "_b", extra_pins=probes)
    out, detail, secs, runs = {}, {}, 0.0, 0
    for cname in corners:
        b = Bench(cell, sub, probes, dut_text, cname, workdir)
        out[b.c.label] = b.run()
        detail[b.c.label] = b.detail
        secs += b.seconds
        runs += b.runs
    out["ok"] = all(out[spice.corner(c).label]["ok"] for c in corners)
    out["ngspice_s"] = round(secs, 1)
    out["transients"] = runs
    (workdir / "predischarge.json").write_text(json.dumps({"summary": out, "pairs": detail}, indent=1) + "\n")
    return out


def summary(res: dict) -> str:
    return ", ".join(f"{lab.split('_')[0]} {r['min_pulse_ps']:g} ps ({r['worst_pair']})" if r["min_pulse_ps"] is not None
                     else f"{lab.split('_')[0]} none up to {W_HI:g} ps" for lab, r in res.items() if isinstance(r, dict))
