"""Transient test of the timing-block cells (no logic): CLK -> CLKD delay at each corner.

One ngspice process, one circuit per corner (models loaded once per corner). CLK: 100 ps slew
(0-100 %), 2 ns phases; CLKD loaded with 5 fF. Delay = CLK 50 % to CLKD 50 %, both edges; the test
passes when both lie in the range the cell's datasheet states (Cell.delay_range_ps) and CLKD swings
rail to rail (above 0.9 VDD, below 0.1 VDD).
"""
import re
from pathlib import Path

from .. import env, proc
from . import spice
from .functional import normalise_netlist

SLEW_PS = 100
HALF_PS = 2000
C_LOAD = 5e-15


def run(cell, netlist_path, workdir, corners=("tt", "ss")) -> dict:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text, subckts = normalise_netlist(Path(netlist_path).read_text())
    pins = subckts[cell.name.lower()]
    (workdir / "dut.spice").write_text(text)
    spice.write_spiceinit(workdir)
    nets = {"VGND": "0", "VNB": "0", "VSUBS": "0", "VPWR": "vdd", "VPB": "vdd",
            cell.clock.upper(): "clk", cell.output.upper(): "out"}
    deck = [f"* {cell.name} CLK->{cell.output} delay", ".control", "set noaskquit"]
    for cname in corners:
        c = spice.corner(cname)
        spice.write_wrapper(cname, workdir)
        v = c.vdd
        pwl = (f"PWL(0 0 {HALF_PS}p 0 {HALF_PS + SLEW_PS}p {v} {2 * HALF_PS}p {v} "
               f"{2 * HALF_PS + SLEW_PS}p 0 {4 * HALF_PS}p 0)")
        (workdir / f"ckt_{cname}.cir").write_text("\n".join([
            f"* corner {c.label}", f'.include "models_{cname}.spice"', '.include "dut.spice"',
            f".temp {c.temp:g}", f"Vdd vdd 0 {v}", f"Vclk clk 0 {pwl}",
            f"Xdut {' '.join(nets[p.upper()] for p in pins)} {cell.name}",
            f"Cl out 0 {C_LOAD:g}", ".end", ""]))
        deck += [f"source ckt_{cname}.cir", f"tran 1p {4 * HALF_PS}p",
                 f"meas tran rise trig v(clk) val={v / 2} rise=1 targ v(out) val={v / 2} rise=1",
                 f"meas tran fall trig v(clk) val={v / 2} fall=1 targ v(out) val={v / 2} fall=1",
                 f"meas tran hi max v(out) from={2 * HALF_PS - 100}p to={2 * HALF_PS + 900}p",
                 f"meas tran lo min v(out) from={4 * HALF_PS - 500}p to={4 * HALF_PS}p",
                 f'echo "@D {cname} $&rise $&fall $&hi $&lo"']
    deck += ["quit", ".endc", ".end", ""]
    (workdir / "tbdelay.spice").write_text("\n".join(deck))
    r = proc.run([env.tool("ngspice"), "-b", "tbdelay.spice"], guard="ngspice_sim", capture_output=True, text=True,
                 cwd=workdir)
    (workdir / "tbdelay.log").write_text(r.stdout + r.stderr)
    out = {}
    for m in re.finditer(r"^@D (\w+) (\S+) (\S+) (\S+) (\S+)", r.stdout, re.M):
        cname = m.group(1)
        vdd = spice.corner(cname).vdd
        rise, fall, hi, lo = (float(x) for x in m.groups()[1:])
        lo_ps, hi_ps = cell.delay_range_ps[cname]
        d = {"rise_ps": round(rise * 1e12, 1), "fall_ps": round(fall * 1e12, 1), "range_ps": [lo_ps, hi_ps],
             "v_high": round(hi, 3), "v_low": round(lo, 4)}
        d["pass"] = (all(lo_ps <= d[k] <= hi_ps for k in ("rise_ps", "fall_ps"))
                     and hi > 0.9 * vdd and lo < 0.1 * vdd)
        out[cname] = d
    if set(out) != set(corners):
        raise RuntimeError(f"ngspice gave no delay for {cell.name}; see {workdir / 'tbdelay.log'}")
    return out
