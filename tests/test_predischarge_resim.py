"""The stated minimum pre-discharge pulse, re-simulated by a bench of its own (not sim/predischarge.py,
nor the CD bench it borrows from): cd_and2_1 at tt, its worst (previous -> next) pair, with the vector
evaluated before it, on the build's extracted netlist and the kit's own `.lib ... tt` section. The pair
must pass at the stated minimum and fail one resolution step below it (just inside passes, just past
fails), under the datasheet's definition: C-Q within 5 % of the same pair after a 2 ns pulse (f = 0),
X above 0.8 VDD through the evaluation (f = 1), clkd above 0.9 VDD and X above 0.8 VDD when CLK falls.
Its own code: the clkd net found in the extracted netlist, PWL sources, `.meas` readings, the criteria.
Run twice: with the numerics results.json states for the figure (ngspice's largest step and charge
tolerance; the figure must be reproduced exactly), and with fine numerics (FINE; the figure must hold
to its stated accuracy, one resolution step)."""
import json
import re

import pytest

from built import need
from steadydelaycells import BUILD, catalog, env, proc

CELL = "cd_and2_1"
LABEL = "tt_025C_1v80"
VDD, TEMP = 1.8, 25.0
SLEW = 100.0                  # ps, 20-80 % (CLK and data)
RAMP = SLEW / 0.6             # ps, 0-100 %
LOAD = 5e-15
EVAL = 1500.0                 # ps, CLK low (50 % to 50 %)
LONG = 2000.0                 # ps, the reference pulse
T0 = 100.0                    # ps, CLK high before its first fall
WORK = BUILD / "tests" / "predischarge_resim"   # one run folder per ngspice run below it


def _clkd_net(pex: str, cdl: str) -> str:
    """The extracted netlist's clkd: from CLK, as many inverters as the hand CDL's timing block has
    (its nets tb1..tbN and clkd)."""
    stages = len(set(re.findall(r"\btb\d+\b", cdl))) + 1
    fets = [ln.split() for ln in pex.splitlines() if ln.startswith("X") and "sky130_fd_pr__" in ln]

    def driven(gate):
        # an nFET from VGND and a pFET from VPWR, both gated by `gate`, sharing their other terminal
        n = {t[1] if t[3] == "VGND" else t[3] for t in fets if "nfet" in t[5] and t[2] == gate and "VGND" in (t[1], t[3])}
        p = {t[1] if t[3] == "VPWR" else t[3] for t in fets if "pfet" in t[5] and t[2] == gate and "VPWR" in (t[1], t[3])}
        both = n & p
        assert len(both) == 1, f"no single inverter gated by {gate}: {both}"
        return both.pop()
    net = "CLK"
    for _ in range(stages):
        net = driven(net)
    return net


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.3f}p {v:.4g}" for t, v in points) + ")"


def _edge(t50, v0, v1) -> list:
    """A linear edge of RAMP centred on t50, with a point on its 50 % (a time point there)."""
    return [(t50 - RAMP / 2, v0), (t50, (v0 + v1) / 2), (t50 + RAMP / 2, v1)]


def _instance(i, cell, vecs, w, subckt) -> tuple:
    """Element lines of one instance: CLK high from 0, then each vector evaluated for EVAL after CLK's
    fall, CLK high for w between them, the next vector's inputs switching with their 50 % at CLK's
    rise 50 %. Returns (lines, (fall, rise) of the last evaluation). (w is above the ramp here.)"""
    falls = [T0 + RAMP / 2 + k * (EVAL + w) for k in range(len(vecs))]
    clk = [(0, VDD)]
    for tf in falls:
        clk += _edge(tf, VDD, 0.0) + _edge(tf + EVAL, 0.0, VDD)
    lines = [f"Vclk{i} clk{i} 0 {_pwl(clk)}"]
    for p in cell.inputs:
        pts = [(0, vecs[0][p] * VDD)]
        for k in range(1, len(vecs)):
            if vecs[k][p] != vecs[k - 1][p]:
                pts += _edge(falls[k - 1] + EVAL, vecs[k - 1][p] * VDD, vecs[k][p] * VDD)
        lines.append(f"V{p.lower()}{i} {p.lower()}{i} 0 {_pwl(pts)}")
    pins = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", "CLK": f"clk{i}", "X": f"x{i}",
            **{p: f"{p.lower()}{i}" for p in cell.inputs}}
    lines += [f"Xd{i} {' '.join(pins[p] for p in cell.pins)} clkd{i} {subckt}", f"Cl{i} x{i} 0 {LOAD:g}"]
    return lines, (falls[-1], falls[-1] + EVAL)


def _vector(cell, name) -> dict:
    return dict(zip(cell.inputs, (int(b) for b in name)))


@pytest.fixture(scope="module")
def stated(request):
    cell = catalog.get(CELL)
    res = json.loads(need(request, cell.build / "results.json").read_text())
    return cell, res["bench"]["predischarge"][LABEL]


# the numerics of the stated figure (results.json names them) and a fine run: ngspice's truncation
# error factor trtol 1 (default 7) and charge tolerance 1e-16 C (default 1e-14), largest step 20 ps
# (on cd_and2_1 at tt its readings were within 0.6 mV and 0.05 ps of a 1 ps step, at a tenth of the time)
FINE = {"t_max_ps": 20.0, "chgtol": 1e-16, "trtol": 1}


def _simulate(cell, r, numerics, cases, tag) -> tuple:
    """(f of the next vector, {case: {clkd, xf, xmin, cq}}): the worst pair, after the vector evaluated
    before it, one instance per case (pulse width), in one ngspice run."""
    pex = (cell.build / "ext" / f"{CELL}.pex.spice").read_text()
    clkd = _clkd_net(pex, cell.cdl.read_text())
    # the subckt with clkd as one more pin (the text of the build's extraction otherwise unchanged)
    head = re.search(rf"^\.subckt {CELL} .*$", pex, re.M)
    dut = pex[:head.end()] + f" {clkd}" + pex[head.end():]
    dut = re.sub(r"^\.ends\b.*$", f".ends {CELL}_clkd", dut.replace(f".subckt {CELL} ", f".subckt {CELL}_clkd ", 1),
                 flags=re.M)
    prev, nxt = r["worst_pair"].split("->")
    names = ([r["worst_before"]] if r["worst_before"] else []) + [prev, nxt]
    vecs = [_vector(cell, n) for n in names]
    work = WORK / tag
    work.mkdir(parents=True, exist_ok=True)
    (work / "dut.spice").write_text(dut)
    lines = [f"* {CELL}: the stated minimum pre-discharge pulse at {LABEL}, worst pair {' -> '.join(names)}",
             f'.lib "{env.sky130a() / "libs.tech" / "combined" / "sky130.lib.spice"}" tt',
             '.include "dut.spice"', f".temp {TEMP:g}", f"Vdd vdd 0 {VDD:g}"]
    lines.append(f".option chgtol={numerics['chgtol']:g}" + (f" trtol={numerics['trtol']:g}" if "trtol" in numerics else ""))
    meas, stop = [], 0.0
    for i, (case, w) in enumerate(cases.items()):
        el, (tf, tr) = _instance(i, cell, vecs, w, f"{CELL}_clkd")
        lines += el
        stop = max(stop, tr + 100)
        meas += [f"meas tran {case}_clkd find v(clkd{i}) at={tf:.3f}p",
                 f"meas tran {case}_xf find v(x{i}) at={tf:.3f}p",
                 f"meas tran {case}_xmin min v(x{i}) from={tf:.3f}p to={tr:.3f}p",
                 f"meas tran {case}_cq trig at={tf:.3f}p targ v(x{i}) val={VDD / 2:g} fall=1 td={tf:.3f}p"]
    lines += [".control", "set noaskquit", f"tran 1p {stop:.0f}p 0 {numerics['t_max_ps']:g}p", *meas]
    lines += [f'echo "@R {m.split()[2]} $&{m.split()[2]}"' for m in meas] + ["quit", ".endc", ".end"]
    (work / "resim.spice").write_text("\n".join(lines) + "\n")
    p = proc.run([env.tool("ngspice"), "-b", "resim.spice"], guard="ngspice_pulse_resim", cwd=work,
                 capture_output=True, text=True)
    (work / "resim.log").write_text(p.stdout + p.stderr)
    got = {}
    for line in p.stdout.splitlines():
        t = line.split()
        if len(t) in (2, 3) and t[0] == "@R":   # no value: ngspice could not measure it
            case, key = t[1].split("_")
            try:
                got.setdefault(case, {})[key] = float(t[2]) if len(t) == 3 else None
            except ValueError:
                got.setdefault(case, {})[key] = None
    assert p.returncode == 0 and set(got) == set(cases), (p.returncode, (p.stdout + p.stderr)[-2000:])
    return int(eval(cell.function, {"__builtins__": {}}, vecs[-1])), got


@pytest.fixture(scope="module")
def resim(request, stated):
    """The worst pair at the stated minimum, one resolution step below it and after a LONG pulse, with
    the stated numerics."""
    cell, r = stated
    need(request, cell.build / "ext" / f"{CELL}.pex.spice")
    m, res = r["min_pulse_ps"], r["resolution_ps"]
    return _simulate(cell, r, r["numerics"], {"min": m, "below": m - res, "long": LONG}, "stated")


@pytest.fixture(scope="module")
def resim_fine(request, stated):
    """The same with FINE numerics, one step further out on each side (the stated accuracy: one step)."""
    cell, r = stated
    need(request, cell.build / "ext" / f"{CELL}.pex.spice")
    m, res = r["min_pulse_ps"], r["resolution_ps"]
    return _simulate(cell, r, FINE, {"above": m + res, "below2": m - 2 * res, "long": LONG}, "fine")


def _passes(f_next, m, ref) -> list:
    """The criteria that fail ([] = pass), as the datasheet states them."""
    bad = []
    if m["clkd"] <= 0.9 * VDD:
        bad.append(f"clkd {m['clkd']:.4f} V at CLK fall")
    if m["xf"] <= 0.8 * VDD:
        bad.append(f"X {m['xf']:.4f} V at CLK fall")
    if f_next and m["xmin"] <= 0.8 * VDD:
        bad.append(f"X {m['xmin']:.4f} V during evaluation")
    if not f_next and (m.get("cq") is None or ref.get("cq") is None or m["cq"] > 1.05 * ref["cq"]):
        bad.append(f"C-Q {m.get('cq')} against {ref.get('cq')}")
    return bad


def test_stated_minimum_is_fine_enough(stated):
    """The resolution is small beside the minimum (a factor 2 either way moves it by many steps)."""
    _, r = stated
    assert r["min_pulse_ps"] and r["resolution_ps"] <= 0.05 * r["min_pulse_ps"], r


def test_worst_pair_passes_at_stated_minimum(resim):
    f_next, got = resim
    assert _passes(f_next, got["long"], got["long"]) == [], got["long"]   # the long pulse itself passes
    assert _passes(f_next, got["min"], got["long"]) == [], got


def test_worst_pair_fails_one_step_below(resim):
    f_next, got = resim
    assert _passes(f_next, got["below"], got["long"]) != [], got


def test_fine_numerics_within_one_step(resim_fine):
    """With FINE numerics the worst pair passes one step above the stated minimum and fails two below
    (the figure's stated accuracy, one resolution step; a factor 2 either way fails)."""
    f_next, got = resim_fine
    assert _passes(f_next, got["long"], got["long"]) == [], got["long"]
    assert _passes(f_next, got["above"], got["long"]) == [], got
    assert _passes(f_next, got["below2"], got["long"]) != [], got


@pytest.fixture(scope="module")
def resim_wrong(request, stated):
    """The same bench (stated numerics) on figures a factor 2 off: twice the minimum and half of it."""
    cell, r = stated
    need(request, cell.build / "ext" / f"{CELL}.pex.spice")
    m, res = r["min_pulse_ps"], r["resolution_ps"]
    return _simulate(cell, r, r["numerics"], {"doublebelow": 2 * m - res, "half": m / 2, "long": LONG}, "factor2")


def test_a_factor_two_off_is_caught(resim_wrong):
    """Stated twice too high, one step below it still passes; stated half, it fails at the figure: the
    two checks above would each fail."""
    f_next, got = resim_wrong
    assert _passes(f_next, got["doublebelow"], got["long"]) == [], got    # 'fails one step below' would fail
    assert _passes(f_next, got["half"], got["long"]) != [], got           # 'passes at the minimum' would fail
