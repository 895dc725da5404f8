"""ngspice on the routed block's critical path: SPICE delay against OpenSTA, D-Q leads, energy per add.

    r = run(odb, spef, our_lib, cd, period_ns, workdir, energy_period=, high=, corners=)

The path is the one sta.py reports as the critical one: CD block, the evaluation (launched at clk's
fall, ending on a register D); static baseline, clk's rise to a register D. OpenSTA (same libraries,
same SPEF, the block's own SDC as sta.py) writes the path pin by pin (full_clock_expanded: the clock
tree, the phase line, the cells), each on-path instance's pins and nets, the Liberty functions of their
outputs, input pin capacitances and, for the clock pins off the path (a CD cell in D-Q mode is clocked
by its own phase), the cells that drive them back to clk's port, each net with its routed total C.

Netlist: every instance on the path, and every cell driving one of its clock pins, is its Magic
extraction with C (ours: build/cells/<cell>/ext/<cell>.pex.spice, copied into the work folder; hs:
extracted from the platform GDS at run time with the same Magic commands, compare.extract_hs), FET-only
models of the corner (sim/spice.py). Each net carries its routed load from the SPEF as one lumped C
(OpenSTA's total: wire + pins) less the input capacitance of the pins in the netlist (no wire R: the
SPEF's RC is lumped). The clock port is an ideal ramp (STA: slew 0; here 10 ps), high for the spec's
high time first (CD) or low first (static).

* Delay, at every corner: side inputs held at a vector that sensitises each on-path arc in the direction
  STA reports (the first such vector in binary order; a CD cell launched from CLK gets an f = 0 vector).
  The arrival of every on-path pin (50 %) after clk's 50 % is set beside STA's (tt); the error is that of
  the endpoint. At each D-Q stage (a CD cell whose on-path input is a data pin) the fall of its CLK pin
  and of that data pin: the lead.
* Energy per add: the same netlist for NCYC cycles of the clock at `energy_period` (the block's min period
  where it has one; at another corner scaled by the path's delay there against tt's), every side input
  (and the launching register's D) a random sequence in which each input toggles with probability
  `activity` per cycle (1.0: every cycle; seed fixed), changing T_IN_PS after clk's rise (a register's
  clock-to-Q), the static D at clk's fall. Energy = the energy delivered by every source (VDD and the ideal
  input and clock sources, integral of v i) over the counted cycles (a warm-up cycle first) / cycles: the
  critical path's cells and the clock cells that drive them (their nets' whole routed loads), not the
  whole block.
"""
from __future__ import annotations

import itertools
import random
import re
import shutil
from pathlib import Path

from .. import catalog, env, proc
from . import spec as block_spec
from ..sim import compare, functional, spice

VDD = 1.8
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
def sta_tcl(odb: Path, spef: Path | None, libs: list, cd: bool, period: float, rpt: Path) -> str:
    from .sta import SDC
    reads = "\n".join(f"read_liberty {{{l}}}" for l in libs)
    rc = env.hs_platform() / "setRC.tcl"
    spef_cmd = f"read_spef {{{spef}}}" if spef else f"source {{{rc}}}\nestimate_parasitics -placement"
    edge = "-fall_from" if cd else "-rise_from"
    return f"""
{reads}
read_db {{{odb}}}
{spef_cmd}
set ::env(DESIGN_NAME) {"sdc_block" if cd else "sdc_block_static"}
set ::env(SDC_VARIANT) {"cd" if cd else "static"}
set ::env(SDC_SPEC) {{{block_spec.PATH}}}
set ::env(SDC_PERIOD) {period}
read_sdc {{{SDC}}}
set_propagated_clock [all_clocks]
set regs {{}}
foreach p [get_pins -quiet -of_objects [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hs__df*"] -filter "direction == input"] {{
  if {{[get_property $p lib_pin_name] eq "D"}} {{ lappend regs $p }}
}}
report_checks -path_delay max {edge} [get_clocks clk] -to $regs -format full_clock_expanded -fields {{input_pin slew cap}} -digits 5 > {{{rpt}}}
set fh [open {{{rpt}}} r]; set text [read $fh]; close $fh
set insts {{}}
set clknets {{}}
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
      if {{$isclk && $nn ne "-"}} {{ lappend clknets $nn }}
    }}
  }}
}}
# the cells that drive the clock pins of the path's cells, back to clk's port: each net once, with its
# total capacitance (pins and wire), its driver and the driver's input net
proc esc {{name}} {{ return [string map {{[ \\\\[ ] \\\\]}} $name] }}
proc net_of {{name}} {{ return [get_nets [esc $name]] }}
proc total_cap {{net}} {{
  # (the body runs in with_output_to_variable's own scope: the name goes in as a word of it)
  with_output_to_variable v [list report_net -digits 6 [esc $net]]
  if {{[regexp {{Total capacitance:\\s*([\\d.]+)}} $v -> c]}} {{ return $c }}
  return 0
}}
proc dump_net {{net}} {{
  if {{[info exists ::seen($net)]}} return
  set ::seen($net) 1
  set drv [get_pins -quiet -of_objects [net_of $net] -filter "direction == output"]
  if {{$drv eq ""}} {{ puts "SDC_NET $net [total_cap $net] - - - - - 0"; return }}
  set inst [get_cells -of_objects $drv]
  set ref [get_property $inst ref_name]
  set q [lindex [get_pins -of_objects $inst -filter "direction == input"] 0]
  set in_net [get_full_name [get_nets -of_objects $q]]
  set lp [get_lib_pins -quiet $ref/[get_property $q lib_pin_name]]
  set cap [expr {{$lp eq "" ? 0 : [get_property $lp capacitance]}}]
  puts "SDC_NET $net [total_cap $net] [get_full_name $inst] $ref [get_property $drv lib_pin_name] [get_property $q lib_pin_name] $in_net $cap"
  dump_net $in_net
}}
foreach n $clknets {{ dump_net $n }}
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
    insts, nets = {}, {}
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
        elif f[0] == "SDC_NET":
            nets[f[1]] = {"cap": float(f[2]), "inst": None if f[3] == "-" else f[3], "ref": f[4], "out": f[5],
                          "in": f[6], "in_net": f[7], "in_cap": float(f[8])}
    path["insts"] = insts
    path["clock_nets"] = nets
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


class Net:
    def __init__(self):
        self.ids = {}

    def __call__(self, name: str) -> str:
        if name not in self.ids:
            self.ids[name] = f"n{len(self.ids)}"
        return self.ids[name]


def pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def build(path: dict, cd: bool, workdir: Path, period: float, activity: float | None, high: float | None = None,
          vdd: float = VDD, seed: int = SEED) -> dict:
    """Netlist text of the path: delay bench (activity None) or energy bench (random side inputs).
    `high`: clk's high time (ns; the spec's), `vdd`: the corner's supply."""
    pts, insts = path["points"], path["insts"]
    T = period * 1e-9
    H = (high if high is not None else period / 2) * 1e-9
    t_edge = H if cd else T                  # the measured clock edge (CD: the fall; static: the 2nd rise)
    ncyc = 1 if activity is None else NCYC[activity]
    t_stop = (1 if cd else 1.5) * T if activity is None else (ncyc + 1) * T + (0.0 if cd else H)
    name = Net()
    lines, sources, texts = [], [], {}
    net_cap, pin_cap = {}, {}                # node -> routed total C (pF); node -> C of the modelled pins on it
    rnd = random.Random(seed)

    def clock_wave(t_rel, ramp):
        """Ideal clock, t_rel after the port's. CD: high first, falling at k T + H, rising at (k + 1) T;
        static: low first, a first rise at 0.2 T (the launching register takes its initial D), then
        rising at k T and falling at k T + H (k >= 1)."""
        if cd:
            w = [(0.0, vdd)]
            for k in range(ncyc + 1):
                tf, tr = k * T + H + t_rel, (k + 1) * T + t_rel
                w += [(tf, vdd), (tf + ramp, 0.0), (tr, 0.0), (tr + ramp, vdd)]
        else:
            w = [(0.0, 0.0)]
            for k in range(ncyc + 2):
                tr = (k * T if k else 0.2 * T) + t_rel
                w += [(tr, 0.0), (tr + ramp, vdd), (tr + H, vdd), (tr + H + ramp, 0.0)]
        return w

    def random_wave(initial, t_change):
        vals, v = [], initial
        for k in range(ncyc + 2):
            vals.append(v)
            if activity is not None and rnd.random() < activity:
                v = 1 - v
        w = [(0.0, vdd * vals[0])]
        for k in range(1, len(vals)):
            if vals[k] != vals[k - 1]:
                t = k * T + t_change
                w += [(t, vdd * vals[k - 1]), (t + 50e-12, vdd * vals[k])]
        return w

    def instance(ref, conn):
        if ref not in texts:
            texts[ref] = subckt_text(ref, workdir)
        for q in texts[ref][1]:
            if q in SUPPLY:
                conn[q] = SUPPLY[q]
        lines.append(f"X{len(lines)} " + " ".join(conn[q] for q in texts[ref][1]) + f" {ref}")

    # the clock port
    clk = name("clk")
    sources.append(("vclk", clk, clock_wave(0.0, CLK_RAMP_PS * 1e-12)))
    # walk the path: each instance with its on-path input and output point
    by_inst = {}
    for i, p in enumerate(pts):
        if p["inst"] is None:
            continue
        by_inst.setdefault(p["inst"], []).append(i)
    on_nets = {"clk"} | {insts[i]["pins"][pts[k]["port"]]["net"] for i, ks in by_inst.items() for k in ks
                         if insts[i]["pins"].get(pts[k]["port"], {}).get("dir") == "output"}
    clock_nets = path.get("clock_nets", {})
    driven = set()

    def clock_node(net):
        """The node of a clock net; the cells that drive it (back to the path or clk's port) instantiated."""
        node = name(net)
        if net in on_nets or net in driven:
            return node
        d = clock_nets.get(net)
        if d is None or d["inst"] is None:
            if net != "clk":
                raise PathSimError(f"clock net {net}: no driver found back to clk")
            return node
        driven.add(net)
        net_cap[node] = d["cap"]
        src = clock_node(d["in_net"])
        pin_cap[src] = pin_cap.get(src, 0.0) + d["in_cap"]
        instance(d["ref"], {d["in"]: src, d["out"]: node})
        return node

    prev_net = clk
    meas = [(pts[0]["pin"], clk, pts[0]["edge"], pts[0]["time"])]
    leads = []                               # (instance, its CLK node, its on-path data node): D-Q stages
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
            pin_cap[prev_net] = pin_cap.get(prev_net, 0.0) + pins[p_in["port"]]["cap"]
            meas.append((p_in["pin"], prev_net, p_in["edge"], p_in["time"]))
        if p_out:
            nout = name(pins[p_out["port"]]["net"])
            conn[p_out["port"]] = nout
            net_cap[nout] = p_out["cap"] or 0.0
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
            if d["clock"]:
                # an off-path clock pin: driven by its own clock cells (phase steps, tree buffers)
                conn[q] = clock_node(d["net"])
                pin_cap[conn[q]] = pin_cap.get(conn[q], 0.0) + d["cap"]
                if cell is not None and cell.family == "cd" and p_in is not None and p_in["port"] != q:
                    leads.append((inst, conn[q], conn[p_in["port"]]))
                continue
            node = f"s{n_src}"
            n_src += 1
            conn[q] = node
            v0 = side.get(q, 0)
            if activity is None:
                if ref.startswith(FLOPS) and q == "D":
                    # the register holds the opposite first: D flips at clk's first fall (0.2 T + H)
                    t_d = 0.2 * T + H
                    sources.append((f"v{node}", node, [(0.0, vdd * (1 - v0)), (t_d, vdd * (1 - v0)),
                                                       (t_d + 50e-12, vdd * v0)]))
                else:
                    sources.append((f"v{node}", node, [(0.0, vdd * v0)]))
            else:
                t_ch = H if ref.startswith(FLOPS) else T_IN_PS * 1e-12
                sources.append((f"v{node}", node, random_wave(rnd.randint(0, 1), t_ch)))
        for q in order:
            if q not in conn and q not in SUPPLY:
                conn[q] = f"o{n_src}"   # an output off the path (open)
                n_src += 1
        instance(ref, conn)
        if p_out:
            prev_net = nout
    # each net's routed load less the pins of the cells in the netlist (the endpoint register is not
    # instantiated: its pin stays in the last net's load)
    loads = [(node, max(c - pin_cap.get(node, 0.0), 0.0)) for node, c in net_cap.items()]
    return {"cells": texts, "insts": lines, "sources": sources, "loads": loads, "meas": meas, "leads": leads,
            "t_edge": t_edge, "t_stop": t_stop, "T": T, "ncyc": ncyc, "vdd": vdd}


def deck(b: dict, models: Path, activity: float | None, out: Path, temp: float = 25.0) -> str:
    L = ["* block critical path (steadydelaycells.block.pathsim)", f'.include "{models}"', f".temp {temp}",
         ".option method=gear"]
    for text, _ in b["cells"].values():
        L.append(text)
    vdd = b["vdd"]
    L.append(f"vdd vdd 0 {vdd}")
    for nm, node, w in b["sources"]:
        L.append(f"{nm} {node} 0 {pwl(w)}")
    L += b["insts"]
    for i, (node, c) in enumerate(b["loads"]):
        L.append(f"cl{i} {node} 0 {c * 1e-12:.5e}")
    # delay: 2 ps steps at most; energy: 5 ps (a 40-cycle run took 10 minutes at 2 ps)
    ctl = [".control", f"tran {'2p' if activity is None else '5p'} {b['t_stop']:.6e}"]
    if activity is None:
        for i, (pin, node, edge, _) in enumerate(b["meas"]):
            ctl.append(f"meas tran t{i} when v({node})={vdd / 2} {edge}=1 td={b['t_edge'] - 20e-12:.6e}")
        # D-Q stages: the fall of the clock pin and of the on-path data pin
        for i, (_, ck, dn) in enumerate(b["leads"]):
            ctl.append(f"meas tran lc{i} when v({ck})={vdd / 2} fall=1 td={b['t_edge'] - 20e-12:.6e}")
            ctl.append(f"meas tran ld{i} when v({dn})={vdd / 2} fall=1 td={b['t_edge'] - 20e-12:.6e}")
        ctl.append(f"echo SDC_CLK_EDGE {b['t_edge']:.6e}")
        for i in range(len(b["meas"])):
            ctl.append(f"echo SDC_T {i} $&t{i}")
        for i in range(len(b["leads"])):
            ctl.append(f"echo SDC_LEAD {i} $&lc{i} $&ld{i}")
    else:
        t0, t1 = b["T"], b["T"] * (b["ncyc"] + 1)
        terms = [f"-{vdd}*i(vdd)"] + [f"-v({node})*i({nm})" for nm, node, _ in b["sources"]]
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


def _floats(log: str, tag: str) -> dict:
    """{index: [floats or None]} of the `SDC_<tag> i v...` lines of an ngspice log."""
    out = {}
    for line in log.splitlines():
        f = line.split()
        if len(f) >= 3 and f[0] == f"SDC_{tag}" and f[1].isdigit():
            vals = []
            for x in f[2:]:
                try:
                    vals.append(float(x))
                except ValueError:
                    vals.append(None)
            out[int(f[1])] = vals
    return out


def delay(path: dict, cd: bool, workdir: Path, period: float, high: float, corner: str) -> dict:
    """The path's delay bench at `corner`: every on-path pin's arrival and, at each D-Q stage, the lead
    of its clock's fall over its data's."""
    c = spice.corner(corner)
    models = spice.write_wrapper(corner, workdir)
    # one edge; the clock's other edge well after the endpoint
    last = max(p["time"] for p in path["points"]) - path["edge0"]
    b = build(path, cd, workdir, max(period, 2 * last + 2.0), None, high=high, vdd=c.vdd)
    name = f"delay_{corner}"
    log = ngspice(deck(b, models, None, workdir, temp=c.temp), workdir, name, guard="ngspice_path_delay")
    got = {i: v[0] for i, v in _floats(log, "T").items()}
    where = workdir / name / f"{name}.log"
    if not got:
        raise PathSimError(f"ngspice gave no delays, see {where}")
    t0 = got.get(0)
    if t0 is None:
        raise PathSimError(f"no clock edge in ngspice, see {where}")
    stages = []
    for i, (pin, node, edge, sta_t) in enumerate(b["meas"]):
        t = got.get(i)
        stages.append({"pin": pin, "edge": edge, "sta_ns": round(sta_t - path["edge0"], 4),
                       "spice_ns": None if t is None else round((t - t0) * 1e9, 4)})
    end = stages[-1]
    if end["spice_ns"] is None:
        raise PathSimError(f"the endpoint {end['pin']} never made its {end['edge']} in ngspice at {corner} "
                           f"(see {where})")
    leads = []
    for i, (ck, dn) in _floats(log, "LEAD").items():
        inst = b["leads"][i][0]
        leads.append({"inst": inst, "clock_ns": None if ck is None else round((ck - t0) * 1e9, 4),
                      "data_ns": None if dn is None else round((dn - t0) * 1e9, 4),
                      "lead_ns": None if ck is None or dn is None else round((dn - ck) * 1e9, 4)})
    return {"stages": stages, "spice_ns": end["spice_ns"], "leads": leads}


def run(odb, spef, our_lib, cd: bool, period: float, workdir: Path, energy_period: float | None = None,
        high: float | None = None, corners=("tt",)) -> dict:
    """The critical path at tt (against STA) and at the other `corners`; energy per add at tt."""
    workdir = Path(workdir).resolve()
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    path = sta_path(odb, spef, our_lib, cd, period, workdir)
    high = period / 2 if high is None else high
    at = {c: delay(path, cd, workdir, period, high, c) for c in ("tt", *[c for c in corners if c != "tt"])}
    tt = at["tt"]
    stages = tt["stages"]
    end = stages[-1]
    err = (end["spice_ns"] - end["sta_ns"]) / end["sta_ns"]
    res = {"endpoint": end["pin"], "sta_ns": end["sta_ns"], "spice_ns": end["spice_ns"], "rel_error": round(err, 4),
           "cells": len({s['pin'].rsplit('/', 1)[0] for s in stages if '/' in s['pin']}),
           "stages": stages, "high_ns": high, "workdir": str(workdir),
           "corners": {c: {"spice_ns": v["spice_ns"], "leads": v["leads"]} for c, v in at.items()}}
    # energy per add at 100 % and 10 % activity at tt, at `energy_period`; at the other corners at 100 % only
    # (run time: the 10 % bench is the long one), at that period scaled by the path's SPICE delay against tt's
    # (the block at the corner runs that much slower)
    ep = energy_period or period
    res["energy_period_ns"] = ep
    from concurrent.futures import ThreadPoolExecutor
    jobs = {}
    for c in at:
        cn = spice.corner(c)
        ep_c = ep * at[c]["spice_ns"] / tt["spice_ns"]
        res["corners"][c]["energy_period_ns"] = round(ep_c, 4)
        models = spice.write_wrapper(c, workdir)
        for act in ((1.0, 0.1) if c == "tt" else (1.0,)):
            jobs[(c, act)] = (build(path, cd, workdir, ep_c, act, high=high, vdd=cn.vdd), models, cn.temp)

    def one(key):
        (c, act), (be, models, temp) = key, jobs[key]
        return ngspice(deck(be, models, act, workdir, temp=temp), workdir, f"energy_{c}_{int(act * 100)}",
                       guard="ngspice_path_energy")
    with ThreadPoolExecutor(2) as ex:   # two runs side by side (ngspice is single-threaded)
        logs = dict(zip(jobs, ex.map(one, jobs)))
    for (c, act), log in logs.items():
        be = jobs[(c, act)][0]
        m = re.search(r"SDC_E (\S+) (\S+)", log)
        if not m:
            name = f"energy_{c}_{int(act * 100)}"
            raise PathSimError(f"ngspice gave no energy, see {workdir / name / (name + '.log')}")
        res["corners"][c][f"energy_{int(act * 100)}_pj"] = round(float(m.group(1)) / be["ncyc"] * 1e12, 4)
        res["corners"][c][f"energy_{int(act * 100)}_vdd_pj"] = round(-float(m.group(2)) * be["vdd"] / be["ncyc"] * 1e12, 4)
    for k in ("energy_100_pj", "energy_10_pj", "energy_100_vdd_pj", "energy_10_vdd_pj"):
        res[k] = res["corners"]["tt"][k]
    return res
