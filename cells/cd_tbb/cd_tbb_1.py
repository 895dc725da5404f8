"""laygo2 placement script of cd_tbb_1: the balanced-edge timing block (a phase step of the CD block's
delay line). Device sizes come from the hand CDL (two inverters, each with its pull-up and pull-down
equally strong; wide devices in fingers). Plan tokens: see cells/cd_buf/cd_buf_1.py."""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_tbb_1", family="tb", inputs=(), function="CLK", output="CLKD",
    # clkbuf: hs's clock buffer, a non-inverting two-stage buffer made to drive clock nets, the job of a
    # phase step (dlygate/clkdlyinv are built to be slow, buf for data nets); _2 is the hs drive nearest to
    # our output stage (pfet 4 x 0.83, nfet 3 x 0.45)
    neighbour="sky130_fd_sc_hs__clkbuf_2",
    # stage 2 (tb1 -> CLKD): pfet x4, nfet x3 | stage 1 (CLK -> tb1): pfet x2, nfet x1. The pfet-only gate
    # columns (slots 1 and 9) have an odd number of shared columns between them, so the flat gate pads
    # stagger; 'VGND - VGND' keeps the width step between the 0.45 and 0.60 nfets 0.25 from both gates (poly.7).
    plan_n=".    .   CLKD tb1 VGND tb1 CLKD tb1 VGND - VGND CLK tb1",
    plan_p="VPWR tb1 CLKD tb1 VPWR tb1 CLKD tb1 VPWR CLK tb1 CLK VPWR",
    # CLK -> CLKD over the stated loads and slews (extracted: tt 58-148 ps, ss 83-202 ps), margin ~10 %
    delay_range_ps={"tt": (50, 165), "ss": (75, 225)},
    # rise and fall within 10 % of each other from 2 fF to the stated max CLKD load, 30 fF (about five CD cells'
    # CLK pins and wire), for CLK slews 20-150 ps (20-80 %), at tt and ss (tests/test_tb_balanced.py)
    balanced_loads_ff=(2, 30),
    balanced_slews_ps=(20, 150),
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
