"""CD benches: C-Q and D-Q delay, contention glitch against a Vt bound, and the window margin.

Names. Our pins follow hs: the output is X. The paper's (Chuang, Li, Sachdev) internal
node X is our `nx`, its Y is our `ny`, its CLK_d is our `clkd`, its Out is our X.
CLK high: nx is pre-discharged (X = 1). CLK low: evaluation. The pull-up M2+P1 charges nx
unless the pull-down network (PDN) holds it low, so X = function(inputs) during
evaluation: f = 1 is the contention mode (PDN on, nx near 0, X stays 1 with a glitch),
f = 0 lets nx rise and X fall. The window is CLK fall (50 %) to clkd fall (50 %); when it
closes with nx still low, ny = NOR(nx, clkd) rises and P1 ends the contention.

One ngspice process per cell runs everything: one circuit per corner (`source`d from the
`.control` block, loading the FET-only model wrapper once per corner) holds every bench as
a separate instance driven by ideal sources. Per corner: two DC sweeps (Vt), one full
transient (two clock cycles, every bench measured in the second), then N_BISECT short
transients (first cycle only) that bisect all the sweeps below at once.

* **C-Q** (inputs settled before CLK falls): every vector with f = 0, CLK fall 50 % to X
  fall 50 %; also CLK rise 50 % to X rise 50 % (pre-discharge) as `cq_rise_ps`.
* **D-Q** (CLK falls first with f = 1; then one input falls so that f goes 1 -> 0, X falls):
  input fall 50 % to X fall 50 %, the input's 50 % point DQ_ARRIVAL_PS (half a slew)
  after CLK's 50 %. Every such (vector, input) event; the worst is reported.
* **Glitch** (contention, f = 1 for the whole evaluation): every f = 1 vector after its predecessors
  (the cycle before; every vector up to three inputs, see predecessors()), peak of nx and dip of X over the evaluation.
* **Latest D-Q arrival** of the DUT (information for the Liberty constraint): the D-Q
  events with the input's 50 % point bisected after CLK's 50 %; the latest arrival that
  still evaluates correctly with a D-Q delay within LATE_PUSHOUT of the one at
  DQ_ARRIVAL_PS. It can exceed the window: ny's rise through the NOR's series pMOS
  stack is slow, so P1 is still partly on when clkd falls.
* **Shipped window** of the DUT (by default the Magic-extracted layout with C):
  CLK fall 50 % to clkd fall 50 %, smallest over the C-Q and glitch benches.
* **Minimum window**: the hand CDL's logic block (LB: the CDL with the timing-block FETs
  removed, clkd a pin) with clkd driven by an ideal edge (CLKD_SLEW_PS, 20-80 %) whose
  50 % point lags CLK's by the bisected x in [0, SWEEP_MAX_PS]. Worst case over: every
  C-Q vector, and every D-Q event with its input arriving at DQ_ARRIVAL_PS (the latest
  arrival we characterise, the point of the D-Q delay). Pass = at the end of the
  evaluation nx > 0.8 VDD and X < 0.2 VDD (a correct low-to-high evaluation of nx).
  Bisection assumes pass/fail is monotonic in x (checked once by a 2 ps scan of
  cd_and2_1 at tt and ss). margin = shipped / minimum, required >= MIN_MARGIN at every
  corner; `window_needed_ps` = MIN_MARGIN x minimum. The same bisection with the extra
  condition "C-Q (or CLK to X for D-Q) within FULL_SPEED of the widest window's" gives
  `full_speed_window_ps` (information: below it the cell works but is slower).

Stimulus: CLK and data slew SLEW_PS (20-80 %, as the hs Liberty measures slew; between
the hs index points 87.8 ps and 131.7 ps), load LOAD_F = 5 fF on X, 50 % thresholds.

Glitch bound (the same formula for every cell; quoted by the datasheet)
--------------------------------------------------------------------------
GLITCH_BOUND_DOC below is the derivation; `glitch_bounds()` evaluates it.
"""
import itertools
import re
from pathlib import Path

from .. import env
from ..catalog import Cell
from . import functional, spice
# --------------------------------------------------------------------------- settings
SLEW_PS = 100.0            # CLK and data transition, 20-80 %
RAMP_PS = SLEW_PS / 0.6    # 0-100 % ramp of the PWL sources
LOAD_F = 5e-15             # load on X
CLKD_SLEW_PS = 15.0        # ideal clkd edge of the window sweep, 20-80 %
CLKD_RAMP_PS = CLKD_SLEW_PS / 0.6
DQ_ARRIVAL_PS = SLEW_PS / 2   # D-Q: input 50 % this long after CLK 50 % (see module doc)
SWEEP_MAX_PS = 200.0       # window bisection range [0, SWEEP_MAX_PS]
LATE_MAX_PS = 400.0        # latest-arrival bisection range [DQ_ARRIVAL_PS, LATE_MAX_PS]
N_BISECT = 8               # bisection steps (0.8 ps and 1.4 ps resolution)
FULL_SPEED = 1.05          # "full-speed" window: C-Q within 5 % of the widest window's
LATE_PUSHOUT = 1.10        # latest arrival: D-Q delay within 10 % of the one at DQ_ARRIVAL_PS
MIN_MARGIN = 1.3
HIGH_FRAC, LOW_FRAC = 0.8, 0.2

# Timeline (ps). Benches on the DUT use two clock cycles and measure the second; the
# bisection benches evaluate in the first cycle only, so each bisection step simulates
# just that cycle.
HALF_PS = 1000.0
T_FALL1 = 300.0                       # start of CLK's falling ramp, cycle 1
T_RISE1 = T_FALL1 + HALF_PS
T_FALL2 = T_RISE1 + HALF_PS           # cycle 2
T_RISE2 = T_FALL2 + HALF_PS
T_STOP = T_RISE2 + 500.0
T_INPUTS = T_RISE1 + RAMP_PS + 150.0  # inputs take the cycle-2 vector (CLK high)
T_C50 = (T_FALL1 + RAMP_PS / 2, T_FALL2 + RAMP_PS / 2)   # CLK 50 % of the falls
T_SAMPLE = (T_RISE1 - 30.0, T_RISE2 - 30.0)              # end of each evaluation
T_STEP_PS = 1.0
T_MAX_PS = 10.0

# Vt extraction: constant current I = VT_I0 * W/L at |Vds| = VDD, DC sweep of |Vgs|.
VT_I0 = 100e-9
VT_SWEEP = (0.05, 1.2, 0.002)

ROLES = ("nx", "ny", "tb1", "clkd")


GLITCH_BOUND_DOC = r"""
**Contention glitch bound.** In the contention mode (f = 1 for the whole evaluation) the
pull-up (M2 in series with P1: the paper's P1) and the pull-down network (the paper's N1)
conduct together until the window closes, lifting nx (the paper's X) by dV1. nx drives
the gate of the output inverter's nMOS (the paper's N2, drain on X = VDD) and one input
of the self-reset NOR. The paper's eq. (1)-(5) solve the ratioed P1/N1 pair for dV1 and
require dV1 < Vt: N2 then stays in subthreshold, X (the paper's Out) dips only by the
small dV2 that N2's subthreshold current causes against the output pMOS (P2, linear
region), and the NOR still reads nx as 0, so ny rises and ends the contention when clkd
falls. We state the bounds with the threshold extracted from the models at each corner:

* Vt_n(corner): constant-current threshold of `sky130_fd_pr__nfet_01v8_lvt` at the
  corner's process, temperature and VDD, with the output nMOS' W/L: the V_GS at which
  I_D = 100 nA x W/L with V_DS = VDD (V_DS = VDD because X is high while nx glitches, so
  drain-induced barrier lowering is included). Found by a DC sweep (2 mV steps) of that
  device in the same ngspice run.
* Bound on nx:  dV_nx < Vt_n(corner). At that gate voltage N2 conducts 100 nA x W/L,
  the edge of subthreshold: the paper's condition dV1 < Vt, with the Vt of the device
  it protects.
* Bound on X:   dV_X < Vt_n(corner) / 2. X drives the next stage; a static gate's pMOS
  with its gate on X must stay off, dV_X < |Vt_p|, and a CD stage's PDN nMOS on X must
  keep its drive. Half of Vt_n keeps the other half for supply noise, mismatch and
  coupling (the paper sizes its nominal glitch at about a quarter of its 6-sigma limit:
  65 mV for 300 mV). The bench also extracts |Vt_p| of `sky130_fd_pr__pfet_01v8` (same
  method, output pMOS W/L) and reports whether Vt_n / 2 < |Vt_p| (`bound_x_below_vt_p`):
  note that at ss, 100 C, 1.60 V |Vt_p| (0.47 V) is below Vt_n (0.53 V), so Vt_n itself
  would not be a safe bound on X there; Vt_n / 2 is.

One formula for every cell and corner: bound_nx = Vt_n, bound_X = Vt_n / 2.
"""


# --------------------------------------------------------------------------- netlists
class Subckt:
    """One .subckt of a normalised netlist: header pins, device cards and other cards."""

    def __init__(self, name, pins, cards):
        self.name, self.pins, self.cards = name, list(pins), list(cards)

    @classmethod
    def read(cls, text: str, name: str) -> "Subckt":
        norm, subckts = functional.normalise_netlist(text)
        if name.lower() not in subckts:
            raise ValueError(f"netlist has no .subckt {name} (found: {' '.join(subckts) or 'none'})")
        body, inside = [], False
        for line in norm.splitlines():
            s = line.strip()
            low = s.lower()
            if low.startswith(".subckt"):
                inside = s.split()[1].lower() == name.lower()
                continue
            if inside and low.startswith(".ends"):
                inside = False
                continue
            if inside and s and not s.startswith("*"):
                body.append(s)
        return cls(name, subckts[name.lower()], body)

    def fets(self):
        """[(card index, name, d, g, s, b, model, {param: value})] of sky130 X-cards."""
        out = []
        for i, c in enumerate(self.cards):
            t = c.split()
            if t[0][0].lower() == "x" and len(t) >= 6 and t[5].lower().startswith(functional.DEVICE_PREFIX):
                params = dict(p.split("=", 1) for p in t[6:] if "=" in p)
                out.append((i, t[0], t[1], t[2], t[3], t[4], t[5].lower(), {k.lower(): v for k, v in params.items()}))
        return out

    def nets(self) -> set:
        n = set()
        for f in self.fets():
            n.update(f[2:6])
        return n

    def rename(self, mapping: dict) -> "Subckt":
        """A copy with nets renamed (whole tokens of element cards, not names or params)."""
        cards = []
        for c in self.cards:
            t = c.split()
            if t[0][0].lower() in "xcrlm":
                t = [t[0]] + [mapping.get(x, x) if "=" not in x else x for x in t[1:]]
            cards.append(" ".join(t))
        return Subckt(self.name, [mapping.get(p, p) for p in self.pins], cards)

    def text(self, name=None, extra_pins=()) -> str:
        head = " ".join([".subckt", name or self.name, *self.pins, *extra_pins])
        return "\n".join([head, *self.cards, f".ends {name or self.name}"]) + "\n"


def _is_n(model):
    return "nfet" in model


def _inverter_out(fets, net, vgnd, vpwr):
    """The net an inverter gated by `net` drives (an nFET to VGND and a pFET to VPWR), or None."""
    n = {f[2] if f[4] == vgnd else f[4] for f in fets if _is_n(f[6]) and f[3] == net and vgnd in (f[2], f[4])}
    p = {f[2] if f[4] == vpwr else f[4] for f in fets if not _is_n(f[6]) and f[3] == net and vpwr in (f[2], f[4])}
    both = n & p
    return both.pop() if len(both) == 1 else None


def tb_chain(sub: Subckt, cell: Cell) -> list:
    """Nets of the timing block's inverter chain from CLK: [tb1, ..., clkd]. The chain goes on while
    the next stage is a plain inverter; clkd is the last net, the one the NOR (ny) and nothing else
    in the chain reads."""
    fets = sub.fets()
    pins = {p.upper(): p for p in sub.pins}
    clk, vgnd, vpwr = pins[cell.clock.upper()], pins["VGND"], pins["VPWR"]
    chain, net = [], clk
    while True:
        nxt = _inverter_out(fets, net, vgnd, vpwr)
        if nxt is None or nxt in chain or nxt.upper() in pins:
            break
        # a chain stage drives only gates of the next stage (the NOR's gate for clkd)
        chain.append(nxt)
        net = nxt
        gated = {f[0] for f in fets if f[3] == net}
        if len(gated) != 2 or _inverter_out(fets, net, vgnd, vpwr) is None:
            break
    if not chain:
        raise ValueError(f"{cell.name}: no timing-block inverter gated by {clk}")
    return chain


def identify(sub: Subckt, cell: Cell) -> dict:
    """{role: net} for nx, ny, tb1, clkd (tb1 absent when the TB has none).

    The hand CDL's names are used when present; otherwise (a Magic netlist) the nets are
    found from the topology: nx = gate of the FETs on X; tb1 = the net that an nFET and a
    pFET, both gated by CLK, drive from the rails; clkd = the last net of the inverter chain
    that starts there (tb_chain); ny = gate of the pFET with a terminal on nx.
    """
    nets = sub.nets()
    lower = {n.lower(): n for n in nets}
    if "nx" in lower and "clkd" in lower:
        return {r: lower[r] for r in ROLES if r in lower}
    fets = sub.fets()
    pins = {p.upper(): p for p in sub.pins}
    out, clk = pins[cell.output.upper()], pins[cell.clock.upper()]
    vgnd, vpwr = pins["VGND"], pins["VPWR"]

    def one(found, what):
        found = set(found)
        if len(found) != 1:
            raise ValueError(f"{cell.name}: cannot identify {what} in the netlist (candidates {sorted(found)})")
        return found.pop()

    nx = one([f[3] for f in fets if out in (f[2], f[4])], "nx (gate of the output inverter)")
    chain = tb_chain(sub, cell)
    tb1, clkd = chain[0], chain[-1]
    ny = one([f[3] for f in fets if not _is_n(f[6]) and nx in (f[2], f[4]) and f[3] != nx], "ny")
    roles = {"nx": nx, "ny": ny, "tb1": tb1, "clkd": clkd}
    if len(set(roles.values())) != 4:
        raise ValueError(f"{cell.name}: roles not distinct: {roles}")
    return roles


def probe_subckt(path, cell: Cell, subckt=None):
    """(Subckt renamed with nets nx, ny, tb1, clkd, probe ports) of a DUT netlist."""
    sub = Subckt.read(Path(path).read_text(), subckt or cell.name)
    roles = identify(sub, cell)
    clash = {r for r in ROLES if r in sub.nets() and roles.get(r) != r}
    if clash:
        raise ValueError(f"{path}: nets {clash} exist but are not the roles of that name")
    sub = sub.rename({net: role for role, net in roles.items()})
    return sub, [r for r in ROLES if r in roles]


def lb_subckt(cell: Cell) -> Subckt:
    """The hand CDL's logic block: the TB's FETs (any FET driving a net of the chain) removed; clkd a pin."""
    sub = Subckt.read(cell.cdl.read_text(), cell.name)
    roles = identify(sub, cell)
    tb = set(tb_chain(sub, cell))
    keep = [c for i, c in enumerate(sub.cards)
            if not any(i == f[0] and (f[2] in tb or f[4] in tb) for f in sub.fets())]
    lb = Subckt(cell.name + "_lb", [*sub.pins, roles["clkd"]], keep).rename({net: role for role, net in roles.items()})
    removed = len(sub.cards) - len(keep)
    if removed < 2:
        raise ValueError(f"{cell.name}: found only {removed} timing-block FETs in {cell.cdl}")
    return lb


def write_tb_cut(cell: Cell, folder=None) -> Path:
    """A copy of the hand CDL whose timing block is cut to a single stage; returns its path.

    Any single *inverter* from CLK gives clkd the wrong polarity (clkd would rise when CLK
    falls: the window would open late and never close, the paper's FTL). So the copy keeps
    one stage of the TB with the right polarity: the first inverter (gated by CLK, driving
    tb1) is deleted and the second inverter's two FETs are rewired as an always-on
    transmission gate CLK -> clkd (nFET gate at VPWR, pFET gate at VGND). clkd then follows
    CLK after one RC stage instead of two inverter delays: the window shrinks. The subckt
    keeps the cell's name and pins, so every bench takes it as a DUT. Written in build/.
    """
    folder = Path(folder) if folder else cell.build / "cdbench" / "tbcut"
    folder.mkdir(parents=True, exist_ok=True)
    sub = Subckt.read(cell.cdl.read_text(), cell.name)
    roles = identify(sub, cell)
    chain = tb_chain(sub, cell)
    clkd = roles["clkd"]
    before_last = chain[-2] if len(chain) > 1 else None
    drop = set(chain[:-1])
    pins = {p.upper(): p for p in sub.pins}
    clk, vgnd, vpwr = pins[cell.clock.upper()], pins["VGND"], pins["VPWR"]
    fets = {f[0]: f for f in sub.fets()}
    cards, cut, rewired = [], 0, 0
    for i, c in enumerate(sub.cards):
        f = fets.get(i)
        if f and (f[2] in drop or f[4] in drop) and clkd not in (f[2], f[4]):
            cut += 1
            continue
        if f and clkd in (f[2], f[4]) and f[3] in (before_last, clk) and f[3] != clkd:
            gate = vpwr if _is_n(f[6]) else vgnd
            rest = c.split()[5:]
            cards.append(" ".join([f[1], clkd, gate, clk, f[5], *rest]))
            rewired += 1
            continue
        cards.append(c)
    if cut != 2 * (len(chain) - 1) or rewired != 2:
        raise ValueError(f"{cell.name}: TB cut removed {cut} and rewired {rewired} FETs "
                         f"(expected {2 * (len(chain) - 1)} and 2)")
    path = folder / f"{cell.name}_tbcut.cdl"
    path.write_text(f"* {cell.name} with its timing block cut to one stage (steadydelaycells.sim.cdbench)\n"
                    + Subckt(cell.name, sub.pins, cards).text())
    return path


def _wl(sub: Subckt, cell: Cell, nmos: bool):
    """(W, L) in microns of the output inverter's nFET or pFET."""
    pins = {p.upper(): p for p in sub.pins}
    out = pins[cell.output.upper()]
    for f in sub.fets():
        if out in (f[2], f[4]) and _is_n(f[6]) == nmos:
            return float(f[7]["w"]), float(f[7]["l"])
    raise ValueError(f"{cell.name}: no output {'n' if nmos else 'p'}FET")


# --------------------------------------------------------------------------- logic
def _f(cell: Cell, vec: dict) -> int:
    """The cell's Verilog function (&, |, ^, ~, !, parentheses) on a 0/1 vector."""
    expr = cell.function.replace("!", "~")
    return int(eval(expr, {"__builtins__": {}}, dict(vec))) & 1


def events(cell: Cell) -> dict:
    """Vectors by mode: cq (f = 0), glitch (f = 1) and dq events (vector, input)."""
    vecs = [dict(zip(cell.inputs, b)) for b in itertools.product((0, 1), repeat=len(cell.inputs))]
    cq = [v for v in vecs if _f(cell, v) == 0]
    ones = [v for v in vecs if _f(cell, v) == 1]
    dq = [(v, p) for v in ones for p in cell.inputs if v[p] == 1 and _f(cell, {**v, p: 0}) == 0]
    return {"all": vecs, "cq": cq, "glitch": ones, "dq": dq}


ALL_PREDECESSORS_UP_TO = 3   # inputs; above it the glitch benches use the reduced predecessor set


def predecessors(cell: Cell, v: dict) -> list:
    """Vectors of the cycle before a contention (f = 1) vector v in the glitch benches.

    Up to ALL_PREDECESSORS_UP_TO inputs: every vector. Above (cd_aoi22: 4 inputs, 112 benches; cd_g4:
    5 inputs, 672), the set {v, its complement, all 0, all 1}. Why that suffices: v is applied while
    CLK is high, so nx is held low and every stack node joined to nx or VGND by a conducting device
    is reset during the pre-discharge; a node isolated by off devices keeps the previous cycle's charge
    but stays isolated through a contention evaluation (the inputs do not move), so the predecessor
    only matters through such nodes, and the reduced set holds the extremes of their charge. Measured
    on the three-input cells with every predecessor (tt and ss): the worst nx glitch and X dip over the
    reduced set equal the worst over all predecessors to 0.1 mV (cd_and3_1, cd_or3_1, cd_ao21_1)."""
    vecs = [dict(zip(cell.inputs, b)) for b in itertools.product((0, 1), repeat=len(cell.inputs))]
    if len(cell.inputs) <= ALL_PREDECESSORS_UP_TO:
        return vecs
    keep = {_vname(v), _vname({k: 1 - x for k, x in v.items()}), "0" * len(v), "1" * len(v)}
    return [u for u in vecs if _vname(u) in keep]


def _vname(v: dict) -> str:
    return "".join(str(v[k]) for k in v)

# --------------------------------------------------------------------------- stimulus
def _pwl(level0, edges, vdd, ramp=RAMP_PS):
    """PWL point list [(t_ps or expression, volts)] from an initial level and edges [(t_start, level)]."""
    pts, lev = [(0.0, level0 * vdd)], level0
    for t, new in edges:
        if new == lev:
            continue
        pts += [(t, lev * vdd), (_add(t, ramp), new * vdd)]
        lev = new
    return pts


def _add(t, dt):
    """t + dt where t is a number or a ('var', offset) pair of a bisection variable."""
    if isinstance(t, tuple):
        return (t[0], t[1] + dt)
    return t + dt


class Sweep:
    """A bisection on one bench instance: its source's edge moves with the variable x (ps).

    kind "window": x = clkd 50 % - CLK 50 %; pass -> hi = x (find the smallest passing x).
    kind "late":   x = input 50 % - CLK 50 %; pass -> lo = x (find the largest passing x).
    The criterion is a correct evaluation in cycle 1 and, with `limit`, X below VDD/2 at
    CLK 50 % + (x for "late") + limit * ref, ref being the delay this bench measured in
    the first (full) transient with x at its start value.
    """

    def __init__(self, key, kind, source, level0, edges, ramp, nodes, start, lo, hi, limit=None, ref_meas=None):
        self.key, self.kind, self.source = key, kind, source
        self.level0, self.edges, self.ramp = level0, edges, ramp
        self.nodes, self.start, self.lo, self.hi = nodes, start, lo, hi
        self.limit, self.ref_meas = limit, ref_meas
        self.xnode = None


class Deck:
    """Instances, sources, first-transient measurements and bisections of one corner.

    Three circuits: "vt" (the two Vt probe devices of the DC sweeps), "main" (the DUT benches of
    the full transient) and "sweep" (the bisected instances). Each analysis simulates only what it
    measures: a DC sweep of the whole bench took minutes, and each bisection step re-ran every
    glitch and delay instance."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.part = "main"
        self.sources = {"main": {}, "sweep": {}, "vt": {}}   # waveform key -> node, per circuit
        self.parts = {"main": [], "sweep": [], "vt": []}     # element lines per circuit
        self.meas = {"main": [], "sweep": [], "vt": []}      # (key, text after 'meas tran NAME')
        self.sweeps = []

    @property
    def lines(self):
        return self.parts[self.part]

    def source(self, level0, edges, ramp=RAMP_PS):
        """Node of a shared PWL source: initial level 0/1, edges [(t_start_ps, level)]."""
        key = (level0, tuple(edges), ramp)
        known = self.sources[self.part]
        if key not in known:
            node = f"s{len(known)}"
            pwl = " ".join(f"{t:.3f}p {v:g}" for t, v in _pwl(level0, edges, self.vdd, ramp))
            self.lines.append(f"V{node} {node} 0 PWL({pwl})")
            known[key] = node
        return known[key]

    def sweep_source(self, name, level0, edges, ramp, x):
        pts = _pwl(level0, edges, self.vdd, ramp)
        pwl = " ".join(f"{(t[1] + x if isinstance(t, tuple) else t):.3f}p {v:g}" for t, v in pts)
        self.lines.append(f"V{name} {name} 0 PWL({pwl})")
        return name

    def clock(self):
        return self.source(1, [(T_FALL1, 0), (T_RISE1, 1), (T_FALL2, 0), (T_RISE2, 1)])

    def instance(self, name, sub: Subckt, probes, pin_nodes: dict):
        nodes = []
        supply = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
        for p in sub.pins:
            k = p.upper()
            if k in functional.SUBSTRATE:
                nodes.append("0")
            elif k in supply:
                nodes.append(supply[k])
            elif k in pin_nodes:
                nodes.append(pin_nodes[k])
            else:
                nodes.append(f"{name}_{p.lower()}")
        nodes += [f"{name}_{r}" for r in probes]
        self.lines.append(f"X{name} {' '.join(nodes)} {sub.name}_b")
        return {**{p.upper(): n for p, n in zip(sub.pins, nodes)}, **{r: f"{name}_{r}" for r in probes}}

    def m(self, key, text):
        self.meas[self.part].append((key, text))


def build_corner(cell: Cell, dut: Subckt, probes, lb: Subckt, c: spice.Corner, wl_n, wl_p) -> Deck:
    ev = events(cell)
    d = Deck(c.vdd)
    h = f"{c.vdd / 2:g}"
    clk = d.clock()
    ins = cell.inputs
    out = cell.output.upper()
    td = f"td={T_FALL2 - 100:g}p"
    win = f"from={T_FALL2:g}p to={T_RISE2:g}p"

    def const(v):
        return {p.upper(): d.source(v[p], []) for p in ins}

    def load(nodes):
        d.lines.append(f"C{nodes[out]} {nodes[out]} 0 {LOAD_F:g}")

    def correct(key, nodes, cyc=1):
        d.m(f"{key}:nx_end", f"find v({nodes['nx']}) at={T_SAMPLE[cyc]:g}p")
        d.m(f"{key}:x_end", f"find v({nodes[out]}) at={T_SAMPLE[cyc]:g}p")

    def dq_edges(v, p, arrival, cyc):
        t0 = T_C50[cyc] + arrival - RAMP_PS / 2
        return {q: [] if q != p else [(t0, 0)] for q in ins}

    # --- on the DUT, cycle 2 -------------------------------------------------------
    for v in ev["cq"]:                      # C-Q: inputs settled (same vector both cycles)
        k = f"cq_{_vname(v)}"
        n = d.instance(k, dut, probes, {cell.clock.upper(): clk, **const(v)})
        load(n)
        d.m(f"{k}:fall", f"trig v({clk}) val={h} fall=1 {td} targ v({n[out]}) val={h} fall=1 {td}")
        d.m(f"{k}:rise", f"trig v({clk}) val={h} rise=1 td={T_RISE2 - 100:g}p "
                         f"targ v({n[out]}) val={h} rise=1 td={T_RISE2 - 100:g}p")
        d.m(f"{k}:window", f"trig v({clk}) val={h} fall=1 {td} targ v({n['clkd']}) val={h} fall=1 {td}")
        d.m(f"{k}:clkd_slew", f"trig v({n['clkd']}) val={0.8 * c.vdd:g} fall=1 {td} "
                              f"targ v({n['clkd']}) val={0.2 * c.vdd:g} fall=1 {td}")
        d.m(f"{k}:x_slew", f"trig v({n[out]}) val={0.8 * c.vdd:g} fall=1 {td} "
                           f"targ v({n[out]}) val={0.2 * c.vdd:g} fall=1 {td}")
        correct(k, n)

    for v, p in ev["dq"]:                   # D-Q: f = 1 at CLK fall, p falls DQ_ARRIVAL_PS later
        k = f"dq_{_vname(v)}_{p.lower()}"
        edges = dq_edges(v, p, DQ_ARRIVAL_PS, 1)
        src = {q.upper(): d.source(v[q], edges[q]) for q in ins}
        n = d.instance(k, dut, probes, {cell.clock.upper(): clk, **src})
        load(n)
        d.m(f"{k}:fall", f"trig v({src[p.upper()]}) val={h} fall=1 {td} targ v({n[out]}) val={h} fall=1 {td}")
        correct(k, n)

    for v in ev["glitch"]:                  # contention: f = 1 after its predecessors (predecessors())
        for pre in predecessors(cell, v):
            k = f"gl_{_vname(pre)}_{_vname(v)}"
            src = {q.upper(): d.source(pre[q], [(T_INPUTS, v[q])]) for q in ins}
            n = d.instance(k, dut, probes, {cell.clock.upper(): clk, **src})
            load(n)
            d.m(f"{k}:nx_max", f"max v({n['nx']}) {win}")
            d.m(f"{k}:x_min", f"min v({n[out]}) {win}")
            d.m(f"{k}:window", f"trig v({clk}) val={h} fall=1 {td} targ v({n['clkd']}) val={h} fall=1 {td}")
            correct(k, n)

    # --- bisections, cycle 1, in the sweep circuit ---------------------------------
    d.part = "sweep"
    clk = d.clock()
    td1 = f"td={T_FALL1 - 100:g}p"
    for v, p in ev["dq"]:                   # latest D-Q arrival on the DUT
        k = f"late_{_vname(v)}_{p.lower()}"
        edges = [((f"x_{k}", T_C50[0] - RAMP_PS / 2), 0)]
        s = d.sweep_source(f"v{k}", v[p], edges, RAMP_PS, DQ_ARRIVAL_PS)
        n = d.instance(k, dut, probes, {cell.clock.upper(): clk, **const(v), p.upper(): s})
        load(n)
        d.sweeps.append(Sweep(k, "late", f"v{k}", v[p], edges, RAMP_PS, n, DQ_ARRIVAL_PS, DQ_ARRIVAL_PS,
                              LATE_MAX_PS, LATE_PUSHOUT,
                              f"trig v({s}) val={h} fall=1 {td1} targ v({n[out]}) val={h} fall=1 {td1}"))
        d.sweeps[-1].xnode = n[out]

    lb_cases = [(f"cq_{_vname(v)}", v, None) for v in ev["cq"]] + \
               [(f"dq_{_vname(v)}_{p.lower()}", v, p) for v, p in ev["dq"]]
    for case, v, p in lb_cases:             # minimum window on the hand CDL's LB
        for crit, limit in (("ok", None), ("fs", FULL_SPEED)):
            k = f"sw{crit}_{case}"
            edges = [((f"x_{k}", T_C50[0] - CLKD_RAMP_PS / 2), 0), ((f"x_{k}", T_RISE1 + RAMP_PS / 2 - CLKD_RAMP_PS / 2), 1)]
            s = d.sweep_source(f"v{k}", 1, edges, CLKD_RAMP_PS, SWEEP_MAX_PS)
            src = const(v)
            if p:
                src[p.upper()] = d.source(1, [(T_C50[0] + DQ_ARRIVAL_PS - RAMP_PS / 2, 0)])
            n = d.instance(k, lb, ["nx", "ny"], {cell.clock.upper(): clk, "CLKD": s, **src})
            load(n)
            trig = f"v({src[p.upper()]})" if p else f"v({clk})"
            d.sweeps.append(Sweep(k, "window", f"v{k}", 1, edges, CLKD_RAMP_PS, n, SWEEP_MAX_PS, 0.0, SWEEP_MAX_PS,
                                  limit, f"trig v({clk}) val={h} fall=1 {td1} targ v({n[out]}) val={h} fall=1 {td1}"))
            d.sweeps[-1].xnode = n[out]
            d.m(f"{k}:fall", f"trig {trig} val={h} fall=1 {td1} targ v({n[out]}) val={h} fall=1 {td1}")

    # --- Vt probes (DC sweeps of |Vgs| at |Vds| = VDD), in a circuit of their own ------
    d.part = "vt"
    (wn, ln), (wp, lp) = wl_n, wl_p
    d.lines.extend([f"Vvtdn vtdn 0 {c.vdd:g}", f"Vvtgn vtgn 0 {VT_SWEEP[0]:g}",
                    f"Xvtn vtdn vtgn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wn:g} l={ln:g}",
                    f"Vvtdp vtdp vdd {-c.vdd:g}", f"Vvtgp vtgp vdd {-VT_SWEEP[0]:g}",
                    f"Xvtp vtdp vtgp vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l={lp:g}"])
    d.vt_currents = (VT_I0 * wn / ln, VT_I0 * wp / lp)
    return d


def circuit_text(cell, c: spice.Corner, deck: Deck, part="main") -> str:
    return "\n".join([f"* {cell.name} CD benches ({part}), corner {c.label}",
                      f'.include "models_{c.name}.spice"', '.include "dut.spice"',
                      f".temp {c.temp:g}", f"Vdd vdd 0 {c.vdd:g}", *deck.parts[part], ".end"]) + "\n"


def _alter(sw: Sweep, deck: Deck, var: str) -> list:
    """Control lines that move the sweep source's edges to x = $&var (in the const plot)."""
    lines, vals = [], []
    for i, (t, v) in enumerate(_pwl(sw.level0, sw.edges, deck.vdd, sw.ramp)):
        if isinstance(t, tuple):
            lines.append(f"let t{i}_{sw.key} = {var} * 1e-12 + {t[1] * 1e-12:.6e}")
            vals.append(f"$&t{i}_{sw.key} {v:g}")
        else:
            vals.append(f"{t * 1e-12:.6e} {v:g}")
    lines.append(f"alter @v{sw.source}[pwl] = [ {' '.join(vals)} ]")
    return lines


def control_text(cell, corners, decks) -> str:
    """One .control block: per corner, source the circuit, Vt DC sweeps, the full transient
    with every measurement, then N_BISECT short transients that bisect every sweep at once.
    Bisection state lives in the const plot (transient plots are destroyed after use)."""
    lines = [f"* {cell.name} CD benches: one ngspice process, one circuit per corner", ".control",
             "set noaskquit"]
    for cname in corners:
        dk = decks[cname]
        vdd = dk.vdd
        lines += [f"source ckt_{cname}_vt.cir", f'echo "@M {cname} loaded 1"']
        # Vt
        i_n, i_p = dk.vt_currents
        lo, hi, st = VT_SWEEP
        lines += [f"dc Vvtgn {lo:g} {hi:g} {st:g}", "let idn = abs(i(Vvtdn))",
                  f"meas dc vtn when idn={i_n:.6e}", f'echo "@M {cname} vt_n $&vtn"', "destroy",
                  f"dc Vvtgp {-lo:g} {-hi:g} {-st:g}", "let idp = abs(i(Vvtdp))",
                  f"meas dc vtp when idp={i_p:.6e}", f'echo "@M {cname} vt_p $&vtp"', "destroy"]
        # full transient of the DUT benches (two cycles); only the measured nodes are kept
        lines.append(f"source ckt_{cname}.cir")
        lines.append(_save_line(text for _, text in dk.meas["main"]))
        lines.append(f"tran {T_STEP_PS:g}p {T_STOP:g}p 0 {T_MAX_PS:g}p")
        lines += _meas_lines(dk.meas["main"], cname, "m")
        lines += ["destroy", "setplot const"]
        # the sweep circuit: cycle 1 with the sweeps at their start values, then the bisection
        lines += [f"source ckt_{cname}_sweep.cir",
                  _save_line([t for _, t in dk.meas["sweep"]] + [sw.ref_meas for sw in dk.sweeps]
                             + [f"v({sw.nodes['nx']}) v({sw.xnode})" for sw in dk.sweeps]),
                  f"tran {T_STEP_PS:g}p {T_RISE1:g}p 0 {T_MAX_PS:g}p"]
        lines += _meas_lines(dk.meas["sweep"], cname, "w")
        for j, sw in enumerate(dk.sweeps):
            lines += [f"meas tran r{j} {sw.ref_meas}", f'set ref_{sw.key} = "$&r{j}"',
                      f'echo "@M {cname} {sw.key}:ref $&r{j}"']
            lines += _ok_lines(sw, vdd, cname, f"{sw.key}:start_ok", None)
        lines += ["destroy", "setplot const"]
        for sw in dk.sweeps:
            lines += [f"let lo_{sw.key} = {sw.lo:g}", f"let hi_{sw.key} = {sw.hi:g}",
                      f"let ref_{sw.key} = $ref_{sw.key}"]
        for it in range(N_BISECT):
            for sw in dk.sweeps:
                lines.append(f"let mid_{sw.key} = (lo_{sw.key} + hi_{sw.key}) / 2")
                lines += _alter(sw, dk, f"mid_{sw.key}")
                if sw.limit:
                    base = T_C50[0] * 1e-12
                    shift = f" + mid_{sw.key} * 1e-12" if sw.kind == "late" else ""
                    lines += [f"let dl_{sw.key} = {base:.6e}{shift} + {sw.limit:g} * ref_{sw.key}",
                              f'set dl_{sw.key} = "$&dl_{sw.key}"']
            lines.append(f"tran {T_STEP_PS:g}p {T_RISE1:g}p 0 {T_MAX_PS:g}p")
            for sw in dk.sweeps:
                lines += _ok_lines(sw, vdd, cname, None, f"ok_{sw.key}")
            lines += ["destroy", "setplot const"]
            for sw in dk.sweeps:
                yes, no = ("hi", "lo") if sw.kind == "window" else ("lo", "hi")
                lines += [f"if $ok_{sw.key}", f"  let {yes}_{sw.key} = mid_{sw.key}", "else",
                          f"  let {no}_{sw.key} = mid_{sw.key}", "end"]
        for sw in dk.sweeps:
            lines += [f'echo "@M {cname} {sw.key}:lo $&lo_{sw.key}"', f'echo "@M {cname} {sw.key}:hi $&hi_{sw.key}"']
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _save_line(texts) -> str:
    """`save` of the nodes that measurements read: ngspice keeps every node otherwise, gigabytes for
    the larger cells' benches."""
    nodes = sorted({n for t in texts for n in re.findall(r"\bv\(([^)]+)\)", t)})
    return "save " + " ".join(nodes)


def _meas_lines(meas, cname, prefix) -> list:
    out = []
    for i, (key, text) in enumerate(meas):
        out += [f"meas tran {prefix}{i} {text}", f'echo "@M {cname} {key} $&{prefix}{i}"', f"unlet {prefix}{i}"]
    return out


def _ok_lines(sw: Sweep, vdd, cname, echo_key, set_var) -> list:
    """Evaluate the sweep's pass criterion in the current transient plot."""
    n, xn, k = sw.nodes, sw.xnode, sw.key
    lines = [f"meas tran e1_{k} find v({n['nx']}) at={T_SAMPLE[0]:g}p",
             f"meas tran e2_{k} find v({xn}) at={T_SAMPLE[0]:g}p",
             f"let okv_{k} = (e1_{k} gt {HIGH_FRAC * vdd:g}) & (e2_{k} lt {LOW_FRAC * vdd:g})"]
    if sw.limit and set_var:
        lines += [f"meas tran e3_{k} find v({xn}) at=$dl_{k}",
                  f"let okv_{k} = okv_{k} & (e3_{k} lt {vdd / 2:g})"]
    if echo_key:
        lines.append(f'echo "@M {cname} {echo_key} $&okv_{k}"')
    if set_var:
        lines.append(f'set {set_var} = "$&okv_{k}"')
    return lines


# --------------------------------------------------------------------------- analysis
def glitch_bounds(vt_n: float) -> dict:
    """The datasheet's bound (GLITCH_BOUND_DOC): nx below Vt_n, X dip below Vt_n / 2."""
    return {"nx": vt_n, "x": vt_n / 2}


def analyse(cell, c: spice.Corner, m: dict, deck: Deck, wl_n, wl_p) -> dict:
    vdd = c.vdd
    ev = events(cell)

    def ok(key):
        nx, x = m.get(f"{key}:nx_end"), m.get(f"{key}:x_end")
        return nx is not None and x is not None and nx > HIGH_FRAC * vdd and x < LOW_FRAC * vdd

    def ps(x):
        return None if x is None else x * 1e12

    def worst(d):
        vals = list(d.values())
        return None if not vals or None in vals else max(vals)

    r = {"corner": c.label, "vdd": vdd, "temp": c.temp, "slew_ps": SLEW_PS, "load_fF": LOAD_F * 1e15,
         "dq_arrival_ps": DQ_ARRIVAL_PS, "clkd_sweep_slew_ps": CLKD_SLEW_PS}
    cq = {_vname(v): ps(m.get(f"cq_{_vname(v)}:fall")) for v in ev["cq"]}
    r["cq_by_vector"] = cq
    r["cq_ok"] = all(ok(f"cq_{k}") for k in cq)
    r["cq_ps"] = worst(cq)
    r["cq_rise_ps"] = worst({k: ps(m.get(f"cq_{k}:rise")) for k in cq})
    r["x_fall_slew_ps"] = worst({k: ps(m.get(f"cq_{k}:x_slew")) for k in cq})
    dq = {f"{_vname(v)}:{p}": ps(m.get(f"dq_{_vname(v)}_{p.lower()}:fall")) for v, p in ev["dq"]}
    r["dq_by_event"] = dq
    r["dq_ok"] = all(ok(f"dq_{_vname(v)}_{p.lower()}") for v, p in ev["dq"])
    r["dq_ps"] = worst(dq)

    gl = {}
    for v in ev["glitch"]:
        for pre in predecessors(cell, v):
            k = f"gl_{_vname(pre)}_{_vname(v)}"
            nx, xm = m.get(f"{k}:nx_max"), m.get(f"{k}:x_min")
            x_end, nx_end = m.get(f"{k}:x_end"), m.get(f"{k}:nx_end")
            gl[f"{_vname(pre)}->{_vname(v)}"] = {
                "nx_V": nx, "x_dip_V": None if xm is None else vdd - xm,
                "correct": x_end is not None and nx_end is not None and x_end > HIGH_FRAC * vdd
                and nx_end < LOW_FRAC * vdd}
    r["glitch_by_vector"] = gl
    r["glitch_nx_V"] = max(g["nx_V"] for g in gl.values())
    r["glitch_x_V"] = max(g["x_dip_V"] for g in gl.values())
    r["glitch_logic_ok"] = all(g["correct"] for g in gl.values())

    r["vt_n_V"] = m.get("vt_n")
    r["vt_p_abs_V"] = None if m.get("vt_p") is None else abs(m["vt_p"])
    r["vt_method"] = (f"constant current {VT_I0 * 1e9:g} nA x W/L at |Vds| = VDD (DC sweep, {VT_SWEEP[2] * 1e3:g} mV "
                      f"steps); nfet_01v8_lvt W/L = {wl_n[0]:g}/{wl_n[1]:g}, pfet_01v8 W/L = {wl_p[0]:g}/{wl_p[1]:g}")
    b = glitch_bounds(r["vt_n_V"]) if r["vt_n_V"] else {"nx": None, "x": None}
    r["bound_nx_V"], r["bound_x_V"] = b["nx"], b["x"]
    r["glitch_nx_ok"] = b["nx"] is not None and r["glitch_nx_V"] < b["nx"]
    r["glitch_x_ok"] = b["x"] is not None and r["glitch_x_V"] < b["x"]
    r["bound_x_below_vt_p"] = b["x"] is not None and r["vt_p_abs_V"] is not None and b["x"] < r["vt_p_abs_V"]

    wins = [ps(m.get(f"cq_{k}:window")) for k in cq] + \
           [ps(m.get(f"gl_{_vname(pre)}_{_vname(v)}:window")) for v in ev["glitch"] for pre in predecessors(cell, v)]
    r["window_ps"] = None if None in wins else min(wins)
    r["clkd_slew_ps"] = worst({k: ps(m.get(f"cq_{k}:clkd_slew")) for k in cq})

    res = {}
    problems = []
    for sw in deck.sweeps:
        lo, hi, start_ok = m.get(f"{sw.key}:lo"), m.get(f"{sw.key}:hi"), m.get(f"{sw.key}:start_ok")
        if not start_ok:
            problems.append(f"{sw.key} fails at its start value {sw.start:g} ps")
            res[sw.key] = None
        elif sw.kind == "window":
            res[sw.key] = hi
        else:
            res[sw.key] = None if lo is None or lo >= sw.hi - (sw.hi - sw.lo) / 2 ** N_BISECT else lo
            if res[sw.key] is None and lo is not None:
                problems.append(f"{sw.key} still passes at {sw.hi:g} ps")
    r["sweep_problems"] = problems
    r["min_window_by_case"] = {k[5:]: v for k, v in res.items() if k.startswith("swok_")}
    r["full_speed_window_by_case"] = {k[5:]: v for k, v in res.items() if k.startswith("swfs_")}
    r["min_window_ps"] = worst(r["min_window_by_case"])
    r["full_speed_window_ps"] = worst(r["full_speed_window_by_case"])
    late = {k[5:]: v for k, v in res.items() if k.startswith("late_")}
    r["dq_latest_by_event"] = late
    r["dq_latest_ps"] = None if not late or None in late.values() else min(late.values())
    r["resolution_ps"] = {"window": SWEEP_MAX_PS / 2 ** N_BISECT,
                          "late": (LATE_MAX_PS - DQ_ARRIVAL_PS) / 2 ** N_BISECT}
    if r["window_ps"] and r["min_window_ps"]:
        r["margin"] = r["window_ps"] / r["min_window_ps"]
    else:
        r["margin"] = None
    r["margin_ok"] = r["margin"] is not None and r["margin"] >= MIN_MARGIN
    r["window_needed_ps"] = None if r["min_window_ps"] is None else MIN_MARGIN * r["min_window_ps"]
    return r


# --------------------------------------------------------------------------- run
def default_dut(cell: Cell, workdir: Path) -> Path:
    """The Magic-extracted netlist with C, re-extracted into workdir when the .mag is newer."""
    from ..checks import magic
    mag = cell.build / "layout" / f"{cell.name}.mag"
    if not mag.exists():
        raise env.SetupError(f"{mag} is missing; generate the layout of {cell.name} first")
    ext = Path(workdir) / "ext"
    pex = ext / f"{cell.name}.pex.spice"
    if not pex.exists() or pex.stat().st_mtime < mag.stat().st_mtime:
        ext.mkdir(parents=True, exist_ok=True)
        _, pex = magic.extract(mag, ext)
    return pex


def run(cell: Cell, dut=None, workdir=None, corners=("tt", "ss")) -> dict:
    """All CD benches of `cell` in one ngspice process; {corner: {numbers}} plus "runtime_s".

    dut: netlist of the cell (subckt named like the cell); default the extracted layout.
    The window sweep always uses the hand CDL's LB. Writes only into workdir (build/).
    """
    workdir = Path(workdir) if workdir else cell.build / "cdbench"
    workdir.mkdir(parents=True, exist_ok=True)
    dut = Path(dut) if dut else default_dut(cell, workdir)
    corners = list(corners)
    dsub, probes = probe_subckt(dut, cell)
    for need in ("nx", "clkd"):
        if need not in probes:
            raise ValueError(f"{dut}: no {need} found")
    lb = lb_subckt(cell)
    hand = Subckt.read(cell.cdl.read_text(), cell.name)
    wl_n, wl_p = _wl(hand, cell, True), _wl(hand, cell, False)
    (workdir / "dut.spice").write_text(
        f"* DUT {dut.name} with probe ports, and the hand CDL's logic block\n"
        + dsub.text(name=dsub.name + "_b", extra_pins=probes) + lb.text(name=lb.name + "_b", extra_pins=["nx", "ny"]))
    spice.write_spiceinit(workdir)
    decks = {}
    for cname in corners:
        c = spice.corner(cname)
        spice.write_wrapper(cname, workdir)
        decks[cname] = build_corner(cell, dsub, probes, lb, c, wl_n, wl_p)
        (workdir / f"ckt_{cname}.cir").write_text(circuit_text(cell, c, decks[cname], "main"))
        (workdir / f"ckt_{cname}_sweep.cir").write_text(circuit_text(cell, c, decks[cname], "sweep"))
        (workdir / f"ckt_{cname}_vt.cir").write_text(circuit_text(cell, c, decks[cname], "vt"))
    deck = workdir / "cdbench.spice"
    deck.write_text(control_text(cell, corners, decks))
    got, runtime = spice.run_batch(deck.name, workdir, corners, guard="ngspice_cdbench")
    res = {cn: analyse(cell, spice.corner(cn), got[cn], decks[cn], wl_n, wl_p) for cn in corners}
    for cn in corners:
        res[cn]["dut"] = dut.name
        res[cn]["runtime_s"] = runtime
    import json
    (workdir / "cdbench.json").write_text(json.dumps(res, indent=1, sort_keys=True, default=str) + "\n")
    return res


def _n(x, fmt=".1f", scale=1.0):
    return "n/a" if x is None else format(x * scale, fmt)


def summary(cell_name: str, res: dict) -> str:
    rows = []
    for cn, r in res.items():
        rows.append(
            f"{cell_name} {r['corner']}: C-Q {_n(r['cq_ps'])} ps (rise {_n(r['cq_rise_ps'])}), D-Q {_n(r['dq_ps'])} ps, "
            f"latest D-Q arrival {_n(r['dq_latest_ps'])} ps; glitch nx {_n(r['glitch_nx_V'], '.0f', 1e3)} mV "
            f"(bound {_n(r['bound_nx_V'], '.0f', 1e3)}), X {_n(r['glitch_x_V'], '.1f', 1e3)} mV "
            f"(bound {_n(r['bound_x_V'], '.0f', 1e3)}); Vt_n {_n(r['vt_n_V'], '.3f')} V |Vt_p| {_n(r['vt_p_abs_V'], '.3f')} V; "
            f"window min {_n(r['min_window_ps'])} ps (full speed {_n(r['full_speed_window_ps'])}), shipped "
            f"{_n(r['window_ps'])} ps, margin {_n(r['margin'], '.2f')} {'ok' if r['margin_ok'] else 'FAIL'}"
            + (f" problems: {r['sweep_problems']}" if r["sweep_problems"] else "")
            + f"; ngspice {r['runtime_s']:.1f} s")
    return "\n".join(rows)


def main(argv=None):
    import sys
    from ..catalog import select
    args = sys.argv[1:] if argv is None else argv
    ok = True
    for cell in select(args):
        res = run(cell)
        print(summary(cell.name, res))
        ok &= all(r["margin_ok"] and r["glitch_nx_ok"] and r["glitch_x_ok"] for r in res.values())
    raise SystemExit(0 if ok else 1)


if __name__ == "__main__":
    main()
