"""Functional test of a CD cell netlist in ngspice against its Verilog model in Icarus.

The same stimulus drives both: every combination of the inputs, applied while CLK is
high, in binary order and then in reverse order (so every vector is seen after two
different predecessors). CLK then falls and X is sampled late in the low phase
(evaluation, X = function) and just before CLK falls (pre-discharge, X = 1).
Expected values come from simulating the build's Verilog view (cell.built_verilog) in Icarus, never from Python.

ngspice runs once per call: one process, one .control block that `source`s a small
circuit per corner (FET-only model wrapper of that corner, .temp, VDD), so the models
are loaded once per corner. The DUT netlist is either the hand CDL or a Magic
(ext2spice) netlist: the pin order is read from its .subckt line, M-cards of sky130
devices are turned into X-cards and w/l/ad/as/pd/ps are rewritten in microns (the
unit the kit's models expect under their own `.option scale=1.0u`), whatever the
netlist's `.option scale` or unit suffixes.
"""
import itertools
import re
import time
from pathlib import Path

from .. import env, proc
from ..catalog import Cell
from . import spice

# Stimulus timing (ps).
T_HIGH = 2000          # CLK high phase (pre-discharge); inputs change in it
T_LOW = 2000           # CLK low phase (evaluation)
T_INPUT = 300          # inputs change this long after CLK rises
T_SAMPLE = 200         # samples are taken this long before the end of each phase
SLEW = 50              # 10-90 % transition time of CLK and inputs
RAMP = SLEW / 0.8      # 0-100 % ramp of the PWL sources
C_LOAD = 5e-15         # output load (F)
T_STEP = 2             # maximum transient step (ps)

HIGH_FRAC = 0.8        # a 1 must be above 0.8 VDD
LOW_FRAC = 0.2         # a 0 must be below 0.2 VDD

DEVICE_PREFIX = "sky130_fd_pr__"
SUBSTRATE = ("VSUBS", "VSUB")   # substrate port names Magic may add to an extracted subckt
_LINEAR = ("w", "l", "pd", "ps", "sa", "sb", "sd")
_AREA = ("ad", "as")
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)$", re.I)


# --------------------------------------------------------------------------- netlist
def _number(text: str):
    """(value, had_suffix) of a SPICE number, or None if it is not a plain number."""
    m = _NUM.match(text.strip())
    if not m:
        return None
    val = float(m.group(1))
    if m.group(2):
        return val * _SUFFIX[m.group(2).lower()], True
    return val, False


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _logical_lines(text: str) -> list:
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _to_um(value: str, scale, is_m_card: bool, power: int) -> str:
    """A geometric value in microns (power 1) or square microns (power 2)."""
    n = _number(value)
    if n is None:
        return value          # an expression: leave it to ngspice
    v, suffixed = n
    if suffixed:
        metres = v
    elif scale is not None:
        metres = v * scale ** power
    elif is_m_card and v < 1e-3 ** power:
        metres = v            # a bare MOSFET card value in SI units
    else:
        return _fmt(v)        # already microns
    return _fmt(metres / 1e-6 ** power)


def normalise_netlist(text: str) -> tuple:
    """(netlist text for ngspice, {subckt name (lower): [pins]}).

    Drops `.option scale` and `.end`, turns M-cards of sky130 devices into X-cards and
    writes geometric parameters in microns.
    """
    lines = _logical_lines(text)
    scale = None
    for line in lines:
        m = re.match(r"^\s*\.options?\b.*\bscale\s*=\s*(\S+)", line, re.I)
        if m:
            n = _number(m.group(1))
            if n is None:
                raise ValueError(f"cannot read .option scale value '{m.group(1)}'")
            scale = n[0]
    out, subckts = [], {}
    for line in lines:
        s = line.strip()
        low = s.lower()
        if not s or s.startswith("*"):
            out.append(line)
            continue
        if low.startswith(".option") and "scale" in low:
            rest = re.sub(r"\bscale\s*=\s*\S+", "", s, flags=re.I).split(None, 1)
            if len(rest) > 1 and rest[1].strip():
                out.append(rest[0] + " " + rest[1])
            out.append(f"* (scale {scale:g} m applied to the device sizes below)")
            continue
        if low == ".end":
            continue
        if low.startswith(".subckt"):
            toks = s.split()
            pins = [t for t in toks[2:] if "=" not in t]
            subckts[toks[1].lower()] = pins
            out.append(s)
            continue
        if low[0] in "mx":
            s2 = re.sub(r"\s*=\s*", "=", s)
            toks = s2.split()
            is_m = low[0] == "m"
            if is_m:
                if len(toks) < 6:
                    out.append(s)
                    continue
                mi = 5
            else:
                pos = [i for i, t in enumerate(toks) if "=" not in t]
                mi = pos[-1]
            model = toks[mi]
            if not model.lower().startswith(DEVICE_PREFIX):
                out.append(s)
                continue
            name = toks[0]
            if is_m:
                name = "X" + name
            params = []
            for t in toks[mi + 1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    kl = k.lower()
                    if kl in _LINEAR:
                        v = _to_um(v, scale, is_m, 1)
                    elif kl in _AREA:
                        v = _to_um(v, scale, is_m, 2)
                    params.append(f"{k}={v}")
                else:
                    params.append(t)
            out.append(" ".join([name, *toks[1:mi], model, *params]))
            continue
        out.append(s)
    return "\n".join(out) + "\n", subckts


# --------------------------------------------------------------------------- stimulus
def vectors(cell: Cell) -> list:
    """Input vectors in the order applied: binary order, then the reverse."""
    combos = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
    return combos + combos[::-1]


def schedule(cell: Cell) -> dict:
    """Events {signal: [(t_ps, value)]} and samples [(t_ps, cycle, phase)]."""
    vecs = vectors(cell)
    period = T_HIGH + T_LOW
    events = {cell.clock: [(0, 1)]}
    for p in cell.inputs:
        events[p] = [(0, vecs[0][p])]
    samples = []
    for k, v in enumerate(vecs):
        t0 = k * period
        if k > 0:
            events[cell.clock].append((t0, 1))
            for p in cell.inputs:
                if v[p] != vecs[k - 1][p]:
                    events[p].append((t0 + T_INPUT, v[p]))
        events[cell.clock].append((t0 + T_HIGH, 0))
        samples.append((t0 + T_HIGH - T_SAMPLE, k, "high"))
        samples.append((t0 + period - T_SAMPLE, k, "low"))
    return {"vectors": vecs, "events": events, "samples": samples, "stop": len(vecs) * period}


# --------------------------------------------------------------------------- Icarus
def testbench_verilog(cell: Cell, sch: dict, outs=None) -> str:
    """Icarus testbench: the schedule's input/clock events, and one `@S i bits` line per sample with the
    values of `outs` (default: the cell's output)."""
    outs = list(outs or (cell.output,))
    timeline = []
    for sig, evs in sch["events"].items():
        for t, v in evs[1:]:
            timeline.append((t, 0, f"{sig} = 1'b{v};"))
    for i, (t, *_) in enumerate(sch["samples"]):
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


def model_samples(cell: Cell, sch: dict, workdir: Path, outs=None, name="tb_functional") -> list:
    """[(bit per output)] of the Verilog model in Icarus at every sample of the schedule."""
    outs = list(outs or (cell.output,))
    tb = workdir / f"{name}.v"
    tb.write_text(testbench_verilog(cell, sch, outs))
    vvp = workdir / f"{name}.vvp"
    r = proc.run([env.tool("iverilog"), "-g2012", "-o", str(vvp), str(cell.built_verilog), str(tb)], guard="iverilog_model",
                 cwd=workdir, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"iverilog failed on {cell.built_verilog}:\n{r.stdout}{r.stderr}")
    r = proc.run([env.tool("vvp"), "-n", str(vvp)], guard="vvp_model", capture_output=True, text=True, cwd=workdir)
    if r.returncode:
        raise RuntimeError(f"vvp failed:\n{r.stdout}{r.stderr}")
    vals = {}
    for line in r.stdout.splitlines():
        if line.startswith("@S "):
            t = line.split()
            bits = t[2:]
            if any(b not in ("0", "1") for b in bits):
                raise RuntimeError(f"Verilog model of {cell.name} gives {'/'.join(outs)}={bits} at sample {t[1]}")
            vals[int(t[1])] = tuple(int(b) for b in bits)
    if len(vals) != len(sch["samples"]):
        raise RuntimeError(f"vvp printed {len(vals)} of {len(sch['samples'])} samples:\n{r.stdout}")
    return [vals[i] for i in range(len(sch["samples"]))]


def expected(cell: Cell, sch: dict, workdir: Path) -> list:
    """Sampled X of the Verilog model (one int per sample)."""
    return [v[0] for v in model_samples(cell, sch, workdir)]


# --------------------------------------------------------------------------- ngspice
def _pwl(evs: list, vdd: float) -> str:
    pts = []
    for i, (t, v) in enumerate(evs):
        if i == 0:
            pts.append((0.0, v * vdd))
            continue
        prev = pts[-1][1]
        pts.append((t, prev))
        pts.append((t + RAMP, v * vdd))
    return "PWL(" + " ".join(f"{t:g}p {v:g}" for t, v in pts) + ")"


def _dut_nets(cell: Cell, pins: list) -> list:
    supply = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    names = {p.upper(): p for p in cell.pins}
    nets, seen = [], set()
    for p in pins:
        key = p.upper()
        if key in SUBSTRATE:
            nets.append("0")   # Magic's unlabelled p-substrate: the same node as VNB
            continue
        if key not in names:
            raise ValueError(f"subckt pin '{p}' is not a pin of {cell.name} ({' '.join(cell.pins)})")
        seen.add(key)
        nets.append(supply.get(key, f"n_{key.lower()}"))
    missing = [p for p in cell.pins if p.upper() not in seen]
    if missing:
        raise ValueError(f"subckt of {cell.name} lacks pins {' '.join(missing)}")
    return nets


def circuit(cell: Cell, subckt: str, pins: list, sch: dict, c: spice.Corner) -> str:
    lines = [f"* {cell.name} functional test, corner {c.label}",
             f'.include "models_{c.name}.spice"',
             '.include "dut.spice"',
             f".temp {c.temp:g}",
             f"Vdd vdd 0 {c.vdd:g}"]
    for sig, evs in sch["events"].items():
        lines.append(f"V{sig.lower()} n_{sig.lower()} 0 {_pwl(evs, c.vdd)}")
    lines.append(f"Xdut {' '.join(_dut_nets(cell, pins))} {subckt}")
    lines.append(f"Cload n_{cell.output.lower()} 0 {C_LOAD:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def control_deck(cell: Cell, sch: dict, corners: list) -> str:
    out = f"n_{cell.output.lower()}"
    lines = [f"* {cell.name} functional test: one ngspice process, one circuit per corner", ".control",
             "set noaskquit"]
    for cname in corners:
        lines += [f"source ckt_{cname}.cir",
                  f"tran {T_STEP}p {sch['stop'] + 100}p",
                  f"write func_{cname}.raw"]
        for i, (t, _, _) in enumerate(sch["samples"]):
            lines.append(f"meas tran s{i} find v({out}) at={t}p")
            lines.append(f'echo "@S {cname} {i} $&s{i}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _logic(v, vdd):
    if v is None:
        return None
    if v > HIGH_FRAC * vdd:
        return 1
    if v < LOW_FRAC * vdd:
        return 0
    return None


def run(cell: Cell, netlist_path, subckt_name: str, workdir, corners=("tt", "ss")) -> dict:
    """Simulate netlist_path (subckt subckt_name) at the corners; compare with cell.built_verilog.

    Returns {corner: {"pass": bool, "vectors": [(vector, expected, got)], "samples": [...],
    "vdd", "temp", "x_high_min", "x_low_max", "runtime_s"}}; one entry of "vectors" per
    sample (phase "high" then "low" of each cycle; details in "samples").
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    corners = list(corners)
    sch = schedule(cell)
    exp = expected(cell, sch, workdir)

    text, subckts = normalise_netlist(Path(netlist_path).read_text())
    if subckt_name.lower() not in subckts:
        raise ValueError(f"{netlist_path} has no .subckt {subckt_name} (found: {' '.join(subckts) or 'none'})")
    pins = subckts[subckt_name.lower()]
    (workdir / "dut.spice").write_text(text)
    spice.write_spiceinit(workdir)
    for cname in corners:
        c = spice.corner(cname)
        spice.write_wrapper(cname, workdir)
        (workdir / f"ckt_{cname}.cir").write_text(circuit(cell, subckt_name, pins, sch, c))
    deck = workdir / "functional.spice"
    deck.write_text(control_deck(cell, sch, corners))

    t0 = time.monotonic()
    r = proc.run([env.tool("ngspice"), "-b", deck.name], guard="ngspice_sim", capture_output=True, text=True,
                 cwd=workdir)
    runtime = time.monotonic() - t0
    (workdir / "functional.log").write_text(r.stdout + r.stderr)
    got_v = {}
    for line in r.stdout.splitlines():
        if line.startswith("@S "):
            parts = line.split()
            try:
                got_v[(parts[1], int(parts[2]))] = float(parts[3])
            except (IndexError, ValueError):
                pass
    if r.returncode or not got_v:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-30:])
        raise RuntimeError(f"ngspice failed (exit {r.returncode}) in {workdir}:\n{tail}")

    result = {}
    for cname in corners:
        c = spice.corner(cname)
        rows, samples = [], []
        for i, (t, k, phase) in enumerate(sch["samples"]):
            v = got_v.get((cname, i))
            got = _logic(v, c.vdd)
            vec = tuple(sch["vectors"][k][p] for p in cell.inputs)
            rows.append((vec, exp[i], got))
            samples.append({"cycle": k, "phase": phase, "t_ps": t, "vector": vec,
                            "expected": exp[i], "got": got, "v": v})
        highs = [s["v"] for s in samples if s["expected"] == 1 and s["v"] is not None]
        lows = [s["v"] for s in samples if s["expected"] == 0 and s["v"] is not None]
        result[cname] = {
            "pass": all(e == g for _, e, g in rows),
            "vectors": rows,
            "samples": samples,
            "vdd": c.vdd,
            "temp": c.temp,
            "x_high_min": min(highs) if highs else None,
            "x_low_max": max(lows) if lows else None,
            "runtime_s": runtime,
            "raw": str(workdir / f"func_{cname}.raw"),
        }
    return result


def main(argv=None):
    import sys
    from ..catalog import select
    args = sys.argv[1:] if argv is None else argv
    ok = True
    for cell in select(args):
        res = run(cell, cell.cdl, cell.name, cell.build / "functional", corners=("tt", "ss", "ff"))
        for cname, r in res.items():
            bad = [(v, e, g) for v, e, g in r["vectors"] if e != g]
            ok &= r["pass"]
            print(f"{cell.name} {cname}: {'pass' if r['pass'] else 'FAIL'}  X high >= {r['x_high_min']:.3f} V, "
                  f"low <= {r['x_low_max']:.3f} V, ngspice {r['runtime_s']:.2f} s" + (f"  mismatches {bad}" if bad else ""))
    raise SystemExit(0 if ok else 1)


if __name__ == "__main__":
    main()
