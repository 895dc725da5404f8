"""LEF abstract of a generated cell, in the form hs uses: SITE unit, CLASS CORE, SYMMETRY X Y,
signal pins on li1 (every li1 shape of the net, which holds a 0.17 square on a track crossing),
power pins on the met1 rails, VPB/VNB as 0.25 squares in the corners, other metal as OBS."""
from ..rules import rules


def _um(v):
    return f"{v / 1000:.6f}"


def _rect(s):
    return f"        RECT {_um(s.x0)} {_um(s.y0)} {_um(s.x1)} {_um(s.y1)} ;"


def _sorted(shapes):
    """Merge overlapping rectangles and cut the result into few rectangles, in a fixed order."""
    import klayout.db as kdb
    reg = kdb.Region()
    for s in shapes:
        reg.insert(kdb.Box(s.x0, s.y0, s.x1, s.y1))
    rects = set()
    for poly in reg.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            rects.add((b.left, b.bottom, b.right, b.top))
    return sorted(rects)


def write_lef(cell, layout) -> str:
    r = rules()
    w, h = layout.width, r.row_h
    li = [s for s in layout.shapes if s.layer == "locali"]
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}",
           "  CLASS CORE ;", "  ORIGIN 0.000000 0.000000 ;", f"  SIZE {_um(w)} BY {_um(h)} ;",
           "  SYMMETRY X Y ;", "  SITE unit ;"]
    pins = sorted(set(cell.pins))
    for p in pins:
        direction = {"input": "INPUT", "output": "OUTPUT"}.get(layout.pin_dirs.get(p, ""), "INOUT")
        use = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}.get(p, "SIGNAL")
        out += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        if p in ("VPWR", "VGND"):
            rails = [s for s in layout.shapes if s.layer == "metal1" and s.net == p and s.x0 == 0 and s.x1 == w]
            out.append("      LAYER met1 ;")
            out += [_rect(type("R", (), dict(x0=a, y0=b, x1=c, y1=d))) for a, b, c, d in _sorted(rails)]
        elif p in ("VPB", "VNB"):
            y0 = h - 250 if p == "VPB" else 0
            out += ["      LAYER met1 ;", f"        RECT 0.000000 {_um(y0)} 0.250000 {_um(y0 + 250)} ;"]
        else:
            out.append("      LAYER li1 ;")
            out += [_rect(type("R", (), dict(x0=a, y0=b, x1=c, y1=d)))
                    for a, b, c, d in _sorted([s for s in li if s.net == p])]
        out += ["    END", f"  END {p}"]
    obs_li = [s for s in li if s.net not in pins]
    obs_m1 = [s for s in layout.shapes if s.layer == "metal1" and not (s.net in ("VPWR", "VGND") and s.x1 - s.x0 == w)]
    obs_mcon = [s for s in layout.shapes if s.layer == "mcon" and s.net not in ("VPWR", "VGND")]
    out.append("  OBS")
    for layer, shapes in (("li1", obs_li), ("mcon", obs_mcon), ("met1", obs_m1)):
        if shapes:
            out.append(f"    LAYER {layer} ;")
            out += [_rect(type("R", (), dict(x0=a, y0=b, x1=c, y1=d))).replace("        ", "      ", 1)
                    for a, b, c, d in _sorted(shapes)]
    out += ["  END", f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(out)
