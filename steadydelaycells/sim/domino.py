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
  with its pull-down off, and the off input rails sit at V_IL_FRAC x VDD (0.16 V, the highest low level
  the cells accept, e.g. noise on a quiet domino rail) rather than at 0 V. Pass = at the end the rails
  that must be low are < 0.2 VDD and the ones that must be high > 0.8 VDD. (With every off input at
  exactly 0 V an unkept dynamic node settles near VDD: the off precharge pMOS balances the nMOS
  leakage; the V_IL level is what the keeper is for.)
"""
import itertools
import subprocess
import time
from pathlib import Path

import numpy as np

from .. import env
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
V_IL_FRAC = 0.1        # highest low level of an off input rail the datasheet accepts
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
def testbench_verilog(cell: Cell, sch: dict) -> str:
    outs = list(cell.outs)
    timeline = []
    for sig, evs in sch["events"].items():
        for t, v in evs[1:]:
            timeline.append((t, 0, f"{sig} = 1'b{v};"))
    for i, (t, _, _) in enumerate(sch["samples"]):
        timeline.append((t, 1, f'$display("@S {i} ' + " ".join("%b" for _ in outs) + f'", {", ".join(outs)});'))
    timeline.sort()
    ports = ", ".join(f".{p}({p})" for p in (*cell.inputs, cell.clock, *outs))
    lines = ["`timescale 1ps / 1ps", "module tb;", f"    reg {', '.join((*cell.inputs, cell.clock))};",
             f"    wire {', '.join(outs)};", f"    {cell.name} dut ({ports});", "    initial begin"]
    for sig, evs in sch["events"].items():
        lines.append(f"        {sig} = 1'b{evs[0][1]};")
    now = 0
    for t, _, stmt in timeline:
        if t > now:
            lines.append(f"        #{t - now};")
            now = t
        lines.append(f"        {stmt}")
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def expected(cell: Cell, sch: dict, workdir: Path) -> list:
    """[(out values per output)] of the Verilog model at every sample."""
    tb = workdir / "tb_domino.v"
    tb.write_text(testbench_verilog(cell, sch))
    vvp = workdir / "tb_domino.vvp"
    r = subprocess.run([env.tool("iverilog"), "-g2012", "-o", str(vvp), str(cell.verilog), str(tb)],
                       capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"iverilog failed on {cell.verilog}:\n{r.stdout}{r.stderr}")
    r = subprocess.run([env.tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, cwd=workdir)
    if r.returncode:
        raise RuntimeError(f"vvp failed:\n{r.stdout}{r.stderr}")
    vals = {}
    for line in r.stdout.splitlines():
        if line.startswith("@S "):
            t = line.split()
            bits = t[2:]
            if any(b not in ("0", "1") for b in bits):
                raise RuntimeError(f"Verilog model of {cell.name} gives {bits} at sample {t[1]}")
            vals[int(t[1])] = tuple(int(b) for b in bits)
    if len(vals) != len(sch["samples"]):
        raise RuntimeError(f"vvp printed {len(vals)} of {len(sch['samples'])} samples:\n{r.stdout}")
    return [vals[i] for i in range(len(sch["samples"]))]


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
    p = subprocess.run([env.tool("ngspice"), "-b", deck.name], capture_output=True, text=True, cwd=workdir)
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
