"""laygo2 placement script of cd_buf_2: the stick plan. Device sizes come from the hand CDL.
Drive 2: the output inverter is doubled (two fingers each side); the rest as the _1 cell.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_buf_2", inputs=("A",), function="A", neighbour="sky130_fd_sc_hs__buf_2",
    # parallel pull-down: the short timing block (cd_tbs_1's plan)
    #        TB | gap | LB: out inv x2 (X twice, '-' between: a gate-free column for the X pin), M2/MD, PDN, P1, NOR (self-reset Y)
    plan_n="clkd tb1 VGND CLK tb1   . . .   VGND nx X - X nx VGND CLK nx A VGND - VGND - VGND nx ny clkd VGND",
    plan_p="clkd tb1 VPWR CLK tb1   . . .   VPWR nx X - X nx VPWR CLK xm ny nx . . . ny nx ym clkd VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
