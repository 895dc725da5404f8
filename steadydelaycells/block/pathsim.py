"""ngspice on the routed block's critical path: SPICE delay against OpenSTA, and energy per add.

    r = run(odb, spef, our_lib, cd, period_ns, workdir)

The path is the one sta.py reports as the critical one: CD block, the evaluation (launched at clk's
fall, ending on a register D); static baseline, clk's rise to a register D. OpenSTA (same libraries,
same SPEF, same clock as sta.py) writes the path pin by pin (full_clock_expanded: the clock tree, the
delay line of the phases, the cells), each on-path instance's pins and nets, the Liberty functions of
their outputs, input pin capacitances and, for the clock pins off the path (a CD cell in D-Q mode is
clocked by its own phase), the clock's arrival and slew there.

Netlist: every instance on the path is its Magic extraction with C (ours: build/cells/<cell>/ext/
<cell>.pex.spice, copied into the work folder; hs: extracted from the platform GDS at run time with
the same Magic commands, compare.extract_hs), FET-only tt models (sim/spice.py), 25 C, 1.80 V. Each
on-path net carries its routed load from the SPEF as one lumped C (OpenSTA's Cap: wire + pins) less
the input capacitance of the next on-path pin, whose cell is in the netlist (no wire R: the SPEF's RC
is lumped). The clock port is an ideal ramp (STA: slew 0; here 10 ps).

* Delay: side inputs held at a vector that sensitises each on-path arc in the direction STA reports
  (the first such vector in binary order; a CD cell launched from CLK gets an f = 0 vector); clock pins
  off the path are ideal ramps at STA's arrival and slew (20-80 %, ramp = slew / 0.6). The arrival of
  every on-path pin (50 %) after clk's 50 % is set beside STA's; the error is that of the endpoint.
* Energy per add: the same netlist for NCYC cycles of the clock at `period_ns` (the block's min period
  where it has one), every side input (and the launching register's D) a random sequence in which each
  input toggles with probability `activity` per cycle (1.0: every cycle; seed fixed), changing
  T_IN_PS after clk's rise (a register's clock-to-Q), the static D at clk's fall. Off-path clock pins
  repeat their ramps every cycle. Energy = the energy delivered by every source (VDD and the ideal
  input and clock sources, integral of v i) over the counted cycles (a warm-up cycle first) / cycles.
  This is the energy of the critical path's cells, not of the whole block.
"""
from __future__ import annotations

import itertools
import random
import re
import shutil
from pathlib import Path

from .. import catalog, env, proc
from ..sim import compare, functional, spice

VDD = 1.8
SPICE_STA_TOL = 0.15     # the critical path in SPICE against OpenSTA: within this fraction (issue 6)
CLK_RAMP_PS = 10.0
T_IN_PS = 300.0
NCYC = {1.0: 16, 0.1: 40}
HS_PREFIX = "sky130_fd_sc_hs__"
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
FLOPS = ("sky130_fd_sc_hs__dfxtp",)
SEED = 1   # the side inputs' random sequences of the energy benches: the same every run


class PathSimError(RuntimeError):
    pass


# --------------------------------------------------------------------------- the path from OpenSTA
def _esc(name: str) -> str:
    return name.replace("[", "\\[").replace("]", "\\]")


def sta_tcl(odb: Path, spef: Path | None, libs: list, cd: bool, period: float, rpt: Path) -> str:
    from .sta import HS_LIB  # noqa: F401  (same libraries as sta.py)
    reads = "\n".join(f"read_liberty {{{l}}}" for l in libs)
    rc = env.hs_platform() / "setRC.tcl"
    spef_cmd = f"read_spef {{{spef}}}" if spef else f"source {{{rc}}}\nestimate_parasitics -placement"
    edge = "-fall_from" if cd else "-rise_from"
    return f"""
{reads}
read_db {{{odb}}}
{spef_cmd}
create_clock -name clk -period {period} [get_ports clk]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_propagated_clock [all_clocks]
set regs {{}}
foreach p [get_pins -quiet -of_objects [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hs__df*"] -filter "direction == input"] {{
  if {{[get_property $p lib_pin_name] eq "D"}} {{ lappend regs $p }}
}}
report_checks -path_delay max {edge} [get_clocks clk] -to $regs -format full_clock_expanded -fields {{input_pin slew cap}} -digits 5 > {{{rpt}}}
set fh [open {{{rpt}}} r]; set text [read $fh]; close $fh
set insts {{}}
foreach line [split $text "\\n"] {{
  if {{[string match "*data arrival time*" $line]}} break
  if {{[regexp {{[v^] (\\S+)/(\\S+) \\((\\S+)\\)\\s*$}} $line -> inst port ref]}} {{
    if {{[lsearch -exact $insts $inst] < 0}} {{ lappend insts $inst }}
  }}
}}
foreach inst $insts {{
  set ename [string map {{[ \\\\[ ] \\\\]}} $inst]
  set c [get_cells $ename]
  set ref [get_property $c ref_name]
  puts "SDC_INST $inst $ref"
  foreach q [get_pins -of_objects $c] {{
    set port [get_property $q lib_pin_name]
    set net [get_nets -quiet -of_objects $q]
    set nn [expr {{$net eq "" ? "-" : [get_full_name $net]}}]
    set lp [get_lib_pins -quiet $ref/$port]
    set dir [get_property $q direction]
    if {{$dir eq "output"}} {{
      puts "SDC_PIN $inst $port output $nn"
    }} else {{
      set cap [expr {{$lp eq "" ? 0 : [get_property $lp capacitance]}}]
      set isclk [get_property $q is_clock]
      set af [get_property $q arrival_max_fall]; set sf [get_property $q slew_max_fall]
      set ar [get_property $q arrival_max_rise]; set sr [get_property $q slew_max_rise]
      set vals {{}}
      foreach v [list $af $sf $ar $sr] {{ lappend vals [expr {{$v eq "" ? "NA" : $v}}] }}
      puts "SDC_PIN $inst $port input $nn $cap $isclk [join $vals]"
    }}
  }}
}}
puts "SDC_DONE"
"""


POINT = re.compile(r"^\s*(?:(?P<cap>[\d.]+)\s+)?(?P<slew>[\d.]+)\s+(?P<delay>-?[\d.]+)\s+(?P<time>-?[\d.]+)\s+"
                   r"(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<ref>[^)]+)\)\s*$")


def parse_report(text: str) -> dict:
    """Points of the data arrival part of a full_clock_expanded report."""
    pts, edge0 = [], None
    for line in text.splitlines():
        if "data arrival time" in line:
            break
        m = re.match(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+clock clk \((rise|fall) edge\)", line)
        if m and edge0 is None:
            edge0 = float(m.group(2))
            continue
        m = POINT.match(line)
        if not m:
            continue
        pin, ref = m.group("pin"), m.group("ref")
        if ref == "in":
            inst, port = None, pin
        else:
            inst, port = pin.rsplit("/", 1)
        pts.append({"pin": pin, "inst": inst, "port": port, "ref": ref, "edge": "rise" if m.group("edge") == "^" else "fall",
                    "time": float(m.group("time")), "slew": float(m.group("slew")),
                    "cap": float(m.group("cap")) if m.group("cap") else None})
    if edge0 is None or not pts:
        raise PathSimError("no path in the OpenSTA report")
    return {"edge0": edge0, "points": pts}


def sta_path(odb, spef, our_lib, cd, period, workdir: Path) -> dict:
    from .sta import HS_LIB
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    libs = [env.hs_platform() / HS_LIB] + ([Path(our_lib).resolve()] if our_lib else [])
    rpt = workdir / "path.rpt"
    tcl = workdir / "path.tcl"
    tcl.write_text(sta_tcl(Path(odb).resolve(), Path(spef).resolve() if spef else None, libs, cd, period, rpt))
    p = proc.run([env.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], guard="openroad_block",
                 cwd=workdir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (workdir / "path.log").write_text(log)
    if "SDC_DONE" not in log:
        raise PathSimError(f"OpenSTA did not finish the path dump, see {workdir / 'path.log'}")
    path = parse_report(rpt.read_text())
    insts = {}
    for line in log.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "SDC_INST":
            insts[f[1]] = {"ref": f[2], "pins": {}}
        elif f[0] == "SDC_PIN" and f[3] == "output":
            insts[f[1]]["pins"][f[2]] = {"dir": "output", "net": f[4]}
        elif f[0] == "SDC_PIN":
            num = [None if x in ("INF", "-INF", "NA") else float(x) for x in f[7:11]]
            insts[f[1]]["pins"][f[2]] = {"dir": "input", "net": f[4], "cap": float(f[5]), "clock": f[6] == "1",
                                         "arr_fall": num[0], "slew_fall": num[1], "arr_rise": num[2], "slew_rise": num[3]}
    path["insts"] = insts
    return path


# --------------------------------------------------------------------------- functions and vectors
def lib_expr(f: str) -> str:
    """A Liberty function as a Python expression over 0/1 ints."""
    e = f.strip('"').replace("!", "~").replace("+", "|").replace("*", "&")
    e = re.sub(r"\)\s*\(", ")&(", e)
    return e


_HS_TEXT = {}


def hs_function(ref: str, port: str) -> str:
    """The `function` of an hs cell's output pin, read from the platform's tt Liberty."""
    from .sta import HS_LIB
    if "text" not in _HS_TEXT:
        _HS_TEXT["text"] = (env.hs_platform() / HS_LIB).read_text()
    text = _HS_TEXT["text"]
    i = text.find(f'cell ("{ref}")')
    if i < 0:
        raise PathSimError(f"{ref} is not in the hs Liberty")
    j = text.find("\n    cell (", i + 1)
    chunk = text[i:j if j > 0 else None]
    for m in re.finditer(r'\bpin \("(\w+)"\)', chunk):
        if m.group(1) != port:
            continue
        k = chunk.find('pin ("', m.end())
        body = chunk[m.end():k if k > 0 else None]
        f = re.search(r'\n\s*function : "([^"]*)"', body)
        if f:
            return f.group(1)
    raise PathSimError(f"{ref}/{port} has no Liberty function")


def func_of(ref: str, inst: dict, out_port: str) -> str:
    if ref in catalog.all_cells():
        c = catalog.get(ref)
        if c.family == "tb":
            return c.clock
        return c.function
    return lib_expr(hs_function(ref, out_port))


def ev(expr: str, vec: dict) -> int:
    return int(eval(expr.replace("!", "~"), {"__builtins__": {}}, dict(vec))) & 1


def sensitise(expr: str, inputs: list, pin: str, v_in: int, v_out: int) -> dict:
    """The first side vector (binary order) with f(pin = v_in) = v_out and f(pin = !v_in) = !v_out."""
    side = [p for p in inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(side)):
        vec = dict(zip(side, bits))
        if ev(expr, {**vec, pin: v_in}) == v_out and ev(expr, {**vec, pin: 1 - v_in}) == 1 - v_out:
            return vec
    raise PathSimError(f"no side vector makes {expr} follow {pin}")


# --------------------------------------------------------------------------- netlist
def subckt_text(ref: str, workdir: Path) -> tuple:
    """(netlist text, pins) of the extracted cell `ref`."""
    if ref in catalog.all_cells():
        src = catalog.get(ref).build / "ext" / f"{ref}.pex.spice"
        if not src.exists():
            raise PathSimError(f"no extracted netlist of {ref} ({src})")
        dst = workdir / "cells" / f"{ref}.pex.spice"
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
    else:
        dst = compare.extract_hs(ref, workdir / "hs" / ref)
    text, subckts = functional.normalise_netlist(dst.read_text())
    if ref.lower() not in subckts:
        raise PathSimError(f"{dst} has no subckt {ref}")
    return text, subckts[ref.lower()]


def ramp_s(slew_ns: float) -> float:
    return max(slew_ns / 0.6, 0.005) * 1e-9


class Net:
    def __init__(self):
        self.ids = {}

    def __call__(self, name: str) -> str:
        if name not in self.ids:
            self.ids[name] = f"n{len(self.ids)}"
        return self.ids[name]


def pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def build(path: dict, cd: bool, workdir: Path, period: float, activity: float | None, seed: int = SEED) -> dict:
    """Netlist text of the path: delay bench (activity None) or energy bench (random side inputs)."""
    pts, insts = path["points"], path["insts"]
    T = period * 1e-9
    t_edge = 0.5 * T if cd else T            # the measured clock edge (CD: the fall; static: the 2nd rise)
    ncyc = 1 if activity is None else NCYC[activity]
    t_stop = (1 if cd else 1.5) * T if activity is None else (ncyc + 1) * T + (0.0 if cd else 0.5 * T)
    rel = lambda a: None if a is None else (a - path["edge0"]) * 1e-9   # STA time -> time after the edge
    name = Net()
    on_pins = {p["pin"]: p for p in pts}
    net_of = {}
    lines, sources, texts, loads = [], [], {}, []
    rnd = random.Random(seed)

    def clock_wave(t_rel, ramp):
        """Ideal clock, t_rel after the port's. CD: high first, falling at k T + T/2, rising at (k + 1) T;
        static: low first, a first rise at 0.2 T (the launching register takes its initial D), then
        rising at k T and falling at k T + T/2 (k >= 1)."""
        if cd:
            w = [(0.0, VDD)]
            for k in range(ncyc + 1):
                tf, tr = k * T + 0.5 * T + t_rel, (k + 1) * T + t_rel
                w += [(tf, VDD), (tf + ramp, 0.0), (tr, 0.0), (tr + ramp, VDD)]
        else:
            w = [(0.0, 0.0)]
            for k in range(ncyc + 2):
                tr = (k * T if k else 0.2 * T) + t_rel
                tf = (k * T if k else 0.2 * T) + 0.5 * T + t_rel
                w += [(tr, 0.0), (tr + ramp, VDD), (tf, VDD), (tf + ramp, 0.0)]
        return w

    def random_wave(initial, t_change):
        vals, v = [], initial
        for k in range(ncyc + 2):
            vals.append(v)
            if activity is not None and rnd.random() < activity:
                v = 1 - v
        w = [(0.0, VDD * vals[0])]
        for k in range(1, len(vals)):
            if vals[k] != vals[k - 1]:
                t = k * T + t_change
                w += [(t, VDD * vals[k - 1]), (t + 50e-12, VDD * vals[k])]
        return w

    # the clock port
    clk = name("clk")
    sources.append(("vclk", clk, clock_wave(0.0, CLK_RAMP_PS * 1e-12)))
    # walk the path: each instance with its on-path input and output point
    by_inst = {}
    for i, p in enumerate(pts):
        if p["inst"] is None:
            continue
        by_inst.setdefault(p["inst"], []).append(i)
    prev_net = clk
    meas = [(pts[0]["pin"], clk, pts[0]["edge"], pts[0]["time"])]
    n_src = 0
    for inst, idx in by_inst.items():
        ref = insts[inst]["ref"]
        pins = insts[inst]["pins"]
        if ref not in texts:
            texts[ref] = subckt_text(ref, workdir)
        _, order = texts[ref]
        p_in = next((pts[i] for i in idx if pins.get(pts[i]["port"], {}).get("dir") == "input"), None)
        p_out = next((pts[i] for i in idx if pins.get(pts[i]["port"], {}).get("dir") == "output"), None)
        conn = {}
        if p_in:
            conn[p_in["port"]] = prev_net
            meas.append((p_in["pin"], prev_net, p_in["edge"], p_in["time"]))
        if p_out:
            nout = name(pins[p_out["port"]]["net"])
            conn[p_out["port"]] = nout
            meas.append((p_out["pin"], nout, p_out["edge"], p_out["time"]))
        # side inputs
        inputs = [q for q, d in pins.items() if d["dir"] == "input"]
        cell = catalog.get(ref) if ref in catalog.all_cells() else None
        data = [q for q in inputs if not pins[q]["clock"]]
        side = {}
        if p_out is not None and p_in is not None:
            vin = 1 if p_in["edge"] == "rise" else 0
            vout = 1 if p_out["edge"] == "rise" else 0
            if ref.startswith(FLOPS):
                side = {"D": vout}
            elif cell is not None and cell.family == "cd" and p_in["port"] == cell.clock:
                f0 = [dict(zip(cell.inputs, b)) for b in itertools.product((0, 1), repeat=len(cell.inputs))
                      if ev(cell.function, dict(zip(cell.inputs, b))) == 0]
                side = f0[-1]
            elif cell is not None and cell.family == "tb":
                side = {}
            elif cell is not None and cell.family == "dr":
                raise PathSimError(f"{inst} ({ref}): a dual-rail cell on the path is not simulated here")
            else:
                expr = func_of(ref, insts[inst], p_out["port"])
                side = sensitise(expr, data, p_in["port"], vin, vout)
        for q in inputs:
            if q in conn:
                continue
            d = pins[q]
            node = f"s{n_src}"
            n_src += 1
            conn[q] = node
            if d["clock"]:
                # an off-path clock pin: ideal ramp at STA's arrival and slew
                t = rel(d["arr_fall"] if cd else d["arr_rise"])
                s = d["slew_fall"] if cd else d["slew_rise"]
                if t is None:
                    raise PathSimError(f"no clock arrival at {inst}/{q}")
                sources.append((f"v{node}", node, clock_wave(t, ramp_s(s))))
                continue
            v0 = side.get(q, 0)
            if activity is None:
                if ref.startswith(FLOPS) and q == "D":
                    # the register holds the opposite first: D flips at clk's first fall
                    sources.append((f"v{node}", node, [(0.0, VDD * (1 - v0)), (0.5 * T, VDD * (1 - v0)),
                                                       (0.5 * T + 50e-12, VDD * v0)]))
                else:
                    sources.append((f"v{node}", node, [(0.0, VDD * v0)]))
            else:
                t_ch = 0.5 * T if ref.startswith(FLOPS) else T_IN_PS * 1e-12
                sources.append((f"v{node}", node, random_wave(rnd.randint(0, 1), t_ch)))
        for q in order:
            if q in SUPPLY:
                conn[q] = SUPPLY[q]
            elif q not in conn:
                conn[q] = f"o{n_src}"   # an output off the path (open)
                n_src += 1
        lines.append(f"X{len(lines)} " + " ".join(conn[q] for q in order) + f" {ref}")
        if p_out:
            c_tot = p_out["cap"] or 0.0
            nxt = pts[pts.index(p_out) + 1] if pts.index(p_out) + 1 < len(pts) else None
            c_next = 0.0
            if nxt is not None and nxt["inst"] in by_inst:
                c_next = insts[nxt["inst"]]["pins"][nxt["port"]]["cap"]
            loads.append((nout, max(c_tot - c_next, 0.0)))
            prev_net = nout
    # endpoint (a register D, not instantiated): its load is in the last Cap
    return {"cells": texts, "insts": lines, "sources": sources, "loads": loads, "meas": meas,
            "t_edge": t_edge, "t_stop": t_stop, "T": T, "ncyc": ncyc}


def deck(b: dict, models: Path, activity: float | None, out: Path) -> str:
    L = ["* block critical path (steadydelaycells.block.pathsim)", f'.include "{models}"', ".temp 25",
         ".option method=gear"]
    for text, _ in b["cells"].values():
        L.append(text)
    L.append(f"vdd vdd 0 {VDD}")
    for nm, node, w in b["sources"]:
        L.append(f"{nm} {node} 0 {pwl(w)}")
    L += b["insts"]
    for i, (node, c) in enumerate(b["loads"]):
        L.append(f"cl{i} {node} 0 {c * 1e-12:.5e}")
    # delay: 2 ps steps at most; energy: 5 ps (a 40-cycle run took 10 minutes at 2 ps)
    ctl = [".control", f"tran {'2p' if activity is None else '5p'} {b['t_stop']:.6e}"]
    if activity is None:
        for i, (pin, node, edge, _) in enumerate(b["meas"]):
            ctl.append(f"meas tran t{i} when v({node})={VDD / 2} {edge}=1 td={b['t_edge'] - 20e-12:.6e}")
        ctl.append(f"echo SDC_CLK_EDGE {b['t_edge']:.6e}")
        for i in range(len(b["meas"])):
            ctl.append(f"echo SDC_T {i} $&t{i}")
    else:
        t0, t1 = b["T"], b["T"] * (b["ncyc"] + 1)
        terms = [f"-{VDD}*i(vdd)"] + [f"-v({node})*i({nm})" for nm, node, _ in b["sources"]]
        ctl.append("let ptot = " + " + ".join(terms))
        ctl.append(f"meas tran etot integ ptot from={t0:.6e} to={t1:.6e}")
        ctl.append(f"meas tran evdd integ i(vdd) from={t0:.6e} to={t1:.6e}")
        ctl.append("echo SDC_E $&etot $&evdd")
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


def ngspice(text: str, workdir: Path, name: str, guard: str) -> str:
    """ngspice in a folder of its own, workdir/<name> (runs side by side must not share .spiceinit or
    ngspice's scratch files); deck and log are <name>.spice and <name>.log there."""
    run_dir = workdir / name
    run_dir.mkdir(parents=True, exist_ok=True)
    cir = run_dir / f"{name}.spice"
    cir.write_text(text)
    spice.write_spiceinit(run_dir)
    p = proc.run([env.tool("ngspice"), "-b", cir.name], guard=guard, cwd=run_dir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / f"{name}.log").write_text(log)
    return log


def run(odb, spef, our_lib, cd: bool, period: float, workdir: Path, energy_period: float | None = None) -> dict:
    workdir = Path(workdir).resolve()
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    path = sta_path(odb, spef, our_lib, cd, period, workdir)
    models = spice.write_wrapper("tt", workdir)
    # delay: one edge, the clock's other edge well after the endpoint
    last = max(p["time"] for p in path["points"]) - path["edge0"]
    b = build(path, cd, workdir, max(period, 2 * last + 2.0), None)
    log = ngspice(deck(b, models, None, workdir), workdir, "delay", guard="ngspice_path_delay")
    got = {}
    for line in log.splitlines():
        m = re.match(r"SDC_T (\d+) (\S+)", line)
        if m:
            try:
                got[int(m.group(1))] = float(m.group(2))
            except ValueError:
                got[int(m.group(1))] = None
    if not got:
        raise PathSimError(f"ngspice gave no delays, see {workdir / 'delay' / 'delay.log'}")
    t0 = got.get(0)
    if t0 is None:
        raise PathSimError(f"no clock edge in ngspice, see {workdir / 'delay' / 'delay.log'}")
    stages = []
    for i, (pin, node, edge, sta_t) in enumerate(b["meas"]):
        t = got.get(i)
        stages.append({"pin": pin, "edge": edge, "sta_ns": round(sta_t - path["edge0"], 4),
                       "spice_ns": None if t is None else round((t - t0) * 1e9, 4)})
    end = stages[-1]
    if end["spice_ns"] is None:
        raise PathSimError(f"the endpoint {end['pin']} never made its {end['edge']} in ngspice "
                           f"(see {workdir / 'delay' / 'delay.log'})")
    err = (end["spice_ns"] - end["sta_ns"]) / end["sta_ns"]
    res = {"endpoint": end["pin"], "sta_ns": end["sta_ns"], "spice_ns": end["spice_ns"], "rel_error": round(err, 4),
           "cells": len({s['pin'].rsplit('/', 1)[0] for s in stages if '/' in s['pin']}),
           "stages": stages, "workdir": str(workdir)}
    # energy per add at 100 % and 10 % activity
    ep = energy_period or period
    res["energy_period_ns"] = ep
    from concurrent.futures import ThreadPoolExecutor
    benches = {act: build(path, cd, workdir, ep, act) for act in (1.0, 0.1)}
    with ThreadPoolExecutor(2) as ex:   # the two activities side by side (ngspice is single-threaded)
        logs = dict(zip(benches, ex.map(lambda a: ngspice(deck(benches[a], models, a, workdir), workdir,
                                                           f"energy_{int(a * 100)}", guard="ngspice_path_energy"),
                                        benches)))
    for act, be in benches.items():
        log = logs[act]
        m = re.search(r"SDC_E (\S+) (\S+)", log)
        if not m:
            name = f"energy_{int(act * 100)}"
            raise PathSimError(f"ngspice gave no energy, see {workdir / name / (name + '.log')}")
        res[f"energy_{int(act * 100)}_pj"] = round(float(m.group(1)) / be["ncyc"] * 1e12, 4)
        res[f"energy_{int(act * 100)}_vdd_pj"] = round(-float(m.group(2)) * VDD / be["ncyc"] * 1e12, 4)
    return res
