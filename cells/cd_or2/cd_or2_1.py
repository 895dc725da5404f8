"""laygo2 placement script of cd_or2_1: the stick plan. Device sizes come from the hand CDL.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_or2_1", inputs=("A", "B"), function="A | B", neighbour="sky130_fd_sc_hs__or2_1",
    # parallel pull-down: the short timing block (cd_tbs_1's plan)
    #        TB | gap | LB: out inv, M2/MD, PDN A|B (P1 over A), NOR (self-reset Y)
    plan_n="clkd tb1 VGND CLK tb1   . . .   X nx VGND CLK nx A VGND B nx . . . VGND nx ny clkd VGND",
    plan_p="clkd tb1 VPWR CLK tb1   . . .   X nx VPWR CLK xm ny nx . . . . . ny nx ym clkd VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
