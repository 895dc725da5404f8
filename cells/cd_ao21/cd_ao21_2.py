"""laygo2 placement script of cd_ao21_2: the stick plan. Device sizes come from the hand CDL.
Drive 2: the output inverter is doubled (two fingers each side); the rest as the _1 cell.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_ao21_2", inputs=("A1", "A2", "B1"), function="(A1 & A2) | B1",
    neighbour="sky130_fd_sc_hs__a21o_2",
    # stacked pull-down: the long timing block (cd_tbl_1's plan)
    #        TB long (four inverters)                       gap    LB: out inv, MD, PDN A2-A1, NOR, PDN B1; p: M2, P1 | NOR
    plan_n="tb1 CLK VGND tb1 tb2 . . . clkd tb3 VGND tb2 tb3   . . .   VGND nx X nx VGND CLK nx A2 na A1 VGND - VGND clkd ny nx VGND B1 nx",
    plan_p="tb1 CLK VPWR tb1 tb2 . . . clkd tb3 VPWR tb2 tb3   . . .   VPWR nx X nx VPWR CLK xm ny nx . . . VPWR clkd ym nx ny . .",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
