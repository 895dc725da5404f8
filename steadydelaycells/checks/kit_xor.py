"""No cell of ours is a kit cell: KLayout XOR of diff, poly, li1 and met1 against every hs cell of the same width.

    res = run({cell: gds_path})     # kit cells read from $FLOW_HOME/platforms/sky130hs/gds at call time
    res.ok                          # False if any XOR (pair, layer) is empty
    res.empty                       # [(our cell, kit cell, layer)] of the empty XORs
    res.frame_only                  # [(our cell, kit cell)]: met1 XOR empty, both met1 only the row's rails
    res.pairs                       # [{"cell", "kit", "width_um", "xor_um2": {layer: area}}]

Both cells are compared in their own frame (outline = areaid.standardc 81/4, lower left at 0,0), in
the orientation drawn. An empty XOR on one layer means that layer is a copy of the kit cell's: it
fails on its own, whatever the other layers show. One exception, stated and counted: a met1 that is
exactly the hs row frame (the two 0.49 rails, full width) in both cells, as in every cell with no
met1 routing (cd_tbs_1 and the kit's small cells); that XOR is empty by the row convention, it says
nothing about copying, and it is listed in `frame_only`, not in `empty`. The kit GDS is read only.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import env

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
OUTLINE = (81, 4)   # areaid.standardc: the cell outline in hs cells and in ours


@dataclass
class XorResult:
    pairs: list = field(default_factory=list)
    empty: list = field(default_factory=list)
    frame_only: list = field(default_factory=list)
    no_neighbour: list = field(default_factory=list)   # our cells with no kit cell of their width

    @property
    def ok(self) -> bool:
        return not self.empty


def _outline(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Box:
    box = kdb.Region(cell.begin_shapes_rec(layout.layer(*OUTLINE))).bbox()
    if box.empty():
        raise ValueError(f"{cell.name}: no areaid.standardc {OUTLINE} outline")
    return box


def _layers(layout: kdb.Layout, cell: kdb.Cell) -> tuple:
    """(width in nm, {layer name: merged Region moved to the outline's lower left at 0,0})."""
    box = _outline(layout, cell)
    if abs(layout.dbu - 0.001) > 1e-9:   # both the kit and our GDS use 1 nm; XOR needs the same grid
        raise ValueError(f"{cell.name}: database unit {layout.dbu} um, expected 0.001")
    move = kdb.Trans(-box.left, -box.bottom)
    out = {}
    for name, (ln, dt) in LAYERS.items():
        idx = layout.find_layer(ln, dt)
        reg = kdb.Region(cell.begin_shapes_rec(idx)) if idx is not None else kdb.Region()
        out[name] = reg.transformed(move).merged()
    return box.width(), out


def rails(width: int) -> kdb.Region:
    """met1 of the hs row frame: VGND and VPWR rails 0.49 wide centred on the row edges."""
    from ..rules import rules
    r = rules()
    h = r.rail_w // 2
    return kdb.Region([kdb.Box(0, -h, width, h), kdb.Box(0, r.row_h - h, width, r.row_h + h)]).merged()


def kit_cells(gds=None) -> dict:
    """{width nm: [(kit cell name, {layer: Region})]} of every top cell of the hs GDS."""
    lay = kdb.Layout()
    lay.read(str(gds or env.hs_gds()))
    by_width: dict = {}
    for cell in lay.top_cells():
        try:
            w, regs = _layers(lay, cell)
        except ValueError:
            continue
        by_width.setdefault(w, []).append((cell.name, regs))
    return by_width


def run(cells: dict, kit_gds=None) -> XorResult:
    """cells: {our cell name: its GDS}; every kit cell of the same width is XORed layer by layer."""
    kit = kit_cells(kit_gds)
    res = XorResult()
    for name, gds in sorted(cells.items()):
        lay = kdb.Layout()
        lay.read(str(Path(gds)))
        w, ours = _layers(lay, lay.cell(name))
        if not kit.get(w):
            res.no_neighbour.append(name)
        for kname, theirs in kit.get(w, []):
            areas = {}
            for layer in LAYERS:
                x = ours[layer] ^ theirs[layer]
                areas[layer] = x.area() / 1e6   # um^2
                if not x.is_empty():
                    continue
                if layer == "met1" and (ours[layer] ^ rails(w)).is_empty():
                    res.frame_only.append((name, kname))
                else:
                    res.empty.append((name, kname, layer))
            res.pairs.append({"cell": name, "kit": kname, "width_um": w / 1000, "xor_um2": areas})
    return res
