"""Balanced edges of a timing-block cell (a phase step), simulated on its extracted netlist.

    r = run(cell, "tt_025C_1v80", loads_ff=(2, 30), slews_ps=(20, 150))
    r.points: [Point(load_ff, slew_ps, rise_ps, fall_ps)], r.ok(delay_range_ps), r.message

A cell that states balanced edges (Cell.balanced_loads_ff, balanced_slews_ps) promises CLK 50 % -> CLKD 50 %
rise and fall delays within catalog.BALANCED_WITHIN of each other (|rise - fall| / max(rise, fall)) and
both inside its delay_range_ps, at tt and ss, over that load and slew range. This bench is its own:
independent of sim/tbdelay.py and the characteriser (no import of either, nor of sim/spice.py's model
wrapper). It loads the kit's full model library (`.lib sky130.lib.spice <corner>`), reads the temperature
and supply from the corner's label (tt_025C_1v80: 25 C, 1.80 V), includes the Magic-extracted netlist as
Magic wrote it, and runs one instance per (load, slew) in one transient: CLK a linear ramp whose 20-80 %
time is the slew, one rise and one fall, CLKD loaded with the load alone.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import catalog, env, proc

HALF_PS = 3000.0          # CLK low, then high, then low again, this long each
STEP_PS = 1.0             # transient step limit
# ngspice start-up settings of the kit's spinit, and one thread per run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def mismatch(rise_ps: float, fall_ps: float) -> float:
    """|rise - fall| / max(rise, fall)."""
    return abs(rise_ps - fall_ps) / max(rise_ps, fall_ps)


def balanced(rise_ps: float, fall_ps: float, within: float = catalog.BALANCED_WITHIN) -> bool:
    """Rise and fall delays within `within` of each other (the limit itself passes)."""
    return mismatch(rise_ps, fall_ps) <= within


def in_range(delay_ps: float, lo_hi) -> bool:
    """A delay inside the stated range, both ends included."""
    lo, hi = lo_hi
    return lo <= delay_ps <= hi


def corner_of(label: str) -> tuple:
    """('tt', 25.0, 1.8) from 'tt_025C_1v80' ('n40C' is -40 C)."""
    m = re.fullmatch(r"([a-z]+)_(n?)(\d+)C_(\d)v(\d+)", label)
    if not m:
        raise ValueError(f"not a corner label: {label!r} (e.g. tt_025C_1v80)")
    temp = float(m.group(3)) * (-1 if m.group(2) else 1)
    return m.group(1), temp, float(f"{m.group(4)}.{m.group(5)}")


@dataclass
class Point:
    load_ff: float
    slew_ps: float
    rise_ps: float
    fall_ps: float

    @property
    def mismatch(self) -> float:
        return mismatch(self.rise_ps, self.fall_ps)


@dataclass
class Result:
    cell: str
    label: str
    points: list = field(default_factory=list)

    def ok(self, delay_range_ps) -> bool:
        return all(balanced(p.rise_ps, p.fall_ps) and in_range(p.rise_ps, delay_range_ps)
                   and in_range(p.fall_ps, delay_range_ps) for p in self.points)

    @property
    def message(self) -> str:
        return f"{self.cell} at {self.label}: " + "; ".join(
            f"{p.load_ff:g} fF, {p.slew_ps:g} ps: rise {p.rise_ps:.1f} fall {p.fall_ps:.1f} ps "
            f"({p.mismatch * 100:.1f} %)" for p in self.points)


def deck(cell_name: str, pins: list, netlist: Path, label: str, loads_ff, slews_ps) -> tuple:
    """(deck text, [(load, slew)]) for one corner."""
    proc_corner, temp, vdd = corner_of(label)
    lib = env.sky130a() / "libs.tech" / "combined" / "sky130.lib.spice"
    points = list(itertools.product(loads_ff, slews_ps))
    nets = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    L = [f"* {cell_name} balanced edges at {label}", f'.lib "{lib}" {proc_corner}', f'.include "{netlist}"',
         f".temp {temp:g}", f"Vdd vdd 0 {vdd:g}"]
    t1, t2 = HALF_PS, 2 * HALF_PS
    for i, (load, slew) in enumerate(points):
        ramp = slew / 0.6          # 0-100 % of a linear ramp whose 20-80 % time is the slew
        L.append(f"Vc{i} c{i} 0 PWL(0 0 {t1}p 0 {t1 + ramp:g}p {vdd:g} {t2}p {vdd:g} {t2 + ramp:g}p 0 "
                 f"{3 * HALF_PS}p 0)")
        conn = [nets.get(p.upper(), None) for p in pins]
        conn = [n if n else (f"c{i}" if p.upper() == "CLK" else f"o{i}") for p, n in zip(pins, conn)]
        L += [f"X{i} {' '.join(conn)} {cell_name}", f"Cl{i} o{i} 0 {load:g}f"]
    L += [".control", "set noaskquit", f"tran {STEP_PS:g}p {3 * HALF_PS:g}p"]
    for i, _ in enumerate(points):
        L += [f"meas tran r{i} trig v(c{i}) val={vdd / 2:g} rise=1 targ v(o{i}) val={vdd / 2:g} rise=1",
              f"meas tran f{i} trig v(c{i}) val={vdd / 2:g} fall=1 targ v(o{i}) val={vdd / 2:g} fall=1",
              f'echo "@B {i} $&r{i} $&f{i}"']
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L), points


def run(cell, label: str, loads_ff, slews_ps, netlist: Path = None, workdir: Path = None) -> Result:
    """Simulate the cell's extracted netlist (build/cells/<cell>/ext/<cell>.pex.spice unless `netlist`)."""
    netlist = Path(netlist or cell.build / "ext" / f"{cell.name}.pex.spice").resolve()
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {cell.name}")
    pins = [t for t in m.group(1).split() if "=" not in t]
    if {p.upper() for p in pins} != {"CLK", "VGND", "VNB", "VPB", "VPWR", cell.output.upper()}:
        raise ValueError(f"{netlist}: pins {pins} are not a timing block's (CLK, supplies, {cell.output})")
    workdir = Path(workdir or cell.build / "tb_balance" / label)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    text, points = deck(cell.name, pins, netlist, label, loads_ff, slews_ps)
    (workdir / "balance.spice").write_text(text)
    p = proc.run([env.tool("ngspice"), "-b", "balance.spice"], guard="ngspice_balance", capture_output=True,
                 text=True, cwd=workdir)
    (workdir / "balance.log").write_text(p.stdout + p.stderr)
    got = {}
    for mm in re.finditer(r"^@B (\d+) (\S+) (\S+)", p.stdout, re.M):
        try:
            got[int(mm.group(1))] = (float(mm.group(2)) * 1e12, float(mm.group(3)) * 1e12)
        except ValueError:       # a measurement ngspice could not make
            pass
    if p.returncode or len(got) != len(points):
        raise RuntimeError(f"ngspice measured {len(got)} of {len(points)} points (exit {p.returncode}); "
                           f"see {workdir / 'balance.log'}")
    res = Result(cell.name, label)
    for i, (load, slew) in enumerate(points):
        res.points.append(Point(load, slew, *got[i]))
    return res
