"""Benches of the dual-rail domino cells (family "dr"), on a netlist of the cell (the Magic extraction).

Clocking and encoding (the datasheet's): CLK low = precharge: both dynamic nodes high, both output rails
low (the spacer, 00). CLK high = evaluation: the input rails go from the spacer to a valid code (exactly
one rail of each input rises and stays up until CLK falls); exactly one rail of the output rises and
holds until CLK falls (the keeper). Inputs return to the spacer after CLK falls.

One ngspice process per cell (`run`): the functional circuit at tt and at ss, then the hold circuit at
ss (100 C), each `source`d from one .control block (FET-only model wrapper per corner, sim/spice.py).
Waveforms go to raw files in the work folder and are read here:

* **Functional** (vs the Verilog in Icarus): every logical input vector in binary order and then in
  reverse, one vector per clock cycle (precharge T_PRE_PS, evaluation T_EVAL_PS). In evaluation the
  inputs' rails rise one after another, STAGGER_PS apart, in pin order in the forward pass and in
  reverse pin order in the reverse pass (so partial codes, and the charge sharing they cause, are seen
  in both orders). Outputs are sampled T_SAMPLE_PS before the end of each phase; the expected values
  come from the cell's Verilog model run in Icarus on the same events.
* **Dual-rail encoding**: at the end of every evaluation exactly one rail is high (> 0.8 VDD) and the
  other low (< 0.2 VDD); at the end of every precharge both are low.
* **Monotonicity**: during every evaluation, a rail that ends low never rises above MONO_BOUND x VDD
  (its measured peak), and a rail that ends high never falls back from its running peak by more than
  MONO_BOUND x VDD. MONO_BOUND = 0.1: 0.16-0.18 V, below half the lvt nMOS threshold of a following
  domino pull-down (Vt_n ~0.4-0.5 V), so a follower sees no false evaluation.
* **Hold leakage** (ss, 100 C, 1.60 V): the slowest clock the datasheet states is F_MIN_HZ (1 MHz);
  an evaluated state must hold for HOLD_PERIODS (10) periods of it: 10 us with CLK high. One instance
  per valid input code and one with the spacer: the rails that stay low sit on a dynamic node left high
  with its pull-down off, and the off input rails sit at V_IL_FRAC x VDD (0.24 V, the highest low level
  the cells accept, e.g. noise on a quiet domino rail; the cells' own low rails stay below MONO_BOUND x
  VDD) rather than at 0 V. Pass = at the end the rails that must be low are < 0.2 VDD and the ones that
  must be high > 0.8 VDD. (With the off inputs at 0 V, or at 0.1 VDD on the extracted netlist, an
  unkept dynamic node holds: the off precharge pMOS and the p-junctions on the node balance the nMOS
  leakage. The V_IL level is what the keeper is for.)
"""
import itertools
import time
from pathlib import Path

import numpy as np

from .. import env, proc
from ..catalog import Cell
from . import functional, spice

T_PRE_PS = 1500        # precharge (CLK low)
T_EVAL_PS = 1500       # evaluation (CLK high)
T_RTZ_PS = 100         # input rails return to the spacer this long after CLK starts falling
T_IN_PS = 100          # the first input rail starts rising this long after CLK starts rising
STAGGER_PS = 150       # the next inputs' rails follow this far apart
T_SAMPLE_PS = 100      # samples this long before the end of each phase
SLEW_PS = functional.SLEW
RAMP_PS = functional.RAMP
C_LOAD = 5e-15         # on every output rail
T_STEP_PS = 2
HIGH_FRAC, LOW_FRAC = functional.HIGH_FRAC, functional.LOW_FRAC
MONO_BOUND = 0.1       # x VDD, see the module doc

F_MIN_HZ = 1e6         # slowest clock the datasheet states
HOLD_PERIODS = 10
HOLD_PS = HOLD_PERIODS / F_MIN_HZ * 1e12
V_IL_FRAC = 0.15       # highest low level of an off input rail the datasheet accepts
T_HOLD_CLK_PS = 1000   # hold bench: CLK rises here (precharge before), inputs valid 200 ps later
HOLD_CORNER = "ss"     # ss, 100 C, 1.60 V (spice.CORNERS)


def logic_inputs(cell: Cell) -> list:
    """The logical inputs of a dual-rail cell: A for A_T/A_F, in pin order."""
    out = []
    for p in cell.inputs:
        base, rail = p.rsplit("_", 1)
        if rail not in ("T", "F") or f"{base}_T" not in cell.inputs or f"{base}_F" not in cell.inputs:
            raise ValueError(f"{cell.name}: input {p} is not one rail of a dual-rail pair")
        if base not in out:
            out.append(base)
    return out


def rail(name: str, value: int) -> str:
    return f"{name}_{'T' if value else 'F'}"


# --------------------------------------------------------------------------- stimulus
def schedule(cell: Cell) -> dict:
    """Events {pin: [(t_ps, 0/1)]}, samples [(t_ps, cycle, phase)] and evaluation windows."""
    names = logic_inputs(cell)
    combos = [dict(zip(names, b)) for b in itertools.product((0, 1), repeat=len(names))]
    vecs = combos + combos[::-1]
    period = T_PRE_PS + T_EVAL_PS
    ev = {cell.clock: [(0, 0)], **{p: [(0, 0)] for p in cell.inputs}}
    samples, windows, orders = [], [], []
    for k, v in enumerate(vecs):
        t0 = k * period
        if k > 0:
            ev[cell.clock].append((t0, 0))
            for n in names:
                ev[rail(n, vecs[k - 1][n])].append((t0 + T_RTZ_PS, 0))
        ev[cell.clock].append((t0 + T_PRE_PS, 1))
        order = names if k < len(combos) else names[::-1]
        for j, n in enumerate(order):
            ev[rail(n, v[n])].append((t0 + T_PRE_PS + T_IN_PS + j * STAGGER_PS, 1))
        samples.append((t0 + T_PRE_PS - T_SAMPLE_PS, k, "pre"))
        samples.append((t0 + period - T_SAMPLE_PS, k, "eval"))
        windows.append((t0 + T_PRE_PS, t0 + period - T_SAMPLE_PS))
        orders.append(order)
    return {"vectors": vecs, "events": ev, "samples": samples, "windows": windows, "orders": orders,
            "stop": len(vecs) * period}


# --------------------------------------------------------------------------- Icarus
def expected(cell: Cell, sch: dict, workdir: Path) -> list:
    """[(out values per output)] of the Verilog model at every sample (functional's Icarus bench)."""
    return functional.model_samples(cell, sch, workdir, outs=cell.outs, name="tb_domino")


# --------------------------------------------------------------------------- circuits
def _node(pin: str) -> str:
    return f"n_{pin.lower()}"


def _dut_text(netlist_path, subckt: str, workdir: Path) -> list:
    text, subckts = functional.normalise_netlist(Path(netlist_path).read_text())
    if subckt.lower() not in subckts:
        raise ValueError(f"{netlist_path} has no .subckt {subckt} (found: {' '.join(subckts) or 'none'})")
    (workdir / "dut.spice").write_text(text)
    return subckts[subckt.lower()]


def functional_circuit(cell, subckt, pins, sch, c: spice.Corner) -> str:
    lines = [f"* {cell.name} dual-rail functional bench, corner {c.label}", f'.include "models_{c.name}.spice"',
             '.include "dut.spice"', f".temp {c.temp:g}", f"Vdd vdd 0 {c.vdd:g}"]
    for sig, evs in sch["events"].items():
        lines.append(f"V{sig.lower()} {_node(sig)} 0 {functional._pwl(evs, c.vdd)}")
    lines.append(f"Xdut {' '.join(functional._dut_nets(cell, pins))} {subckt}")
    lines += [f"Cl{o.lower()} {_node(o)} 0 {C_LOAD:g}" for o in cell.outs]
    return "\n".join(lines + [".end"]) + "\n"


def hold_codes(cell: Cell) -> list:
    """(label, {logical input: 0/1 or None for the spacer}) of the hold bench's instances."""
    names = logic_inputs(cell)
    codes = [("spacer", {n: None for n in names})]
    for b in itertools.product((0, 1), repeat=len(names)):
        codes.append(("".join(map(str, b)), dict(zip(names, b))))
    return codes


def hold_circuit(cell, subckt, pins, c: spice.Corner) -> str:
    vil = V_IL_FRAC * c.vdd
    lines = [f"* {cell.name} hold bench, corner {c.label}: {HOLD_PERIODS} periods of {F_MIN_HZ / 1e6:g} MHz "
             f"with CLK high, off input rails at {vil:g} V", f'.include "models_{c.name}.spice"',
             '.include "dut.spice"', f".temp {c.temp:g}", f"Vdd vdd 0 {c.vdd:g}", f"Vil vil 0 {vil:g}",
             f"Vclk hclk 0 PWL(0 0 {T_HOLD_CLK_PS}p 0 {T_HOLD_CLK_PS + RAMP_PS:g}p {c.vdd:g})",
             f"Von hon 0 PWL(0 {vil:g} {T_HOLD_CLK_PS + 200}p {vil:g} {T_HOLD_CLK_PS + 200 + RAMP_PS:g}p {c.vdd:g})"]
    for label, code in hold_codes(cell):
        nets = []
        for p in pins:
            k = p.upper()
            if k in functional.SUBSTRATE or k in ("VGND", "VNB"):
                nets.append("0")
            elif k in ("VPWR", "VPB"):
                nets.append("vdd")
            elif k == cell.clock.upper():
                nets.append("hclk")
            elif k in (o.upper() for o in cell.outs):
                nets.append(f"h{label}_{k.lower()}")
            else:
                base, r = k.rsplit("_", 1)
                name = next(n for n in code if n.upper() == base)
                on = code[name] is not None and (r == "T") == bool(code[name])
                nets.append("hon" if on else "vil")
        lines.append(f"Xh{label} {' '.join(nets)} {subckt}")
        lines += [f"Ch{label}_{o.lower()} h{label}_{o.lower()} 0 {C_LOAD:g}" for o in cell.outs]
    return "\n".join(lines + [".end"]) + "\n"


def _hold_vectors(cell) -> list:
    return [f"v(h{label}_{o.lower()})" for label, _ in hold_codes(cell) for o in cell.outs]


def control_deck(cell, corners, hold: bool, functional_too: bool = True) -> str:
    lines = [f"* {cell.name} dual-rail benches: one ngspice process", ".control", "set noaskquit"]
    vecs = " ".join(f"v({_node(p)})" for p in (cell.clock, *cell.outs))
    if functional_too:
        for cname in corners:
            lines += [f"source ckt_{cname}.cir", f"tran {T_STEP_PS}p {{stop}}p 0 {T_STEP_PS}p",
                      f"write func_{cname}.raw {vecs}", "destroy all"]
    if hold:
        stop = T_HOLD_CLK_PS + HOLD_PS
        lines += ["source ckt_hold.cir", f"tran 10p {stop:g}p 0 2n",
                  f"write hold.raw {' '.join(_hold_vectors(cell))}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------- analysis
def _at(t, v, tq):
    return float(np.interp(tq, t, v))


def analyse_functional(cell, sch, exp, raw, c: spice.Corner) -> dict:
    w = spice_raw(raw)
    t = w["time"] * 1e12
    outs = list(cell.outs)
    v = {o: w[f"v({_node(o)})"] for o in outs}
    vdd = c.vdd

    def logic(x):
        return 1 if x > HIGH_FRAC * vdd else 0 if x < LOW_FRAC * vdd else None

    rows, bad = [], []
    for i, (ts, k, phase) in enumerate(sch["samples"]):
        got = tuple(logic(_at(t, v[o], ts)) for o in outs)
        vec = "".join(str(sch["vectors"][k][n]) for n in logic_inputs(cell))
        rows.append({"cycle": k, "phase": phase, "vector": vec, "expected": exp[i], "got": got})
        if got != exp[i]:
            bad.append(rows[-1])
    # encoding: exactly one rail high after evaluation, both low after precharge
    enc_bad = []
    for r in rows:
        ones = sum(1 for g in r["got"] if g == 1)
        zeros = sum(1 for g in r["got"] if g == 0)
        ok = (ones == 1 and zeros == len(outs) - 1) if r["phase"] == "eval" else zeros == len(outs)
        if not ok:
            enc_bad.append(r)
    # monotonicity over each evaluation window
    mono, worst_low, worst_back = [], 0.0, 0.0
    for k, (a, b) in enumerate(sch["windows"]):
        sel = (t >= a) & (t <= b)
        for o in outs:
            x = v[o][sel]
            final = logic(x[-1])
            peak = float(x.max())
            back = float((np.maximum.accumulate(x) - x).max())
            entry = {"cycle": k, "output": o, "final": final, "peak_V": peak, "fall_back_V": back,
                     "order": "".join(sch["orders"][k])}
            if final == 0:
                worst_low = max(worst_low, peak)
                entry["ok"] = peak < MONO_BOUND * vdd
            elif final == 1:
                worst_back = max(worst_back, back)
                entry["ok"] = back < MONO_BOUND * vdd
            else:
                entry["ok"] = False
            mono.append(entry)
    # evaluation delay: CLK rise 50 % to the rising rail's 50 %, from the last input's arrival
    return {
        "pass": not bad, "samples": len(rows), "mismatches": bad,
        "encoding_ok": not enc_bad, "encoding_bad": enc_bad,
        "monotonic_ok": all(m["ok"] for m in mono), "mono_bound_V": MONO_BOUND * vdd,
        "low_rail_peak_V": worst_low, "high_rail_fall_back_V": worst_back,
        "monotonic_bad": [m for m in mono if not m["ok"]], "cycles": len(sch["windows"]),
        "vdd": vdd, "temp": c.temp,
    }


def analyse_hold(cell, raw, c: spice.Corner) -> dict:
    w = spice_raw(raw)
    t = w["time"]
    vdd = c.vdd
    names = logic_inputs(cell)
    sch_cell = _model_values(cell)
    rows, ok = [], True
    t_valid = (T_HOLD_CLK_PS + 500) * 1e-12
    for label, code in hold_codes(cell):
        want = sch_cell[label]
        for o, e in zip(cell.outs, want):
            x = w[f"v(h{label}_{o.lower()})"]
            end = float(x[-1])
            sel = t >= t_valid
            drift = float(x[sel].max()) if e == 0 else float(vdd - x[sel].min())
            good = end < LOW_FRAC * vdd if e == 0 else end > HIGH_FRAC * vdd
            ok &= good
            rows.append({"code": label, "output": o, "expected": e, "end_V": end, "worst_drift_V": drift,
                         "ok": good})
    return {"pass": ok, "rows": rows, "hold_us": HOLD_PS / 1e6, "f_min_MHz": F_MIN_HZ / 1e6,
            "v_il_V": V_IL_FRAC * vdd, "corner": c.label, "inputs": names,
            "worst_low_end_V": max(r["end_V"] for r in rows if r["expected"] == 0),
            "worst_high_end_V": min((r["end_V"] for r in rows if r["expected"] == 1), default=None)}


def _model_values(cell) -> dict:
    """Evaluated output values per hold code, from the cell's pull-down expressions (a spacer: all 0).
    The functional bench checks the same expressions against the Verilog model in Icarus."""
    out = {}
    for label, code in hold_codes(cell):
        if any(v is None for v in code.values()):
            out[label] = tuple(0 for _ in cell.outs)
            continue
        env_ = {}
        for n, v in code.items():
            env_[f"{n}_T"], env_[f"{n}_F"] = v, 1 - v
        out[label] = tuple(int(eval(e.replace("!", "~"), {"__builtins__": {}}, env_)) & 1 for e in cell.functions)
    return out


def spice_raw(path):
    from ..char.session import read_raw
    return read_raw(path)


# --------------------------------------------------------------------------- run
def _ngspice(workdir: Path, deck_text: str, name: str):
    deck = workdir / f"{name}.spice"
    deck.write_text(deck_text)
    t0 = time.monotonic()
    p = proc.run([env.tool("ngspice"), "-b", deck.name], guard="ngspice_sim", capture_output=True, text=True,
                 cwd=workdir)
    (workdir / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-30:])
        raise RuntimeError(f"ngspice failed (exit {p.returncode}) in {workdir}:\n{tail}")
    return time.monotonic() - t0


def run(cell: Cell, netlist, subckt=None, workdir=None, corners=("tt", "ss"), hold=True, functional_too=True) -> dict:
    """Functional (+ encoding, monotonicity) at `corners` and the hold bench at ss, one ngspice process.

    Returns {corner: functional result, "hold": hold result, "runtime_s": s}."""
    subckt = subckt or cell.name
    workdir = Path(workdir) if workdir else cell.build / "domino"
    workdir.mkdir(parents=True, exist_ok=True)
    pins = _dut_text(netlist, subckt, workdir)
    spice.write_spiceinit(workdir)
    sch = schedule(cell) if functional_too else None
    if functional_too:
        for cname in corners:
            c = spice.corner(cname)
            spice.write_wrapper(cname, workdir)
            (workdir / f"ckt_{cname}.cir").write_text(functional_circuit(cell, subckt, pins, sch, c))
    hc = spice.corner(HOLD_CORNER)
    if hold:
        spice.write_wrapper(HOLD_CORNER, workdir)
        (workdir / "ckt_hold.cir").write_text(hold_circuit(cell, subckt, pins, hc))
    deck = control_deck(cell, corners, hold, functional_too)
    if sch:
        deck = deck.replace("{stop}", f"{sch['stop'] + 100}")
    rt = _ngspice(workdir, deck, "domino")
    res = {"runtime_s": round(rt, 2)}
    if functional_too:
        exp = expected(cell, sch, workdir)
        for cname in corners:
            res[cname] = analyse_functional(cell, sch, exp, workdir / f"func_{cname}.raw", spice.corner(cname))
    if hold:
        res["hold"] = analyse_hold(cell, workdir / "hold.raw", hc)
    return res


# --------------------------------------------------------------------------- keeper fault
def without_keepers(cell: Cell, netlist, out_path: Path) -> tuple:
    """A copy of a dr cell's netlist with its keepers removed (pFETs from VPWR gated by an output
    rail); the subckt keeps its name and pins. Returns (path, removed device names)."""
    from .cdbench import Subckt
    sub = Subckt.read(Path(netlist).read_text(), cell.name)
    pins = {p.upper(): p for p in sub.pins}
    outs = {pins[o.upper()] for o in cell.outs}
    vpwr = pins["VPWR"]
    drop = {f[0]: f[1] for f in sub.fets()
            if "pfet" in f[6] and f[3] in outs and vpwr in (f[2], f[4]) and not outs & {f[2], f[4]}}
    cards = [c for i, c in enumerate(sub.cards) if i not in drop]
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(f"* {cell.name} with its keepers removed (steadydelaycells.sim.domino; a test fault)\n"
                        + Subckt(cell.name, sub.pins, cards).text())
    return out_path, sorted(drop.values())


# --------------------------------------------------------------------------- chained with CD
CHAIN_BITS = 4
CHAIN_PERIOD_PS = {"tt": 2000, "ss": 2600}   # one vector per DCLK period (50 % duty), per corner
CHAIN_T_DATA_PS = 50       # domino inputs (and the static inputs) start moving this long after DCLK starts rising
CHAIN_CD_RISE_PS = 150     # the CD clocks rise (pre-discharge) this long before DCLK starts falling
CHAIN_STEP_PS = 200        # maximum transient step of the chained bench (edges set the steps)
# CD clock falls after DCLK starts rising (ps), per corner: CLK1 (cd_ao21) and CLK2 (cd_g4). The datasheet's
# clocking; the bench checks that every CD input falls after its stage's CLK (D-Q mode).
CHAIN_CLK_FALL_PS = {"tt": (120, 220), "ss": (165, 335)}
HS_CHAIN = {"inv": "sky130_fd_sc_hs__inv_1", "and2": "sky130_fd_sc_hs__and2_1",
            "xor2": "sky130_fd_sc_hs__xor2_1", "a21o": "sky130_fd_sc_hs__a21o_1"}

CHAIN_DOC = """
Chained bench (carry of a 4-bit group, no carry-in): G_i = A_i & B_i from dr_and2_1, P_i = A_i ^ B_i from
dr_xor2_1 (bits 1-3), then cd_ao21_1 (G1:0 = G1 | P1 & G0; A1 = P1, A2 = G0, B1 = G1) and cd_g4_1
(G3:0 = G3 | P3 & G2 | P3 & P2 & G1:0), all Magic-extracted netlists, every one of the 256 input vectors.
Clocking (the datasheet's): DCLK (domino) high = evaluation, low = precharge, 50 % duty, period
CHAIN_PERIOD_PS (2.0 ns at tt, 2.6 ns at ss); the dual-rail inputs rise CHAIN_T_DATA_PS after DCLK starts
rising (as from a preceding domino stage) and return to the spacer after DCLK falls. A CD input must be 1
while the CD cell pre-discharges and may only fall during its evaluation, so each CD input is the
complement rail through an hs inv_1: ~Y_F is 1 in precharge and falls exactly when the value is 0.
CLK1 (cd_ao21) and CLK2 (cd_g4) start falling CHAIN_CLK_FALL_PS after DCLK (tt 120 / 220 ps, ss 165 /
335 ps) and both rise CHAIN_CD_RISE_PS before DCLK falls, so no CD input rises while its cell evaluates.
D-Q mode: the inputs on the carry path fall after their stage's CLK (50 %), checked on every vector:
cd_ao21's three inputs (from the domino stage) after CLK1, cd_g4's G1:0 (from cd_ao21) after CLK2;
cd_g4's own P/G inputs come straight from the domino stage and settle before CLK2 (pre-evaluation).
Path delay: dual-rail input 50 % to cd_g4's X falling 50 % (carry 0; a carry 1 stays high from the
pre-discharge). The static hs path of the same function in the same bench (same sources, same process):
and2_1 / xor2_1, then a21o_1 three times (G1:0, G2 | P2 & G1:0, G3 | P3 & (...)); its inputs A, B take
each vector with the domino inputs and return to 0 with the spacer, so on every carry-1 vector X rises
and falls: its delay is input 50 % to X 50 %, the worst of both edges over those vectors.
"""


def netlist_of(cell: Cell, workdir: Path) -> Path:
    """The build's extracted netlist with C of a cell (re-extracted into workdir if the .mag is newer)."""
    from ..checks import magic
    mag = cell.build / "layout" / f"{cell.name}.mag"
    pex = cell.build / "ext" / f"{cell.name}.pex.spice"
    if pex.exists() and (not mag.exists() or pex.stat().st_mtime >= mag.stat().st_mtime):
        return pex
    if not mag.exists():
        raise env.SetupError(f"{mag} is missing; build {cell.name} first (make CELL={cell.name})")
    d = Path(workdir) / "ext" / cell.name
    d.mkdir(parents=True, exist_ok=True)
    return magic.extract(mag, d)[1]


def _inst(name, subckt, pins, conn):
    nets = []
    for p in pins:
        k = p.upper()
        if k in functional.SUBSTRATE or k in ("VGND", "VNB"):
            nets.append("0")
        elif k in ("VPWR", "VPB"):
            nets.append("vdd")
        else:
            nets.append(conn[k])
    return f"X{name} {' '.join(nets)} {subckt}"


def chain_vectors():
    return [(a, b) for a in range(2 ** CHAIN_BITS) for b in range(2 ** CHAIN_BITS)]


def chain_circuit(c: spice.Corner, pins: dict, vectors, part: str) -> tuple:
    """The chained bench at corner c, part "cd" (dr + CD) or "hs" (the static path); (text, timing).
    Both parts get the same sources; they are simulated one after the other (half the devices each
    timepoint: the parts do not interact)."""
    T = CHAIN_PERIOD_PS[c.name]
    half = T / 2
    t_start = half                        # a precharge half period first
    f1, f2 = CHAIN_CLK_FALL_PS[c.name]
    vdd = c.vdd
    ev = {"dclk": [(0, 0)], "clk1": [(0, 1)], "clk2": [(0, 1)]}
    for i in range(CHAIN_BITS):
        for r in ("at", "af", "bt", "bf", "a", "b"):
            ev[f"{r}{i}"] = [(0, 0)]
    for k, (a, b) in enumerate(vectors):
        t0 = t_start + k * T
        ev["dclk"] += [(t0, 1), (t0 + half, 0)]
        ev["clk1"] += [(t0 + f1, 0), (t0 + half - CHAIN_CD_RISE_PS, 1)]
        ev["clk2"] += [(t0 + f2, 0), (t0 + half - CHAIN_CD_RISE_PS, 1)]
        for i in range(CHAIN_BITS):
            for x, v in (("a", (a >> i) & 1), ("b", (b >> i) & 1)):
                ev[f"{x}{'t' if v else 'f'}{i}"] += [(t0 + CHAIN_T_DATA_PS, 1), (t0 + half + CHAIN_T_DATA_PS, 0)]
                ev[f"{x}{i}"] += [(t0 + CHAIN_T_DATA_PS, v), (t0 + half + CHAIN_T_DATA_PS, 0)]
    stop = t_start + len(vectors) * T
    lines = [f"* dr + CD carry chain beside the static hs path ({part} part), corner {c.label}",
             f'.include "models_{c.name}.spice"',
             '.include "chain_duts.spice"', f".temp {c.temp:g}", f"Vdd vdd 0 {vdd:g}"]
    for sig, e in ev.items():
        lines.append(f"V{sig} {sig} 0 {functional._pwl(_dedupe(e), vdd)}")
    L = lambda n: f"C{n} {n} 0 {C_LOAD:g}"
    inv = HS_CHAIN["inv"]
    timing = {"t_start": t_start, "period": T, "half": half, "clk_fall": (f1, f2), "stop": stop}
    if part == "hs":
        return "\n".join(lines + _hs_path(pins, L) + [".end"]) + "\n", timing
    # domino stage: G_i (bits 0-3), P_i (bits 1-3); CD inputs are ~Y_F through hs inv_1
    for i in range(CHAIN_BITS):
        for kind, sub in (("g", "dr_and2_1"), ("p", "dr_xor2_1")):
            if kind == "p" and i == 0:
                continue
            conn = {"A_T": f"at{i}", "A_F": f"af{i}", "B_T": f"bt{i}", "B_F": f"bf{i}", "CLK": "dclk",
                    "Y_T": f"{kind}{i}_t", "Y_F": f"{kind}{i}_f"}
            lines.append(_inst(f"{kind}{i}", sub, pins[sub], conn))
            lines.append(L(f"{kind}{i}_t"))
            lines.append(_inst(f"i{kind}{i}", inv, pins[inv], {"A": f"{kind}{i}_f", "Y": f"cd_{kind}{i}"}))
    lines.append(_inst("ao21", "cd_ao21_1", pins["cd_ao21_1"],
                       {"A1": "cd_p1", "A2": "cd_g0", "B1": "cd_g1", "CLK": "clk1", "X": "cd_g10"}))
    lines.append(_inst("g4", "cd_g4_1", pins["cd_g4_1"],
                       {"G3": "cd_g3", "P3": "cd_p3", "G2": "cd_g2", "P2": "cd_p2", "G10": "cd_g10", "CLK": "clk2",
                        "X": "cd_cout"}))
    lines.append(L("cd_cout"))
    return "\n".join(lines + [".end"]) + "\n", timing


def _hs_path(pins, L) -> list:
    """Static hs path of the same function: and2_1 / xor2_1, then a21o_1 three times."""
    lines = []
    a2, x2, ao = HS_CHAIN["and2"], HS_CHAIN["xor2"], HS_CHAIN["a21o"]
    for i in range(CHAIN_BITS):
        lines.append(_inst(f"hg{i}", a2, pins[a2], {"A": f"a{i}", "B": f"b{i}", "X": f"hs_g{i}"}))
        if i:
            lines.append(_inst(f"hp{i}", x2, pins[x2], {"A": f"a{i}", "B": f"b{i}", "X": f"hs_p{i}"}))
    for n, (a1, a2_, b1, x) in enumerate((("hs_p1", "hs_g0", "hs_g1", "hs_g10"), ("hs_p2", "hs_g10", "hs_g2", "hs_g20"),
                                          ("hs_p3", "hs_g20", "hs_g3", "hs_cout"))):
        lines.append(_inst(f"ha{n}", ao, pins[ao], {"A1": a1, "A2": a2_, "B1": b1, "X": x}))
    lines.append(L("hs_cout"))
    return lines


def _dedupe(e):
    out = [e[0]]
    for t, v in e[1:]:
        if v != out[-1][1]:
            out.append((t, v))
    return out


CHAIN_PROBES = {"cd": ("cd_g0", "cd_g1", "cd_g2", "cd_g3", "cd_p1", "cd_p2", "cd_p3", "cd_g10", "cd_cout",
                       "g0_f", "p1_f"),
                "hs": ("hs_cout",)}


def _crossings(t, v, level, falling):
    """Times (ps) where v crosses level in the given direction (linear interpolation)."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a > level) & (b <= level) if falling else (a < level) & (b >= level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def analyse_chain(raws, timing, vectors, c: spice.Corner) -> dict:
    """raws: {part: raw file}; the two parts have their own time axes (resampled onto the cd part's)."""
    w = spice_raw(raws["cd"])
    t = w["time"] * 1e12
    v = {p: w[f"v({p})"] for p in CHAIN_PROBES["cd"]}
    wh = spice_raw(raws["hs"])
    th, vh = wh["time"] * 1e12, wh["v(hs_cout)"]
    vdd, h = c.vdd, c.vdd / 2
    T, half, t_start = timing["period"], timing["half"], timing["t_start"]
    f1, f2 = timing["clk_fall"]
    ramp = RAMP_PS
    falls = {p: _crossings(t, v[p], h, True) for p in v}
    hs_rise, hs_fall = _crossings(th, vh, h, False), _crossings(th, vh, h, True)
    # D-Q mode: the inputs on the carry path fall after their stage's CLK (cd_ao21: all three, from the
    # domino stage; cd_g4: G1:0 from cd_ao21). cd_g4's P/G inputs come straight from the domino stage and
    # settle before CLK2 (pre-evaluation, as in the paper's CLA): reported, not required.
    stage_inputs = {"clk1": ("cd_p1", "cd_g0", "cd_g1"), "clk2": ("cd_g10",)}
    pre_inputs = ("cd_g3", "cd_p3", "cd_g2", "cd_p2")
    g10_arrivals, pre_settled = [], 0
    rows, bad, dq_margins, cd_delays, hs_delays = [], [], [], [], []
    for k, (a, b) in enumerate(vectors):
        t0 = t_start + k * T
        t_in = t0 + CHAIN_T_DATA_PS + ramp / 2
        want = ((a + b) >> CHAIN_BITS) & 1
        s_cd = t0 + half - CHAIN_CD_RISE_PS - 30
        s_hs = t0 + half - 30
        cd_v, hs_v = _at(t, v["cd_cout"], s_cd), _at(th, vh, s_hs)
        got_cd = 1 if cd_v > HIGH_FRAC * vdd else 0 if cd_v < LOW_FRAC * vdd else None
        got_hs = 1 if hs_v > HIGH_FRAC * vdd else 0 if hs_v < LOW_FRAC * vdd else None
        row = {"a": a, "b": b, "carry": want, "cd": got_cd, "hs": got_hs}
        # D-Q mode: every CD input that falls in this evaluation falls after its stage's CLK (50 %)
        for clk, ins in stage_inputs.items():
            t_clk = t0 + (f1 if clk == "clk1" else f2) + ramp / 2
            for p in ins:
                fs = falls[p][(falls[p] > t0) & (falls[p] < t0 + half)]
                if len(fs):
                    dq_margins.append((float(fs[0] - t_clk), p, k))
        fs = falls["cd_g10"][(falls["cd_g10"] > t0) & (falls["cd_g10"] < t0 + half)]
        if len(fs):
            g10_arrivals.append(float(fs[0] - t0))
        for p in pre_inputs:
            fs = falls[p][(falls[p] > t0) & (falls[p] < t0 + half)]
            pre_settled += int(len(fs) > 0 and fs[0] < t0 + f2 + ramp / 2)
        if want == 0:
            fs = falls["cd_cout"][(falls["cd_cout"] > t0) & (falls["cd_cout"] < t0 + half)]
            row["cd_delay_ps"] = float(fs[0] - t_in) if len(fs) else None
            cd_delays.append(row["cd_delay_ps"])
        if want == 1:   # static inputs return to 0 with the spacer: X rises with the vector, falls with the return
            up = hs_rise[(hs_rise > t0) & (hs_rise < t0 + half)]
            down = hs_fall[(hs_fall > t0 + half) & (hs_fall < t0 + T)]
            row["hs_delay_ps"] = (float(up[0] - t_in) if len(up) else None,
                                  float(down[0] - (t_in + half)) if len(down) else None)
            hs_delays += list(row["hs_delay_ps"])
        if got_cd != want or got_hs != want:
            bad.append(row)
        rows.append(row)
    dq_min = min(dq_margins) if dq_margins else None
    # the domino stage's own delay: input 50 % to the complement rail 50 % (dr_and2 bit 0, dr_xor2 bit 1)
    dr = {}
    for p in ("g0_f", "p1_f"):
        rs = _crossings(t, v[p], h, False)
        d = []
        for k in range(len(vectors)):
            t0 = t_start + k * T
            r = rs[(rs > t0) & (rs < t0 + half)]
            if len(r):
                d.append(float(r[0] - (t0 + CHAIN_T_DATA_PS + ramp / 2)))
        dr[p] = max(d) if d else None
    ok_cd = [x for x in cd_delays if x is not None]
    ok_hs = [x for x in hs_delays if x is not None]
    return {"corner": c.label, "vectors": len(vectors), "pass": not bad and None not in cd_delays and None not in hs_delays,
            "mismatches": bad[:20], "n_mismatches": len(bad),
            "dq_mode": dq_min is not None and dq_min[0] > 0, "dq_min_margin_ps": None if dq_min is None else dq_min[0],
            "dq_min_at": None if dq_min is None else f"{dq_min[1]} vector {dq_min[2]}",
            "cd_path_ps": max(ok_cd) if ok_cd else None, "cd_path_min_ps": min(ok_cd) if ok_cd else None,
            "hs_path_ps": max(ok_hs) if ok_hs else None, "hs_path_min_ps": min(ok_hs) if ok_hs else None,
            "dr_stage_ps": dr, "clk_fall_ps": list(timing["clk_fall"]), "period_ps": T,
            "g10_fall_after_dclk_ps": [min(g10_arrivals), max(g10_arrivals)] if g10_arrivals else None,
            "g4_inputs_settled_before_clk2": pre_settled,
            "cd_delays_counted": len(ok_cd), "hs_delays_counted": len(ok_hs)}


def run_chain(workdir=None, corners=("tt", "ss"), vectors=None) -> dict:
    """The chained bench on the extracted netlists, every vector of a 4-bit group, one ngspice process."""
    from ..catalog import get
    from .compare import extract_hs
    workdir = (Path(workdir) if workdir else Path(get("dr_xor2_1").build).parent.parent / "domino" / "chain").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vectors = vectors or chain_vectors()
    texts, pins = [], {}
    for name in ("dr_and2_1", "dr_xor2_1", "cd_ao21_1", "cd_g4_1"):
        text, subs = functional.normalise_netlist(netlist_of(get(name), workdir).read_text())
        texts.append(text)
        pins[name] = subs[name.lower()]
    for name in HS_CHAIN.values():
        text, subs = functional.normalise_netlist(extract_hs(name, workdir / "hs" / name).read_text())
        texts.append(text)
        pins[name] = subs[name.lower()]
    (workdir / "chain_duts.spice").write_text("\n".join(texts))
    spice.write_spiceinit(workdir)
    timings = {}
    lines = ["* dr + CD chain: one ngspice process", ".control", "set noaskquit"]
    for cname in corners:
        c = spice.corner(cname)
        spice.write_wrapper(cname, workdir)
        for part in ("cd", "hs"):
            text, timings[cname] = chain_circuit(c, pins, vectors, part)
            (workdir / f"chain_{part}_{cname}.cir").write_text(text)
            lines += [f"source chain_{part}_{cname}.cir", f"tran 1p {timings[cname]['stop']:g}p 0 {CHAIN_STEP_PS}p",
                      f"write chain_{part}_{cname}.raw {' '.join(f'v({p})' for p in CHAIN_PROBES[part])}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    rt = _ngspice(workdir, "\n".join(lines) + "\n", "chain")
    res = {cn: analyse_chain({p: workdir / f"chain_{p}_{cn}.raw" for p in ("cd", "hs")}, timings[cn], vectors,
                             spice.corner(cn)) for cn in corners}
    res["runtime_s"] = round(rt, 1)
    import json
    (workdir / "chain.json").write_text(json.dumps(res, indent=1, default=str) + "\n")
    return res
