"""Export a Layout through laygo2's Magic Tcl route; Magic then writes the .mag and the GDS.

laygo2 draws the rectangles and pins (point labels + `port make`); what laygo2 has no object for is
added here as Magic Tcl: port class/use, the abutment box (FIXED_BBOX) and the mask hints that make
Magic draw nsdm/psdm/lvtn/npc/areaid.standardc as full-width bands, lined up with hs cells.
"""
import numpy as np
import laygo2.interface.magic
from laygo2.object.database import Design, Library
from laygo2.object.physical import Pin, Rect

# paint order matters in Magic: transistor types go over poly/diffusion, contacts over both
PAINT_ORDER = ["nwell", "ndiff", "pdiff", "poly", "nfetlvt", "pfet", "ndc", "pdc", "pc",
               "locali", "mcon", "metal1"]
SCALE = 0.001  # layout integers are nm; Magic is told `units microns`


def to_design(layout, port_order):
    dsn = Design(name=layout.name, libname="sdc")
    shapes = sorted(layout.shapes, key=lambda s: PAINT_ORDER.index(s.layer))
    for n, s in enumerate(shapes):
        dsn.append(Rect(xy=np.array([[s.x0, s.y0], [s.x1, s.y1]]), layer=[s.layer, "drawing"], name=f"R{n}"))
    r_h = max(s.y1 for s in layout.shapes if s.layer == "metal1" and s.net == "VPWR")
    for p in port_order:
        if p in layout.pins:
            s = layout.pins[p]
            xy, layer = [[s.x0, s.y0], [s.x1, s.y1]], "locali"
        elif p in ("VGND", "VPWR"):
            rail = next(s for s in layout.shapes if s.layer == "metal1" and s.net == p)
            xy, layer = [[rail.x0, rail.y0], [rail.x1, rail.y1]], "metal1"
        else:
            continue  # VPB/VNB are labelled on the well/substrate below
        dsn.append(Pin(xy=np.array(xy), layer=[layer, "pin"], name=p, netname=p))
    return dsn


def tcl(layout, port_order, mag_dir, gds_path):
    lib = Library(name="sdc")
    lib.append(to_design(layout, port_order))
    text = laygo2.interface.magic.export(lib, cellname=layout.name, libpath=str(mag_dir), scale=SCALE,
                                         tech_library="sky130A")
    # laygo2 names the cell <lib>_<cell> in <libpath>/<lib>; keep the cell's own name in our folder
    text = text.replace(f"_laygo2_create_layout {mag_dir}/sdc sdc_{layout.name} sky130A",
                        f"_laygo2_create_layout {mag_dir} {layout.name} sky130A")
    body, _save = text.rsplit("save\n", 1)
    w = layout.width
    u = lambda v: f"{v / 1000:.3f}"
    index = {p: i for i, p in enumerate(port_order, start=1)}

    def attrs(p):
        cls = layout.pin_dirs.get(p, "inout")
        use = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}.get(p, "signal")
        return [f"port class {cls}", f"port use {use}"]

    lines = []
    for line in body.splitlines():
        if line.startswith("_laygo2_generate_pin ") and line.split()[1] in index:
            # laygo2 numbers ports alphabetically; Magic's port order must be the CDL's
            name = line.split()[1]
            head, tail = line.split(";", 1)
            head = head.rstrip().rsplit(" ", 1)[0] + f" {index[name]} "
            lines += [head + ";" + tail, *attrs(name)]
        else:
            lines.append(line)
    body = "\n".join(lines) + "\n"
    extra = []
    # the body pins: VPB on the nwell, VNB on the p substrate (Magic's pwell type)
    for p, layer, y0, y1 in (("VPB", "nwell", 3000, 3200), ("VNB", "pwell", 50, 200)):
        if p in index:
            extra += [f"box values {u(0)} {u(y0)} {u(200)} {u(y1)}", f"label {p} c {layer}",
                      "select area label", f"port make {index[p]}", *attrs(p)]
    # under `units microns` Magic reads property values in microns too
    extra.append(f'property FIXED_BBOX "0 0 {u(w)} {u(layout.height)}"')
    for layer, rects in layout.hints.items():
        vals = " ".join(u(v) for rect in rects for v in rect)
        extra.append(f'property MASKHINTS_{layer} "{vals}"')
    extra.append("save")  # cellname filepath (set by laygo2) puts it in mag_dir; a path here would rename the cell
    extra.append(f"gds write {gds_path}")
    head = "units microns\nsnap internal\n"
    return head + body + "\n".join(extra) + "\nquit -noprompt\n"
