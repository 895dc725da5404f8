"""The LEF abstract agrees with the layout it describes.

    res = check(cell_name, lef_path, gds_path, mag_path)
    res.ok, res.problems   # problems: one line each, naming the pin / rect / value

Checked:
* every PIN rectangle on li1 (met1 for VPWR/VGND) lies on layout metal of the net carrying that pin's
  label: the GDS is connected (poly-licon-li1-mcon-met1, labels li1 67/5 and met1 68/5) with KLayout's
  netlist extractor, and the rectangle minus that net's li1 (met1) must be empty;
* VPB and VNB are the hs body pins: one 0.25 x 0.25 met1 square in the lower (VNB) or upper (VPB) left corner;
* the LEF has exactly the layout's labelled pins, plus VPB/VNB;
* SIZE equals the cell's FIXED_BBOX in the .mag (the abutment box, not the drawn extent);
* an OBS block with at least one rectangle is present (the router must see the cell's own metal).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

GDS = {"poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "li1_label": (67, 5),
       "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5)}
LEF_LAYER = {"li1": "li1", "met1": "met1"}
BODY = ("VPB", "VNB")
BODY_SQUARE = 250   # nm, hs convention


@dataclass
class LefMacro:
    name: str
    size: tuple | None = None                        # (w, h) nm
    pins: dict = field(default_factory=dict)         # pin -> [(layer, (x0, y0, x1, y1) nm)]
    obs: list = field(default_factory=list)          # [(layer, rect)]


@dataclass
class LefLayoutResult:
    cell: str
    problems: list = field(default_factory=list)
    checked_rects: int = 0

    @property
    def ok(self) -> bool:
        return not self.problems


def _nm(v: str) -> int:
    return round(float(v) * 1000)


def read_lef(path, macro: str) -> LefMacro:
    """The MACRO `macro` of a LEF file: SIZE, the PORT rectangles of each PIN, the OBS rectangles."""
    m = LefMacro(macro)
    inside, pin, in_obs, layer = False, None, False, None
    for raw in Path(path).read_text().splitlines():
        f = raw.replace(";", " ").split()
        if not f:
            continue
        if f[0] == "MACRO":
            inside = f[1] == macro
            continue
        if not inside:
            continue
        if f[0] == "END" and len(f) > 1 and f[1] == macro:
            break
        if f[0] == "SIZE":
            m.size = (_nm(f[1]), _nm(f[3]))
        elif f[0] == "PIN":
            pin, layer = f[1], None
            m.pins[pin] = []
        elif f[0] == "END" and len(f) > 1 and f[1] == pin:
            pin = None
        elif f[0] == "OBS":
            in_obs, layer = True, None
        elif f[0] == "END" and len(f) == 1 and in_obs:
            in_obs = False
        elif f[0] == "LAYER":
            layer = f[1]
        elif f[0] == "RECT":
            rect = tuple(_nm(v) for v in f[1:5])
            if in_obs:
                m.obs.append((layer, rect))
            elif pin:
                m.pins[pin].append((layer, rect))
    if m.size is None and not m.pins:
        raise ValueError(f"{path}: no MACRO {macro}")
    return m


def fixed_bbox(mag_path) -> tuple:
    """(x0, y0, x1, y1) nm of the .mag's FIXED_BBOX property (Magic internal units: 0.01 um x magscale)."""
    text = Path(mag_path).read_text()
    ms = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.M)
    unit = 10.0 * (int(ms.group(1)) / int(ms.group(2)) if ms else 1.0)   # nm per internal unit
    fb = re.search(r"^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", text, re.M)
    if not fb:
        raise ValueError(f"{mag_path}: no FIXED_BBOX property")
    return tuple(round(int(v) * unit) for v in fb.groups())


def layout_nets(gds_path, cell: str) -> tuple:
    """(LayoutToNetlist, {layer: l2n layer}, {label: [Net]}) of the cell's GDS, connected through
    poly-licon-li1-mcon-met1 (diffusion is left out: it would join source and drain under a gate)."""
    lay = kdb.Layout()
    lay.read(str(gds_path))
    top = lay.cell(cell)
    if top is None:
        raise ValueError(f"{gds_path}: no cell {cell}")
    if abs(lay.dbu - 0.001) > 1e-9:
        raise ValueError(f"{gds_path}: database unit {lay.dbu} um, expected 0.001")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(lay, top, []))
    L = {}
    for k, (ln, dt) in GDS.items():
        idx = lay.layer(ln, dt)
        L[k] = l2n.make_text_layer(idx, k) if k.endswith("_label") else l2n.make_polygon_layer(idx, k)
    for k in ("poly", "licon", "li1", "mcon", "met1"):
        l2n.connect(L[k])
    for a, b in (("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
                 ("li1", "li1_label"), ("met1", "met1_label")):
        l2n.connect(L[a], L[b])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    nets: dict = {}
    for net in circ.each_net():
        for name in (net.name or "").split(","):
            if name:
                nets.setdefault(name, []).append(net)
    return l2n, L, nets


def check(cell: str, lef_path, gds_path, mag_path, pins=None) -> LefLayoutResult:
    """Compare the LEF MACRO `cell` with its layout; `pins`: the pins the cell must have (optional)."""
    res = LefLayoutResult(cell)
    p = res.problems
    macro = read_lef(lef_path, cell)
    x0, y0, x1, y1 = fixed_bbox(mag_path)
    if macro.size != (x1 - x0, y1 - y0):
        p.append(f"SIZE {macro.size} nm differs from FIXED_BBOX {(x1 - x0, y1 - y0)} nm")
    if not macro.obs:
        p.append("no OBS rectangles")
    l2n, L, nets = layout_nets(gds_path, cell)
    labelled = set(nets)
    lef_pins = set(macro.pins)
    if pins is not None and lef_pins != set(pins):
        p.append(f"LEF pins {sorted(lef_pins)} differ from the cell's {sorted(pins)}")
    for name in sorted(labelled - lef_pins):
        p.append(f"layout label {name} has no LEF PIN")
    for pin, rects in sorted(macro.pins.items()):
        if not rects:
            p.append(f"PIN {pin}: no rectangles")
            continue
        if pin in BODY:
            h = macro.size[1] if macro.size else y1 - y0
            want = (0, 0, BODY_SQUARE, BODY_SQUARE) if pin == "VNB" else (0, h - BODY_SQUARE, BODY_SQUARE, h)
            if rects != [("met1", want)]:
                p.append(f"PIN {pin}: {rects} is not the hs body square met1 {want}")
            continue
        if pin not in nets:
            p.append(f"PIN {pin}: no layout label {pin}")
            continue
        for layer, rect in rects:
            res.checked_rects += 1
            if layer not in LEF_LAYER:
                p.append(f"PIN {pin}: RECT {_um(rect)} on {layer}, expected li1 or met1")
                continue
            metal = kdb.Region()
            for net in nets[pin]:
                metal += l2n.shapes_of_net(net, L[LEF_LAYER[layer]], True)
            off = kdb.Region(kdb.Box(*rect)) - metal
            if not off.is_empty():
                p.append(f"PIN {pin}: RECT {_um(rect)} on {layer} is not on the layout's {layer} of net {pin} "
                         f"({off.area() / 1e6:.4f} um2 off, bbox {_um(tuple(_box(off.bbox())))})")
    return res


def _box(b):
    return (b.left, b.bottom, b.right, b.top)


def _um(rect):
    return " ".join(f"{v / 1000:.3f}" for v in rect)


def check_cell(cell, lef_path=None) -> LefLayoutResult:
    """check() of a catalogue cell against its built layout (build/cells/<cell>/layout)."""
    d = cell.build / "layout"
    return check(cell.name, lef_path or cell.built_lef, d / f"{cell.name}.gds", d / f"{cell.name}.mag", pins=cell.pins)
