"""laygo2 grids of the sky130hs row, built from the rule table.

- placement: one site (0.48 x 3.33); cells are whole numbers of sites.
- li1 tracks: the hs pin grid (x = 0.24 + 0.48 i, y = 0.185 + 0.37 j); pins sit on their crossings.
- met1 tracks: 0.185 + 0.37 j both ways, as ORFS makes them.
- routing nodes: half-site columns (0.24) by half-track rows (0.185); every li1 track crossing is a node,
  so a route through a node with odd indices reaches a pin position.
"""
from functools import lru_cache

from laygo2.object.grid import OneDimGrid

from ..rules import rules


def _grid(name, pitch, offset):
    return OneDimGrid(name=name, scope=[0, pitch], elements=[offset % pitch])


@lru_cache(maxsize=1)
def grids():
    r = rules()
    return {
        "site_x": _grid("site_x", r.site_w, 0),
        "row_y": _grid("row_y", r.row_h, 0),
        "li_x": _grid("li_x", r.li_x_pitch, r.li_x_offset),
        "li_y": _grid("li_y", r.li_y_pitch, r.li_y_offset),
        "m1_x": _grid("m1_x", r.m1_pitch, r.m1_offset),
        "m1_y": _grid("m1_y", r.m1_pitch, r.m1_offset),
        # routing nodes: every li1 track and the half-way line between two tracks
        "node_x": _grid("node_x", r.li_x_pitch // 2, 0),
        "node_y": _grid("node_y", r.li_y_pitch // 2, 0),
    }


@lru_cache(maxsize=None)
def at(name: str, index: int) -> int:
    """Physical coordinate (nm) of grid line `index` of grid `name` (memoised: the router asks millions
    of times and laygo2's lookup is slow)."""
    return int(grids()[name][index][0] if hasattr(grids()[name][index], "__len__") else grids()[name][index])


def node_x(i: int) -> int:
    return at("node_x", i)


def node_y(k: int) -> int:
    return at("node_y", k)


def is_pin_node(i: int, k: int) -> bool:
    """True where a routing node lies on an li1 track crossing (a legal pin centre)."""
    r = rules()
    x, y = node_x(i), node_y(k)
    return (x - r.li_x_offset) % r.li_x_pitch == 0 and (y - r.li_y_offset) % r.li_y_pitch == 0


def cell_width(n_sites: int) -> int:
    return n_sites * rules().site_w
