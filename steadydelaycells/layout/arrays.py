"""Test layouts built in GDS with gdstk: the tap sandwich and the abutment arrays.

hs cells are read from the platform GDS at build time (into build/, never committed); our cells from
their Magic-written GDS. Rows alternate R0 / MX so that neighbouring rows share a rail, as a placer does.
"""
from functools import lru_cache
from pathlib import Path

import gdstk

from .. import BUILD, env
from ..rules import rules

HS = "sky130_fd_sc_hs__"
TAP = HS + "tapvpwrvgnd_1"
HS_NEIGHBOURS = [HS + n for n in ("inv_1", "and2_1", "a22oi_1", "dfxtp_1")]
TAP_EVERY = 12000  # nm between taps in a row: well inside hs' 14 um tap distance


@lru_cache(maxsize=None)
def hs_library(names: tuple) -> gdstk.Library:
    src = gdstk.read_gds(str(env.hs_gds()))
    cells = {c.name: c for c in src.cells}
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    for n in names:
        for c in [cells[n], *cells[n].dependencies(True)]:
            if c.name not in seen:
                seen.add(c.name)
                lib.add(c)
    return lib


def _cell_width(cell: gdstk.Cell) -> int:
    # the abutment box: areaid.standardc (81/4) equals the cell outline in hs and in ours
    for p in cell.polygons:
        if (p.layer, p.datatype) == (81, 4):
            (x0, _), (x1, _) = p.bounding_box()
            return int(round((x1 - x0) * 1000))
    raise ValueError(f"{cell.name} has no areaid.standardc outline")


def compose(top_name: str, rows: list, ours: dict, out: Path) -> Path:
    """rows: list of lists of (cell_name, mirror_y) left to right; ours: name -> GDS path."""
    r = rules()
    hs_names = tuple(sorted({n for row in rows for n, _ in row if n.startswith(HS)} | {TAP}))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {}
    for c in hs_library(hs_names).cells:
        cells[c.name] = c.copy(c.name)
    for name, path in ours.items():
        src = gdstk.read_gds(str(path))
        for c in src.cells:
            if c.name not in cells:
                cells[c.name] = c
    for c in cells.values():
        lib.add(c)
    top = gdstk.Cell(top_name)
    for j, row in enumerate(rows):
        flip = j % 2 == 1
        y = (j + 1) * r.row_h if flip else j * r.row_h
        x = 0
        for name, mirror in row:
            c = cells[name]
            w = _cell_width(c)
            # mirror about the cell's own vertical axis: reflect then shift right by its width
            if mirror:
                top.add(gdstk.Reference(c, origin=((x + w) / 1000, y / 1000), rotation=3.141592653589793,
                                        x_reflection=not flip))
            else:
                top.add(gdstk.Reference(c, origin=(x / 1000, y / 1000), x_reflection=flip))
            x += w
    lib.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def with_taps(seq: list) -> list:
    """Insert hs tap cells at both ends and every TAP_EVERY nm (latch-up: hs cells carry no taps)."""
    widths = _widths()
    row, run = [(TAP, False)], 0
    for item in seq:
        w = widths.get(item[0], 0)
        if run + w > TAP_EVERY:
            row.append((TAP, False))
            run = 0
        row.append(item)
        run += w
    row.append((TAP, False))
    return row


_WIDTHS = {}


def _widths():
    return _WIDTHS


def register_widths(gds_paths: dict):
    names = tuple(sorted(set(HS_NEIGHBOURS) | {TAP}))
    for c in hs_library(names).cells:
        if c.name.startswith(HS):
            try:
                _WIDTHS[c.name] = _cell_width(c)
            except ValueError:
                pass
    for name, path in gds_paths.items():
        for c in gdstk.read_gds(str(path)).top_level():
            _WIDTHS[c.name] = _cell_width(c)


def sandwich(cell: str, gds: Path, out: Path) -> Path:
    register_widths({cell: gds})
    return compose(f"{cell}_tapsw", [[(TAP, False), (cell, False), (TAP, False)]], {cell: gds}, out)


def abutment(cell: str, gds: Path, out: Path, others: dict | None = None) -> Path:
    """The cell beside itself (normal and mirrored), beside hs neighbours and taps, in three rows
    (R0, MX sharing VPWR, R0 sharing VGND)."""
    ours = {cell: gds, **(others or {})}
    register_widths(ours)
    inv, and2, a22oi, dff = HS_NEIGHBOURS
    extra = [(n, False) for n in (others or {})]
    row_a = [(inv, False), (cell, False), (cell, False), (cell, True), (cell, True), (and2, False), (cell, False),
             (a22oi, False), (cell, True), (dff, False), *extra]
    row_b = [(cell, True), (dff, False), (cell, False), (inv, False), (cell, False), (cell, True), (a22oi, False),
             (cell, True), (and2, False), *extra[::-1]]
    rows = [with_taps(row_a), with_taps(row_b), with_taps(row_a[::-1])]
    return compose(f"{cell}_abut", rows, ours, out)


def library(cells: dict, out: Path) -> Path:
    """Every library cell beside every other, in both orientations, beside hs neighbours and taps:
    row 1 in catalogue order (R0), row 2 (MX, sharing VPWR) mirrored cells in reverse order,
    row 3 (R0, sharing VGND) each cell beside its mirror; hs cells between groups."""
    register_widths(cells)
    names = list(cells)
    hs = HS_NEIGHBOURS
    row_a, row_b, row_c = [], [], []
    for i, n in enumerate(names):
        row_a += [(n, False)] + ([(hs[i % len(hs)], False)] if i % 3 == 2 else [])
        row_c += [(n, False), (n, True), (hs[(i + 1) % len(hs)], i % 2 == 1)]
    for i, n in enumerate(names[::-1]):
        row_b += [(n, True)] + ([(hs[i % len(hs)], True)] if i % 3 == 2 else [])
    rows = [with_taps(row_a), with_taps(row_b), with_taps(row_c)]
    return compose("sdc_library_abut", rows, cells, out)
