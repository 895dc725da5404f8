"""One Liberty arc per cell re-simulated directly on the extracted netlist (issue 7 item 6).

    r = check(cell)                    # cells/<function>/<cell>__tt_025C_1v80.lib vs build/.../<cell>.pex.spice
    r = check(cell, lib_path=copy)     # any Liberty file holding the cell (a damaged copy in a test)
    r.ok, r.message, r.liberty_ns, r.simulated_ns, r.rel_error

The point: the mid index (slew, load) of the cell's table
  * CD cells: CLK -> X falling_edge cell_fall (the C-Q delay). The characteriser's definition is the
    worst f = 0 input vector at the mid slew and load; every f = 0 vector is simulated here at that
    point in one transient and the largest delay is taken.
  * timing-block cells (family tb): CLK -> CLKD cell_rise.
The simulation reuses the characterisers' own benches, not a copy of them: char.cd's Runner/Bench
on its instance-pool circuit (one `ngspice -p` session, char/session.py, FET-only model wrapper of
sim/spice.py) for CD cells, char.characterise.characterise() on a one-point grid for tb cells.
Passes when |simulated - Liberty| <= TOLERANCE x simulated.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import catalog
from ..char import cd, libread
from ..char import characterise as ch
from ..char.session import Session
from ..sim import cdbench, spice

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
    raise ValueError(f"{cell.name}: no arc re-simulation for family {cell.family!r} yet (cd and tb only)")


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
    sim = (simulate_tb if cell.family == "tb" else simulate_cd)(cell, slew, load, workdir, th, corner)
    out, rel, ttype, table = arc_of(cell)
    return ArcResult(cell.name, f"{rel}->{out} {ttype + ' ' if ttype else ''}{table}", slew, load, value, sim,
                     lib_path, cd.lib_digest(lib_path) == cd.netlist_digest(cell))
