"""Cell assembly: stick devices + routing + the hs row frame (rails, well, implants, ids, pins)."""
from dataclasses import dataclass, field

from ..rules import rules
from . import grid
from .router import route_cell
from .shapes import Shape, box
from .stick import Stick


@dataclass
class Layout:
    name: str
    width: int
    shapes: list
    pins: dict                 # signal pin -> li1 Shape (0.17 square on a track crossing)
    pin_dirs: dict
    hints: dict = field(default_factory=dict)   # Magic MASKHINTS_<layer> rectangles
    devices: list = field(default_factory=list)

    @property
    def height(self):
        return rules().row_h


def frame(width):
    """Rails, their mcons and the nwell of one hs row, for a cell `width` nm wide."""
    r = rules()
    out = []
    for net, y in (("VGND", 0), ("VPWR", r.row_h)):
        out.append(Shape("metal1", 0, y - r.rail_w // 2, width, y + r.rail_w // 2, net))
        out.append(Shape("locali", 0, y - r.li_rail_w // 2, width, y + r.li_rail_w // 2, net))
        for i in range(width // r.site_w):
            out.append(box("mcon", r.li_track_x(i), y, r.mcon, r.mcon, net))
    out.append(Shape("nwell", -r.nwell_overhang, r.nwell_y0, width + r.nwell_overhang, r.nwell_y1, "VPB"))
    return out


def hints(width, shapes):
    r = rules()
    pcs = [s for s in shapes if s.layer == "pc"]
    h = {
        "NSDM": [(0, r.nsdm_y0, width, r.implant_split)],
        "PSDM": [(0, r.implant_split, width, r.psdm_y1)],
        "LVTN": [(r.lvtn_inset, r.lvtn_inset, width - r.lvtn_inset,
                  max(s.y1 for s in shapes if s.layer == "nfetlvt") + 180)],
        "STDCELL": [(0, 0, width, r.row_h)],
    }
    if pcs:  # one npc band across the cell, as hs draws it
        h["NPC"] = [(0, min(s.y0 for s in pcs) - 100, width, max(s.y1 for s in pcs) + 100)]
    return h


def fix_min_area(shapes, width):
    """li1 islands below the minimum area (li.6) grow along their long side where spacing allows."""
    import klayout.db as kdb
    from .shapes import too_close
    r = rules()
    li = [s for s in shapes if s.layer == "locali"]
    added = []
    for net in sorted({s.net for s in li if s.net}):
        reg = kdb.Region()
        for s in li:
            if s.net == net:
                reg.insert(kdb.Box(s.x0, s.y0, s.x1, s.y1))
        for poly in reg.merged().each():
            if poly.area() >= r.li_min_area:
                continue
            b = poly.bbox()
            others = [o for o in li + added if o.net != net]
            need = -(-(r.li_min_area - poly.area()) // max(1, min(b.width(), b.height())))
            need += (5 - need % 5) % 5
            grown = None
            for dx0, dy0, dx1, dy1 in ((0, 0, 0, need), (0, need, 0, 0), (0, need // 2 + 5, 0, need // 2 + 5),
                                       (need, 0, 0, 0), (0, 0, need, 0)):
                if b.height() >= b.width() and dx0 + dx1:
                    continue  # grow upright islands upright first
                cand = Shape("locali", b.left - dx0, b.bottom - dy0, b.right + dx1, b.top + dy1, net)
                if cand.y0 >= r.li_space and cand.y1 <= r.row_h - r.li_space and cand.x0 >= r.edge_li \
                        and cand.x1 <= width - r.edge_li and not any(too_close(cand, o, r.li_space) for o in others):
                    grown = cand
                    break
            if grown is None:
                raise RuntimeError(f"li1 island of {net} at {b} is below the minimum area and cannot grow")
            added.append(grown)
    return added


def generate(cell) -> Layout:
    st = Stick(cell)
    dev_shapes, terms = st.build()
    base = frame(st.width) + dev_shapes
    signal_pins = [*cell.inputs, cell.clock, *cell.outs]
    routed, pin_nodes = route_cell(st.width, base, terms, signal_pins)
    shapes = base + routed
    shapes += fix_min_area(shapes, st.width)
    pins = {}
    for p in signal_pins:
        nodes = pin_nodes.get(p)
        if not nodes:
            raise RuntimeError(f"{cell.name}: pin {p} reaches no li1 track crossing")
        n = nodes[0]   # the position the router kept free of met1 (router._reserve_access)
        pins[p] = box("locali", grid.node_x(n[1]), grid.node_y(n[2]), 170, 170, p)
    dirs = {p: "input" for p in (*cell.inputs, cell.clock)}
    for o in cell.outs:
        dirs[o] = "output"
    return Layout(cell.name, st.width, shapes, pins, dirs, hints(st.width, shapes), st.devices)
