"""Stick plans to devices: diffusion strips, gates, contacts and gate pads.

A plan is one string of tokens per row. Tokens alternate: even index = a diffusion slot (a net name
or '.' for no diffusion), odd index = a gate slot (a gate net, '.' for none, '-' for diffusion that
runs on without a gate). Slot s sits at x = X0 + s * 0.24: contacts fall on site edges and gates on
li1 tracks, so a gate pad is already a legal pin position. Device sizes come from the hand CDL:
the plan must realise exactly the CDL's transistors, which the generator checks.
"""
from collections import Counter
from dataclasses import dataclass

from .. import cdl
from ..rules import rules
from . import grid
from .shapes import Shape, box

POWER = {"n": "VGND", "p": "VPWR"}


@dataclass
class Device:
    row: str        # 'n' or 'p'
    slot: int       # gate slot
    gate: str
    left: str
    right: str
    w: int
    name: str


@dataclass
class Terminal:
    net: str
    shape: Shape    # li1 shape the router may start from
    kind: str       # 'sd' or 'gate'


def read_cdl(path, name=None):
    """Transistors of a hand CDL: name -> (type 'n'/'p', d, g, s, w_nm, model); read and checked by cdl.read."""
    net = cdl.read(path, name)
    return net.pins, {f.name: (f.kind, f.d, f.g, f.s, f.w, f.model) for f in net.fets.values()}


class PlanError(ValueError):
    """A stick plan that does not realise its CDL; row ('n' or 'p') names the plan at fault (cdl.check_cell)."""

    def __init__(self, msg, row="n"):
        super().__init__(msg)
        self.row = row


class Stick:
    def __init__(self, cell):
        self.r = rules()
        self.cell = cell
        self.rows = {"n": cell.plan_n.split(), "p": cell.plan_p.split()}
        L = len(self.rows["n"])
        if L != len(self.rows["p"]) or L % 2 == 0:
            raise PlanError(f"{cell.name}: n and p plans need the same odd number of tokens "
                            f"(plan_n {L}, plan_p {len(self.rows['p'])})")
        self.L = L
        self.x0 = self.r.site_w  # first contact column one site in: keeps diffusion >= 0.135 from the edge
        self.pins, self.cdl = read_cdl(cell.cdl, cell.name)
        self.devices = self._devices()
        last = self.x(L - 1) + self.r.licon // 2 + self.r.licon_diff_enc + self.r.edge_diff
        self.width = -(-last // self.r.site_w) * self.r.site_w

    def x(self, slot):
        return self.x0 + slot * (self.r.li_x_pitch // 2)

    # ---- devices from the plan, sized from the CDL
    def _devices(self):
        pool = {}
        for name, (kind, d, g, s, w, _m) in self.cdl.items():
            pool.setdefault((kind, g, frozenset((d, s))), []).append((name, w))
        devs = []
        for row, toks in self.rows.items():
            for s in range(1, self.L, 2):
                g = toks[s]
                if g in (".", "-"):
                    continue
                left, right = toks[s - 1], toks[s + 1]
                key = (row, g, frozenset((left, right)))
                if not pool.get(key):
                    raise PlanError(f"{self.cell.name}: plan {row}-row slot {s} ({left} |{g}| {right}) "
                                    f"is not a transistor of {self.cell.cdl.name}", row)
                name, w = pool[key].pop(0)
                devs.append(Device(row, s, g, left, right, w, name))
        left_over = [(k[0], n) for k, v in pool.items() for n, _ in v]
        if left_over:
            raise PlanError(f"{self.cell.name}: CDL transistors missing from the plan: {[n for _, n in left_over]}",
                            left_over[0][0])
        return devs

    def _band(self, row, w):
        r = self.r
        return (r.ndiff_y0, r.ndiff_y0 + w) if row == "n" else (r.pdiff_y1 - w, r.pdiff_y1)

    def _contacted(self):
        """Nets that need a contact: power, pins, gates, or more than one diffusion slot."""
        counts = Counter(t for toks in self.rows.values() for s, t in enumerate(toks) if s % 2 == 0 and t != ".")
        gates = {d.gate for d in self.devices}
        return lambda net: net in POWER.values() or net in self.pins or net in gates or counts[net] > 1

    # ---- geometry
    def build(self):
        r = self.r
        shapes, terms = [], []
        pads = self._gate_columns(terms)
        pad_li = [p for p in pads if p.layer == "locali"]
        pad_pc = [p for p in pads if p.layer == "pc"]
        contacted = self._contacted()
        dev_at = {(d.row, d.slot): d for d in self.devices}
        for row, toks in self.rows.items():
            diff = "ndiff" if row == "n" else "pdiff"
            fet = "nfetlvt" if row == "n" else "pfet"
            dc = "ndc" if row == "n" else "pdc"
            for s in range(0, self.L, 2):
                net = toks[s]
                if net == ".":
                    continue
                widths = []
                for gs in (s - 1, s + 1):
                    if 0 < gs < self.L and toks[gs] != ".":
                        d = dev_at.get((row, gs))
                        widths.append(d.w if d else None)
                known = [w for w in widths if w]
                if not known:
                    # diffusion that only runs on ('-'): take the widest device of the row run
                    known = [max(d.w for d in self.devices if d.row == row)]
                wc = min(known)
                # diffusion: from this contact column to each side that continues
                xc = self.x(s)
                half = r.licon // 2 + r.licon_diff_enc
                xl = xc - half if not (s > 0 and toks[s - 1] != ".") else xc
                xr = xc + half if not (s + 1 < self.L and toks[s + 1] != ".") else xc
                y0, y1 = self._band(row, wc)
                if xr > xl:
                    shapes.append(Shape(diff, xl, y0, xr, y1, net))
                # half-device rectangles towards each gate/run-on slot
                for gs, sign in ((s - 1, -1), (s + 1, 1)):
                    if 0 < gs < self.L and toks[gs] != ".":
                        d = dev_at.get((row, gs))
                        w = d.w if d else wc
                        by0, by1 = self._band(row, w)
                        xa, xb = sorted((xc, self.x(gs)))
                        shapes.append(Shape(diff, xa, by0, xb, by1, net))
                if contacted(net):
                    lo, hi = y0 + r.licon_diff_enc2, y1 - r.licon_diff_enc2
                    # the strip (contacts + 0.08) keeps li1 spacing to gate pads beside it
                    for p in pad_li:
                        if p.net == net or p.x0 - (xc + r.li_w // 2) >= r.li_space \
                                or (xc - r.li_w // 2) - p.x1 >= r.li_space:
                            continue
                        if row == "n":
                            hi = min(hi, p.y0 - r.li_space - r.li_licon_enc2)
                        else:
                            lo = max(lo, p.y1 + r.li_space + r.li_licon_enc2)
                    n = max(1, (hi - lo + r.licon_space) // (r.licon + r.licon_space))
                    if hi - lo < r.licon:
                        raise ValueError(f"{self.cell.name}: diffusion at slot {s} too narrow for a contact")
                    span = n * r.licon + (n - 1) * r.licon_space
                    c0 = lo + (hi - lo - span) // 2
                    # keep contacts on the 5 nm grid
                    c0 -= c0 % 5
                    if net not in POWER.values():
                        c0 = self._reach_node(c0, lo, hi - span, span)
                    for m in range(n):
                        yc = c0 + m * (r.licon + r.licon_space)
                        shapes.append(Shape(dc, xc - r.licon // 2, yc, xc + r.licon // 2, yc + r.licon, net))
                    lic_lo, lic_hi = c0, c0 + span
                    # li1 covers the contacts with 0.08 at both ends (li.5: two opposite sides)
                    sy0, sy1 = lic_lo - r.li_licon_enc2, lic_hi + r.li_licon_enc2
                    if net == POWER["n"]:
                        sy0 = 0
                    if net == POWER["p"]:
                        sy1 = r.row_h
                    strip = Shape("locali", xc - r.li_w // 2, sy0, xc + r.li_w // 2, sy1, net)
                    shapes.append(strip)
                    if net not in POWER.values():
                        terms.append(Terminal(net, strip, "sd"))
            # gates
            for d in (dd for dd in self.devices if dd.row == row):
                xg = self.x(d.slot)
                y0, y1 = self._band(row, d.w)
                shapes.append(Shape(fet, xg - r.poly_w // 2, y0, xg + r.poly_w // 2, y1, d.gate))
        self._check_pad_clearance(shapes, pad_pc)
        return shapes + pads, terms

    def _reach_node(self, c0, c_min, c_max, span):
        """Contacts at c0 unless their li1 strip then holds no routing node square (the router could not
        reach the terminal: a strip cut short by a gate pad beside it); then the nearest position in
        [c_min, c_max] whose strip holds one. Strips that already hold a node keep c0 unchanged."""
        r = self.r
        half, pitch = r.li_w // 2, r.li_y_pitch // 2

        def holds(c):
            y0, y1 = c - r.li_licon_enc2 + half, c + span + r.li_licon_enc2 - half
            return (y1 // pitch) * pitch >= y0

        if holds(c0):
            return c0
        for d in range(5, c_max - c_min + 5, 5):
            for c in (c0 - d, c0 + d):
                if c_min <= c <= c_max and holds(c):
                    return c
        return c0

    def _check_pad_clearance(self, shapes, pcs):
        """Poly contacts keep 0.19 from ndiff and 0.235 from pdiff (licon.14, licon.9 + psdm.5a)."""
        for pc in pcs:
            for d in shapes:
                if d.layer not in ("ndiff", "pdiff"):
                    continue
                need = self.r.polylicon_diff_space if d.layer == "ndiff" else self.r.polylicon_pdiff_space
                dx = max(d.x0 - pc.x1, pc.x0 - d.x1)
                dy = max(d.y0 - pc.y1, pc.y0 - d.y1)
                if dx < need and dy < need:
                    raise ValueError(f"{self.cell.name}: poly contact of {pc.net} at x={pc.x0} is "
                                     f"{max(dx, dy)} nm from {d.layer} ({need} needed); reduce W there")

    # pad rows (node index k, y = 0.185 k) each kind of gate column may use, best first.
    # Rows 7 and 9 are li1 tracks (a pad there is a legal pin). A split column (different n and p
    # gates) has upright pads at rows 7 and 10; the others lie flat (0.33 wide), so two flat pads
    # 0.48 apart must sit two rows apart.
    PAD_ROWS = {"shared": (7, 9), "n": (7, 9), "n_under_p": (7,), "p": (9, 10)}

    def _gate_columns(self, terms):
        r = self.r
        out = []
        n_toks, p_toks = self.rows["n"], self.rows["p"]
        yn_lo = r.ndiff_y0 - r.poly_endcap
        yp_hi = r.pdiff_y1 + r.poly_endcap
        ky = r.li_y_pitch // 2
        cols = []
        for s in range(1, self.L, 2):
            gn = n_toks[s] if n_toks[s] not in (".", "-") else None
            gp = p_toks[s] if p_toks[s] not in (".", "-") else None
            if not gn and not gp:
                continue
            if gn and gp and gn == gp:
                opts = [[(gn, k, yn_lo, yp_hi, "flat")] for k in self.PAD_ROWS["shared"]]
            elif gn and gp:
                opts = [[(gn, 7, yn_lo, None, "upright"), (gp, 10, None, yp_hi, "upright")]]
            elif gn:
                rows = self.PAD_ROWS["n"] if p_toks[s] == "." and p_toks[s - 1] == "." else self.PAD_ROWS["n_under_p"]
                opts = [[(gn, k, yn_lo, None, "flat")] for k in rows]
            else:
                opts = [[(gp, k, None, yp_hi, "flat")] for k in self.PAD_ROWS["p"]]
            over = self.cell.pad_rows.get(s)
            if over is not None:
                opts = [o for o in opts if tuple(p[1] for p in o) == tuple(over)]
            cols.append((s, opts))

        def clash(a, b):  # two choices in gate columns 0.48 apart
            flat_a = [p[1] for p in a if p[4] == "flat"]
            flat_b = [p[1] for p in b if p[4] == "flat"]
            return any(abs(x - y) < 2 for x in flat_a for y in flat_b)

        def search(i, prev):
            if i == len(cols):
                return []
            s, opts = cols[i]
            adjacent = i > 0 and cols[i - 1][0] == s - 2
            for o in opts:
                if adjacent and prev is not None and clash(o, prev):
                    continue
                rest = search(i + 1, o)
                if rest is not None:
                    return [o] + rest
            return None

        chosen = search(0, None)
        if chosen is None:
            raise ValueError(f"{self.cell.name}: gate pads cannot be staggered; re-order the plan")
        for (s, _), choice in zip(cols, chosen):
            xg = self.x(s)
            for net, k, lo, hi, kind in choice:
                yp = k * ky
                pad = box("poly", xg, yp, r.licon + 2 * r.licon_poly_enc, r.licon + 2 * r.licon_poly_enc2, net)
                y0 = lo if lo is not None else pad.y0
                y1 = hi if hi is not None else pad.y1
                out.append(Shape("poly", xg - r.poly_w // 2, y0, xg + r.poly_w // 2, y1, net))
                out.append(pad)
                out.append(box("pc", xg, yp, r.licon, r.licon, net))
                # li1 0.08 beyond the contact on two opposite sides (li.5)
                if kind == "flat":
                    li = box("locali", xg, yp, r.licon + 2 * r.li_licon_enc2, r.li_w, net)
                else:
                    li = box("locali", xg, yp, r.li_w, r.licon + 2 * r.li_licon_enc2, net)
                out.append(li)
                terms.append(Terminal(net, li, "gate"))
        return out
