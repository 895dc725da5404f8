"""laygo2 placement script of cd_buf_1: the stick plan. Device sizes come from the hand CDL.

Plan tokens alternate diffusion / gate slots (0.24 um apart): a net name, '.' for nothing,
'-' (gate slot only) for diffusion that runs on without a gate. Column k of the n and p plans
share an x position; a gate net present in both rows shares one poly.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_buf_1", inputs=("A",), function="A", neighbour="sky130_fd_sc_hs__buf_1",
    #        TB (two inverters)       gap    LB: out inv, M2/MD, PDN, P1     NOR (self-reset Y)
    plan_n="clkd tb1 VGND CLK tb1   . . .   X nx VGND CLK nx A VGND - VGND - VGND nx ny clkd VGND",
    plan_p="clkd tb1 VPWR CLK tb1   . . .   X nx VPWR CLK xm ny nx . . . ny nx ym clkd VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
