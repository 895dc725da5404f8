"""laygo2 placement script of cd_and3_2: the stick plan. Device sizes come from the hand CDL.
Drive 2: the output inverter is doubled (two fingers each side); the rest as the _1 cell.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_and3_2", inputs=("A", "B", "C"), function="A & B & C", neighbour="sky130_fd_sc_hs__and3_2",
    # stacked pull-down: the long timing block (cd_tbl_1's plan)
    #        TB | gap | LB: out inv x2, M2/MD, PDN A-B-C (P1 over A), NOR (self-reset Y)
    plan_n="tb1 CLK VGND tb1 tb2 . . . clkd tb3 VGND tb2 tb3   . . .   VGND nx X nx VGND CLK nx A na B nb C VGND nx ny clkd VGND",
    plan_p="tb1 CLK VPWR tb1 tb2 . . . clkd tb3 VPWR tb2 tb3   . . .   VPWR nx X nx VPWR CLK xm ny nx . . . ny nx ym clkd VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
