"""Can the router reach each signal pin of a cell from met1? A LEF-only check before the flow.

The detailed router enters an hs-style li1 pin through an mcon with a met1 pad above it, and where the
cell's own met1 surrounds that pad it must stack a via1 on it to leave. A pin is reachable when at least
one point has room for the mcon inside the pin's li1 and for the platform's via1 landing on met1
(M1M2_PR met1, 0.32 x 0.26 either way round, from the rule table; it covers the mcon's own pad) at met1
spacing from every met1 OBS and every other pin's met1, anywhere in the pin (the router also uses
off-track points). Checking only the mcon pad passed cells whose pins the router could land on but not
leave: a dense block then ended detailed routing with met1 spacing violations at those pins (DRT-0073
"No access point" is the case with no room at all).
"""
from __future__ import annotations

from pathlib import Path


POWER = ("VGND", "VPWR", "VNB", "VPB")


def parse_lef(path, macro: str | None = None) -> tuple:
    """({pin: [(layer, rect um)]}, [(layer, rect um)] OBS, width um) of `macro` (default: the first)."""
    pins, obs, cur, layer, width = {}, [], None, None, 0.0
    inside = False
    for line in Path(path).read_text().splitlines():
        s = line.split()
        if not s:
            continue
        if s[0] == "MACRO":
            if inside:
                break
            inside = macro is None or s[1] == macro
            continue
        if not inside:
            continue
        if s[0] == "SIZE":
            width = float(s[1])
        elif s[0] == "PIN":
            cur = s[1]
        elif s[0] == "OBS":
            cur = "OBS"
        elif s[0] == "LAYER":
            layer = s[1]
        elif s[0] == "RECT":
            r = tuple(float(v) for v in s[1:5])
            (obs if cur == "OBS" else pins.setdefault(cur, [])).append((layer, r))
    return pins, obs, width


def _gap(a, b) -> float:
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5 if dx and dy else max(dx, dy)


def access_points(pins, obs, width, pin, step=0.005) -> list:
    """Points (um, on a `step` grid: the router also uses off-track points) where an mcon fits in the
    pin's li1 and a via1 landing on it keeps met1 spacing to every other met1 of the cell."""
    from ..rules import rules
    r = rules()
    half, space = r.mcon / 2000, r.m1_space / 1000                  # um
    pad_w, pad_h = r.via1_m1_w / 2000, r.via1_m1_h / 2000           # half sizes of the via1 landing
    if any(lay == "met1" for lay, _ in pins[pin]):      # met1 in the pin: reached on met1 directly
        return [((a + c) / 2, (b + d) / 2) for lay, (a, b, c, d) in pins[pin] if lay == "met1"][:1]
    li = [rc for lay, rc in pins[pin] if lay == "li1"]
    m1 = [rc for lay, rc in obs if lay == "met1"]
    m1 += [rc for q, sh in pins.items() if q != pin for lay, rc in sh if lay == "met1"]
    out = []
    for a, b, c, d in li:
        nx, ny = int(round((c - a - 2 * half) / step)), int(round((d - b - 2 * half) / step))
        for i in range(max(nx, 0) + 1):
            x = a + half + i * step
            for j in range(max(ny, 0) + 1):
                y = b + half + j * step
                for hx, hy in ((pad_w, pad_h), (pad_h, pad_w)):
                    pad = (x - hx, y - hy, x + hx, y + hy)
                    if all(_gap(pad, o) >= space - 1e-6 for o in m1):
                        out.append((round(x, 3), round(y, 3)))
                        break
    return out


def blocked_pins(lef_path, macro: str | None = None) -> list:
    """Signal pins of the cell with no access point (empty when the router can reach every pin)."""
    pins, obs, width = parse_lef(lef_path, macro)
    return [p for p in sorted(pins) if p not in POWER and not access_points(pins, obs, width, p)]
