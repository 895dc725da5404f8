"""The hs-row grids and the rule table agree with the sky130hs platform and with hs cells."""
import re

from steadydelaycells import env
from steadydelaycells.layout import grid
from steadydelaycells.layout.cell import frame
from steadydelaycells.rules import rules


def test_row_read_from_platform():
    r = rules()
    assert (r.site_w, r.row_h) == (480, 3330)
    assert r.row_h == 9 * r.li_y_pitch
    # rail width as the hs LEF draws VGND on inv_1
    lef = env.hs_lef().read_text()
    m = re.search(r"MACRO sky130_fd_sc_hs__inv_1\b.*?PIN VGND.*?RECT\s+\S+\s+(\S+)\s+\S+\s+(\S+)", lef, re.S)
    assert r.rail_w == round((float(m.group(2)) - float(m.group(1))) * 1000) == 490
    assert r.rail_layer == "met1"


def test_li1_tracks_are_pin_nodes():
    r = rules()
    for i in range(6):
        for j in range(9):
            x, y = r.li_track_x(i), r.li_track_y(j)
            assert (x, y) == (240 + 480 * i, 185 + 370 * j)
            assert grid.node_x(2 * i + 1) == x and grid.node_y(2 * j + 1) == y
            assert grid.is_pin_node(2 * i + 1, 2 * j + 1)
    assert not grid.is_pin_node(2, 7) and not grid.is_pin_node(3, 8)


def test_met1_tracks():
    r = rules()
    assert [grid.at("m1_y", j) for j in range(3)] == [185, 555, 925]
    assert r.m1_pitch == 370 and r.m1_offset == 185


def test_frame_rails_match_hs():
    r = rules()
    shapes = frame(1440)
    rails = sorted((s.y0, s.y1) for s in shapes if s.layer == "metal1")
    assert rails == [(-245, 245), (3085, 3575)]
    mcons = sorted(((s.x0 + s.x1) // 2, (s.y0 + s.y1) // 2) for s in shapes if s.layer == "mcon")
    assert mcons[:3] == [(240, 0), (240, 3330), (720, 0)]
    nw = next(s for s in shapes if s.layer == "nwell")
    assert (nw.x0, nw.y0, nw.x1, nw.y1) == (-190, 1660, 1630, 3520)  # as hs inv_1


def test_pins_of_cells_sit_on_track_crossings():
    from steadydelaycells import catalog
    from steadydelaycells.layout.cell import generate
    r = rules()
    for cell in catalog.all_cells().values():
        lay = generate(cell)
        assert lay.width % r.site_w == 0
        for name, sq in lay.pins.items():
            cx, cy = (sq.x0 + sq.x1) // 2, (sq.y0 + sq.y1) // 2
            assert (cx - r.li_x_offset) % r.li_x_pitch == 0, (cell.name, name, cx)
            assert (cy - r.li_y_offset) % r.li_y_pitch == 0, (cell.name, name, cy)
            assert sq.x1 - sq.x0 == 170 and sq.y1 - sq.y0 == 170
