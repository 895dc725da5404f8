"""laygo2 placement script of cd_or2_2: the stick plan. Device sizes come from the hand CDL.
Drive 2: output inverter, pull-up M2/P1 and MD doubled (two fingers each); see the CDL.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_or2_2", inputs=("A", "B"), function="A | B", neighbour="sky130_fd_sc_hs__or2_2",
    # parallel pull-down: the short timing block (cd_tbs_1's plan, mirrored). Order TB | gap | NOR | M2/P1 x2 over MD x2
    # and the pull-down | out inv x2 ('-' between the X: a gate-free column for the X pin). clkd runs only TB -> NOR, ny only
    # NOR -> P1, so every pin keeps a met1-free landing pad. 'VPWR - VPWR' keeps the 0.82 M2 diffusion 0.25 beyond its
    # gate where the 0.42 NOR ends (poly.7).
    plan_n="tb1 CLK VGND tb1 clkd   . . .   VGND nx ny clkd VGND - VGND CLK nx A VGND B nx CLK VGND nx X - X nx VGND",
    plan_p="tb1 CLK VPWR tb1 clkd   . . .   ny nx ym clkd VPWR - VPWR CLK xm ny nx ny xm2 CLK VPWR nx X - X nx VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
