"""laygo2 placement script of cd_g4_1: the stick plan. Device sizes come from the hand CDL.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_g4_1", inputs=("G3", "P3", "G2", "P2", "G10"), function="G3 | (P3 & G2) | (P3 & P2 & G10)",
    neighbour="sky130_fd_sc_hs__a221o_1",
    # stacked pull-down: the long timing block (cd_tbl_1's plan)
    #        TB long (four inverters)                       gap    LB: out inv, MD, PDN G10-P2-P3, NOR, PDN G3, G2; p: M2, P1 | NOR
    plan_n="tb1 CLK VGND tb1 tb2 . . . clkd tb3 VGND tb2 tb3   . . .   X nx VGND CLK nx - nx G10 nb P2 na P3 VGND clkd ny nx VGND G3 nx G2 na",
    plan_p="tb1 CLK VPWR tb1 tb2 . . . clkd tb3 VPWR tb2 tb3   . . .   X nx VPWR CLK xm - xm ny nx . . . VPWR clkd ym nx ny . . . .",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
