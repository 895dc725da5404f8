"""The cell catalogue: every cell is data in cells/<function>/<cell>.py (a CELL object)."""
import importlib.util
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import BUILD, CELLS_DIR, REPO, built_view


# a timing-block cell that states balanced edges (Cell.balanced_loads_ff) promises its CLK->CLKD rise and fall
# delays within this fraction of each other: |rise - fall| / max(rise, fall)
BALANCED_WITHIN = 0.10


@dataclass
class Cell:
    name: str                 # e.g. cd_and2_1
    inputs: tuple             # logic inputs in pin order, e.g. ("A", "B")
    function: str             # Verilog expression of the evaluated output, e.g. "A & B"
    plan_n: str               # stick plan of the nfet row (see layout/stick.py)
    plan_p: str               # stick plan of the pfet row
    output: str = "X"
    clock: str = "CLK"
    family: str = "cd"
    neighbour: str = ""       # nearest hs cell, for comparisons
    pad_rows: dict = field(default_factory=dict)  # optional gate-pad row overrides {slot: (n_row, p_row)}
    # timing-block cells (family "tb"): CLK in, CLKD out; the datasheet's CLK->CLKD delay range per corner (ps)
    delay_range_ps: dict = field(default_factory=dict)
    # timing-block cells with balanced edges (a phase step of a delay line): the CLKD loads (fF) and CLK slews
    # (ps, 20-80 %) from the smallest to the largest over which the datasheet states CLK->CLKD rise and fall
    # within BALANCED_WITHIN of each other at tt and ss, both inside delay_range_ps; empty: no claim
    balanced_loads_ff: tuple = ()
    balanced_slews_ps: tuple = ()
    # cells with several outputs (family "dr", dual-rail domino): the output pins in CDL order, and for each
    # the Verilog expression over the input pins that makes it rise during evaluation (its pull-down);
    # `output` stays the first of them, `function` the logic function of the true rail
    outputs: tuple = ()
    functions: tuple = ()

    @property
    def folder(self) -> Path:
        return CELLS_DIR / self.name.rsplit("_", 1)[0]

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def lef(self) -> Path:
        return self.folder / f"{self.name}.lef"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"

    @property
    def sheet(self) -> Path:
        """The committed datasheet."""
        return self.folder / f"{self.name}.md"

    # the build's own copies of the generated views (build/views/...): what every later step reads
    @property
    def built_lef(self) -> Path:
        return built_view(self.lef)

    @property
    def built_verilog(self) -> Path:
        return built_view(self.verilog)

    @property
    def built_sheet(self) -> Path:
        return built_view(self.sheet)

    @property
    def build(self) -> Path:
        return BUILD / "cells" / self.name

    @property
    def outs(self) -> tuple:
        """Every output pin (one for the cd and tb families)."""
        return tuple(self.outputs) or (self.output,)

    @property
    def pins(self) -> tuple:
        """Pin order of the hand CDL subckt (inputs, CLK, power, outputs), as in hs."""
        return (*self.inputs, self.clock, "VGND", "VNB", "VPB", "VPWR", *self.outs)


def _load(path: Path) -> Cell:
    spec = importlib.util.spec_from_file_location(f"cells_{path.stem}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.CELL


@lru_cache(maxsize=1)
def all_cells() -> dict:
    cells = {}
    for p in sorted(CELLS_DIR.glob("*/*.py")):
        c = _load(p)
        cells[c.name] = c
    return cells


def get(name: str) -> Cell:
    cells = all_cells()
    if name not in cells:
        raise SystemExit(f"error: unknown cell '{name}'; choose one of: {' '.join(cells)}")
    return cells[name]


def select(names) -> list:
    """Cells named on the command line (CELL=a,b or all when empty)."""
    if not names:
        return list(all_cells().values())
    if isinstance(names, str):
        names = [n for n in names.replace(",", " ").split() if n]
    return [get(n) for n in names]


REPORTS = ("reports/compare.md", "reports/block.md", "reports/characteriser.md")


def committed_views() -> list:
    """Every committed file that the build regenerates (under build/views/, same relative path): each
    cell's LEF, Verilog and datasheet, and the reports. `make views` copies them; the tests compare them."""
    out = []
    for c in all_cells().values():
        out += [c.lef, c.verilog, c.sheet]
    return out + [REPO / r for r in REPORTS]
