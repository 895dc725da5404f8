"""The one rule table: every number the cells obey.

Row, site, tracks and rails are read from the sky130hs platform under FLOW_HOME (never retyped), so the
cells follow the platform they sit in. Process rules come from the SKY130 design rules (periphery) and
are the values our generator must respect; DRC decks remain the judge.
"""
import re
from dataclasses import dataclass, field
from functools import lru_cache

from . import env

UM = 1000  # layout integer unit: nanometres


def nm(x_um: float) -> int:
    return int(round(x_um * UM))


def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise env.SetupError(f"platform file {path} is missing; check FLOW_HOME (sky130hs platform)")


@dataclass(frozen=True)
class Rules:
    # --- row, read from the platform
    site_w: int
    row_h: int
    rail_w: int             # met1 power rail width, centred on the row edge
    rail_layer: str
    li_x_offset: int        # li1 track grid
    li_x_pitch: int
    li_y_offset: int
    li_y_pitch: int
    m1_offset: int
    m1_pitch: int
    # met1 of the platform's via1 (M1M2_PR, w x h): a block router that cannot leave a pin on met1
    # stacks this via on the pin's mcon, so each pin keeps room for it (router access pad)
    via1_m1_w: int
    via1_m1_h: int
    # --- row conventions measured on hs cells (wells and implants line up with hs)
    nwell_y0: int = nm(1.66)
    nwell_y1: int = nm(3.52)
    nwell_overhang: int = nm(0.19)
    implant_split: int = nm(1.66)   # nsdm below, psdm above
    nsdm_y0: int = nm(-0.19)
    psdm_y1: int = nm(3.52)
    lvtn_inset: int = nm(0.19)
    li_rail_w: int = nm(0.17)
    edge_diff: int = nm(0.135)     # hs keeps diffusion this far from the side edges
    edge_poly: int = nm(0.105)
    edge_li: int = nm(0.085)
    # --- process rules (SKY130 periphery), used to place geometry
    poly_w: int = nm(0.15)
    poly_space: int = nm(0.21)
    poly_endcap: int = nm(0.13)     # poly extension beyond diff
    poly_diff_space: int = nm(0.075)
    diff_w_min: int = nm(0.15)
    diff_space: int = nm(0.27)
    licon: int = nm(0.17)
    licon_space: int = nm(0.17)
    licon_diff_enc: int = nm(0.04)
    licon_diff_enc2: int = nm(0.06)
    licon_poly_enc: int = nm(0.05)
    licon_poly_enc2: int = nm(0.08)
    licon_poly_gate_space: int = nm(0.055)
    polylicon_diff_space: int = nm(0.19)
    polylicon_pdiff_space: int = nm(0.235)  # licon.9 with psdm.5a
    li_w: int = nm(0.17)
    li_space: int = nm(0.17)
    li_licon_enc2: int = nm(0.08)
    li_min_area: int = 56100        # nm^2 (0.0561 um^2)
    mcon: int = nm(0.17)
    mcon_space: int = nm(0.19)
    m1_w: int = nm(0.14)
    m1_space: int = nm(0.14)
    m1_mcon_enc: int = nm(0.03)
    m1_mcon_enc2: int = nm(0.06)
    m1_min_area: int = 83000        # nm^2 (0.083 um^2)
    # --- devices
    nfet: str = "sky130_fd_pr__nfet_01v8_lvt"
    pfet: str = "sky130_fd_pr__pfet_01v8"
    l_min: int = nm(0.15)
    w_min_model: int = nm(0.42)     # the models reject less at L=0.15
    w_min_stdc: int = nm(0.36)      # areaid.standardc minimum
    # Length-of-diffusion (BSIM4 stress) instance parameters (um) that Magic does not extract; without
    # them the models leave stress off. The kit's own cell netlists give every FET these values, and its
    # Liberty is characterised with them (reports/characteriser.md); every netlist we simulate carries them.
    fet_lod: tuple = (("sa", "0.265"), ("sb", "0.265"), ("sd", "0.28"))
    # --- the generator's device bands (inside the rules above)
    ndiff_y0: int = nm(0.37)        # nfet diffusion bottom (lvtn grown 0.18 stays 0.19 inside, as hs)
    pdiff_y1: int = nm(3.0)         # pfet diffusion top
    nfet_w_max: int = nm(0.65)
    pfet_w_max: int = nm(0.83)       # a split-gate pad (row 10) keeps poly licon 0.235 from pdiff (licon.9 + psdm.5a)

    @property
    def w_min(self) -> int:
        return max(self.w_min_model, self.w_min_stdc)

    def li_track_x(self, i: int) -> int:
        return self.li_x_offset + i * self.li_x_pitch

    def li_track_y(self, j: int) -> int:
        return self.li_y_offset + j * self.li_y_pitch


def _parse_site(tlef: str):
    m = re.search(r"SITE\s+unit\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", tlef, re.S)
    if not m:
        raise env.SetupError("no SITE unit in the sky130hs tech LEF; check FLOW_HOME")
    return nm(float(m.group(1))), nm(float(m.group(2)))


def _parse_rail(lef: str, macro="sky130_fd_sc_hs__inv_1"):
    m = re.search(rf"MACRO {macro}\b(.*?)END {macro}", lef, re.S)
    if not m:
        raise env.SetupError(f"{macro} missing from the sky130hs LEF; check FLOW_HOME")
    pin = re.search(r"PIN VGND\b.*?LAYER\s+(\w+)\s*;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)",
                    m.group(1), re.S)
    layer, y0, y1 = pin.group(1), float(pin.group(3)), float(pin.group(5))
    return nm(y1 - y0), layer


def _parse_via1_met1(tlef: str):
    m = re.search(r"VIA\s+M1M2_PR\s+DEFAULT\b(.*?)END\s+M1M2_PR\b", tlef, re.S)
    r = m and re.search(r"LAYER\s+met1\s*;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", m.group(1))
    if not r:
        raise env.SetupError("no VIA M1M2_PR with met1 in the sky130hs tech LEF; check FLOW_HOME")
    x0, y0, x1, y1 = (float(v) for v in r.groups())
    return nm(x1 - x0), nm(y1 - y0)


def _parse_tracks(tcl: str):
    out = {}
    for m in re.finditer(r"make_tracks\s+(\w+)\s+-x_offset\s+([\d.]+)\s+-x_pitch\s+([\d.]+)"
                         r"\s+-y_offset\s+([\d.]+)\s+-y_pitch\s+([\d.]+)", tcl):
        out[m.group(1)] = tuple(nm(float(v)) for v in m.groups()[1:])
    if "li1" not in out or "met1" not in out:
        raise env.SetupError("make_tracks.tcl lacks li1/met1 tracks; check FLOW_HOME")
    return out


@lru_cache(maxsize=1)
def rules() -> Rules:
    plat = env.hs_platform()
    tlef = _read(env.hs_tlef())
    site_w, row_h = _parse_site(tlef)
    via1_w, via1_h = _parse_via1_met1(tlef)
    rail_w, rail_layer = _parse_rail(_read(env.hs_lef()))
    tr = _parse_tracks(_read(plat / "make_tracks.tcl"))
    li, m1 = tr["li1"], tr["met1"]
    return Rules(site_w=site_w, row_h=row_h, rail_w=rail_w, rail_layer=rail_layer,
                 li_x_offset=li[0], li_x_pitch=li[1], li_y_offset=li[2], li_y_pitch=li[3],
                 m1_offset=m1[0], m1_pitch=m1[1], via1_m1_w=via1_w, via1_m1_h=via1_h)
