"""laygo2 placement script of cd_tbl_1: the long timing block, the same plan the CD cells embed.
Plan tokens: see cells/cd_buf/cd_buf_1.py."""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_tbl_1", family="tb", inputs=(), function="CLK", output="CLKD",
    neighbour="sky130_fd_sc_hs__dlygate4sd2_1",
    plan_n="tb1 CLK VGND tb1 tb2 . . . CLKD tb3 VGND tb2 tb3",
    plan_p="tb1 CLK VPWR tb1 tb2 . . . CLKD tb3 VPWR tb2 tb3",
    delay_range_ps={"tt": (120, 240), "ss": (170, 350)},
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
