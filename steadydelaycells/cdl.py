"""The hand CDL of a cell, read in one place (layout/stick.py draws from it, the flow checks it first).

    net = read(path, name)    Netlist(name, pins, fets, ...); a CdlError names file:line otherwise
    check_cells(cells)        every cell's CDL and stick plan, before a build deletes or writes anything

A broken schematic or plan used to surface minutes into a build, as a traceback inside the layout step
(or not at all: an unknown model drew as a pfet). Here it is one line that names the file and line.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .files import rel

# The library's devices, those of the hs row (TOOLCHAIN.md): the stick generator draws only these.
MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8": "p"}


class CdlError(ValueError):
    """Broken input; the message starts with 'file:line: ' (the file relative to the repo)."""


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str       # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w: int          # nm
    l: int          # nm
    model: str
    line: int


@dataclass
class Netlist:
    path: Path
    name: str
    pins: list
    fets: dict      # name -> Fet, in file order
    line: int       # of the .subckt

    @property
    def nets(self) -> set:
        return set(self.pins) | {n for f in self.fets.values() for n in (f.d, f.g, f.s, f.b)}


def _lines(text: str):
    """(line number, tokens) of every statement; '+' continuation lines are joined to the one before."""
    out = []
    for i, line in enumerate(text.splitlines(), 1):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].startswith("+") and out:
            out[-1][1].extend(([t[0][1:]] if t[0][1:] else []) + t[1:])
        else:
            out.append((i, t))
    return out


def _um(tokens, key):
    for x in tokens:
        m = re.fullmatch(rf"{key}=([\d.]+(?:e-?\d+)?)(u?)", x, re.I)
        if m:
            return round(float(m.group(1)) * 1000)
    return None


def read(path, name: str = None) -> Netlist:
    """The one subckt of a hand CDL, checked: it ends (.ends), is named `name` (when given), and each of
    its FETs is one of MODELS with w= and l= (in um)."""
    path = Path(path)
    f = rel(path)
    sub = None
    pins, fets, ended = [], {}, False
    for i, t in _lines(path.read_text()):
        key = t[0].lower()
        where = f"{f}:{i}"
        if key == ".subckt":
            if sub is not None:
                raise CdlError(f"{where}: a second .subckt; one cell per CDL")
            if len(t) < 2:
                raise CdlError(f"{where}: .subckt without a name")
            sub = (t[1], i)
            pins = t[2:]
            if name is not None and t[1] != name:
                raise CdlError(f"{where}: subckt '{t[1]}' is not the cell's name '{name}'")
        elif key == ".ends":
            if sub is None or ended:
                raise CdlError(f"{where}: .ends without a .subckt")
            ended = True
        elif key[0] in "xm":
            if sub is None or ended:
                raise CdlError(f"{where}: {t[0]} outside the .subckt")
            pos = [x for x in t if "=" not in x]
            if len(pos) < 6:
                raise CdlError(f"{where}: {t[0]} needs drain gate source bulk model, w= and l=")
            model = pos[5]
            if model not in MODELS:
                raise CdlError(f"{where}: unknown device model '{model}'; use " + " or ".join(MODELS))
            w, l = _um(t, "w"), _um(t, "l")
            if w is None or l is None:
                raise CdlError(f"{where}: {t[0]} has no {'w=' if w is None else 'l='}; give w= and l= in um")
            if t[0] in fets:
                raise CdlError(f"{where}: {t[0]} appears twice")
            fets[t[0]] = Fet(t[0], MODELS[model], pos[1], pos[2], pos[3], pos[4], w, l, model, i)
        else:
            raise CdlError(f"{where}: '{t[0]}' is no FET (X/M line), .subckt or .ends")
    if sub is None:
        raise CdlError(f"{f}:1: no .subckt")
    if not ended:
        raise CdlError(f"{f}:{sub[1]}: .subckt {sub[0]} has no .ends")
    return Netlist(path, sub[0], pins, fets, sub[1])


# ---- the stick plan in the cell's .py, checked against its CDL
def script(cell) -> Path:
    return cell.folder / f"{cell.name}.py"


def plan_line(cell, attr: str, token: str = None) -> int:
    """Line of `attr=` (plan_n / plan_p) in the cell's .py, or of the line of that plan holding `token`
    (a plan may run over several lines); 1 when the text is not found (a plan computed in code)."""
    try:
        lines = script(cell).read_text().splitlines()
    except OSError:
        return 1
    start = next((i for i, l in enumerate(lines) if re.search(rf"\b{attr}\s*=", l)), None)
    if start is None:
        return 1
    if token:
        for i in range(start, len(lines)):
            if i > start and re.match(r"\s*\w+\s*=", lines[i]):
                break
            if re.search(rf"(?<![\w.-]){re.escape(token)}(?![\w.-])", lines[i]):
                return i + 1
    return start + 1


def check_cell(cell):
    """The cell's CDL (read) and its stick plan: every token a net of the CDL, and the plan realising
    exactly the CDL's transistors (layout/stick.py's own check, run here before anything is drawn)."""
    from .layout.stick import PlanError, Stick
    net = read(cell.cdl, cell.name)
    nets = net.nets
    py = rel(script(cell))
    for attr in ("plan_n", "plan_p"):
        for slot, tok in enumerate(getattr(cell, attr).split()):
            if tok not in (".", "-") and tok not in nets:
                raise CdlError(f"{py}:{plan_line(cell, attr, tok)}: {attr} token '{tok}' (slot {slot}) "
                               f"is not a net of {cell.cdl.name}")
    try:
        Stick(cell)
    except PlanError as e:
        msg = str(e).removeprefix(f"{cell.name}: ")
        raise CdlError(f"{py}:{plan_line(cell, 'plan_' + e.row)}: {msg}") from None


def check_cells(cells):
    """check_cell on every cell; the first problem exits in one line ('error: file:line: ...')."""
    from .env import SetupError
    for c in cells:
        try:
            check_cell(c)
        except CdlError as e:
            raise SetupError(str(e)) from None
