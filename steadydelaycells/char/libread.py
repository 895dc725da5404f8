"""A small Liberty reader: the library header and single cells, without parsing the whole file.

The hs tt Liberty is 72 MB; liberty-parser reads it in ~25 s. Here the file is read as
text, the library-level simple attributes are taken from the part before the first
`cell (`, and a cell is parsed only from its own brace-matched block (milliseconds).

Parsed groups are `Group(kind, args, attrs, complex, groups)`:
  attrs    {name: value}            simple attributes `name : value ;`
  complex  {name: [args, ...]}      complex attributes `name (a, b, ...) ;` (a list per occurrence)
  groups   [Group, ...]             nested groups in file order
"""
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import env

KIT_TT = "sky130_fd_sc_hs__tt_025C_1v80.lib"


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind: str, name=None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


_TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+)', re.S)


def _tokens(text: str):
    out = []
    for m in _TOKEN.finditer(text):
        if m.group(1) is not None:
            out.append(("s", m.group(1).replace("\\\n", "")))
        elif m.group(2) is not None:
            out.append(("p", m.group(2)))
        elif m.group(3) is not None:
            out.append(("w", m.group(3)))
    return out


def parse(text: str) -> Group:
    """Parse one group (e.g. a cell block `cell ("x") { ... }`)."""
    toks = _tokens(text)
    pos = 0

    def expect(p):
        nonlocal pos
        if toks[pos] != ("p", p):
            raise ValueError(f"Liberty parse: expected '{p}' at token {pos}, got {toks[pos]}")
        pos += 1

    def args():
        nonlocal pos
        expect("(")
        vals = []
        while toks[pos] != ("p", ")"):
            t = toks[pos]
            if t[0] in "sw":
                vals.append(t[1])
            pos += 1
        pos += 1
        return vals

    def group(kind):
        nonlocal pos
        g = Group(kind, args())
        expect("{")
        while toks[pos] != ("p", "}"):
            name = toks[pos][1]
            pos += 1
            if toks[pos] == ("p", ":"):
                pos += 1
                g.attrs[name] = toks[pos][1]
                pos += 1
                if pos < len(toks) and toks[pos] == ("p", ";"):
                    pos += 1
            elif toks[pos] == ("p", "("):
                save = pos
                a = args()
                if toks[pos] == ("p", "{"):
                    pos = save
                    g.groups.append(group(name))
                else:
                    g.complex.setdefault(name, []).append(a)
                    if toks[pos] == ("p", ";"):
                        pos += 1
            else:
                raise ValueError(f"Liberty parse: unexpected token {toks[pos]} after '{name}'")
        pos += 1
        return g

    kind = toks[pos][1]
    pos += 1
    return group(kind)


def floats(text: str) -> list:
    return [float(x) for x in text.replace(",", " ").split()]


def kit_tt_path() -> Path:
    p = env.hs_platform() / "lib" / KIT_TT
    if not p.is_file():
        raise env.SetupError(f"{p} is missing; the sky130hs platform under FLOW_HOME has no tt_025C_1v80 Liberty")
    return p


@lru_cache(maxsize=4)
def _text(path: str) -> str:
    return Path(path).read_text()


def header(path=None) -> dict:
    """Library-level simple attributes (before the first cell) as {name: value string}."""
    text = _text(str(path or kit_tt_path()))
    first = re.search(r'^\s*cell\s*\(', text, re.M)
    head = text[: first.start() if first else len(text)]
    out = {}
    for m in re.finditer(r'^\s*([A-Za-z_][\w]*)\s*:\s*"?([^";\n]*)"?\s*;', head, re.M):
        out.setdefault(m.group(1), m.group(2).strip())
    return out


def thresholds(path=None) -> dict:
    """Slew and delay thresholds of the Liberty, as fractions of VDD."""
    h = header(path)
    keys = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
            "input_threshold_pct_rise", "input_threshold_pct_fall",
            "output_threshold_pct_rise", "output_threshold_pct_fall")
    missing = [k for k in keys if k not in h]
    if missing:
        raise ValueError(f"Liberty header lacks {' '.join(missing)}")
    out = {k: float(h[k]) / 100.0 for k in keys}
    out["slew_derate_from_library"] = float(h.get("slew_derate_from_library", "1"))
    return out


def cell(name: str, path=None) -> Group:
    """The parsed cell group `name` of the Liberty file."""
    text = _text(str(path or kit_tt_path()))
    m = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text, re.M)
    if not m:
        raise KeyError(f"cell {name} is not in {path or kit_tt_path()}")
    depth, i = 0, text.index("{", m.start())
    start = m.start()
    while True:
        j = text.find("{", i)
        k = text.find("}", i)
        if j != -1 and j < k:
            depth += 1
            i = j + 1
        else:
            depth -= 1
            i = k + 1
            if depth == 0:
                break
    return parse(text[start:i])


def table(g: Group) -> tuple:
    """(index_1, index_2, values rows) of a table group."""
    i1 = floats(g.complex["index_1"][0][0])
    i2 = floats(g.complex["index_2"][0][0]) if "index_2" in g.complex else []
    rows = [floats(r) for r in g.complex["values"][0]]
    return i1, i2, rows
