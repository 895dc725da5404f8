"""laygo2 placement script of cd_buf_2: the stick plan. Device sizes come from the hand CDL.
Drive 2: output inverter and pull-up M2/P1 doubled (two fingers each); see the CDL.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_buf_2", inputs=("A",), function="A", neighbour="sky130_fd_sc_hs__buf_2",
    # parallel pull-down: the short timing block (cd_tbs_1's plan, mirrored). Order TB | gap | NOR | M2/P1 x2 | out inv x2:
    # clkd runs only TB -> NOR, ny only NOR -> P1, so the pin pads stay free of met1. MD shares the first
    # CLK poly with M2. 'VPWR - VPWR' keeps the 0.82 M2 0.25 beyond its gate from the 0.42 NOR diffusion (poly.7).
    plan_n="tb1 CLK VGND tb1 clkd   . . .   VGND nx ny clkd VGND - VGND CLK nx - nx A VGND - VGND - VGND nx X - X nx VGND",
    plan_p="tb1 CLK VPWR tb1 clkd   . . .   ny nx ym clkd VPWR - VPWR CLK xm ny nx ny xm - xm CLK VPWR nx X - X nx VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
