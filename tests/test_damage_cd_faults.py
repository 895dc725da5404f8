"""The CD fault "G and P swapped on cd_ao21" (issue 7 item 9): a copy of cd_ao21_1's extracted netlist
with its A1 (P, in the stack) and B1 (G, the single pull-down) nets exchanged inside the cell is
simulated against the true Verilog by sim/functional.py; the mismatching vectors must be exactly those
where (A1 & A2) | B1 and (B1 & A2) | A1 differ, in the evaluation phase, at both corners (every
other sample matches, which is the control: the undamaged netlist is the flow's own sim step).
(The TB cut is in test_cdbench.py; the dr_xor2 keeper fault belongs to the domino tests.)"""
import itertools
import re

from built import need
from steadydelaycells import BUILD, catalog
from steadydelaycells.sim import functional


WORK = BUILD / "damage" / "cd_faults"
CELL = "cd_ao21_1"
CORNERS = ("tt", "ss")


def swap_nets(text: str, a: str, b: str) -> str:
    """Exchange nets a and b in every card of the netlist, the .subckt pin list excepted."""
    word = re.compile(rf"(?<![\w#]){a}(?![\w#])|(?<![\w#]){b}(?![\w#])")
    out = []
    for line in text.splitlines():
        if line.lower().startswith((".subckt", ".ends", "*")):
            out.append(line)
        else:
            out.append(word.sub(lambda m: b if m.group(0) == a else a, line))
    return "\n".join(out) + "\n"


def test_g_and_p_swapped_fails_against_verilog(request):
    cell = catalog.get(CELL)
    pex = need(request, cell.build / "ext" / f"{cell.name}.pex.spice")
    WORK.mkdir(parents=True, exist_ok=True)
    swapped = WORK / f"{CELL}_A1_B1_swapped.pex.spice"
    text = pex.read_text()
    swapped.write_text(swap_nets(text, "A1", "B1"))
    assert swapped.read_text().splitlines()[2] == text.splitlines()[2]   # the .subckt line is untouched
    res = functional.run(cell, swapped, CELL, WORK / "sim", corners=CORNERS)
    f = lambda a1, a2, b1: (a1 & a2) | b1          # noqa: E731  the true function (Verilog)
    g = lambda a1, a2, b1: (b1 & a2) | a1          # noqa: E731  what the swapped cell computes
    differ = {v for v in itertools.product((0, 1), repeat=3) if f(*v) != g(*v)}
    assert differ == {(1, 0, 0), (0, 0, 1)}
    for cn in CORNERS:
        r = res[cn]
        assert not r["pass"], cn
        bad = [s for s in r["samples"] if s["expected"] != s["got"]]
        assert {s["vector"] for s in bad} == differ, (cn, bad)
        assert {s["phase"] for s in bad} == {"low"}, (cn, bad)          # pre-discharge (X = 1) unaffected
        for s in bad:   # X sits at the wrong rail, not in between
            assert s["got"] == g(*s["vector"]) and s["expected"] == f(*s["vector"]), s

