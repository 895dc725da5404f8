"""One Liberty arc per cell re-simulated directly on the extracted netlist (issue 7 item 6).

    r = check(cell)                    # cells/<function>/<cell>__tt_025C_1v80.lib vs build/.../<cell>.pex.spice
    r = check(cell, lib_path=copy)     # any Liberty file holding the cell (a damaged copy in a test)
    r.ok, r.message, r.liberty_ns, r.simulated_ns, r.rel_error

The point: the mid index (slew, load) of the cell's table
  * CD cells: CLK -> X falling_edge cell_fall (the C-Q delay). The characteriser's definition is the
    worst f = 0 input vector at the mid slew and load; every f = 0 vector is simulated here at that
    point in one transient and the largest delay is taken.
  * timing-block cells (family tb): CLK -> CLKD cell_rise.
  * dual-rail domino cells (family dr): CLK -> Y_T rising_edge cell_rise (the evaluation with the inputs
    settled). The characteriser's definition (char/dr.py) is the valid code with the largest CLK -> Y_T
    rise at the mid slew and load; every code that makes Y_T rise is simulated here and the largest
    delay is taken.
The CD and tb simulations reuse the characterisers' own benches, not a copy of them: char.cd's
Runner/Bench on its instance-pool circuit (one `ngspice -p` session, char/session.py, FET-only model
wrapper of sim/spice.py) for CD cells, char.characterise.characterise() on a one-point grid for tb cells.
The dr bench is written here, independent of char/dr.py's timeline, waveform and measurement code (a
cross-check of it): one batch ngspice deck, one instance per code, CLK a single PWL ramp (the Liberty's
slew converted with its own slew thresholds), the delay measured by ngspice's `.meas` (TRIG/TARG at the
Liberty's input/output thresholds), default transient tolerances with a 1 ps step limit. Shared with
the characteriser: only the extracted netlist, its normalisation (sim/functional.py) and the model wrapper.
Passes when |simulated - Liberty| <= TOLERANCE x simulated.
"""
from __future__ import annotations

import itertools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import catalog, env, proc
from ..char import cd, libread
from ..char import characterise as ch
from ..char.session import Session
from ..sim import cdbench, domino, functional, spice

TOLERANCE = 0.10
CORNER = "tt"


@dataclass
class ArcResult:
    cell: str
    arc: str                  # e.g. "CLK->X falling_edge cell_fall"
    slew_ns: float
    load_pF: float
    liberty_ns: float
    simulated_ns: float
    liberty_path: Path
    digest_match: bool        # the Liberty names the sha256 of the netlist simulated here

    @property
    def rel_error(self) -> float:
        return (self.liberty_ns - self.simulated_ns) / self.simulated_ns

    @property
    def ok(self) -> bool:
        return abs(self.rel_error) <= TOLERANCE

    @property
    def message(self) -> str:
        return (f"{self.cell} {self.arc} at slew {self.slew_ns:g} ns, load {self.load_pF:g} pF: Liberty "
                f"{self.liberty_ns * 1000:.1f} ps vs simulated {self.simulated_ns * 1000:.1f} ps "
                f"({self.rel_error * 100:+.1f} %, limit {TOLERANCE * 100:.0f} %)")


def arc_of(cell) -> tuple:
    """(output pin, related pin, timing_type, table) of the arc checked for the cell."""
    if cell.family == "tb":
        return cell.output, cell.clock, None, "cell_rise"
    if cell.family == "cd":
        return cell.output, cell.clock, "falling_edge", "cell_fall"
    if cell.family == "dr":
        return "Y_T", cell.clock, "rising_edge", "cell_rise"
    raise ValueError(f"{cell.name}: no arc re-simulation for family {cell.family!r} (cd, tb and dr only)")


def liberty_point(cell, lib_path) -> tuple:
    """(slew ns, load pF, value ns) at the mid index of the cell's arc table in lib_path."""
    out, rel, ttype, table = arc_of(cell)
    g = libread.cell(cell.name, lib_path)
    pin = g.find("pin", out)
    if not pin:
        raise ValueError(f"{lib_path}: cell {cell.name} has no pin {out}")
    tims = [t for t in pin[0].find("timing") if t.attrs.get("related_pin") == rel
            and (ttype is None or t.attrs.get("timing_type") == ttype) and t.find(table)]
    if len(tims) != 1:
        raise ValueError(f"{lib_path}: {len(tims)} timing groups {rel}->{out} {ttype or ''} with {table}")
    i1, i2, rows = libread.table(tims[0].find(table)[0])
    i, j = len(i1) // 2, len(i2) // 2
    return i1[i], i2[j], rows[i][j]


def simulate_cd(cell, slew, load, workdir: Path, th, corner=CORNER) -> float:
    """Largest CLK->X fall delay (ns) over the f = 0 vectors, at one CLK slew and load."""
    c = spice.corner(corner)
    text, pins, subname = cd.dut_text(cell)
    (workdir / "dut.spice").write_text(text)
    wl_n = cdbench._wl(cdbench.Subckt.read(cell.cdl.read_text(), cell.name), cell, True)
    f0 = [v for v in cd.vectors(cell) if cd.f_of(cell, v) == 0]
    if not f0 or len(f0) > cd.POOL:
        raise ValueError(f"{cell.name}: {len(f0)} f = 0 vectors (1..{cd.POOL} fit one transient)")
    with Session(workdir) as s:
        spice.write_wrapper(c.name, workdir)
        ckt = workdir / f"ckt_{c.name}.cir"
        ckt.write_text(cd.circuit_text(cell, pins, subname, c, wl_n))
        s.cmd(f"source {ckt.name}")
        s.cmd("option noinit")
        s.cmd(f"option {cd.SIM_OPTIONS}")
        run = cd.Runner(s, cell, c, workdir, th)
        settle = 1.0e-9 + 25e-9 * load   # as the characteriser's C-Q tables
        res = run.run([cd.Bench("cq", ("resim", cd.vname(v)), v, slew, load, settle) for v in f0])
    return max(r["cell_fall"] for r in res)


def simulate_tb(cell, slew, load, workdir: Path, th, corner=CORNER) -> float:
    """CLK->CLKD rise delay (ns) at one slew and load, by the static characteriser on a one-point grid."""
    grid = {k: ((slew,), (load,)) for k in ch.ALL_TABLES}
    r = ch.characterise(cd.pex_path(cell), cell.name, workdir, corners=(corner,), grid=grid,
                        inputs=[cell.clock], outputs=[cell.output], thresholds=th)
    label = spice.corner(corner).label
    return r.raw[label][(cell.output, cell.clock)]["cell_rise"][(slew, load)]


DR_T_CLK = 1.0e-9      # s: CLK starts rising here (precharge before, inputs at their code from t = 0)
DR_STEP = 1e-12        # s: maximum transient step
DR_OTHER_LOAD = 1e-15  # F on Y_F (the rail not measured; the characteriser uses 1 fF too)


def dr_codes(cell, out="Y_T") -> list:
    """(label, {input rail: 0/1}) of every valid code whose pull-down expression for `out` is 1."""
    names = domino.logic_inputs(cell)
    expr = dict(zip(cell.outs, cell.functions))[out]
    res = []
    for bits in itertools.product((0, 1), repeat=len(names)):
        rails = {p: 0 for p in cell.inputs}
        for n, b in zip(names, bits):
            rails[domino.rail(n, b)] = 1
        if int(eval(expr.replace("!", "~"), {"__builtins__": {}}, dict(rails))) & 1:
            res.append(("".join(map(str, bits)), rails))
    return res


def dr_deck(cell, pins, subckt, c, codes, slew, load, th, out="Y_T") -> tuple:
    """(deck text, stop time s): one instance per code, CLK rising once, .meas per instance."""
    vdd = c.vdd
    frac = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
    ramp = slew * 1e-9 / th["slew_derate_from_library"] / frac
    stop = DR_T_CLK + ramp + 2e-9 + 25e-9 * load
    vin = vdd * th["input_threshold_pct_rise"]
    vout = vdd * th["output_threshold_pct_rise"]
    L = [f"* {cell.name} arc re-simulation (checks/arc_resim.py): CLK -> {out} rise, corner {c.label}",
         f'.include "models_{c.name}.spice"', '.include "dut.spice"', f".temp {c.temp:g}",
         f"Vdd vdd 0 {vdd:g}", f"Vhi hi 0 {vdd:g}",
         f"Vclk clk 0 PWL(0 0 {DR_T_CLK:.6e} 0 {DR_T_CLK + ramp:.6e} {vdd:g})"]
    outs = {o.upper() for o in cell.outs}
    for k, (label, rails) in enumerate(codes):
        nets = []
        for p in pins:
            u = p.upper()
            if u in functional.SUBSTRATE or u in ("VGND", "VNB"):
                nets.append("0")
            elif u in ("VPWR", "VPB"):
                nets.append("vdd")
            elif u == cell.clock.upper():
                nets.append("clk")
            elif u in outs:
                nets.append(f"o{k}_{u.lower()}")
            else:
                name = next(q for q in cell.inputs if q.upper() == u)
                nets.append("hi" if rails[name] else "0")
        L.append(f"X{k} {' '.join(nets)} {subckt}")
        for o in cell.outs:
            L.append(f"C{k}_{o.lower()} o{k}_{o.lower()} 0 {load * 1e-12 if o == out else DR_OTHER_LOAD:.6e}")
        L.append(f".meas tran d{k} TRIG v(clk) VAL={vin:g} RISE=1 TARG v(o{k}_{out.lower()}) VAL={vout:g} RISE=1")
    L += [f".tran {DR_STEP:.3e} {stop:.6e}", ".end"]
    return "\n".join(L) + "\n", stop


def simulate_dr(cell, slew, load, workdir: Path, th, corner=CORNER) -> float:
    """Largest CLK->Y_T rise delay (ns) over the codes that make Y_T rise, at one CLK slew and load."""
    c = spice.corner(corner)
    src = re.sub(r"\s+\*\*FLOATING\s*$", "", cd.pex_path(cell).read_text(), flags=re.M)
    text, subckts = functional.normalise_netlist(src)
    if cell.name.lower() not in subckts:
        raise ValueError(f"{cd.pex_path(cell)} has no .subckt {cell.name}")
    (workdir / "dut.spice").write_text(text)
    spice.write_wrapper(c.name, workdir)
    spice.write_spiceinit(workdir)
    codes = dr_codes(cell)
    if not codes:
        raise ValueError(f"{cell.name}: no code makes Y_T rise")
    deck, _ = dr_deck(cell, subckts[cell.name.lower()], cell.name, c, codes, slew, load, th)
    (workdir / "dr_resim.spice").write_text(deck)
    p = proc.run([env.tool("ngspice"), "-b", "dr_resim.spice"], guard="ngspice_arc", capture_output=True, text=True,
                 cwd=workdir, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (workdir / "dr_resim.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"ngspice failed (exit {p.returncode}); see {workdir / 'dr_resim.log'}")
    got = {}
    for k in range(len(codes)):
        m = re.search(rf"^d{k}\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
        if not m:
            raise RuntimeError(f"{cell.name}: code {codes[k][0]}: Y_T never crossed; see {workdir / 'dr_resim.log'}")
        got[codes[k][0]] = float(m.group(1)) * 1e9
    return max(got.values())


def check(cell, lib_path=None, workdir=None, corner=CORNER) -> ArcResult:
    if isinstance(cell, str):
        cell = catalog.get(cell)
    label = spice.corner(corner).label
    lib_path = Path(lib_path) if lib_path else cd.lib_path(cell, label)
    if not lib_path.exists():
        raise FileNotFoundError(f"{lib_path}: no Liberty for {cell.name} at {label}")
    workdir = Path(workdir) if workdir else cell.build / "arc_resim"
    workdir.mkdir(parents=True, exist_ok=True)
    arc_of(cell)   # an unsupported family fails here, before any simulation
    slew, load, value = liberty_point(cell, lib_path)
    th = libread.thresholds(lib_path)
    sim = {"tb": simulate_tb, "dr": simulate_dr}.get(cell.family, simulate_cd)(cell, slew, load, workdir, th, corner)
    out, rel, ttype, table = arc_of(cell)
    return ArcResult(cell.name, f"{rel}->{out} {ttype + ' ' if ttype else ''}{table}", slew, load, value, sim,
                     lib_path, cd.lib_digest(lib_path) == cd.netlist_digest(cell))
