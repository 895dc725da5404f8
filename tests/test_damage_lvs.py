"""Damaged layout copies caught by netgen LVS against the hand CDL (issue 7 item 8).

Each damage is made in a copy of the generated .mag in build/damage/lvs/<case>/ (the .mag keeps the
ports; a GDS read back into Magic would lose them), extracted with Magic exactly as the flow does
(checks.magic.extract) and compared with the cell's hand CDL (checks.netgen_lvs.run):
  * the only contact of a node removed: the one licon (polycont) of a gate poly net becomes poly + li1;
  * two inputs of an asymmetric cell swapped: the A1 and B1 pin labels of cd_ao21_1 exchanged;
  * an inner node cut: a 0.17 um gap across an li1 wire of an unlabelled net, splitting it in two
    parts that each still reach a device.
The damage spots are chosen from the .mag's own connectivity (rects of the same plane that touch,
contacts joining planes, labels naming nets), so they follow the layout when the generator changes.
An undamaged copy through the same path must match: the verdicts come from the damage.
"""
import re
import shutil
from pathlib import Path

import pytest

from built import need
from steadydelaycells import BUILD, catalog
from steadydelaycells.checks import magic, netgen_lvs


WORK = BUILD / "damage" / "lvs"
CELL = "cd_ao21_1"
FETS = {"nmos", "pmos", "nmoslvt", "pmoslvt", "pmoshvt", "nmoshvt"}
# Magic connectivity: a rect belongs to these groups; touching rects sharing a group are one node
GROUPS = {"poly": "poly", "polycont": "poly li", "ndiff": "diff", "pdiff": "diff", "ndiffc": "diff li",
          "pdiffc": "diff li", "locali": "li", "viali": "li m1", "metal1": "m1",
          **{f: "poly" for f in FETS}}
GAP = 34   # internal units (5 nm): 0.17 um, the li1 width


class Mag:
    """A .mag file as sections: [(name, [lines])]; layer sections hold 'rect x0 y0 x1 y1' lines."""

    def __init__(self, path):
        self.head, self.sections = [], []
        for line in Path(path).read_text().splitlines():
            m = re.match(r"<< (\S+) >>", line)
            if m:
                self.sections.append([m.group(1), []])
            elif self.sections:
                self.sections[-1][1].append(line)
            else:
                self.head.append(line)

    def rects(self, layer):
        for name, lines in self.sections:
            if name == layer:
                return [tuple(int(v) for v in ln.split()[1:5]) for ln in lines if ln.startswith("rect ")]
        return []

    def set_rects(self, layer, rects):
        sec = next((s for s in self.sections if s[0] == layer), None)
        if sec is None:
            sec = [layer, []]
            self.sections.insert(next(i for i, s in enumerate(self.sections) if s[0] == "labels"), sec)
        sec[1] = [ln for ln in sec[1] if not ln.startswith("rect ")] + [f"rect {' '.join(map(str, r))}" for r in rects]

    def labels(self):
        """[(layer, x, y, text)] of the flabel/rlabel lines."""
        out = []
        for ln in next(s for s in self.sections if s[0] == "labels")[1]:
            f = ln.split()
            if f and f[0] in ("flabel", "rlabel"):
                out.append((f[1], int(f[2]), int(f[3]), f[-1]))
        return out

    def write(self, path):
        out = self.head[:]
        for name, lines in self.sections:
            out += [f"<< {name} >>", *lines]
        Path(path).write_text("\n".join(out) + "\n")


def _touch(a, b):
    ix = min(a[2], b[2]) - max(a[0], b[0])
    iy = min(a[3], b[3]) - max(a[1], b[1])
    return ix >= 0 and iy >= 0 and (ix > 0 or iy > 0)


def nets(mag: Mag) -> list:
    """Connected groups of (layer, rect): [{"rects": set, "labels": set}]."""
    nodes = [(layer, r) for layer in GROUPS for r in mag.rects(layer)]
    parent = list(range(len(nodes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    groups = [set(GROUPS[l].split()) for l, _ in nodes]
    for i in range(len(nodes)):
        for j in range(i + 1, len(nodes)):
            if groups[i] & groups[j] and _touch(nodes[i][1], nodes[j][1]):
                parent[find(i)] = find(j)
    out = {}
    for i, n in enumerate(nodes):
        out.setdefault(find(i), {"rects": set(), "labels": set()})["rects"].add(n)
    plane = {"locali": "li", "metal1": "m1"}
    for layer, x, y, text in mag.labels():
        g = plane.get(layer)
        for i, (l, r) in enumerate(nodes):
            if g and g in groups[i] and r[0] <= x <= r[2] and r[1] <= y <= r[3]:
                out[find(i)]["labels"].add(text)
                break
    return list(out.values())


def _devices(net):
    return any(l in ("polycont", "ndiffc", "pdiffc") for l, _ in net["rects"])


@pytest.fixture(scope="module")
def original(request):
    cell = catalog.get(CELL)
    return cell, need(request, cell.build / "layout" / f"{CELL}.mag")


def lvs(cell, mag: Mag, case):
    d = WORK / case
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    path = d / f"{cell.name}.mag"
    mag.write(path)
    lvs_net, _ = magic.extract(path, d / "ext")
    return netgen_lvs.run(lvs_net, cell.name, cell.cdl, cell.name, d / "lvs")


def test_undamaged_copy_matches(original):
    cell, path = original
    r = lvs(cell, Mag(path), "undamaged")
    assert r.match, r.reason


def test_only_contact_of_a_node_removed(original):
    cell, path = original
    mag = Mag(path)
    # a gate poly net with exactly one licon (polycont): removing it leaves the gates floating
    polys = [n for n in nets(mag) if any(l in FETS for l, _ in n["rects"])]
    target = None
    for n in nets(mag):
        pcs = [r for l, r in n["rects"] if l == "polycont"]
        gates = [r for l, r in n["rects"] if l in FETS]
        if len(pcs) == 1 and gates:
            target = (n, pcs[0])
            break
    assert polys and target, "no gate net with a single contact in the layout"
    net, pc = target
    mag.set_rects("polycont", [r for r in mag.rects("polycont") if r != pc])
    mag.set_rects("poly", mag.rects("poly") + [pc])      # poly and li1 stay, only the contact goes
    mag.set_rects("locali", mag.rects("locali") + [pc])
    n_before = len(nets(Mag(path)))
    assert len(nets(mag)) == n_before + 1                # the gate poly is now a net of its own
    r = lvs(cell, mag, "contact_removed")
    assert not r.match
    assert r.nets[0] == r.nets[1] + 1, r.nets            # one extra (floating) net in the layout
    assert f"nets {r.nets[0]} vs {r.nets[1]}" in r.reason and "unmatched net group" in r.reason, r.reason
    assert r.final == "Netlists do not match.", r.final
    assert r.pins_ok and not r.property_errors


def _swap_labels(mag: Mag, a, b):
    """Exchange the places of pin labels a and b; each name keeps its own port line (number, class)."""
    sec = next(s for s in mag.sections if s[0] == "labels")[1]
    at = {ln.split()[-1]: i for i, ln in enumerate(sec) if ln.startswith("flabel") and ln.split()[-1] in (a, b)}
    assert set(at) == {a, b}
    i, j = at[a], at[b]
    sec[i], sec[j] = sec[i].rsplit(" ", 1)[0] + f" {b}", sec[j].rsplit(" ", 1)[0] + f" {a}"
    sec[i + 1], sec[j + 1] = sec[j + 1], sec[i + 1]


def test_two_inputs_swapped(original):
    cell, path = original
    mag = Mag(path)
    # a copy of the port lines before the swap, to swap the numbers consistently
    sec = next(s for s in mag.sections if s[0] == "labels")[1]
    before = {ln.split()[-1]: sec[i + 1] for i, ln in enumerate(sec) if ln.startswith("flabel")}
    _swap_labels(mag, "A1", "B1")
    sec = next(s for s in mag.sections if s[0] == "labels")[1]
    after = {ln.split()[-1]: sec[i + 1] for i, ln in enumerate(sec) if ln.startswith("flabel")}
    assert after == before                                  # same names, same ports: only the places moved
    labelled = {t for n in nets(mag) for t in n["labels"]}
    assert {"A1", "B1"} <= labelled
    r = lvs(cell, mag, "A1_B1_swapped")
    assert not r.match
    assert r.nets[0] == r.nets[1] and r.devices and sorted(map(tuple, r.devices[0])) == sorted(map(tuple, r.devices[1]))
    # same devices and net count: only the graph with the pin names differs
    assert not r.pins_ok and "pin mismatch" in r.reason, r.reason
    assert r.final == "Top level cell failed pin matching.", r.final


def test_inner_node_cut(original):
    cell, path = original
    mag = Mag(path)
    base = nets(mag)
    li = mag.rects("locali")
    contacts = [r for l in ("polycont", "ndiffc", "pdiffc", "viali") for r in mag.rects(l)]
    internal = [n for n in base if not n["labels"]]
    cut = None
    for rect in sorted(li, key=lambda r: (-max(r[2] - r[0], r[3] - r[1]), r)):
        if not any(("locali", rect) in n["rects"] for n in internal):
            continue
        x0, y0, x1, y1 = rect
        if y1 - y0 >= x1 - x0:   # vertical wire: a horizontal gap across it
            if y1 - y0 < 3 * GAP:
                continue
            m = (y0 + y1) // 2
            gap, pieces = (x0, m - GAP // 2, x1, m + GAP // 2), [(x0, y0, x1, m - GAP // 2), (x0, m + GAP // 2, x1, y1)]
        else:
            if x1 - x0 < 3 * GAP:
                continue
            m = (x0 + x1) // 2
            gap, pieces = (m - GAP // 2, y0, m + GAP // 2, y1), [(x0, y0, m - GAP // 2, y1), (m + GAP // 2, y0, x1, y1)]
        if any(_touch(gap, c) and min(gap[2], c[2]) > max(gap[0], c[0]) and min(gap[3], c[3]) > max(gap[1], c[1])
               for c in contacts):
            continue
        trial = Mag(path)
        trial.set_rects("locali", [r for r in li if r != rect] + pieces)
        after = nets(trial)
        new = [n for n in after if not any(n["rects"] <= b["rects"] and b["rects"] <= n["rects"] for b in base)]
        if len(after) == len(base) + 1 and len(new) == 2 and all(_devices(n) for n in new):
            cut, mag = (rect, gap), trial
            break
    assert cut, "no li1 wire of an internal net whose cut splits it between devices"
    r = lvs(cell, mag, "inner_node_cut")
    assert not r.match
    assert r.nets[0] == r.nets[1] + 1, r.nets               # the cut net is two nets in the layout
    assert f"nets {r.nets[0]} vs {r.nets[1]}" in r.reason and "unmatched net group" in r.reason, r.reason
    assert r.final == "Netlists do not match.", r.final
    assert r.pins_ok and not r.property_errors
