"""laygo2 placement script of cd_tbs_1: the short timing block, the same plan the CD cells embed.
Plan tokens: see cells/cd_buf/cd_buf_1.py."""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_tbs_1", family="tb", inputs=(), function="CLK", output="CLKD",
    neighbour="sky130_fd_sc_hs__dlygate4sd1_1",
    plan_n="CLKD tb1 VGND CLK tb1",
    plan_p="CLKD tb1 VPWR CLK tb1",
    delay_range_ps={"tt": (70, 140), "ss": (100, 200)},
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
